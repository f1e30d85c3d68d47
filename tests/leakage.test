# shutdown current and input tests

source [file join $root scripts leakage.tcl]

# Times from 1 us to 10 s, twenty points a decade
proc leakage_grid {} {
    set grid {0.0}
    for {set index 0} {$index <= 140} {incr index} {
        lappend grid [expr {1e-6 * pow(10.0, $index / 20.0)}]
    }
    return $grid
}

# Shutdown runs: a command prefix gives the supply current at time t at each corner
proc leakage_shutdown_runs {currents {corners {tt ss_cold ff_hot}}} {
    set files {}
    foreach corner $corners {
        set rows {}
        foreach t [leakage_grid] {
            lappend rows [list $t [{*}[dict get $currents $corner] $t] 0.5e-6 0.25]
        }
        lappend files spec/shutdown/$corner/shutdown.dat [table "time idd iref out" $rows]
    }
    make_tree $files
}

# Steady current, and a current that falls as the root of time to a floor
proc leakage_steady {current t} {
    return $current
}
proc leakage_falling {floor t} {
    expr {$floor + 1e-12 / sqrt(max($t, 1e-6))}
}

test leakage-1 {a steady current is settled and read exactly} -body {
    set grid [leakage_grid]
    lassign [leakage::settled_current $grid [lrepeat [llength $grid] 7.2e-12]] current state
    list [format %.4g $current] $state
} -result {7.2e-12 settled}

test leakage-2 {a current still falling is given as a bound at its last tenth} -body {
    set grid [leakage_grid]
    lassign [leakage::settled_current $grid [lmap t $grid {leakage_falling 0.0 $t}]] current state
    list [format %.3g $current] $state
} -result [list [format %.3g [expr {2e-12 * (sqrt(10.0) - 3.0)}]] falling]

test leakage-3 {a current that rises at the end fails} -body {
    set grid [leakage_grid]
    leakage::settled_current $grid [lmap t $grid {expr {1e-12 + 1e-12 * $t}}]
} -returnCodes error -match glob -result {leakage: the supply current still rises, from 5.* A to 1.0* A}

test leakage-3b {a rise below the solver's tolerance is a bound} -body {
    set grid [leakage_grid]
    lassign [leakage::settled_current $grid [lmap t $grid {expr {1e-13 + 2e-14 * $t}}]] current state
    list [format %.2g $current] $state
} -result {2.9e-13 bound}

test leakage-3c {a current that rises through the solver's tolerance fails} -body {
    set grid [leakage_grid]
    leakage::settled_current $grid [lmap t $grid {expr {1e-13 + 1.5e-13 * $t}}]
} -returnCodes error -match glob -result {leakage: the supply current still rises, from 7.7* A to 1.5* A}

test leakage-4 {a current that ends negative fails} -body {
    set grid [leakage_grid]
    leakage::settled_current $grid [lrepeat [llength $grid] -1e-12]
} -returnCodes error -result {leakage: the supply current ends at -1e-12 A, which is no leakage}

test leakage-5 {a garbled supply record fails} -body {
    set grid [leakage_grid]
    leakage::settled_current $grid [lreplace [lrepeat [llength $grid] 1e-12] 5 5 nan]
} -returnCodes error -match glob -result {*'1.58*e-6 nan', which is not a number pair}

