# Statistics of fixed-seed mismatch runs

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval montecarlo {}

# True for a finite decimal number
proc montecarlo::number {text} {
    wrdata::number $text
}

# Mean, sample sigma and 3 sigma, as signoff takes them
proc montecarlo::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        error "montecarlo: sigma needs two samples or more, have $count"
    }
    set sum 0.0
    foreach value $values {
        if {![montecarlo::number $value]} {
            error "montecarlo: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    list $mean $sigma [expr {3.0 * $sigma}]
}

# One figure of a bench from every sample's post.log, as a dict of point -> values
proc montecarlo::figures {dir bench name} {
    set folder [file join $dir spec $bench]
    if {![file isdirectory $folder]} {
        error "montecarlo: no runs in $folder"
    }
    set result [dict create]
    foreach run [lsort -dictionary [glob -nocomplain -directory $folder -type d *_sample_*]] {
        if {![regexp {^(.+)_sample_[0-9]+$} [file tail $run] -> point]} continue
        set path [file join $run post.log]
        if {![file readable $path]} {
            error "montecarlo: cannot read $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
            error "montecarlo: $path has no $name"
        }
        if {![montecarlo::number $value]} {
            error "montecarlo: $path gives '$value' for $name"
        }
        dict lappend result $point $value
    }
    if {[dict size $result] == 0} {
        error "montecarlo: no samples in $folder"
    }
    return $result
}

# Readable name of a run point: tt_vcm_0.7 -> tt vcm=0.7
proc montecarlo::point_name {point} {
    regsub {_vcm_} $point { vcm=} point
    return $point
}

# Lines of mean, sigma and 3 sigma of cm_uvv at each common mode
proc montecarlo::summary {dir samples} {
    set lines {}
    dict for {point values} [montecarlo::figures $dir cmrr cm_uvv] {
        if {[llength $values] != $samples} {
            error "montecarlo: [montecarlo::point_name $point] has [llength $values] samples, expected $samples"
        }
        lassign [montecarlo::stats $values] mean sigma three
        lappend lines [format "%s: %d samples, mean %.2f uV/V, sigma %.2f uV/V, 3 sigma %.2f uV/V" \
            [montecarlo::point_name $point] $samples $mean $sigma $three]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]]} {
        puts stderr "usage: tclsh scripts/montecarlo.tcl RUN_FOLDER SAMPLES"
        exit 1
    }
    lassign $argv dir samples
    puts "cmrr.cm_uvv from each sample's post.log in $dir (schematic)"
    if {[catch {montecarlo::summary $dir $samples} lines]} {
        puts stderr $lines
        exit 1
    }
    foreach line $lines {
        puts $line
    }
}
