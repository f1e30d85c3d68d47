# chopped noise estimate tests

source [file join $root scripts noise_chop.tcl]
source [file join $cases noise_chop.tcl]

# Value of one "name = number" line of a script's output
proc noise_chop_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

# True when value is within the relative tolerance of expected
proc noise_chop_near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# Sweep with every chopped device at a and b, one resistor at c and d, gain 100
proc noise_chop_case {a b {c 0.5e-11} {d 1e-9}} {
    noise_chop_vectors [noise_chop_alike $a $b] [list n.xfront.xnet.xrg1.nr1 $c $d] 100.0
}

# Closed forms of that sweep's estimate: density at 1 kHz, and 0.1 to 10 Hz rms
proc noise_chop_expected {a {c 0.5e-11} {d 1e-9}} {
    set white [expr {22 * $a + $c}]
    list [expr {sqrt($white + $d / 1e3) / 100.0}] [expr {sqrt($white * 9.9 + $d * log(100.0)) / 100.0}]
}

test noise_chop-1 {a white plus 1/f spectrum fits back to its a and b} -body {
    set frequency [noise_chop_grid]
    set power [lmap f $frequency {expr {3e-12 + 4e-10 / $f}}]
    set result {}
    foreach {low high} {100 2512 0.1 1e5} {
        lassign [noise_chop::band $frequency $power $low $high] kept values
        lassign [noise_chop::fit $kept $values] a b
        lappend result [noise_chop_near $a 3e-12 0.01] [noise_chop_near $b 4e-10 0.01]
    }
    return $result
} -result {1 1 1 1}

test noise_chop-2 {the estimate keeps a, drops b, and integrates to the closed form} -body {
    lassign [noise_chop_expected 1e-12] density rms
    set figures [noise_chop::phase [noise_chop::load \
        [file join [noise_chop_run [noise_chop_case 1e-12 2e-10] [noise_chop_case 1e-12 2e-10]] noise_p1.raw]]]
    list [noise_chop_near [dict get $figures en_1k] $density 1e-3] \
        [noise_chop_near [dict get $figures lf_rms] $rms 2e-3] \
        [noise_chop_near [dict get $figures floor] [expr {sqrt(22e-12 + 0.5e-11) / 100.0}] 1e-3] \
        [noise_chop_near [dict get $figures fit_to_model] 1.0 0.01] \
        [noise_chop_near [dict get $figures removed_share] [expr {22 * 2e-13 / (22 * 1.2e-12 + 0.5e-11 + 1e-12)}] 0.01]
} -result {1 1 1 1 1}

test noise_chop-3 {twice the white part moves the figures} -body {
    lassign [noise_chop_expected 1e-12] single
    lassign [noise_chop_expected 2e-12] double
    set dir [noise_chop_run [noise_chop_case 2e-12 2e-10] [noise_chop_case 2e-12 2e-10]]
    lassign [run_script noise_chop.tcl $dir] status output
    set value [expr {[noise_chop_figure $output en_1k_nv] * 1e-9}]
    list $status [noise_chop_near $value $double 1e-3] [noise_chop_near $value $single 0.1]
} -result {0 1 0}

test noise_chop-4 {each phase reads its own sweep and phase 2 is the worse} -body {
    lassign [noise_chop_expected 1e-12] density_1 rms_1
    lassign [noise_chop_expected 2e-12] density_2 rms_2
    set dir [noise_chop_run [noise_chop_case 1e-12 2e-10] [noise_chop_case 2e-12 2e-10]]
    lassign [run_script noise_chop.tcl $dir] status output
    list $status \
        [noise_chop_near [noise_chop_figure $output en_1k_p1_nv] [expr {$density_1 * 1e9}] 1e-3] \
        [noise_chop_near [noise_chop_figure $output en_1k_p2_nv] [expr {$density_2 * 1e9}] 1e-3] \
        [noise_chop_near [noise_chop_figure $output en_1k_nv] [expr {$density_2 * 1e9}] 1e-3] \
        [noise_chop_near [noise_chop_figure $output lf_pp_uv] [expr {6.6 * $rms_2 * 1e6}] 2e-3]
} -result {0 1 1 1 1}

test noise_chop-5 {phase 1 the worse} -body {
    lassign [noise_chop_expected 2e-12] density_2 rms_2
    set dir [noise_chop_run [noise_chop_case 2e-12 2e-10] [noise_chop_case 1e-12 2e-10]]
    lassign [run_script noise_chop.tcl $dir] status output
    list $status \
        [noise_chop_near [noise_chop_figure $output en_1k_nv] [expr {$density_2 * 1e9}] 1e-3] \
        [noise_chop_near [noise_chop_figure $output lf_pp_uv] [expr {6.6 * $rms_2 * 1e6}] 2e-3]
} -result {0 1 1}

test noise_chop-6 {an unchopped resistor keeps its flicker} -body {
    lassign [noise_chop_expected 1e-12 0.5e-11 4e-9] density rms
    set figures [noise_chop::phase [noise_chop::load [file join \
        [noise_chop_run [noise_chop_case 1e-12 2e-10 0.5e-11 4e-9] [noise_chop_case 1e-12 2e-10]] noise_p1.raw]]]
    list [noise_chop_near [dict get $figures en_1k] $density 1e-3] [noise_chop_near [dict get $figures lf_rms] $rms 2e-3]
} -result {1 1}

