# model extraction and model tests

source [file join $root scripts model.tcl]
source [file join $cases model_records.tcl]

# Compare two numbers to a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

test model-1 {the dominant pole comes back from the 50 Hz gain} -body {
    lassign [model::dominant_pole [model::two_pole_gain 5000.0 20.0 1e9 50.0]] a0 fp1
    list [near $a0 5000.0 1e-6] [near $fp1 20.0 1e-6]
} -result {1 1}

test model-2 {twice the gain is read as twice the gain} -body {
    lassign [model::dominant_pole [model::two_pole_gain 10000.0 20.0 1e9 50.0]] a0 fp1
    list [near $a0 10000.0 1e-6] [near $fp1 20.0 1e-6]
} -result {1 1}

test model-3 {an inverting gain is refused} -body {
    model::dominant_pole {-5000.0 -100.0}
} -returnCodes error -match glob -result {*non-positive real part*}

test model-4 {a gain with no lag is refused} -body {
    model::dominant_pole {5000.0 100.0}
} -returnCodes error -match glob -result {*lags by no phase*}

# Swept gain of a two-pole amplifier on a fine grid
proc swept {a0 fp1 fp2} {
    set frequency {}
    set gain {}
    for {set exponent 10} {$exponent <= 80} {incr exponent} {
        set f [expr {pow(10.0, $exponent / 10.0)}]
        lappend frequency $f
        lappend gain [model::two_pole_gain $a0 $fp1 $fp2 $f]
    }
    list $frequency $gain
}

test model-5 {the second pole comes back from the phase at unity gain} -body {
    lassign [swept 5000.0 100.0 1e6] frequency gain
    near [model::second_pole $frequency $gain 5000.0 100.0] 1e6 0.03
} -result 1

test model-6 {a second pole three times lower is told apart} -body {
    lassign [swept 5000.0 100.0 3e5] frequency gain
    near [model::second_pole $frequency $gain 5000.0 100.0] 3e5 0.03
} -result 1

test model-7 {a gain that never falls through unity fails} -body {
    lassign [swept 5000.0 100.0 1e6] frequency gain
    model::second_pole [lrange $frequency 0 20] [lrange $gain 0 20] 5000.0 100.0
} -returnCodes error -match glob -result {*never falls through unity*}

test model-8 {the input error is out/A less the input difference, with its sign} -body {
    set first [model::input_error {1.0 0.0} {1.0015 0.0} {1.0 0.0} {1000.0 0.0}]
    set second [model::input_error {1.0 0.0} {1.0 0.0} {1.0015 0.0} {1000.0 0.0}]
    list [format %.6g [lindex $first 0]] [format %.6g [lindex $second 0]]
} -result {-0.0005 0.0025}

test model-9 {tap fractions of ten to one and twenty to one give their ratios} -body {
    list [format %.6g [model::ratio [lindex [model::tap_fraction {1.1 0.0} {1.0 0.0} {0.0 0.0}] 0]]] \
        [format %.6g [model::ratio [lindex [model::tap_fraction {1.55 0.0} {1.5 0.0} {0.5 0.0}] 0]]]
} -result {10 20}

test model-9b {a tap outside its divider fails} -body {
    model::ratio [lindex [model::tap_fraction {1.0 0.0} {1.1 0.0} {0.0 0.0}] 0]
} -returnCodes error -match glob -result {*belongs to no divider*}

test model-9c {a tap's two shares come back from two tests} -body {
    # tap = 0.9 x + (0.1 + 0.002j) y
    lassign [model::two_inputs {{1.0 0.0} {0.0 0.0} {0.9 0.0}} {{-5.0 0.0} {100.0 0.0} {5.5 0.2}}] h k
    list [format %.6g [lindex $h 0]] [format %.6g [lindex $k 0]] [format %.6g [lindex $k 1]]
} -result {0.9 0.1 0.002}

test model-9d {two tests that drive the inputs alike fail} -body {
    model::two_inputs {{1.0 0.0} {1.0 0.0} {1.0 0.0}} {{2.0 0.0} {2.0 0.0} {2.0 0.0}}
} -returnCodes error -match glob -result {*do not tell its inputs apart*}

test model-10 {a cubic comes back from its points} -body {
    set xs {}
    set ys {}
    for {set i -10} {$i <= 10} {incr i} {
        set x [expr {$i * 0.005}]
        lappend xs $x
        lappend ys [expr {1e-4 + 2e-3 * $x - 3e-2 * $x * $x + 4e-1 * $x * $x * $x}]
    }
    set result {}
    foreach value [model::polyfit $xs $ys 3] expected {1e-4 2e-3 -3e-2 4e-1} {
        lappend result [near $value $expected 1e-6]
    }
    set result
} -result {1 1 1 1}

