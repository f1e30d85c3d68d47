# Chopped CMRR and drift from function_chop runs

namespace eval chop_records {}

# Figures that a function_chop run printed in its log
proc chop_records::read_run {dir} {
    set path [file join $dir run.log]
    if {![file isfile $path] || ![file readable $path]} {
        error "chop_records: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(gain|out_mean_mv) = (.*)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "chop_records: $path has a garbled $name: $value"
            }
            dict set figures $name $value
        }
    }
    foreach name {gain out_mean_mv} {
        if {![dict exists $figures $name]} {
            error "chop_records: $path has no $name"
        }
    }
    if {[dict get $figures gain] <= 0} {
        error "chop_records: $path has a gain of [dict get $figures gain]"
    }
    return $figures
}

# Runs below a bench folder, keyed by the value of one parameter in the run's name
proc chop_records::runs {folder parameter} {
    set runs [dict create]
    foreach dir [lsort [glob -nocomplain -type d -directory $folder *]] {
        if {[regexp "_${parameter}_(-?\[0-9.\]+)(_|\$)" [file tail $dir] -> value]} {
            dict set runs $value [read_run $dir]
        }
    }
    if {[dict size $runs] < 2} {
        error "chop_records: fewer than two runs with $parameter in $folder"
    }
    return $runs
}

# Input-referred offset of one run in uV
proc chop_records::offset_uv {run} {
    expr {1000.0 * [dict get $run out_mean_mv] / [dict get $run gain]}
}

# Shift of the input-referred offset between the two common-mode ends, in uV/V
proc chop_records::cmrr {runs} {
    set levels [lsort -real [dict keys $runs]]
    set low [lindex $levels 0]
    set high [lindex $levels end]
    set shift [expr {[offset_uv [dict get $runs $high]] - [offset_uv [dict get $runs $low]]}]
    set uvv [expr {$shift / ($high - $low)}]
    set db [expr {$uvv == 0 ? "inf" : 20.0 * log10(1e6 / abs($uvv))}]
    list $uvv $db
}

# Least-squares slope of the input-referred offset against temperature, in uV/C
proc chop_records::drift {runs} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    dict for {temp run} $runs {
        set y [offset_uv $run]
        incr n
        set sx [expr {$sx + $temp}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $temp * $temp}]
        set sxy [expr {$sxy + $temp * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "chop_records: the runs share one temperature"
    }
    expr {($n * $sxy - $sx * $sy) / $denominator}
}

proc chop_records::main {argv} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {cmrr drift}} {
        error "usage: tclsh scripts/chop_records.tcl cmrr|drift FOLDER"
    }
    lassign $argv mode folder
    if {$mode eq "cmrr"} {
        set runs [runs $folder vcm]
        dict for {vcm run} $runs {
            puts [format "chop_records: vcm %s V, gain %.4f, offset %.3f uV" $vcm [dict get $run gain] [offset_uv $run]]
        }
        lassign [cmrr $runs] uvv db
        puts [format "cmrr_chop_uvv = %.4g" $uvv]
        puts "cmrr_chop_db = [expr {$db eq "inf" ? $db : [format %.4g $db]}]"
    } else {
        set runs [runs $folder temp]
        dict for {temp run} $runs {
            puts [format "chop_records: %s C, gain %.4f, offset %.3f uV" $temp [dict get $run gain] [offset_uv $run]]
        }
        puts [format "drift_chop_uv_c = %.4g" [drift $runs]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {chop_records::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
