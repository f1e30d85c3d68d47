# offset drift record tests

source [file join $root scripts drift.tcl]

# Write a run tree: path inside the tree -> text
proc drift_tree {files} {
    set dir [tcltest::makeDirectory drift[incr ::drift_count]]
    foreach {name text} $files {
        set path [file join $dir $name]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}
set drift_count 0

# Offset transient as benches/offset.sp writes it: settled from 1e-4, offset in mV
proc drift_run {idd offset_mv} {
    set out [expr {1.5 + 100.0 * $offset_mv * 1e-3}]
    list \
        offset.par "settled 1e-4\ngain 100\n" \
        offset.dat [table "time idd out ref" [list {0 0 0 0} [list 1e-4 $idd $out 1.5] [list 2e-4 $idd $out 1.5]]]
}

# Typical supply current at each temperature
set drift_idd {-40 20.33e-6 27 24.84e-6 85 28.5e-6 125 31.27e-6}

# Run tree of samples whose offset is offset_mv + slope (uV/C) * T
proc drift_runs {lines {temperatures {-40 27 125}}} {
    set files {}
    set sample 0
    foreach line $lines {
        lassign $line offset_mv slope
        incr sample
        foreach t $temperatures {
            set value [expr {$offset_mv + 1e-3 * $slope * $t}]
            foreach {name text} [drift_run [dict get $::drift_idd $t] $value] {
                lappend files spec/offset_drift/tt_temp_$t.0_sample_$sample/$name $text
            }
        }
    }
    drift_tree $files
}

test drift-1 {a straight line of 1 uV/C gives its slope} -body {
    format %.6g [expr {1e3 * [drift::slope {-40 27 125} {-0.04 0.027 0.125}]}]
} -result 1

test drift-2 {a falling line gives a negative slope} -body {
    format %.6g [expr {1e3 * [drift::slope {-40 27 125} {0.08 -0.054 -0.25}]}]
} -result -2

test drift-3 {a bent line gives the least-squares slope, not the end-point one} -body {
    list [format %.5g [drift::slope {-40 27 125} {0 1 0}]] [format %.5g [drift::slope {0 1 2} {0 3 2}]]
} -result {-0.00075028 1}

test drift-4 {points at one temperature have no slope} -body {
    drift::slope {27 27 27} {1 2 3}
} -returnCodes error -match glob -result {*every point is at the same temperature}

test drift-5 {unequal counts have no slope} -body {
    drift::slope {-40 27 125} {1 2}
} -returnCodes error -match glob -result {*two points or more of equal count}

test drift-6 {offset of one run as the offset row takes it} -body {
    set dir [drift_tree [drift_run 20.33e-6 -0.25]]
    format %.6g [drift::offset $dir -40]
} -result -0.25

test drift-7 {the window follows the temperature} -body {
    set dir [drift_tree [drift_run 20.33e-6 -0.25]]
    drift::offset $dir 27
} -returnCodes error -match glob -result {*20.33 uA*outside the 27 C window, so the bias is dead}

test drift-8 {a hot run with a cold current fails} -body {
    set dir [drift_tree [drift_run 24.84e-6 0.1]]
    drift::offset $dir 125
} -returnCodes error -match glob -result {*24.84 uA*outside the 125 C window*}

test drift-9 {a parameter file without the gain fails} -body {
    set dir [drift_tree [list offset.par "settled 1e-4\n" offset.dat [table "time idd out ref" {{0 0 0 0} {1e-4 2e-5 1.5 1.5}}]]]
    drift::offset $dir 27
} -returnCodes error -match glob -result {*offset.par has no gain}

test drift-10 {a record without ref fails} -body {
    set dir [drift_tree [list offset.par "settled 1e-4\ngain 100\n" \
        offset.dat [table "time idd out" {{0 0 0} {1e-4 2.5e-5 1.5} {2e-4 2.5e-5 1.5}}]]]
    drift::offset $dir 27
} -returnCodes error -match glob -result {*no vector 'ref'*}

test drift-11 {slopes of 2 and 4 uV/C give mean 3 and a high worse bound} -setup {
    set saved $drift::samples
    set drift::samples 2
} -body {
    set runs [drift_runs {{0.5 2} {-0.3 4}}]
    lassign [drift::collect $runs $runs] header table
    list $header [lmap row $table {lmap field $row {records::field $field %.5g}}]
} -cleanup {
    set drift::samples $saved
} -match glob -output "*drift_table.dat (4 rows)\n" -result {{figure mean sigma three_sigma worst} {{vos_mv_at_-40 -0.02 0.62225 1.8668 -1.8868} {vos_mv_at_27 0.181 0.5275 1.5825 1.7635} {vos_mv_at_125 0.475 0.38891 1.1667 1.6417} {slope_uv_per_c 3 1.4142 4.2426 7.2426}}}

test drift-12 {falling slopes give a low worse bound} -setup {
    set saved $drift::samples
    set drift::samples 2
} -body {
    set runs [drift_runs {{0 -2} {0 -4}}]
    lassign [drift::collect $runs $runs] header table
    lmap field [lindex $table end] {records::field $field %.5g}
} -cleanup {
    set drift::samples $saved
} -match glob -output * -result {slope_uv_per_c -3 1.4142 4.2426 -7.2426}

test drift-13 {a sample missing one temperature fails} -setup {
    set saved $drift::samples
    set drift::samples 1
} -body {
    drift::offsets [file join [drift_runs {{0 1}} {-40 125}] spec offset_drift]
} -cleanup {
    set drift::samples $saved
} -returnCodes error -result {drift: sample 1 has runs at -40 125 C only}

test drift-14 {a run at another temperature fails} -body {
    drift::offsets [file join [drift_runs {{0 1}} {-40 27 85}] spec offset_drift]
} -returnCodes error -match glob -result {*is at 85 C, which is none of -40 27 125}

test drift-15 {too few samples fail} -body {
    drift::offsets [file join [drift_runs {{0 1} {0 2}}] spec offset_drift]
} -returnCodes error -match glob -result {*holds 2 samples, expected 30}

test drift-16 {an unexpected run folder fails} -body {
    set dir [drift_tree [concat [list spec/offset_drift/ss_cold_sample_1/offset.par "settled 1e-4\ngain 100\n"]]]
    drift::offsets [file join $dir spec offset_drift]
} -returnCodes error -match glob -result {*unexpected run folder*ss_cold_sample_1}

test drift-17 {the script fails on a missing run folder} -body {
    set data [tcltest::makeDirectory drift_data]
    run_script drift.tcl [file join [tcltest::temporaryDirectory] nothing_here] $data
} -match glob -result {1 *drift: no runs in*nothing_here*}

test drift-18 {the script wants two folders} -body {
    lassign [run_script drift.tcl build/records/drift] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: tclsh scripts/drift.tcl RUN_FOLDER DATA_FOLDER}}
