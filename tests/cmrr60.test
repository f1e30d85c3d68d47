# cmrr at 50 and 60 Hz record tests

source [file join $root scripts cmrr60.tcl]

# Write a run tree: path inside the tree -> text
proc cmrr60_tree {files} {
    set dir [tcltest::makeDirectory cmrr60_[incr ::cmrr60_count]]
    foreach {name text} $files {
        set path [file join $dir $name]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}
set cmrr60_count 0

# One sample: adm 100, real common-mode gain at 50, 55 and 60 Hz
proc cmrr60_sample {idd acm50 acm60} {
    list \
        cmrr60.par "idd $idd\n" \
        cmrr60.dat [table "frequency adm adm acm acm" [list \
            [list 5.0000000000e+01 100 0 $acm50 0] [list 5.5000000000e+01 100 0 0.5 0] \
            [list 6.0000000000e+01 100 0 $acm60 0]]]
}

# Run tree with the given samples, each {acm50 acm60}, at every corner and common mode
proc cmrr60_runs {levels} {
    set files {}
    foreach corner {tt ss_cold ff_hot} idd {25e-6 18e-6 35e-6} {
        foreach {vcm samples} $levels {
            set index 0
            foreach sample $samples {
                incr index
                foreach {name text} [cmrr60_sample $idd {*}$sample] {
                    lappend files spec/cmrr60/${corner}_vcm_${vcm}_sample_$index/$name $text
                }
            }
        }
    }
    cmrr60_tree $files
}

test cmrr60-1 {50 and 60 Hz are picked from the three-point sweep, signed} -body {
    set dir [cmrr60_tree [cmrr60_sample 25e-6 -1e-4 3e-4]]
    lmap point [cmrr60::points $dir] {lmap field $point {format %.6g $field}}
} -result {{50 -1} {60 3}}

test cmrr60-2 {a sweep without 60 Hz fails} -body {
    set dir [cmrr60_tree [list cmrr60.dat [table "frequency adm adm acm acm" {{50 100 0 1e-4 0} {55 100 0 1e-4 0}}]]]
    cmrr60::points $dir
} -returnCodes error -result {records: no point at 60 Hz}

test cmrr60-3 {a real-valued record fails} -body {
    set dir [cmrr60_tree [list cmrr60.dat [table "frequency adm acm" {{50 100 1e-4} {60 100 1e-4}}]]]
    cmrr60::points $dir
} -returnCodes error -match glob -result {*holds no complex adm and acm}

test cmrr60-4 {the worse row is the larger magnitude, in either order} -body {
    list [cmrr60::worse {{0.7 -30.5} {1.3 27.2}}] [cmrr60::worse {{0.7 27.2} {1.3 -30.5}}] \
        [cmrr60::worse {{0.7 12.0} {1.3 44.2}}]
} -result {{0.7 -30.5} {1.3 -30.5} {1.3 44.2}}

test cmrr60-5 {bands at each common mode, the worse one at each frequency} -setup {
    set saved $cmrr60::samples
    set cmrr60::samples 3
} -body {
    set runs [cmrr60_runs {
        0.7 {{1e-3 -1e-4} {2e-3 -2e-4} {3e-3 -3e-4}}
        1.3 {{-1e-4 1e-3} {-2e-4 1.5e-3} {-3e-4 2e-3}}
    }]
    lassign [cmrr60::collect $runs $runs] band_header bands summary_header summary
    list [lmap row [lrange $bands 0 3] {lmap field $row {records::field $field %.4g}}] \
        [lmap row [lrange $summary 0 1] {lmap field $row {records::field $field %.4g}}] [llength $bands]
} -cleanup {
    set cmrr60::samples $saved
} -match glob -output "*cmrr60_table.dat (6 rows)\n" -result {{{tt 0.7 50 20 30 -10 50 50} {tt 0.7 60 -2 3 -5 1 -5} {tt 1.3 50 -2 3 -5 1 -5} {tt 1.3 60 15 15 0 30 30}} {{tt 50 0.7 50 86.02} {tt 60 1.3 30 90.46}} 12}

test cmrr60-6 {a common mode with no samples fails} -setup {
    set saved $cmrr60::samples
    set cmrr60::samples 2
} -body {
    set runs [cmrr60_runs {0.7 {{1e-3 1e-3} {1e-3 1e-3}}}]
    cmrr60::collect $runs $runs
} -cleanup {
    set cmrr60::samples $saved
} -returnCodes error -match glob -result {*tt_vcm_1.3 has 0 samples*expected 2}

test cmrr60-7 {a dead bias fails} -setup {
    set saved $cmrr60::samples
    set cmrr60::samples 2
} -body {
    set files {}
    foreach point {tt_vcm_0.7_sample_1 tt_vcm_0.7_sample_2} idd {25e-6 40e-6} {
        foreach {name text} [cmrr60_sample $idd 1e-3 1e-3] {
            lappend files spec/cmrr60/$point/$name $text
        }
    }
    set runs [cmrr60_tree $files]
    cmrr60::collect $runs $runs
} -cleanup {
    set cmrr60::samples $saved
} -returnCodes error -match glob -result {*40 uA*outside the tt window, so the bias is dead}

test cmrr60-8 {the script fails on a missing run folder} -body {
    set data [tcltest::makeDirectory cmrr60_data]
    run_script cmrr60.tcl [file join [tcltest::temporaryDirectory] nothing_here] $data
} -match glob -result {1 *samples: no runs in*nothing_here*}

test cmrr60-9 {the script wants two folders} -body {
    lassign [run_script cmrr60.tcl build/records/cmrr60] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: tclsh scripts/cmrr60.tcl RUN_FOLDER DATA_FOLDER}}
