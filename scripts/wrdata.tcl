# ngspice wrdata reader

source [file join [file dirname [info script]] window.tcl]

namespace eval wrdata {}

# True for a finite decimal number. Tcl's own test takes nan and inf.
proc wrdata::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Whole text of a file, failing when it cannot be read
proc wrdata::slurp {path reader} {
    if {![file readable $path]} {
        error "$reader: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a file written with wr_singlescale and wr_vecnames. A complex vector
# appears twice in the header (real, imaginary). Returns a dict of
# name -> list of values, or of {re im} pairs for complex vectors.
proc wrdata::load {path} {
    set text [wrdata::slurp $path wrdata]

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "wrdata: $path holds no data rows"
    }

    # group header columns
    set header [lindex $lines 0]
    set names {}
    set complex {}
    set previous ""
    foreach word $header {
        if {[string is double -strict $word]} {
            error "wrdata: $path has no header line"
        }
        if {$word eq $previous && [llength $names] > 1 && ![lindex $complex end]} {
            lset complex end 1
        } else {
            lappend names $word
            lappend complex 0
        }
        set previous $word
    }
    set width 0
    foreach flag $complex {
        incr width [expr {$flag ? 2 : 1}]
    }

    # read rows
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "wrdata: $path line $row has [llength $line] fields, expected $width"
        }
        foreach field $line {
            if {![wrdata::number $field]} {
                error "wrdata: $path line $row field '$field' is not a number"
            }
        }
        set column 0
        foreach name $names flag $complex {
            if {$flag} {
                dict lappend data $name [lrange $line $column [expr {$column + 1}]]
                incr column 2
            } else {
                dict lappend data $name [lindex $line $column]
                incr column
            }
        }
    }
    dict set data __scale [lindex $names 0]
    return $data
}

# Fetch one vector, failing when it is absent
proc wrdata::vector {data name} {
    if {![dict exists $data $name]} {
        error "wrdata: no vector '$name' (have: [dict keys $data])"
    }
    return [dict get $data $name]
}

# Read a parameter file of "key value" lines
proc wrdata::params {path} {
    set text [wrdata::slurp $path params]
    set result [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![wrdata::number [lindex $line 1]]} {
            error "params: $path has a garbled line '$line'"
        }
        dict set result [lindex $line 0] [lindex $line 1]
    }
    return $result
}

# Run folder of the current bench
proc wrdata::rundir {argv} {
    if {[llength $argv] >= 1} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "no run folder given and SIGNOFF_DIR is not set"
}

# Complex helpers on {re im} pairs
namespace eval cx {}
proc cx::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc cx::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}
proc cx::abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc cx::arg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])}
}
proc cx::real {value} {
    list [expr {double($value)}] 0.0
}

# Idle-current guard: true when the bias runs inside its corner's window
proc wrdata::bias_alive {params} {
    if {![dict exists $params idd]} {
        error "bias guard: no idd in the parameter file"
    }
    lassign [window::current] low high
    set idd [dict get $params idd]
    expr {$idd >= $low && $idd <= $high}
}

# Read a bench's parameter file and print its supply current. Returns the
# parameters, or an empty dict when the bias is dead, after saying so.
proc wrdata::guarded_params {dir bench} {
    set params [wrdata::params [file join $dir $bench.par]]
    set alive [wrdata::bias_alive $params]
    puts [format "idd_ua = %.4g" [expr {[dict get $params idd] * 1e6}]]
    if {!$alive} {
        puts "$bench: supply current outside its working window, so the bias is dead and no figure is printed"
        return {}
    }
    return $params
}

# Value of a sampled real vector at time t, by linear interpolation
proc wrdata::at {scale values t} {
    if {$t < [lindex $scale 0] || $t > [lindex $scale end]} {
        error "interpolation point $t is outside the record"
    }
    set index 0
    foreach x1 [lrange $scale 1 end] {
        if {$x1 >= $t} break
        incr index
    }
    set x0 [lindex $scale $index]
    set x1 [lindex $scale [expr {$index + 1}]]
    set y0 [lindex $values $index]
    set y1 [lindex $values [expr {$index + 1}]]
    if {$x1 == $x0} {
        return $y0
    }
    expr {$y0 + ($y1 - $y0) * ($t - $x0) / ($x1 - $x0)}
}

# Mean of a sampled real vector from t0 to the end, by the trapezoid rule
proc wrdata::tail_mean {scale values t0} {
    set area 0.0
    set span 0.0
    foreach x0 [lrange $scale 0 end-1] x1 [lrange $scale 1 end] y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$x1 <= $t0} continue
        if {$x0 < $t0} {
            set y0 [expr {$y0 + ($y1 - $y0) * ($t0 - $x0) / ($x1 - $x0)}]
            set x0 $t0
        }
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
        set span [expr {$span + $x1 - $x0}]
    }
    if {$span <= 0.0} {
        error "no samples after $t0"
    }
    expr {$area / $span}
}