test noise_chop-7 {phase lines parked the other way round fail} -body {
    set dir [noise_chop_run [noise_chop_case 1e-12 2e-10] [noise_chop_case 1e-12 2e-10] \
        "idd_p1 22e-6\ndrive_p1 -3.3\nidd_p2 22e-6\ndrive_p2 3.3\n"]
    run_script noise_chop.tcl $dir
} -match glob -result {1 *p1 - p2 is -3.3 V in phase p1, so the phase is not parked as named*}

test noise_chop-8 {a sweep with no chopped device fails} -body {
    set sweep [noise_chop_vectors {} {n.xfront.xnet.xrg1.nr1 1e-11 1e-9 n.xdiff.xr1_1.nr1 1e-12 0} 100.0]
    run_script noise_chop.tcl [noise_chop_run $sweep $sweep]
} -match glob -result {1 *noise_chop: no chopped device in the noise record*}

test noise_chop-9 {a missing mirror device fails by name} -body {
    set chopped {}
    foreach device [noise_chop_devices] {
        if {$device ne "n.xdiff.xamp.xm4b.nsg13_hv_nmos"} {
            lappend chopped $device 1e-12 2e-10
        }
    }
    set sweep [noise_chop_vectors $chopped {n.xfront.xnet.xrg1.nr1 1e-11 1e-9} 100.0]
    noise_chop::phase [noise_chop::load [file join [noise_chop_run $sweep $sweep] noise_p1.raw]]
} -returnCodes error -result {noise_chop: chopped devices missing from the noise record: n.xdiff.xamp.xm4b}

test noise_chop-10 {a cascode beside the pair is not taken for it} -body {
    set totals [dict create n.xfront.xa.xm1c.nsg13_hv_pmos 1 n.xdiff.xamp.xm3c.nsg13_hv_nmos 1]
    foreach device [noise_chop_devices] {
        dict set totals $device 1
    }
    set found [noise_chop::chopped_devices $totals]
    list [llength $found] [lsearch $found *xm1c*] [lsearch $found *xamp.xm3c*]
} -result {22 -1 -1}

test noise_chop-11 {a chopped device far from white plus 1/f fails} -body {
    set sweep [noise_chop_case 1e-12 2e-10]
    set frequency [lindex $sweep 1]
    set device [expr {[lsearch -exact $sweep onoise_n.xfront.xa.xm1.nsg13_hv_pmos] + 1}]
    set output [expr {[lsearch -exact $sweep onoise_spectrum] + 1}]
    set steep [lmap f $frequency {expr {sqrt(1e-12 + 2e-8 / ($f * $f))}}]
    set total [lmap old [lindex $sweep $output] was [lindex $sweep $device] now $steep {
        expr {sqrt($old * $old - $was * $was + $now * $now)}
    }]
    lset sweep $device $steep
    lset sweep $output $total
    lset sweep [expr {$output + 2}] [lmap x $total {expr {$x / 100.0}}]
    noise_chop::phase [noise_chop::load [file join [noise_chop_run $sweep $sweep] noise_p1.raw]]
} -returnCodes error -match glob -result {noise_chop: n.xfront.xa.xm1.nsg13_hv_pmos departs from its white plus 1/f fit by *}

test noise_chop-12 {device totals that miss the output noise fail} -body {
    set sweep [noise_chop_case 1e-12 2e-10]
    set index [lsearch -exact $sweep onoise_spectrum]
    lset sweep [expr {$index + 1}] [lmap x [lindex $sweep [expr {$index + 1}]] {expr {2.0 * $x}}]
    noise_chop::phase [noise_chop::load [file join [noise_chop_run $sweep $sweep] noise_p1.raw]]
} -returnCodes error -match glob -result {noise_chop: device totals of * do not add up to *}

test noise_chop-13 {a missing phase sweep fails} -body {
    set dir [noise_chop_run [noise_chop_case 1e-12 2e-10] [noise_chop_case 1e-12 2e-10]]
    file delete [file join $dir noise_p2.raw]
    run_script noise_chop.tcl $dir
} -match glob -result {1 *noise_chop: cannot read *noise_p2.raw*}

test noise_chop-14 {a nan in the sweep fails} -body {
    set dir [make_run [list noise_p1.raw [string map {"\t1.000000000000000e-01\n" "\tnan\n"} \
        [noise_chop_raw [noise_chop_case 1e-12 2e-10]]]]]
    noise_chop::load [file join $dir noise_p1.raw]
} -returnCodes error -match glob -result {noise_chop: * has 'nan' in frequency at point 0}

test noise_chop-15 {a cut-off sweep fails} -body {
    set text [noise_chop_raw [noise_chop_case 1e-12 2e-10]]
    set dir [make_run [list noise_p1.raw [string range $text 0 [expr {[string length $text] - 200}]]]]
    noise_chop::load [file join $dir noise_p1.raw]
} -returnCodes error -match glob -result {noise_chop: * holds * values, expected *}

test noise_chop-16 {the integrated plot in place of the spectrum fails} -body {
    set text [string map {"Noise Spectral Density Curves" "Integrated Noise"} [noise_chop_raw [noise_chop_case 1e-12 2e-10]]]
    noise_chop::load [file join [make_run [list noise_p1.raw $text]] noise_p1.raw]
} -returnCodes error -match glob -result {noise_chop: * holds 'Integrated Noise', not the noise spectrum}

test noise_chop-17 {a dead bias fails} -body {
    set dir [noise_chop_run [noise_chop_case 1e-12 2e-10] [noise_chop_case 1e-12 2e-10] \
        "idd_p1 22e-6\ndrive_p1 3.3\nidd_p2 1e-9\ndrive_p2 -3.3\n"]
    run_script noise_chop.tcl $dir
} -match glob -result {1 *supply current 0.001 uA in p2 is outside its window*}
