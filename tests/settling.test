# step response and overload recovery tests

source [file join $root scripts settling.tcl]

# Time grid from 0 to stop in steps of step seconds
proc settling_grid {stop step} {
    set grid {}
    for {set index 0} {$index * $step <= $stop * (1.0 + 1e-9)} {incr index} {
        lappend grid [expr {$index * $step}]
    }
    return $grid
}

# First-order move from initial to final starting at edge
proc settling_exponential {t edge initial final tau} {
    if {$t < $edge} {
        return $initial
    }
    expr {$final + ($initial - $final) * exp(-($t - $edge) / $tau)}
}

# Output that moves to each {edge target tau} in turn from a start level
proc settling_output {grid start moves} {
    lmap t $grid {
        set value $start
        set level $start
        foreach move $moves {
            lassign $move edge target tau
            if {$t < $edge} break
            set value [settling_exponential $t $edge $level $target $tau]
            set level $target
        }
        set value
    }
}

# Text of a written file
proc settling_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Decaying ring about final after edge: amplitude, time constant and period
proc settling_ring {grid edge final amplitude tau period} {
    lmap t $grid {
        if {$t < $edge} {
            expr {$final + $amplitude}
        } else {
            set x [expr {$t - $edge}]
            expr {$final + $amplitude * exp(-$x / $tau) * cos(2.0 * acos(-1.0) * $x / $period)}
        }
    }
}

# Last time the analytic ring leaves the band, found by a fine scan and bisection
proc settling_ring_answer {amplitude tau period band} {
    set error [list apply {{amplitude tau period x} {
        expr {abs($amplitude * exp(-$x / $tau) * cos(2.0 * acos(-1.0) * $x / $period))}
    }} $amplitude $tau $period]
    set x [expr {$tau * log($amplitude / $band)}]
    while {[{*}$error $x] < $band} {
        set x [expr {$x - 1e-9}]
    }
    set low $x
    set high [expr {$x + 1e-9}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$error $middle] > $band} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

test settling-1 {an exponential settles after tau times ln(step / band)} -body {
    set grid [settling_grid 400e-6 0.1e-6]
    set out [lmap t $grid {settling_exponential $t 100e-6 0.5 2.5 10e-6}]
    format %.4g [expr {1e6 * [settling::settle $grid $out 100e-6 400e-6 2.5 2e-3]}]
} -result [format %.4g [expr {10.0 * log(2.0 / 2e-3)}]]

test settling-2 {a falling exponential settles in the same time} -body {
    set grid [settling_grid 400e-6 0.1e-6]
    set out [lmap t $grid {settling_exponential $t 100e-6 2.5 0.5 10e-6}]
    format %.4g [expr {1e6 * [settling::settle $grid $out 100e-6 400e-6 0.5 2e-3]}]
} -result 69.08

test settling-3 {the time counts from the edge given} -body {
    set grid [settling_grid 400e-6 0.1e-6]
    set out [lmap t $grid {settling_exponential $t 100e-6 0.5 2.5 10e-6}]
    format %.4g [expr {1e6 * [settling::settle $grid $out 90e-6 400e-6 2.5 2e-3]}]
} -result 79.08

test settling-4 {a ring settles at its last excursion out of the band, not at its envelope} -body {
    set grid [settling_grid 400e-6 0.05e-6]
    set out [settling_ring $grid 100e-6 2.0 0.3 20e-6 7e-6]
    set measured [expr {1e6 * [settling::settle $grid $out 100e-6 400e-6 2.0 1e-3]}]
    set answer [expr {1e6 * [settling_ring_answer 0.3 20e-6 7e-6 1e-3]}]
    list [expr {abs($measured - $answer) < 0.02}] [expr {$answer < 20.0 * log(300.0) - 0.5}] [format %.3g $answer]
} -result {1 1 112}

test settling-5 {a record still moving in its tail fails} -body {
    set grid [settling_grid 400e-6 0.1e-6]
    set out [lmap t $grid {settling_exponential $t 100e-6 0.5 2.5 60e-6}]
    settling::final $grid $out 400e-6 100e-6 2e-3
} -returnCodes error -match glob -result {settling: the record still moves by*in the last 0.0001 s before 0.0004 s}

test settling-6 {a record that stops early does not cover its tail} -body {
    set grid [settling_grid 300e-6 0.1e-6]
    set out [lrepeat [llength $grid] 2.5]
    settling::final $grid $out 400e-6 100e-6 2e-3
} -returnCodes error -result {lines: the record does not cover 0.0003 to 0.0004 s}

