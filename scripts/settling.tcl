# step response and overload recovery

source [file join [file dirname [info script]] lines.tcl]

namespace eval settling {
    # final values are the mean of the last 100 us before the next edge
    variable tail 100e-6
    variable fraction 1e-3
    variable window {-100e-6 300e-6}
}

# Fail unless time and values are equal-length numeric vectors with rising time
proc settling::check {time values} {
    set count [llength $time]
    if {$count < 10 || [llength $values] != $count} {
        error "settling: record of unequal or too short length"
    }
    set previous {}
    foreach t $time v $values {
        if {![wrdata::number $t] || ![wrdata::number $v]} {
            error "settling: record holds '$t $v', which is not a number pair"
        }
        if {$previous ne "" && $t < $previous} {
            error "settling: time falls at $t s"
        }
        set previous $t
    }
}

# Mean over the last tail seconds before stop, failing unless every sample
# there lies within band of it
proc settling::final {time values stop tail band} {
    set final [lines::mean $time $values [expr {$stop - $tail}] $stop]
    foreach t $time v $values {
        if {$t >= $stop - $tail && $t <= $stop && abs($v - $final) > $band} {
            error [format "settling: the record still moves by %.4g V at %.6g s, in the last %.4g s before %.6g s" \
                [expr {$v - $final}] $t $tail $stop]
        }
    }
    return $final
}

# Time from edge until values stay within band of final, up to stop
proc settling::settle {time values edge stop final band} {
    set last {}
    set index 0
    foreach t $time v $values {
        if {$t >= $edge && $t <= $stop && abs($v - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last eq ""} {
        return 0.0
    }
    set next [expr {$last + 1}]
    if {$next >= [llength $time] || [lindex $time $next] > $stop} {
        error "settling: out is outside its band at $stop s"
    }

    # interpolate the band crossing after the last sample outside it
    set t0 [lindex $time $last]
    set t1 [lindex $time $next]
    set e0 [expr {[lindex $values $last] - $final}]
    set e1 [expr {[lindex $values $next] - $final}]
    set level [expr {$e0 > 0.0 ? $band : -$band}]
    set crossing [expr {$t0 + ($t1 - $t0) * ($e0 - $level) / ($e0 - $e1)}]
    expr {max($crossing, $edge) - $edge}
}

# First time after start at which values reach level, moving in direction sign
proc settling::reach {time values start stop level sign} {
    set previous {}
    foreach t $time v $values {
        if {$t < $start} {
            set previous [list $t $v]
            continue
        }
        if {$t > $stop} break
        if {$sign * ($v - $level) >= 0.0} {
            if {$previous eq ""} {
                return $t
            }
            lassign $previous tp vp
            if {$sign * ($vp - $level) >= 0.0 || $v == $vp} {
                return $t
            }
            return [expr {$tp + ($t - $tp) * ($level - $vp) / ($v - $vp)}]
        }
        set previous [list $t $v]
    }
    error [format "settling: out never reaches %.4g V between %.6g and %.6g s" $level $start $stop]
}

# Slope from 10 % to 90 % of the step and the largest slope, both in the
# direction of the step, in V/s
proc settling::slew {time values edge stop initial final} {
    set step [expr {$final - $initial}]
    if {$step == 0.0} {
        error "settling: no step at $edge s"
    }
    set sign [expr {$step > 0.0 ? 1.0 : -1.0}]
    set t10 [settling::reach $time $values $edge $stop [expr {$initial + 0.1 * $step}] $sign]
    set t90 [settling::reach $time $values $t10 $stop [expr {$initial + 0.9 * $step}] $sign]
    if {$t90 <= $t10} {
        error "settling: 10 % and 90 % points coincide at $t10 s"
    }
    set slope [expr {0.8 * abs($step) / ($t90 - $t10)}]
    set largest 0.0
    foreach x0 [lrange $time 0 end-1] x1 [lrange $time 1 end] y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$x0 < $edge || $x1 > $stop || $x1 <= $x0} continue
        set largest [expr {max($largest, $sign * ($y1 - $y0) / ($x1 - $x0))}]
    }
    list $slope $largest
}

# Larger of two settling times, with the case that gave it
proc settling::worst {cases} {
    set worst {}
    foreach {name seconds} $cases {
        if {$worst eq "" || $seconds > [lindex $worst 1]} {
            set worst [list $name $seconds]
        }
    }
    if {$worst eq ""} {
        error "settling: no case to compare"
    }
    return $worst
}

# Record and parameters of one run, after the bias check before the first edge
proc settling::load {dir bench corner first} {
    set path [file join $dir $bench.par]
    set params [wrdata::params $path]
    set data [wrdata::load [file join $dir $bench.dat]]
    set time [wrdata::vector $data time]
    foreach name {idd out} {
        settling::check $time [wrdata::vector $data $name]
    }
    set idd [lines::mean $time [wrdata::vector $data idd] [lines::param $params settled_from $path] \
        [lines::param $params $first $path]]
    lines::bias $idd $corner
    list $params $data $path $idd
}

