# start-up time from the two start-up transients

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval startup {}

# Time from the edge until the supply current stays inside [low, high] and
# out stays within tolerance of its settled value. The settled value is the
# mean over the last tail seconds. Errors when the run ends outside the window.
proc startup::settle_time {time idd out edge low high tolerance tail} {
    set count [llength $time]
    if {$count < 10 || [llength $idd] != $count || [llength $out] != $count} {
        error "startup: vectors of unequal or too short length"
    }
    set stop [lindex $time end]
    if {$edge >= $stop - $tail} {
        error "startup: edge at $edge s leaves no settled tail before $stop s"
    }

    # settled values
    set sum_out 0.0
    set sum_idd 0.0
    set samples 0
    foreach t $time i $idd v $out {
        if {$t >= $stop - $tail} {
            set sum_out [expr {$sum_out + $v}]
            set sum_idd [expr {$sum_idd + $i}]
            incr samples
        }
    }
    set final_out [expr {$sum_out / $samples}]
    set final_idd [expr {$sum_idd / $samples}]
    if {$final_idd < $low || $final_idd > $high} {
        return -code error -errorcode {MEASURE NOFIGURE} \
            [format "supply current %.3g A at the end is outside its window %.3g to %.3g A" $final_idd $low $high]
    }

    # first sample after the last one that is out of its window
    set settled $edge
    set bad 0
    foreach t $time i $idd v $out {
        if {$t < $edge} continue
        if {$bad} {
            set settled $t
            set bad 0
        }
        if {$i < $low || $i > $high || abs($v - $final_out) > $tolerance} {
            set bad 1
        }
    }
    if {$bad || $settled >= $stop - $tail} {
        return -code error -errorcode {MEASURE NOFIGURE} "out or the supply current still moves in the settled tail"
    }
    expr {$settled - $edge}
}

proc startup::main {dir} {
    set params [wrdata::params [file join $dir startup.par]]
    lassign [window::current] low high
    foreach key {tolerance tail} {
        if {![dict exists $params $key]} {
            error "startup: startup.par has no $key"
        }
    }
    # measure both cases, then print both or neither
    set figures {}
    set failed 0
    foreach case {ramp enable} {
        set data [wrdata::load [file join $dir startup_$case.dat]]
        if {![dict exists $params edge_$case]} {
            error "startup: startup.par has no edge_$case"
        }
        set status [catch {startup::settle_time \
            [wrdata::vector $data time] [wrdata::vector $data idd] [wrdata::vector $data out] \
            [dict get $params edge_$case] $low $high \
            [dict get $params tolerance] [dict get $params tail]} seconds options]
        if {$status == 0} {
            lappend figures $case [expr {$seconds * 1e6}]
        } elseif {[dict get $options -errorcode] eq {MEASURE NOFIGURE}} {
            puts "startup: $case case did not start: $seconds"
            set failed 1
        } else {
            return -options $options $seconds
        }
    }
    foreach {case microseconds} $figures {
        puts [format "t_start_%s_us = %.4g" $case $microseconds]
    }
    if {$failed} {
        puts "startup: no t_start_us figure, because a case did not start"
        return
    }
    foreach {case microseconds} $figures {
        puts [format "t_start_us = %.4g" $microseconds]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main [wrdata::rundir $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
