# figures from the function, offset and power transients

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval transient {}

# Gain from two settled samples of opposite differential input
proc transient::function_gain {time out vdiff t1 t2} {
    set swing [expr {[wrdata::at $time $vdiff $t1] - [wrdata::at $time $vdiff $t2]}]
    if {abs($swing) < 1e-3} {
        error "function: differential input moves by [expr {$swing * 1e3}] mV between the samples"
    }
    expr {([wrdata::at $time $out $t1] - [wrdata::at $time $out $t2]) / $swing}
}

# Mean supply current over the settled tail, against the working window
proc transient::tail_bias {time idd params} {
    set mean [wrdata::tail_mean $time $idd [dict get $params settled]]
    dict set params idd $mean
    list [wrdata::bias_alive $params] $mean
}

# Input offset in mV from the settled tail of out against ref
proc transient::offset_mv {data params} {
    set time [wrdata::vector $data time]
    set settled [dict get $params settled]
    set out [wrdata::tail_mean $time [wrdata::vector $data out] $settled]
    set ref [wrdata::tail_mean $time [wrdata::vector $data ref] $settled]
    expr {1e3 * ($out - $ref) / [dict get $params gain]}
}

proc transient::main {bench dir} {
    set params [wrdata::params [file join $dir $bench.par]]
    set data [wrdata::load [file join $dir $bench.dat]]
    set time [wrdata::vector $data time]
    lassign [transient::tail_bias $time [wrdata::vector $data idd] $params] alive idd
    puts [format "idd_ua = %.4g" [expr {$idd * 1e6}]]
    if {!$alive} {
        puts "$bench: supply current outside its working window, so the bias is dead and no figure is printed"
        return
    }
    switch -- $bench {
        function {
            set gain [transient::function_gain $time [wrdata::vector $data out] [wrdata::vector $data vdiff] \
                [dict get $params sample1] [dict get $params sample2]]
            puts [format "gain = %.6g" $gain]
        }
        offset {
            puts [format "vos_mv = %.5g" [transient::offset_mv $data $params]]
        }
        power {
            set power [wrdata::tail_mean $time [wrdata::vector $data power] [dict get $params settled]]
            puts [format "power_uw = %.5g" [expr {$power * 1e6}]]
        }
        default {
            error "transient: unknown bench $bench"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {transient::main [lindex $argv 0] [wrdata::rundir [lrange $argv 1 end]]} message]} {
        puts stderr $message
        exit 1
    }
}
