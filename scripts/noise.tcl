# input noise and its contributors from the noise1 plot

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval noise {}

# Read the "name = value" lines that 'print all' writes
proc noise::load {path} {
    set text [wrdata::slurp $path noise]
    set result [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value] || ![wrdata::number $value]} {
            error "noise: $path has a garbled line '$line'"
        }
        dict set result $name $value
    }
    foreach name {inoise_spectrum onoise_spectrum} {
        if {![dict exists $result $name]} {
            error "noise: $path has no $name"
        }
    }
    return $result
}

# Output noise of each device: its total, without the partial sources
# that ngspice lists under the same name with a suffix
proc noise::devices {values} {
    set names {}
    foreach name [dict keys $values] {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            lappend names [string range $name 7 end]
        }
    }
    set totals [dict create]
    foreach name [lsort -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $names] {
        set partial 0
        foreach total [dict keys $totals] {
            if {[string first ${total}_ $name] == 0} {
                set partial 1
                break
            }
        }
        if {!$partial} {
            dict set totals $name [dict get $values onoise_$name]
        }
    }
    return $totals
}

# Group of a device: the block instance under the top level
proc noise::group {device blocks} {
    foreach {pattern group} $blocks {
        if {[regexp -nocase $pattern $device]} {
            return $group
        }
    }
    return other
}

proc noise::main {dir} {
    set params [wrdata::guarded_params $dir noise]
    if {[dict size $params] == 0} {
        return
    }
    set values [noise::load [file join $dir noise.txt]]
    set input [dict get $values inoise_spectrum]
    set output [dict get $values onoise_spectrum]
    if {$input <= 0.0 || $output <= 0.0} {
        error "noise: zero noise density"
    }
    set gain [expr {$output / $input}]

    # Sum the devices by group, input-referred. An extracted block's devices
    # are renumbered, so they fall into the block's own group (input_stage,
    # diff_amplifier, bias), and the finer groups need a schematic run.
    set blocks {
        {\.xfront\.x[ab]\.xm[12]\.} input_pair
        {\.xfront\.x[ab]\.xm(c?[34])} input_mirror
        {\.xfront\.x[ab]\.xm(5|s|b|n[sb])} input_tail
        {\.xfront\.x[ab]\.xm[67]\.} input_second_stage
        {\.xfront\.x[ab]\.} input_other
        {\.xfront\.xnet\.} gain_net
        {\.xfront\.} input_stage
        {\.xdiff\.xr} diff_resistors
        {\.xdiff\.} diff_amplifier
        {\.xbias\.} bias
    }
    set groups [dict create]
    set squares 0.0
    dict for {device density} [noise::devices $values] {
        set group [noise::group $device $blocks]
        if {![dict exists $groups $group]} {
            dict set groups $group 0.0
        }
        dict set groups $group [expr {[dict get $groups $group] + $density * $density}]
        set squares [expr {$squares + $density * $density}]
    }
    if {abs(sqrt($squares) / $output - 1.0) > 0.01} {
        error [format "noise: device totals of %.4g V/rtHz do not add up to %.4g" [expr {sqrt($squares)}] $output]
    }
    foreach group [lsort [dict keys $groups]] {
        puts [format "%s_nv = %.4g" $group [expr {1e9 * sqrt([dict get $groups $group]) / $gain}]]
    }
    puts [format "en_nv = %.5g" [expr {$input * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main [wrdata::rundir $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
