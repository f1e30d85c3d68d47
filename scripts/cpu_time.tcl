# Analysis time of a run, from ngspice's rusage line in its log

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval cpu_time {}

# Seconds of the last "Total analysis time" line, which ngspice counts from the start
proc cpu_time::seconds {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cpu_time: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set seconds ""
    foreach line [split $text \n] {
        if {![string match "Total analysis time*" $line]} {
            continue
        }
        if {![regexp {^Total analysis time \(seconds\) = (\S+)\s*$} $line -> value]
                || ![string is double -strict $value] || $value < 0} {
            error "cpu_time: garbled line in $path: $line"
        }
        set seconds $value
    }
    if {$seconds eq ""} {
        error "cpu_time: no analysis time in $path"
    }
    return $seconds
}

proc cpu_time::main {argv} {
    set dir [wrdata::rundir $argv]
    puts [format "cpu_s = %.4g" [cpu_time::seconds [file join $dir run.log]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cpu_time::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