test model-11 {a fit with too few points fails} -body {
    model::polyfit {0.0 1.0} {0.0 1.0} 3
} -returnCodes error -match glob -result {*needs more than 3 points*}

test model-12 {block records give back their signed common-mode errors} -body {
    set dir [makeDirectory model12]
    model_records $dir
    set params [model::parameters $dir 1.0]
    list [format %.6g [expr {1e6 * [dict get $params cm_a]}]] [format %.6g [expr {1e6 * [dict get $params cm_b]}]] \
        [format %.6g [expr {1e6 * [dict get $params cm_d]}]]
} -result {30 -20 5}

test model-13 {reversed signs stay reversed} -body {
    set dir [makeDirectory model13]
    model_records $dir cm_a {-30e-6 0.0} cm_b {20e-6 0.0} cm_d {-5e-6 0.0}
    set params [model::parameters $dir 1.0]
    list [format %.6g [expr {1e6 * [dict get $params cm_a]}]] [format %.6g [expr {1e6 * [dict get $params cm_b]}]] \
        [format %.6g [expr {1e6 * [dict get $params cm_d]}]]
} -result {-30 20 -5}

test model-14 {the quadrature part is kept apart from the real part} -body {
    set dir [makeDirectory model14]
    model_records $dir cm_a {10e-6 40e-6}
    set params [model::parameters $dir 1.0]
    list [format %.6g [expr {1e6 * [dict get $params cm_a]}]] [format %.6g [expr {1e6 * [dict get $params cmq_a]}]]
} -result {10 40}

test model-15 {gains, poles, offset, ratios and swing come back} -body {
    set dir [makeDirectory model15]
    model_records $dir a0 8000.0 a0_d 4e5 r43 {10.002 0.0} vos_a 2e-4
    set params [model::parameters $dir 1.0]
    list [near [dict get $params a0_a] 8000.0 1e-4] [near [dict get $params a0_d] 4e5 1e-4] \
        [near [dict get $params fp1_a] 20.0 1e-3] [near [dict get $params fp2_d] 5e5 0.05] \
        [near [dict get $params vos_a] 2e-4 1e-6] [near [dict get $params r43] 10.002 1e-9] \
        [near [dict get $params r21] [lindex $::model_records_r21 0] 1e-9] \
        [near [dict get $params rf_a] 4.5 1e-9] \
        [dict get $params vol] [dict get $params voh]
} -result {1 1 1 1 1 1 1 1 0.01 3.25}

test model-15b {the common-mode curvature comes back with its sign} -body {
    set dir [makeDirectory model15b]
    model_records $dir cm2_a 40e-6 cm2_d -10e-6
    set params [model::parameters $dir 1.0]
    list [format %.4g [expr {1e6 * [dict get $params cm2_a]}]] [format %.4g [expr {1e6 * [dict get $params cm2_d]}]] \
        [expr {abs([dict get $params cm2_b]) < 1e-12}]
} -result {40 -10 1}

test model-16 {the swing limits and ratios do not depend on the sweep's direction} -body {
    set dir [makeDirectory model16]
    model_records $dir swing {3.25 0.01} rf 4.6 reverse 1
    set params [model::parameters $dir 1.0]
    list [dict get $params vol] [dict get $params voh] [format %.6g [dict get $params rf_a]] \
        [expr {abs([dict get $params vos_a]) < 1e-9}]
} -result {0.01 3.25 4.6 1}

test model-16b {a DC sweep without its zero point fails} -body {
    set dir [makeDirectory model16b]
    model_records $dir
    set channel [open [file join $dir blocks_dc.dat] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $dir blocks_dc.dat] w]
    puts $channel [join [lreplace $lines 21 21] \n]
    close $channel
    model::parameters $dir 1.0
} -returnCodes error -match glob -result {*no point at 0.0 of its v-sweep*}

test model-16c {a sweep without 50 Hz fails} -body {
    set dir [makeDirectory model16c]
    model_records $dir
    set channel [open [file join $dir blocks_dm_sweep.dat] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $dir blocks_dm_sweep.dat] w]
    puts $channel [join [lreplace $lines 11 11] \n]
    close $channel
    model::parameters $dir 1.0
} -returnCodes error -match glob -result {*no point at 50.0 of its frequency*}

