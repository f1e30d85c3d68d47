# input stage phase margin from the Tian probe runs of front_loop

source [file join [file dirname [info script]] stability.tcl]

namespace eval front_loop {
    variable points {rest low_up low_down high_up high_down}

    # The stage alone draws about 9 uA at ss_cold and 17 uA at ff_hot. A dead
    # reference leaves it far below the window, and a dead amplifier leaves
    # its output far from vcm +- 5 vd.
    variable window {5e-6 40e-6}
    variable output_error 0.05
}

# Reason why a point has no working bias or amplifier, or "" when it has
proc front_loop::dead {params point} {
    variable window
    variable output_error
    foreach name [list idd_$point error_a_$point error_b_$point] {
        if {![dict exists $params $name]} {
            error "front_loop: no $name in the parameter file"
        }
    }
    lassign $window low high
    set idd [dict get $params idd_$point]
    if {$idd < $low || $idd > $high} {
        return [format "supply current %.4g uA outside %.4g to %.4g uA" [expr {$idd * 1e6}] \
            [expr {$low * 1e6}] [expr {$high * 1e6}]]
    }
    foreach side {a b} {
        set error [dict get $params error_${side}_$point]
        if {abs($error) > $output_error} {
            return [format "amplifier %s output %.4g V from its target" [string toupper $side] $error]
        }
    }
    return ""
}

proc front_loop::main {dir} {
    variable points
    set params [wrdata::params [file join $dir front_loop.par]]

    # every loop at every point
    set margins {}
    set failed 0
    foreach point $points {
        set reason [front_loop::dead $params $point]
        puts [format "idd_ua_%s = %.4g" $point [expr {[dict get $params idd_$point] * 1e6}]]
        if {$reason ne ""} {
            puts "front_loop: $point: $reason"
            set failed 1
            continue
        }
        foreach loop {cm dm} {
            set data [wrdata::load [file join $dir loop_${point}_$loop.dat]]
            if {[catch {stability::loop_margin $data $loop} result options]} {
                if {[dict get $options -errorcode] ne {MEASURE NOFIGURE}} {
                    return -options $options $result
                }
                puts "front_loop: $point $loop loop: $result"
                set failed 1
                continue
            }
            lassign $result margin crossing
            puts [format "pm_%s_%s = %.4g" $point $loop $margin]
            puts [format "fc_%s_%s_khz = %.4g" $point $loop [expr {$crossing / 1e3}]]
            lappend margins $margin
            if {$loop eq "dm"} {
                foreach probe {a b} {
                    puts [format "a0_%s_%s = %.5g" $point $probe [stability::open_loop_gain $data dm $probe]]
                }
            }
        }
    }

    # lowest margin of both amplifiers, or none when a point failed
    if {$failed} {
        puts "front_loop: no pm_front figure, because a point failed"
    } else {
        puts [format "pm_front = %.4g" [tcl::mathfunc::min {*}$margins]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {front_loop::main [wrdata::rundir $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