test settling-7 {a linear ramp of 0.2 V/us gives 0.2 V/us both ways} -body {
    set grid [settling_grid 200e-6 0.1e-6]
    set out [lmap t $grid {expr {min(2.5, max(0.5, 0.5 + 0.2e6 * ($t - 100e-6)))}}]
    lmap value [settling::slew $grid $out 100e-6 200e-6 0.5 2.5] {format %.4g [expr {$value * 1e-6}]}
} -result {0.2 0.2}

test settling-8 {an exponential gives 0.8 step / (tau ln 9) and about step / tau, rising or falling} -body {
    set grid [settling_grid 300e-6 0.01e-6]
    set rows {}
    foreach {initial final} {0.5 2.5 2.5 0.5} {
        set out [lmap t $grid {settling_exponential $t 100e-6 $initial $final 10e-6}]
        lappend rows [lmap value [settling::slew $grid $out 100e-6 300e-6 $initial $final] {format %.4g [expr {$value * 1e-6}]}]
    }
    list $rows [format %.4g [expr {1.6 / (10.0 * log(9.0))}]]
} -result {{{0.07282 0.1999} {0.07282 0.1999}} 0.07282}

test settling-9 {a step with no movement fails} -body {
    set grid [settling_grid 300e-6 0.1e-6]
    settling::slew $grid [lrepeat [llength $grid] 1.5] 100e-6 300e-6 1.5 1.5
} -returnCodes error -result {settling: no step at 100e-6 s}

test settling-10 {an output that never reaches 90 % fails} -body {
    set grid [settling_grid 300e-6 0.1e-6]
    set out [lmap t $grid {settling_exponential $t 100e-6 0.5 1.0 10e-6}]
    settling::slew $grid $out 100e-6 300e-6 0.5 2.5
} -returnCodes error -match glob -result {settling: out never reaches 2.3 V*}

test settling-11 {the worse case is the longer, in either order} -body {
    list [settling::worst {positive 12e-6 negative 30e-6}] [settling::worst {positive 30e-6 negative 12e-6}]
} -result {{negative 30e-6} {positive 30e-6}}

test settling-12 {garbled records fail} -body {
    set results {}
    foreach {time values} {
        {0 1 2 3 4 5 6 7 8 9} {1 1 1 1 1 1 1 1 1}
        {0 1 2 3 4 5 6 7 8 9} {1 1 1 1 x 1 1 1 1 1}
        {0 1 2 3 5 4 6 7 8 9} {1 1 1 1 1 1 1 1 1 1}
    } {
        catch {settling::check $time $values} message
        lappend results $message
    }
    set results
} -result {{settling: record of unequal or too short length} {settling: record holds '4 x', which is not a number pair} {settling: time falls at 4 s}}

# Run folder of the recovery bench at each corner; taus are {positive negative} in s
proc settling_recovery_runs {corners taus {idd {tt 25e-6 ss_cold 18e-6 ff_hot 35e-6}}} {
    set grid [settling_grid 1150e-6 0.2e-6]
    set params "settled_from 20e-6\nover_pos 50e-6\nreturn_pos 200e-6\nover_neg 600e-6\nreturn_neg 750e-6\nstop 1150e-6\n"
    set files {}
    foreach corner $corners {
        lassign [dict get $taus $corner] positive negative
        set out [settling_output $grid 2.0 [list {50e-6 3.2 2e-6} [list 200e-6 2.0 $positive] \
            {600e-6 0.01 2e-6} [list 750e-6 2.0 $negative]]]
        set rows {}
        foreach t $grid value $out {
            lappend rows [list $t [dict get $idd $corner] 0.0 $value 1.5]
        }
        lappend files spec/recovery/$corner/recovery.par $params \
            spec/recovery/$corner/recovery.dat [table "time idd vdiff out ref" $rows]
    }
    make_tree $files
}

test settling-13 {recovery of both overloads at every corner, the worse picked} -body {
    set runs [settling_recovery_runs {tt ss_cold ff_hot} {tt {10e-6 5e-6} ss_cold {5e-6 10e-6} ff_hot {4e-6 4e-6}}]
    set data [file join $runs data]
    settling::recovery $runs $data
    lrange [split [string trim [lindex [split [settling_read [file join $data recovery_negative_ss_cold.dat]] \n] 0]]] 0 end
} -match regexp -output {tt +77\.83 +41\.45 +77\.83 +0\.5 +25\n +ss_cold +38\.92 +82\.89 +82\.89 +0\.5 +18\n +ff_hot +31\.13 +33\.16 +33\.16 +0\.5 +35\n} \
    -result {time_us out_v error_mv}