# Recovery of one corner, both overloads, in microseconds
proc settling::recovery_measure {runs data_folder corner} {
    variable tail
    variable fraction
    set dir [lines::folder $runs recovery $corner]
    lassign [settling::load $dir recovery $corner over_pos] params data path idd
    set time [wrdata::vector $data time]
    set out [wrdata::vector $data out]
    set ref [wrdata::vector $data ref]

    # settle from each return to +5 mV, band 0.1 % of the final output above ref
    set cases {}
    set rows {}
    foreach {name edge stop} {positive return_pos over_neg negative return_neg stop} {
        set edge [lines::param $params $edge $path]
        set stop [lines::param $params $stop $path]
        set level [expr {[lines::mean $time $out [expr {$stop - $tail}] $stop] - \
            [lines::mean $time $ref [expr {$stop - $tail}] $stop]}]
        set band [expr {$fraction * abs($level)}]
        set final [settling::final $time $out $stop $tail $band]
        set seconds [settling::settle $time $out $edge $stop $final $band]
        lappend cases $name $seconds
        dict set rows $name [settling::around $time $out $edge $final $band]
    }
    if {$data_folder ne ""} {
        foreach name {positive negative} {
            records::write [file join $data_folder recovery_${name}_$corner.dat] {time_us out_v error_mv band_mv} \
                [dict get $rows $name]
        }
    }
    lassign [settling::worst $cases] worst seconds
    list $corner [expr {1e6 * [dict get $cases positive]}] [expr {1e6 * [dict get $cases negative]}] \
        [expr {1e6 * $seconds}] [expr {1e3 * $band}] [expr {1e6 * $idd}]
}

# Plot rows around an edge: time from the edge in us, out, its error and the band in mV
proc settling::around {time values edge final band} {
    variable window
    lassign $window before after
    set rows {}
    foreach t $time v $values {
        if {$t < $edge + $before - 1e-9 || $t > $edge + $after + 1e-9} continue
        lappend rows [list [expr {1e6 * ($t - $edge)}] $v [expr {1e3 * ($v - $final)}] [expr {1e3 * $band}]]
    }
    return $rows
}

# Step response of one corner, rising and falling
proc settling::step_measure {runs corner} {
    variable tail
    variable fraction
    set dir [lines::folder $runs step $corner]
    lassign [settling::load $dir step $corner rise] params data path idd
    set time [wrdata::vector $data time]
    set out [wrdata::vector $data out]
    set row [list $corner]
    set cases {}
    foreach {name edge stop} {rising rise fall falling fall stop} {
        set edge [lines::param $params $edge $path]
        set stop [lines::param $params $stop $path]

        # step between the settled levels either side of the edge, band 0.1 % of it
        set initial [lines::mean $time $out [expr {$edge - $tail}] $edge]
        set level [lines::mean $time $out [expr {$stop - $tail}] $stop]
        set band [expr {$fraction * abs($level - $initial)}]
        set final [settling::final $time $out $stop $tail $band]
        lassign [settling::slew $time $out $edge $stop $initial $final] slope largest
        set seconds [settling::settle $time $out $edge $stop $final $band]
        lappend cases $name $seconds
        lappend row [expr {$slope * 1e-6}] [expr {$largest * 1e-6}] [expr {1e6 * $seconds}]
    }
    lappend row [expr {1e6 * [lindex [settling::worst $cases] 1]}] [expr {1e6 * $idd}]
}

proc settling::recovery {runs data_folder} {
    variable fraction
    file mkdir $data_folder
    puts "overload recovery from $runs: +30 mV or -30 mV for 1 ms, then +5 mV"
    lassign [lines::collect [list settling::recovery_measure $runs $data_folder]] rows dead
    lines::show "  time from the edge to +5 mV until out stays within [expr {100 * $fraction}] % of its final value above ref" \
        {corner from_plus_us from_minus_us worst_us band_mv idd_ua} $rows
    lines::finish recovery $dead
}

proc settling::step {runs} {
    variable fraction
    puts "step response from $runs: -10 mV to +10 mV and back"
    lassign [lines::collect [list settling::step_measure $runs]] rows dead
    lines::show "  slope from 10 % to 90 % and largest slope in V/us, settling to [expr {100 * $fraction}] % of the step in us" \
        {corner rise_slew rise_peak rise_settle_us fall_slew fall_peak fall_settle_us worst_settle_us idd_ua} $rows
    lines::finish step $dead
}

proc settling::main {args} {
    set args [lassign $args what]
    switch -- $what {
        recovery {
            if {[llength $args] != 2} {
                error "usage: tclsh scripts/settling.tcl recovery RUN_FOLDER DATA_FOLDER"
            }
            settling::recovery {*}$args
        }
        step {
            if {[llength $args] != 1} {
                error "usage: tclsh scripts/settling.tcl step RUN_FOLDER"
            }
            settling::step {*}$args
        }
        default {
            error "usage: tclsh scripts/settling.tcl recovery|step RUN_FOLDER ?DATA_FOLDER?"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settling::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
