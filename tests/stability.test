# phase-margin tests

source [file join $root scripts stability.tcl]

source [file join $cases loops.tcl]

# Run folder with every loop file
proc stability_run {cm dm diff} {
    set files [list stability.par "idd 25e-6\nstep 50e-6\n"]
    foreach point {rest low high} {
        lappend files loop_${point}_cm.dat [loop_file cm {*}$cm]
        lappend files loop_${point}_dm.dat [loop_file dm {*}$dm]
        lappend files loop_${point}_diff.dat [loop_file diff {*}$diff]
    }
    set rows {}
    for {set index 0} {$index <= 100} {incr index} {
        set t [expr {$index / 1e6}]
        set headroom [expr {$t < 49.5e-6 ? 0.3 : 0.3 + 0.02 * exp(-($t - 50e-6) / 5e-6)}]
        lappend rows [list $t $headroom]
    }
    lappend files booster.dat [table "time headroom" $rows]
    make_run $files
}

test stability-1 {Tian probe on an ideal two-pole follower gives the analytic margin} -body {
    set dir [tcltest::makeDirectory ngspice_loop]
    file copy -force [file join $cases two_pole_loop.sp] $dir
    exec sh -c "cd $dir && ngspice -b two_pole_loop.sp > two_pole_loop.log 2>&1"
    set data [wrdata::load [file join $dir two_pole_loop.dat]]
    lassign [stability::loop_margin $data diff] margin crossing
    set expected [two_pole_margin 900.0 1e3 1e6]
    list [expr {abs($margin - $expected) < 0.5}] [expr {abs($crossing / 727710.0 - 1.0) < 0.02}] \
        [expr {abs([stability::open_loop_gain $data diff d] / 900.0 - 1.0) < 0.01}]
} -result {1 1 1}

test stability-2 {margin from a synthetic loop gain} -body {
    set frequency {}
    set gain {}
    for {set index 0} {$index <= 160} {incr index} {
        set f [expr {10.0 ** ($index / 20.0)}]
        lappend frequency $f
        lappend gain [two_pole 1e4 10.0 1e6 $f]
    }
    set margin [lindex [stability::phase_margin $frequency $gain] 0]
    expr {abs($margin - [two_pole_margin 1e4 10.0 1e6]) < 0.5}
} -result 1

test stability-3 {several 0 dB crossings fail} -body {
    set frequency {1 10 100 1000 10000}
    set gain {{10 0} {0.5 -0.1} {2 -0.5} {0.5 -0.5} {0.1 -0.1}}
    stability::phase_margin $frequency $gain
} -returnCodes error -match glob -result {*crosses 0 dB 3 times}

test stability-4 {positive feedback at low frequency fails} -body {
    stability::phase_margin {1 10 100} {{-10 0} {-5 1} {-0.1 0.1}}
} -returnCodes error -match glob -result {*not negative feedback}

test stability-5 {a loop that never reaches 0 dB fails} -body {
    stability::phase_margin {1 10 100} {{10 0} {5 -1} {2 -1}}
} -returnCodes error -match glob -result {*never crosses*}

test stability-6 {the lowest margin of both loops, common mode worse} -body {
    set dir [stability_run {1e4 100.0 2e5} {1e4 100.0 2e6} {1e3 100.0 5e6}]
    set output [lindex [run_script stability.tcl $dir] 1]
    close_to [regexp -all -inline {pm_input = ([0-9.]+)} $output] [list [two_pole_margin 1e4 100.0 2e5]]
} -result 1

test stability-7 {the lowest margin of both loops, differential worse} -body {
    set dir [stability_run {1e4 100.0 2e6} {1e4 100.0 2e5} {1e3 100.0 5e6}]
    set output [lindex [run_script stability.tcl $dir] 1]
    close_to [regexp -all -inline {pm_input = ([0-9.]+)} $output] [list [two_pole_margin 1e4 100.0 2e5]]
} -result 1

test stability-8 {a failed loop removes the whole pm_input figure} -body {
    set dir [stability_run {0.5 100.0 2e5} {1e4 100.0 2e6} {1e3 100.0 5e6}]
    set output [lindex [run_script stability.tcl $dir] 1]
    list [regexp {pm_input =} $output] [regexp {no pm_input figure} $output] [regexp {pm_diff = } $output]
} -result {0 1 1}

test stability-8b {the antiphase loop is read from the difference of the probes} -body {
    set dir [stability_run {1e4 100.0 2e6} {1e4 100.0 2e6} {1e3 100.0 5e6}]
    set output [lindex [run_script stability.tcl $dir] 1]
    regexp {pm_rest_dm = ([0-9.]+)} $output -> margin
    expr {abs($margin - [two_pole_margin 1e4 100.0 2e6]) < 0.2}
} -result 1

