# gain and bandwidth from the DC sweep and the AC run

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval gain {}

# Slope between the ends of the DC sweep
proc gain::slope {vdiff out} {
    set span [expr {[lindex $vdiff end] - [lindex $vdiff 0]}]
    if {abs($span) < 1e-3} {
        error "gain: the sweep spans only [expr {$span * 1e3}] mV"
    }
    expr {([lindex $out end] - [lindex $out 0]) / $span}
}

# First -3 dB frequency below the lowest point's gain, log-interpolated
proc gain::bandwidth {frequency response} {
    set reference [cx::abs [lindex $response 0]]
    set threshold [expr {$reference / sqrt(2.0)}]
    set previous_f [lindex $frequency 0]
    set previous_m $reference
    foreach f [lrange $frequency 1 end] value [lrange $response 1 end] {
        set m [cx::abs $value]
        if {$m < $threshold} {
            set share [expr {log($previous_m / $threshold) / log($previous_m / $m)}]
            return [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
        }
        set previous_f $f
        set previous_m $m
    }
    return -code error -errorcode {MEASURE NOFIGURE} "gain never falls by 3 dB inside the sweep"
}

proc gain::main {dir} {
    set params [wrdata::guarded_params $dir gain]
    if {[dict size $params] == 0} {
        return
    }
    set sweep [wrdata::load [file join $dir gain_dc.dat]]
    puts [format "gain = %.6g" [gain::slope [wrdata::vector $sweep vdiff] [wrdata::vector $sweep out]]]
    set ac [wrdata::load [file join $dir gain_ac.dat]]
    set frequency [wrdata::vector $ac [dict get $ac __scale]]
    if {[catch {gain::bandwidth $frequency [wrdata::vector $ac adm]} bandwidth options]} {
        if {[dict get $options -errorcode] ne {MEASURE NOFIGURE}} {
            return -options $options $bandwidth
        }
        puts "gain: $bandwidth"
        return
    }
    puts [format "bw_khz = %.5g" [expr {$bandwidth / 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gain::main [wrdata::rundir $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