test settling-14 {recovery plot data run from 100 us before the edge to 300 us after it} -body {
    set runs [settling_recovery_runs {tt ss_cold ff_hot} {tt {10e-6 5e-6} ss_cold {5e-6 10e-6} ff_hot {4e-6 4e-6}}]
    set data [file join $runs data]
    settling::recovery $runs $data
    set lines [split [string trim [settling_read [file join $data recovery_positive_tt.dat]]] \n]
    lassign [lindex $lines 1] start out error band
    list [lindex $lines 0] [format %.4g $start] $out [format %.4g $error] $band [lindex [lindex $lines end] 0] [llength $lines]
} -match glob -output * -result {{time_us out_v error_mv band_mv} -100 3.2 1200 0.5 300 2002}

test settling-15 {a dead bias gives no recovery figure at that corner} -body {
    set runs [settling_recovery_runs {tt ss_cold ff_hot} {tt {10e-6 5e-6} ss_cold {5e-6 10e-6} ff_hot {4e-6 4e-6}} \
        {tt 25e-6 ss_cold 18e-6 ff_hot 1e-6}]
    settling::recovery $runs [file join $runs data]
} -returnCodes error -match glob -output "*ff_hot: no figure, supply current 1 uA is outside the ff_hot window*" \
    -result {recovery: no figure at ff_hot, because the bias is dead there}

test settling-16 {a recovery run without its record fails} -body {
    set runs [settling_recovery_runs {tt ss_cold ff_hot} {tt {10e-6 5e-6} ss_cold {5e-6 10e-6} ff_hot {4e-6 4e-6}}]
    file delete [file join $runs spec/recovery/ss_cold/recovery.dat]
    lindex [run_script settling.tcl recovery $runs [file join $runs data]] 0
} -result 1

test settling-17 {a recovery parameter file without an edge fails} -body {
    set runs [settling_recovery_runs {tt ss_cold ff_hot} {tt {10e-6 5e-6} ss_cold {5e-6 10e-6} ff_hot {4e-6 4e-6}}]
    set channel [open [file join $runs spec/recovery/tt/recovery.par] w]
    puts $channel "settled_from 20e-6\nover_pos 50e-6\nreturn_pos 200e-6\nover_neg 600e-6\nstop 1150e-6"
    close $channel
    settling::recovery $runs [file join $runs data]
} -returnCodes error -match glob -output * -result {lines: *tt/recovery.par has no return_neg}

# Run folder of the step bench: {rising falling} taus at each corner
proc settling_step_runs {taus} {
    set grid [settling_grid 700e-6 0.1e-6]
    set params "settled_from 20e-6\nrise 100e-6\nfall 400e-6\nstop 700e-6\n"
    set files {}
    foreach {corner pair} $taus {
        lassign $pair rising falling
        set out [settling_output $grid 0.5 [list [list 100e-6 2.5 $rising] [list 400e-6 0.5 $falling]]]
        set idd [dict get {tt 25e-6 ss_cold 18e-6 ff_hot 35e-6} $corner]
        set rows {}
        foreach t $grid value $out {
            lappend rows [list $t $idd 0.0 $value]
        }
        lappend files spec/step/$corner/step.par $params spec/step/$corner/step.dat [table "time idd vdiff out" $rows]
    }
    make_tree $files
}

test settling-18 {step response both ways at every corner, the slower settling picked} -body {
    settling::step [settling_step_runs {tt {10e-6 5e-6} ss_cold {5e-6 10e-6} ff_hot {8e-6 8e-6}}]
} -match regexp -output {tt +0\.07282 +0\.1\d+ +69\.08 +0\.1456 +0\.3\d+ +34\.54 +69\.08 +25\n +ss_cold +0\.1456 +0\.3\d+ +34\.54 +0\.07282 +0\.1\d+ +69\.08 +69\.08 +18\n +ff_hot +0\.09102 +0\.2\d+ +55\.26 +0\.09102 +0\.2\d+ +55\.26 +55\.26 +35\n}

test settling-19 {a step record with a garbled field fails} -body {
    set runs [settling_step_runs {tt {10e-6 5e-6} ss_cold {5e-6 10e-6} ff_hot {8e-6 8e-6}}]
    set path [file join $runs spec/step/ss_cold/step.dat]
    set text [settling_read $path]
    set channel [open $path w]
    puts -nonewline $channel [regsub {\n(\S+) (\S+) (\S+) \S+\n} $text "\n\\1 \\2 \\3 garbled\n"]
    close $channel
    settling::step $runs
} -returnCodes error -match glob -output * -result {wrdata: *field 'garbled' is not a number}

test settling-20 {the script names its two reductions} -body {
    lassign [run_script settling.tcl slew build] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: tclsh scripts/settling.tcl recovery|step RUN_FOLDER ?DATA_FOLDER?}}
