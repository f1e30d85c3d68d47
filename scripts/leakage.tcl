# shutdown current, input bias current and input capacitance

source [file join [file dirname [info script]] lines.tcl]

namespace eval leakage {
    # the shutdown current is the mean over the last tenth of the run, and it
    # counts as settled when it moved less than 5 % since the run's middle
    variable last 0.1
    variable drift 0.05
    variable frequency 1e3

    # ngspice's default abstol, below which a current is no more than a bound
    variable abstol 1e-12
}

# Shutdown current at the end of a transient: {current state}, where state is
# settled, or falling or bound when the figure is only an upper bound
proc leakage::settled_current {time idd} {
    variable last
    variable drift
    variable abstol
    set count [llength $time]
    if {$count < 10 || [llength $idd] != $count} {
        error "leakage: supply record of unequal or too short length"
    }
    foreach t $time i $idd {
        if {![wrdata::number $t] || ![wrdata::number $i]} {
            error "leakage: supply record holds '$t $i', which is not a number pair"
        }
    }
    set stop [lindex $time end]
    set final [lines::mean $time $idd [expr {(1.0 - $last) * $stop}] $stop]
    set middle [lines::mean $time $idd [expr {(0.5 - $last) * $stop}] [expr {0.5 * $stop}]]
    if {$final <= 0.0} {
        error [format "leakage: the supply current ends at %.4g A, which is no leakage" $final]
    }
    if {abs($middle / $final - 1.0) <= $drift} {
        return [list $final settled]
    }
    if {$middle > $final} {
        return [list $final falling]
    }

    # Give a rise below the solver's tolerance as a bound, because ngspice does not
    # resolve it.
    if {$final < $abstol} {
        return [list $final bound]
    }
    error [format "leakage: the supply current still rises, from %.4g A to %.4g A" $middle $final]
}

# Shutdown row of one corner: corner, supply current in pA, its state, the
# current that ref supplies in uA, and out in mV
proc leakage::shutdown_measure {runs corner} {
    variable last
    set dir [lines::folder $runs shutdown $corner]
    set data [wrdata::load [file join $dir shutdown.dat]]
    set time [wrdata::vector $data time]
    lassign [leakage::settled_current $time [wrdata::vector $data idd]] current state
    set start [expr {(1.0 - $last) * [lindex $time end]}]
    set stop [lindex $time end]
    set ref [lines::mean $time [wrdata::vector $data iref] $start $stop]
    set out [lines::mean $time [wrdata::vector $data out] $start $stop]
    list $corner [expr {$current * 1e12}] $state [expr {$ref * 1e6}] [expr {$out * 1e3}]
}

# Fail when ngspice fell back to a transient operating point
proc leakage::direct_op {dir} {
    set log [wrdata::slurp [file join $dir run.log] leakage]
    if {[string first "Transient op started" $log] >= 0} {
        error "leakage: the operating point in $dir needed the transient fallback"
    }
}

# Capacitance of an admittance at one frequency, in F
proc leakage::capacitance {frequency admittance} {
    expr {[lindex $admittance 1] / (2.0 * acos(-1.0) * $frequency)}
}

# Input row of one corner: corner, bias currents in fA, capacitances in pF, supply current
proc leakage::inbias_measure {runs corner} {
    variable frequency
    set dir [lines::folder $runs inbias $corner]
    set path [file join $dir inbias.par]
    set params [wrdata::params $path]
    set idd [lines::bias [lines::param $params idd $path] $corner]
    leakage::direct_op $dir

    # read the admittances at 1 kHz
    set data [wrdata::load [file join $dir inbias.dat]]
    set scale [wrdata::vector $data [dict get $data __scale]]
    set row [list $corner [expr {1e15 * [lines::param $params ibias_inp $path]}] \
        [expr {1e15 * [lines::param $params ibias_inn $path]}]]
    foreach name {yp yn} {
        set found {}
        foreach f $scale y [wrdata::vector $data $name] {
            if {[llength $y] != 2} {
                error "leakage: $dir/inbias.dat holds no complex $name"
            }
            if {abs($f / $frequency - 1.0) < 1e-6} {
                set found $y
            }
        }
        if {$found eq ""} {
            error "leakage: $dir/inbias.dat has no point at [format %g $frequency] Hz"
        }
        lappend row [expr {1e12 * [leakage::capacitance $frequency $found]}]
    }
    lappend row [expr {1e6 * $idd}]
}

proc leakage::shutdown {runs} {
    variable abstol
    puts "shutdown current from $runs: supply ramp with en low, no rshunt"
    lassign [lines::collect [list leakage::shutdown_measure $runs]] rows dead
    lines::show "  currents at the end of the transient, mean of its last tenth" \
        {corner idd_pa state iref_ua out_mv} $rows
    foreach row $rows {
        if {[lindex $row 1] < 1e12 * $abstol} {
            puts "  [lindex $row 0]: the supply current is below ngspice's current tolerance of\
                [format %g [expr {1e12 * $abstol}]] pA, so it is a bound"
        }
    }
}

proc leakage::inbias {runs} {
    variable frequency
    puts "input bias current and capacitance from $runs: operating point and AC, no rshunt"
    lassign [lines::collect [list leakage::inbias_measure $runs]] rows dead
    lines::show "  current into each input, capacitance from the imaginary part of its admittance at [format %g $frequency] Hz" \
        {corner inp_fa inn_fa cin_inp_pf cin_inn_pf idd_ua} $rows
    lines::finish inbias $dead
}

proc leakage::main {args} {
    set args [lassign $args what]
    if {$what ni {shutdown inbias} || [llength $args] != 1} {
        error "usage: tclsh scripts/leakage.tcl shutdown|inbias RUN_FOLDER"
    }
    leakage::$what {*}$args
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {leakage::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
