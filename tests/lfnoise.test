# 0.1 to 10 Hz noise tests

source [file join $root scripts lfnoise.tcl]

# Frequencies from 0.1 to 10 Hz at the given points a decade
proc lfnoise_grid {per_decade} {
    set grid {}
    for {set index 0} {$index <= 2 * $per_decade} {incr index} {
        lappend grid [expr {0.1 * pow(10.0, double($index) / $per_decade)}]
    }
    return $grid
}

# Corner runs holding the density 1/f with the given flat floor, and ngspice's total
proc lfnoise_runs {corners corner_density floor {totals {}}} {
    set files {}
    foreach corner $corners {
        set density [dict get $corner_density $corner]
        set rows {}
        foreach f [lfnoise_grid 20] {
            set value [expr {sqrt($density * $density / $f + $floor * $floor)}]
            lappend rows [list $f $value [expr {100.0 * $value}]]
        }
        set total [expr {[dict exists $totals $corner] ? [dict get $totals $corner] :
            sqrt($density * $density * log(100.0) + $floor * $floor * 9.9)}]
        set idd [dict get {tt 25e-6 ss_cold 18e-6 ff_hot 35e-6} $corner]
        set dir spec/lfnoise/$corner
        lappend files $dir/lfnoise.par "idd $idd\nngspice_total $total\n" \
            $dir/lfnoise.dat [table "frequency inoise_spectrum onoise_spectrum" $rows]
    }
    make_tree $files
}

test lfnoise-1 {a flat density of 100 nV/rtHz gives 100 nV times the root of 9.9 Hz} -body {
    set grid [lfnoise_grid 20]
    format %.6g [lfnoise::integrate $grid [lrepeat [llength $grid] 100e-9] 0.1 10]
} -result 3.14643e-07

test lfnoise-2 {a 1/f density is exact with one point a decade} -body {
    set grid [lfnoise_grid 1]
    set density [lmap f $grid {expr {1e-6 / sqrt($f)}}]
    format %.6g [expr {[lfnoise::integrate $grid $density 0.1 10] / sqrt(log(100.0))}]
} -result 1e-06

test lfnoise-3 {a 1/f2 density gives the root of 1/0.1 - 1/10 times its constant} -body {
    set grid [lfnoise_grid 5]
    set density [lmap f $grid {expr {2e-6 / $f}}]
    format %.6g [lfnoise::integrate $grid $density 0.1 10]
} -result [format %.6g [expr {2e-6 * sqrt(9.9)}]]

test lfnoise-4 {1/f plus a floor adds in power} -body {
    set grid [lfnoise_grid 20]
    set density [lmap f $grid {expr {sqrt(1e-12 / $f + 1e-14)}}]
    format %.4g [expr {[lfnoise::integrate $grid $density 0.1 10] / sqrt(1e-12 * log(100.0) + 1e-14 * 9.9)}]
} -result 1

test lfnoise-5 {a record that stops at 1 Hz does not span the band} -body {
    set grid [lrange [lfnoise_grid 20] 0 20]
    lfnoise::integrate $grid [lrepeat [llength $grid] 100e-9] 0.1 10
} -returnCodes error -result {lfnoise: the record spans 0.1 to 1 Hz, not the band 0.1 to 10 Hz}

test lfnoise-6 {falling frequencies fail} -body {
    lfnoise::integrate {0.1 2 1 10} {1e-7 1e-7 1e-7 1e-7} 0.1 10
} -returnCodes error -result {lfnoise: frequencies do not rise at 2 Hz}

test lfnoise-7 {a zero density fails} -body {
    lfnoise::integrate {0.1 1 10} {1e-7 0.0 1e-7} 0.1 10
} -returnCodes error -result {lfnoise: noise density 0.0 at 1 Hz}

test lfnoise-8 {a nan in the record fails} -body {
    lfnoise::integrate {0.1 1 10} {1e-7 nan 1e-7} 0.1 10
} -returnCodes error -match glob -result {*'1 nan', which is not a number pair}

test lfnoise-9 {table at every corner, peak-to-peak 6.6 times rms} -body {
    set runs [lfnoise_runs {tt ss_cold ff_hot} {tt 1.5e-6 ss_cold 1.4e-6 ff_hot 1.8e-6} 0.0]
    lfnoise::main $runs
} -match regexp -output {tt +3\.219 +21\.25 +1500 +25\n +ss_cold +3\.004 +19\.83 +1400 +18\n +ff_hot +3\.863 +25\.49 +1800 +35\n}

test lfnoise-10 {a dead corner prints no figure and fails after the table} -body {
    set runs [lfnoise_runs {tt ss_cold ff_hot} {tt 1.5e-6 ss_cold 1.4e-6 ff_hot 1.8e-6} 0.0]
    set path [file join $runs spec/lfnoise/ss_cold/lfnoise.par]
    set channel [open $path w]
    puts $channel "idd 1e-9\nngspice_total 3e-6"
    close $channel
    lfnoise::main $runs
} -returnCodes error -match glob -output "*ss_cold: no figure, supply current 0.001 uA*tt *ff_hot *" \
    -result {lfnoise: no figure at ss_cold, because the bias is dead there}

test lfnoise-11 {an integral that disagrees with ngspice's fails} -body {
    set runs [lfnoise_runs {tt ss_cold ff_hot} {tt 1.5e-6 ss_cold 1.4e-6 ff_hot 1.8e-6} 0.0 {ss_cold 1.5e-6}]
    lfnoise::main $runs
} -returnCodes error -match glob -output * -result {lfnoise: *ss_cold integrates to 3.004e-06 V rms, but ngspice gives 1.5e-6}

test lfnoise-12 {a missing corner run fails} -body {
    set runs [lfnoise_runs {tt ss_cold} {tt 1.5e-6 ss_cold 1.4e-6} 0.0]
    lindex [run_script lfnoise.tcl $runs] 0
} -result 1

test lfnoise-13 {a parameter file without ngspice's total fails} -body {
    set runs [lfnoise_runs {tt ss_cold ff_hot} {tt 1.5e-6 ss_cold 1.4e-6 ff_hot 1.8e-6} 0.0]
    set channel [open [file join $runs spec/lfnoise/tt/lfnoise.par] w]
    puts $channel "idd 25e-6"
    close $channel
    lfnoise::main $runs
} -returnCodes error -match glob -output * -result {lines: *tt/lfnoise.par has no ngspice_total}

test lfnoise-14 {the script wants one folder} -body {
    lassign [run_script lfnoise.tcl] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: tclsh scripts/lfnoise.tcl RUN_FOLDER}}