test stability-9 {booster step: peak and settling} -body {
    set dir [stability_run {1e4 100.0 2e6} {1e4 100.0 2e6} {1e3 100.0 5e6}]
    set output [lindex [run_script stability.tcl $dir] 1]
    regexp {booster_peak_mv = ([0-9.]+)} $output -> peak
    regexp {booster_settle_us = ([0-9.]+)} $output -> settle
    list [expr {abs($peak - 20.0) < 1.0}] [expr {$settle > 10.0 && $settle < 13.0}]
} -result {1 1}

test stability-10 {a missing loop file fails} -body {
    set dir [stability_run {1e4 100.0 2e6} {1e4 100.0 2e6} {1e3 100.0 5e6}]
    file delete [file join $dir loop_high_dm.dat]
    run_script stability.tcl $dir
} -match glob -result {1 *cannot read*loop_high_dm.dat*}

test stability-11 {the phase branch follows the reference where the loop gain turns over} -body {
    set frequency {}
    set gain {}
    set reference {}
    for {set index 0} {$index <= 160} {incr index} {
        set f [expr {10.0 ** ($index / 20.0)}]
        set value [two_pole 1e4 10.0 1e6 $f]
        lappend frequency $f
        lappend reference $value
        lappend gain [expr {$index < 20 ? [cx::mul {-1.0 0.0} $value] : $value}]
    }
    set margin [lindex [stability::phase_margin $frequency $gain $reference] 0]
    expr {abs($margin - [two_pole_margin 1e4 10.0 1e6]) < 0.5}
} -result 1

# Run folder of a chopped bench: the loops of phase 1, then of phase 2
proc stability_phased_run {loops1 loops2 {phases 2}} {
    set files [list stability.par "idd 25e-6\nstep 50e-6\nphases $phases\n"]
    foreach phase {p1 p2} loops [list $loops1 $loops2] {
        lassign $loops cm dm diff
        foreach point {rest low high} {
            lappend files loop_${point}_${phase}_cm.dat [loop_file cm {*}$cm]
            lappend files loop_${point}_${phase}_dm.dat [loop_file dm {*}$dm]
            lappend files loop_${point}_${phase}_diff.dat [loop_file diff {*}$diff]
        }
    }
    set rows {}
    for {set index 0} {$index <= 100} {incr index} {
        set t [expr {$index / 1e6}]
        lappend rows [list $t [expr {$t < 49.5e-6 ? 0.3 : 0.3 + 0.02 * exp(-($t - 50e-6) / 5e-6)}]]
    }
    lappend files booster.dat [table "time headroom" $rows]
    make_run $files
}

test stability-12 {parked phases: the worse phase sets each figure, phase 2 worse} -body {
    set dir [stability_phased_run {{1e4 100.0 2e6} {1e4 100.0 2e6} {1e3 100.0 5e6}} \
        {{1e4 100.0 2e5} {1e4 100.0 2e6} {1e3 100.0 5e5}}]
    set output [lindex [run_script stability.tcl $dir] 1]
    list [close_to [regexp -all -inline {pm_input = ([0-9.]+)} $output] [list [two_pole_margin 1e4 100.0 2e5]]] \
        [close_to [regexp -all -inline {pm_diff = ([0-9.]+)} $output] [list [two_pole_margin 1e3 100.0 5e5]]] \
        [regexp {pm_rest_p2_cm = } $output]
} -result {1 1 1}

test stability-13 {parked phases: the worse phase sets each figure, phase 1 worse} -body {
    set dir [stability_phased_run {{1e4 100.0 2e5} {1e4 100.0 2e6} {1e3 100.0 5e5}} \
        {{1e4 100.0 2e6} {1e4 100.0 2e6} {1e3 100.0 5e6}}]
    set output [lindex [run_script stability.tcl $dir] 1]
    list [close_to [regexp -all -inline {pm_input = ([0-9.]+)} $output] [list [two_pole_margin 1e4 100.0 2e5]]] \
        [close_to [regexp -all -inline {pm_diff = ([0-9.]+)} $output] [list [two_pole_margin 1e3 100.0 5e5]]]
} -result {1 1}

test stability-14 {a missing phase-2 loop file fails} -body {
    set dir [stability_phased_run {{1e4 100.0 2e6} {1e4 100.0 2e6} {1e3 100.0 5e6}} \
        {{1e4 100.0 2e6} {1e4 100.0 2e6} {1e3 100.0 5e6}}]
    file delete [file join $dir loop_low_p2_diff.dat]
    run_script stability.tcl $dir
} -match glob -result {1 *cannot read*loop_low_p2_diff.dat*}

test stability-15 {a phase count other than two fails} -body {
    set dir [stability_phased_run {{1e4 100.0 2e6} {1e4 100.0 2e6} {1e3 100.0 5e6}} \
        {{1e4 100.0 2e6} {1e4 100.0 2e6} {1e3 100.0 5e6}} 3]
    run_script stability.tcl $dir
} -match glob -result {1 *3 parked phases*}
