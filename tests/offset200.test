# 200-sample offset tests

source [file join $root scripts offset200.tcl]

# Write offset runs as signoff leaves them, one post.log text per sample
proc offset200_runs {logs} {
    set dir [tcltest::makeDirectory offset200_[incr ::offset200_count]]
    set sample 0
    foreach log $logs {
        set folder [file join $dir spec offset tt_sample_[incr sample]]
        file mkdir $folder
        set channel [open [file join $folder post.log] w]
        puts -nonewline $channel $log
        close $channel
    }
    return $dir
}
set offset200_count 0

proc offset200_logs {values} {
    lmap value $values {string cat "idd_ua = 21.17\nvos_mv = $value\n"}
}

test offset200-1 {values come in sample order, 10 after 9} -body {
    set runs [offset200_runs [offset200_logs {1 2 3 4 5 6 7 8 9 10 11 12}]]
    offset200::values [file join $runs spec offset] 12
} -result {1 2 3 4 5 6 7 8 9 10 11 12}

test offset200-2 {the row takes the first samples only} -body {
    lmap field [offset200::row {1 2 3 100} 3] {format %.4g $field}
} -result {3 2 1 3 -1 5 5}

test offset200-3 {a negative mean gives a low worse bound} -body {
    lmap field [offset200::row {-1 -2 -3} 3] {format %.4g $field}
} -result {3 -2 1 3 -5 1 -5}

test offset200-4 {a missing sample fails} -body {
    set runs [offset200_runs [offset200_logs {1 2 3}]]
    file delete -force [file join $runs spec offset tt_sample_2]
    offset200::values [file join $runs spec offset] 3
} -returnCodes error -match glob -result {*sample 2 is missing*}

test offset200-5 {more samples than asked fail} -body {
    set runs [offset200_runs [offset200_logs {1 2 3}]]
    offset200::values [file join $runs spec offset] 2
} -returnCodes error -match glob -result {*holds 3 samples, expected 2}

test offset200-6 {a sample whose bias is dead prints no offset and fails} -body {
    set runs [offset200_runs [list "idd_ua = 21.1\nvos_mv = 0.2\n" \
        "idd_ua = 0.001\noffset: supply current outside its working window, so the bias is dead and no figure is printed\n"]]
    offset200::values [file join $runs spec offset] 2
} -returnCodes error -match glob -result {*tt_sample_2*post.log has no vos_mv*}

test offset200-7 {a garbled offset fails} -body {
    set runs [offset200_runs [offset200_logs {0.1 nan}]]
    offset200::values [file join $runs spec offset] 2
} -returnCodes error -match glob -result {*gives 'nan' for vos_mv}

test offset200-8 {a missing post.log fails} -body {
    set runs [offset200_runs [offset200_logs {0.1 0.2}]]
    file delete [file join $runs spec offset tt_sample_1 post.log]
    offset200::values [file join $runs spec offset] 2
} -returnCodes error -match glob -result {offset200: cannot read*tt_sample_1*post.log}

test offset200-9 {the script prints the row's samples beside all of them} -setup {
    set saved [list $offset200::samples $offset200::row_samples]
    set offset200::samples 6
    set offset200::row_samples 3
} -body {
    set runs [offset200_runs [offset200_logs {1 2 3 -10 -20 -30}]]
    offset200::main $runs $runs
} -cleanup {
    lassign $saved offset200::samples offset200::row_samples
} -match glob -output {*samples mean_mv sigma_mv three_sigma_mv low_mv high_mv worst_mv
  3 2 1 3 -1 5 5
  6 -9 13.62 40.87 -49.87 31.87 -49.87
}

test offset200-10 {the script fails on a missing run folder} -body {
    set data [tcltest::makeDirectory offset200_data]
    run_script offset200.tcl [file join [tcltest::temporaryDirectory] nothing_here] $data
} -match glob -result {1 *offset200: no runs in*nothing_here*}
