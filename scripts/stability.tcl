# phase margins from the Tian probe runs

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval stability {
    variable points {rest low high}
}

# Loop gain from the double injection at one probe. The probe source runs
# from the driver side (va) to the load side (vb); ip is the probe current
# of the current-injection run, flowing from the load side into the driver,
# and injected is the current put into the load side.
proc stability::loop_gain {va vb ip {injected 1.0}} {
    set one {1.0 0.0}
    set tv [cx::mul {-1.0 0.0} [cx::div $va $vb]]
    set ti [cx::div $ip [cx::sub [cx::real $injected] $ip]]
    set numerator [cx::sub [cx::mul $tv $ti] $one]
    set denominator [cx::add [cx::add $tv $ti] {2.0 0.0}]
    cx::div $numerator $denominator
}

# Phase margin in degrees at the only 0 dB crossing. Fails on a loop that
# is positive at low frequency, never crosses, or crosses more than once.
# The phase branch follows the reference (by default the loop gain itself),
# which must be well defined from the lowest frequency on.
proc stability::phase_margin {frequency gain {reference {}}} {
    set count [llength $frequency]
    if {$reference eq ""} {
        set reference $gain
    }
    if {$count < 3 || [llength $gain] != $count || [llength $reference] != $count} {
        error "stability: loop gain vectors of unequal or too short length"
    }
    set pi [expr {acos(-1.0)}]

    # unwrap the reference phase from the first point
    set phase0 [cx::arg [lindex $reference 0]]
    if {abs($phase0) > $pi / 2.0} {
        return -code error -errorcode {MEASURE NOFIGURE} \
            [format "loop gain has phase %.1f deg at %.3g Hz, so the loop is not negative feedback" \
                [expr {$phase0 * 180.0 / $pi}] [lindex $frequency 0]]
    }
    set phases {}
    set previous $phase0
    foreach value $reference loop $gain {
        set raw [cx::arg $value]
        while {$raw - $previous > $pi} { set raw [expr {$raw - 2.0 * $pi}] }
        while {$previous - $raw > $pi} { set raw [expr {$raw + 2.0 * $pi}] }
        set previous $raw

        # put the loop gain on the branch of its reference
        set offset [expr {[cx::arg $loop] - [cx::arg $value]}]
        while {$offset > $pi} { set offset [expr {$offset - 2.0 * $pi}] }
        while {$offset <= -$pi} { set offset [expr {$offset + 2.0 * $pi}] }
        lappend phases [expr {$raw + $offset}]
    }

    # find every 0 dB crossing
    set crossings {}
    for {set index 0} {$index < $count - 1} {incr index} {
        set m0 [cx::abs [lindex $gain $index]]
        set m1 [cx::abs [lindex $gain [expr {$index + 1}]]]
        if {($m0 >= 1.0 && $m1 < 1.0) || ($m0 < 1.0 && $m1 >= 1.0)} {
            lappend crossings $index
        }
    }
    if {[llength $crossings] == 0} {
        return -code error -errorcode {MEASURE NOFIGURE} "loop gain never crosses 0 dB inside the sweep"
    }
    if {[llength $crossings] > 1} {
        return -code error -errorcode {MEASURE NOFIGURE} \
            "loop gain crosses 0 dB [llength $crossings] times"
    }

    # interpolate on log magnitude against log frequency
    set index [lindex $crossings 0]
    set f0 [lindex $frequency $index]
    set f1 [lindex $frequency [expr {$index + 1}]]
    set l0 [expr {log([cx::abs [lindex $gain $index]])}]
    set l1 [expr {log([cx::abs [lindex $gain [expr {$index + 1}]]])}]
    set share [expr {$l0 / ($l0 - $l1)}]
    set p0 [lindex $phases $index]
    set p1 [lindex $phases [expr {$index + 1}]]
    set phase [expr {$p0 + $share * ($p1 - $p0)}]
    set crossing [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
    list [expr {180.0 + $phase * 180.0 / $pi}] $crossing
}

# Probe quantities of one loop: probe d alone, or the two input probes
# added (common mode, injected in phase) or subtracted (differential mode,
# injected in antiphase). Returns {va vb ip injected}.
proc stability::loop_quantities {data loop} {
    if {$loop eq "diff"} {
        return [list [wrdata::vector $data va_d] [wrdata::vector $data vb_d] [wrdata::vector $data ip_d] 1.0]
    }
    set sign [dict get {cm 1.0 dm -1.0} $loop]
    set result {}
    foreach name {va vb ip} {
        set combined {}
        foreach a [wrdata::vector $data ${name}_a] b [wrdata::vector $data ${name}_b] {
            lappend combined [cx::add $a [cx::mul [cx::real $sign] $b]]
        }
        lappend result $combined
    }
    lappend result 2.0
}

# Margin of one loop in one loop file, as {margin crossing}. The phase
# branch follows the voltage-injection loop gain, because with the operating
# points of the two amplifiers apart the two loops couple, and the current
# injection alone then turns the combined loop gain over where it is far
# above 0 dB.
proc stability::loop_margin {data loop} {
    set frequency [wrdata::vector $data [dict get $data __scale]]
    lassign [stability::loop_quantities $data $loop] vas vbs ips injected
    set gain {}
    set voltage {}
    foreach va $vas vb $vbs ip $ips {
        lappend gain [stability::loop_gain $va $vb $ip $injected]
        lappend voltage [cx::mul {-1.0 0.0} [cx::div $va $vb]]
    }
    stability::phase_margin $frequency $gain $voltage
}

# Open-loop gain of one amplifier with its real load at the lowest
# frequency: the loop gain over the feedback factor from the load side
# back to that amplifier's inputs
proc stability::open_loop_gain {data loop probe} {
    lassign [stability::loop_quantities $data $loop] vas vbs ips injected
    set gain [stability::loop_gain [lindex $vas 0] [lindex $vbs 0] [lindex $ips 0] $injected]
    set vb [lindex [wrdata::vector $data vb_$probe] 0]
    set error [lindex [wrdata::vector $data ve_$probe] 0]
    expr {[cx::abs $gain] / [cx::abs [cx::div $error $vb]]}
}

# Booster step: peak deviation, ringing and settling of the tail headroom
proc stability::booster_step {time headroom step} {
    set final [lindex $headroom end]
    set before {}
    foreach t $time h $headroom {
        if {$t < $step} { set before $h }
    }
    if {$before eq ""} {
        error "stability: booster record starts after its step"
    }
    set peak 0.0
    set peak_time $step
    foreach t $time h $headroom {
        if {$t >= $step && abs($h - $final) > abs($peak)} {
            set peak [expr {$h - $final}]
            set peak_time $t
        }
    }
    if {$peak == 0.0} {
        error "stability: booster record does not move after its step"
    }
    set opposite 0.0
    set settle $step
    foreach t $time h $headroom {
        if {$t < $step} continue
        set deviation [expr {$h - $final}]
        if {$t > $peak_time && $deviation * $peak < 0.0 && abs($deviation) > $opposite} {
            set opposite [expr {abs($deviation)}]
        }
        if {abs($deviation) > 0.1 * abs($peak)} {
            set settle $t
        }
    }
    list [expr {1e3 * $peak}] [expr {100.0 * $opposite / abs($peak)}] [expr {1e6 * ($settle - $step)}]
}

proc stability::main {dir} {
    variable points
    set params [wrdata::guarded_params $dir stability]
    if {[dict size $params] == 0} {
        return
    }

    # every loop at every point, in each parked phase when the bench chops
    set names $points
    if {[dict exists $params phases]} {
        set phases [dict get $params phases]
        if {$phases != 2} {
            error "stability: $phases parked phases, where a chopped bench has 2"
        }
        set names {}
        foreach phase {p1 p2} {
            foreach point $points {
                lappend names ${point}_$phase
            }
        }
    }
    set margins [dict create input {} diff {}]
    set failed [dict create input 0 diff 0]
    foreach point $names {
        foreach loop {cm dm diff} {
            set stage [expr {$loop eq "diff" ? "diff" : "input"}]
            set data [wrdata::load [file join $dir loop_${point}_$loop.dat]]
            if {[catch {stability::loop_margin $data $loop} result options]} {
                if {[dict get $options -errorcode] ne {MEASURE NOFIGURE}} {
                    return -options $options $result
                }
                puts "stability: $point $loop loop: $result"
                dict set failed $stage 1
                continue
            }
            lassign $result margin crossing
            puts [format "pm_%s_%s = %.4g" $point $loop $margin]
            puts [format "fc_%s_%s_khz = %.4g" $point $loop [expr {$crossing / 1e3}]]
            dict lappend margins $stage $margin
            if {$loop eq "dm"} {
                foreach probe {a b} {
                    puts [format "a0_%s_%s = %.5g" $point $probe [stability::open_loop_gain $data dm $probe]]
                }
            } elseif {$loop eq "diff"} {
                puts [format "a0_%s_d = %.5g" $point [stability::open_loop_gain $data diff d]]
            }
        }
    }

    # booster loop step
    set data [wrdata::load [file join $dir booster.dat]]
    lassign [stability::booster_step [wrdata::vector $data time] [wrdata::vector $data headroom] \
        [dict get $params step]] peak ring settle
    puts [format "booster_peak_mv = %.4g" $peak]
    puts [format "booster_ring_pct = %.4g" $ring]
    puts [format "booster_settle_us = %.4g" $settle]

    # lowest margin of each stage, or none when one of its loops failed
    foreach {stage figure} {input pm_input diff pm_diff} {
        if {[dict get $failed $stage]} {
            puts "stability: no $figure figure, because a loop failed"
        } else {
            puts [format "%s = %.4g" $figure [tcl::mathfunc::min {*}[dict get $margins $stage]]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stability::main [wrdata::rundir $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