test leakage-6 {shutdown table at every corner, pA, bounds noted} -body {
    leakage::shutdown [leakage_shutdown_runs {tt {leakage_steady 7.2e-12} ss_cold {leakage_steady 0.7e-12}
        ff_hot {leakage_falling 6.5e-9}}]
} -match regexp -output {tt +7\.2 +settled +0\.5 +250\n +ss_cold +0\.7 +settled +0\.5 +250\n +ff_hot +6500 +settled +0\.5 +250\n +ss_cold: the supply current is below ngspice's current tolerance of 1 pA, so it is a bound\n$}

test leakage-7 {a missing shutdown corner fails} -body {
    set runs [leakage_shutdown_runs {tt {leakage_steady 7.2e-12} ss_cold {leakage_steady 0.7e-12}} {tt ss_cold}]
    lindex [run_script leakage.tcl shutdown $runs] 0
} -result 1

test leakage-8 {a capacitance of 0.1 pF from its admittance at 1 kHz} -body {
    set y [list 1e-12 [expr {2.0 * acos(-1.0) * 1e3 * 0.1e-12}]]
    format %.6g [leakage::capacitance 1e3 $y]
} -result 1e-13

# Input runs: currents into inp and inn, capacitances of each pin, supply current and log
proc leakage_inbias_runs {cases {log "Note: Dynamic gmin stepping completed\n"}} {
    set files {}
    foreach {corner values} $cases {
        lassign $values inp inn cp cn idd
        set rows {}
        foreach f {100 1000 10000} {
            set w [expr {2.0 * acos(-1.0) * $f}]
            lappend rows [list $f -1e-12 [expr {$w * $cp}] -1e-12 [expr {$w * $cn}]]
        }
        set dir spec/inbias/$corner
        lappend files $dir/inbias.par "idd $idd\nibias_inp $inp\nibias_inn $inn\n" \
            $dir/inbias.dat [table "frequency yp yp yn yn" $rows] $dir/run.log $log
    }
    make_tree $files
}

set leakage_inputs {
    tt {-4e-17 2e-15 0.087e-12 0.128e-12 25e-6}
    ss_cold {1e-16 -3e-16 0.086e-12 0.127e-12 18e-6}
    ff_hot {5e-15 6e-15 0.091e-12 0.135e-12 35e-6}
}

test leakage-9 {input currents in fA and capacitances in pF of each pin, not swapped} -body {
    leakage::inbias [leakage_inbias_runs $leakage_inputs]
} -match regexp -output {tt +-0\.04 +2 +0\.087 +0\.128 +25\n +ss_cold +0\.1 +-0\.3 +0\.086 +0\.127 +18\n +ff_hot +5 +6 +0\.091 +0\.135 +35\n}

test leakage-10 {an operating point that needed the transient fallback fails} -body {
    leakage::inbias [leakage_inbias_runs $leakage_inputs "Warning: source stepping failed\nNote: Transient op started\n"]
} -returnCodes error -match glob -output * -result {leakage: the operating point in *tt needed the transient fallback}

test leakage-11 {a dead bias gives no input figure at that corner} -body {
    set dead_inputs $leakage_inputs
    dict set dead_inputs ss_cold {1e-16 -3e-16 0.086e-12 0.127e-12 2e-6}
    leakage::inbias [leakage_inbias_runs $dead_inputs]
} -returnCodes error -match glob -output "*ss_cold: no figure, supply current 2 uA is outside the ss_cold window*" \
    -result {inbias: no figure at ss_cold, because the bias is dead there}

test leakage-12 {an AC record without 1 kHz fails} -body {
    set runs [leakage_inbias_runs $leakage_inputs]
    set channel [open [file join $runs spec/inbias/tt/inbias.dat] w]
    puts $channel [table "frequency yp yp yn yn" {{100 0 1e-10 0 1e-10} {10000 0 1e-8 0 1e-8}}]
    close $channel
    leakage::inbias $runs
} -returnCodes error -match glob -output * -result {leakage: *tt/inbias.dat has no point at 1000 Hz}

test leakage-13 {an AC record of real admittances fails} -body {
    set runs [leakage_inbias_runs $leakage_inputs]
    set channel [open [file join $runs spec/inbias/ff_hot/inbias.dat] w]
    puts $channel [table "frequency yp yn" {{100 1e-10 1e-10} {1000 1e-9 1e-9}}]
    close $channel
    leakage::inbias $runs
} -returnCodes error -match glob -output * -result {leakage: *ff_hot/inbias.dat holds no complex yp}

test leakage-14 {a parameter file without the inn current fails} -body {
    set runs [leakage_inbias_runs $leakage_inputs]
    set channel [open [file join $runs spec/inbias/tt/inbias.par] w]
    puts $channel "idd 25e-6\nibias_inp 1e-15"
    close $channel
    leakage::inbias $runs
} -returnCodes error -match glob -output * -result {lines: *tt/inbias.par has no ibias_inn}

test leakage-15 {the script names its two reductions} -body {
    lassign [run_script leakage.tcl bias build] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: tclsh scripts/leakage.tcl shutdown|inbias RUN_FOLDER}}