test model-17 {a missing block record fails} -body {
    set dir [makeDirectory model17]
    model_records $dir
    file delete [file join $dir blocks_cm.dat]
    model::parameters $dir 1.0
} -returnCodes error -match glob -result {*cannot read*blocks_cm.dat*}

test model-18 {a garbled block record fails} -body {
    set dir [makeDirectory model18]
    model_records $dir
    set channel [open [file join $dir blocks_dm_sweep.dat] a]
    puts $channel "50 0.5 0.0 nan"
    close $channel
    model::parameters $dir 1.0
} -returnCodes error -match glob -result {*blocks_dm_sweep.dat*}

test model-19 {a record without an inner node fails} -body {
    set dir [makeDirectory model19]
    model_records $dir
    set names [string map {v(xdut.xdiff_np) v(xdiff.np)} [concat v-sweep [model_names]]]
    write_table [file join $dir blocks_vcm.dat] $names {{0.7 0.7 0.7 1 0.7 0.7 1 0.6 0.6 1.5} {1.0 1 1 1 1 1 1 0.9 0.9 1.5} {1.3 1.3 1.3 1 1.3 1.3 1 1.2 1.2 1.5}}
    model::parameters $dir 1.0
} -returnCodes error -match glob -result {*no vector 'v(xdut.xdiff_np)'*}

test model-19b {the gain network's two sides come back unswapped} -body {
    set dir [makeDirectory model19b]
    model_records $dir rf 4.6 rf_b 4.4
    set params [model::parameters $dir 1.0]
    list [format %.6g [dict get $params rf_a]] [format %.6g [dict get $params rf_b]]
} -result {4.6 4.4}

test model-19c {a DC sweep that puts nothing across Rg fails} -body {
    set dir [makeDirectory model19c]
    model_records $dir
    set rows {}
    for {set i -10} {$i <= 10} {incr i} {
        set vd [expr {$i * 1e-3}]
        lappend rows [list $vd 1.0 1.0 [expr {1.0 + 5 * $vd}] 1.0 1.0 [expr {1.0 - 5 * $vd}] 0.9 0.9 1.5]
    }
    write_table [file join $dir blocks_dc.dat] [concat v-sweep [model_names]] $rows
    model::parameters $dir 1.0
} -returnCodes error -match glob -result {*moves the voltage across Rg by only*}

# Run the compiled model with an ideal card and the given overrides
proc model_run {name args} {
    set dir [makeDirectory $name]
    set params [dict create a0_a 1e6 fp1_a 10 fp2_a 1e8 a0_b 1e6 fp1_b 10 fp2_b 1e8 \
        a0_d 1e6 fp1_d 10 fp2_d 1e8 rf_a 4.5 rf_b 4.5 r21 10 r43 10 vcm0 1.0 np0 0.9545 out0_d 1.5]
    set params [dict merge $params [dict create {*}$args]]
    model::write [file join $dir model.card] [model::card $params]
    model::model_deck $dir [file join $::root build model pace_bridge.osdi] 3.3 1.0
    set here [pwd]
    cd $dir
    try {
        model::ngspice $dir model.sp
        model::figures $dir
    } finally {
        cd $here
    }
}

test model-20 {the model turns amplifier A's common-mode error into a positive figure} -body {
    format %.3g [dict get [model_run model20 cm_a 50e-6] cm_uvv]
} -result 50

test model-21 {the same error in amplifier B gives the opposite sign} -body {
    format %.3g [dict get [model_run model21 cm_b 50e-6] cm_uvv]
} -result -50

test model-22 {twice the error gives twice the figure} -body {
    format %.3g [dict get [model_run model22 cm_a 100e-6] cm_uvv]
} -result 100

test model-23 {a resistor-ratio error of the difference stage is divided by the first-stage gain} -body {
    # out/vcm = (r43 - r21) / (1 + r43), referred to the input by G1 G2 = 100
    format %.3g [dict get [model_run model23 r43 10.011] cm_uvv]
} -result 9.99

test model-24 {the ideal card has a gain of 100 and no offset} -body {
    set figures [model_run model24]
    list [format %.4g [dict get $figures gain]] [expr {abs([dict get $figures vos_mv]) < 1e-3}]
} -result {100 1}

test model-25 {the first-stage offsets appear at the input with their signs} -body {
    format %.3g [dict get [model_run model25 vos_a 1e-3 vos_b 0.4e-3] vos_mv]
} -result 0.6
