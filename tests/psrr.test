# supply rejection record tests

source [file join $root scripts psrr.tcl]

# Write a run tree: path inside the tree -> text
proc psrr_tree {files} {
    set dir [tcltest::makeDirectory psrr[incr ::psrr_count]]
    foreach {name text} $files {
        set path [file join $dir $name]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}
set psrr_count 0

# One sample: adm 100 everywhere, real supply gain given at 10 Hz, 50 Hz and 1 kHz
proc psrr_sample {idd avdd10 avdd50 avdd1k} {
    list \
        psrr.par "idd $idd\n" \
        psrr_sweep.dat [table "frequency adm adm avdd avdd" [list [list 10 100 0 $avdd10 0] [list 1000 100 0 $avdd1k 0]]] \
        psrr_50hz.dat [table "frequency adm adm avdd avdd" [list [list 50 100 0 $avdd50 0]]]
}

# Run tree with the given samples at every corner, each {avdd10 avdd50 avdd1k}
proc psrr_runs {samples} {
    set files {}
    foreach corner {tt ss_cold ff_hot} idd {25e-6 18e-6 35e-6} {
        set index 0
        foreach sample $samples {
            incr index
            foreach {name text} [psrr_sample $idd {*}$sample] {
                lappend files spec/psrr/${corner}_sample_$index/$name $text
            }
        }
    }
    psrr_tree $files
}

test psrr-1 {1 uV/V is 120 dB and -10 uV/V is 100 dB} -body {
    list [format %.6g [samples::db 1.0]] [format %.6g [samples::db -10.0]]
} -result {120 100}

test psrr-2 {a zero supply gain has no dB figure} -body {
    samples::db 0.0
} -returnCodes error -match glob -result {*has no rejection in dB}

test psrr-3 {a garbled supply gain has no dB figure} -body {
    samples::db nan
} -returnCodes error -match glob -result {*'nan' uV/V has no rejection*}

test psrr-4 {the 50 Hz run is merged into the sweep in order, sign from the real part} -body {
    set dir [psrr_tree [psrr_sample 25e-6 1e-4 -2e-4 5e-4]]
    lmap point [psrr::points $dir] {lmap field $point {format %.6g $field}}
} -result {{10 1} {50 -2} {1000 5}}

test psrr-5 {a quadrature supply gain keeps its magnitude} -body {
    set dir [psrr_tree [list \
        psrr_sweep.dat [table "frequency adm adm avdd avdd" {{10 0 100 0 3e-4}}] \
        psrr_50hz.dat [table "frequency adm adm avdd avdd" {{50 100 0 0 -4e-4}}]]]
    lmap point [psrr::points $dir] {lmap field $point {format %.6g $field}}
} -result {{10 3} {50 4}}

test psrr-6 {bands over samples, worse bound high for rising values and low for falling ones} -body {
    set dirs {}
    foreach value {1e-4 2e-4 3e-4} {
        lappend dirs [psrr_tree [psrr_sample 25e-6 $value [expr {-$value}] 0.0]]
    }
    lmap row [records::bands $dirs psrr::points] {lmap field $row {format %.4g $field}}
} -result {{10 2 1 -1 5 5} {50 -2 1 -5 1 -5} {1000 0 0 0 0 0}}

test psrr-7 {a record without the supply gain fails} -body {
    set dir [psrr_tree [list \
        psrr_sweep.dat [table "frequency adm adm" {{10 100 0}}] \
        psrr_50hz.dat [table "frequency adm adm avdd avdd" {{50 100 0 1e-4 0}}]]]
    psrr::points $dir
} -returnCodes error -match glob -result {*no vector 'avdd'*}

test psrr-8 {a missing 50 Hz record fails} -body {
    set dir [psrr_tree [lrange [psrr_sample 25e-6 1e-4 1e-4 1e-4] 0 3]]
    psrr::points $dir
} -returnCodes error -match glob -result {*cannot read*psrr_50hz.dat}

test psrr-9 {a garbled row fails} -body {
    set dir [psrr_tree [list \
        psrr_sweep.dat [table "frequency adm adm avdd avdd" {{10 100 0 nan 0}}] \
        psrr_50hz.dat [table "frequency adm adm avdd avdd" {{50 100 0 1e-4 0}}]]]
    psrr::points $dir
} -returnCodes error -match glob -result {*field 'nan' is not a number}

test psrr-10 {spot rows at 50 Hz and 1 kHz with their dB at every corner} -setup {
    set saved $psrr::samples
    set psrr::samples 3
} -body {
    set runs [psrr_runs {{0 1e-4 -1e-3} {0 2e-4 -2e-3} {0 3e-4 -3e-3}}]
    lassign [psrr::collect $runs $runs] header table
    list $header [lmap row [lrange $table 0 1] {lmap field $row {records::field $field %.4g}}] [llength $table]
} -cleanup {
    set psrr::samples $saved
} -match glob -output "*psrr_table.dat (6 rows)\n" \
  -result {{corner frequency_hz mean_uvv three_sigma_uvv worst_uvv psrr_db} {{tt 50 2 3 5 106} {tt 1000 -20 30 -50 86.02}} 6}

test psrr-11 {a sample short at one corner fails} -setup {
    set saved $psrr::samples
    set psrr::samples 3
} -body {
    set runs [psrr_runs {{0 1e-4 1e-4} {0 1e-4 1e-4}}]
    psrr::collect $runs $runs
} -cleanup {
    set psrr::samples $saved
} -match glob -output * -returnCodes error -result {*tt has 2 samples*expected 3}

test psrr-12 {a dead bias in one sample fails} -setup {
    set saved $psrr::samples
    set psrr::samples 2
} -body {
    set files {}
    foreach point {tt_sample_1 tt_sample_2 ss_cold_sample_1 ss_cold_sample_2} idd {25e-6 25e-6 18e-6 1e-9} {
        foreach {name text} [psrr_sample $idd 1e-4 1e-4 1e-4] {
            lappend files spec/psrr/$point/$name $text
        }
    }
    set runs [psrr_tree $files]
    psrr::collect $runs $runs
} -cleanup {
    set psrr::samples $saved
} -match glob -output * -returnCodes error -result {*0.001 uA*ss_cold_sample_2 is outside the ss_cold window, so the bias is dead}

test psrr-13 {no run folder fails} -body {
    psrr::collect [file join [tcltest::temporaryDirectory] nothing_here] [tcltest::temporaryDirectory]
} -returnCodes error -match glob -result {samples: no runs in*nothing_here*}

test psrr-14 {the script wants two folders} -body {
    lassign [run_script psrr.tcl build/records/psrr] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: tclsh scripts/psrr.tcl RUN_FOLDER DATA_FOLDER}}
