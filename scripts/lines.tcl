# datasheet line helpers

source [file join [file dirname [info script]] records.tcl]

namespace eval lines {
    variable corners {tt ss_cold ff_hot}
}

# Folder of one bench's run at one corner under a signoff sim --out folder
proc lines::folder {runs bench corner} {
    file join $runs spec $bench $corner
}

# Fail with LINES DEAD unless the supply current lies in the corner's window
proc lines::bias {idd corner} {
    if {![dict exists $window::limits $corner]} {
        error "lines: no supply-current window for corner '$corner'"
    }
    if {![wrdata::number $idd]} {
        error "lines: supply current '$idd' is not a number"
    }
    lassign [dict get $window::limits $corner] low high
    if {$idd < $low || $idd > $high} {
        return -code error -errorcode {LINES DEAD} \
            [format "supply current %.4g uA is outside the %s window, so the bias is dead" [expr {$idd * 1e6}] $corner]
    }
    return $idd
}

# Mean of a sampled vector over [t0, t1] by the trapezoid rule
proc lines::mean {time values t0 t1} {
    set area 0.0
    set span 0.0
    foreach x0 [lrange $time 0 end-1] x1 [lrange $time 1 end] y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$x1 <= $t0 || $x0 >= $t1 || $x1 <= $x0} continue
        set a [expr {max($x0, $t0)}]
        set b [expr {min($x1, $t1)}]
        set ya [expr {$y0 + ($y1 - $y0) * ($a - $x0) / ($x1 - $x0)}]
        set yb [expr {$y0 + ($y1 - $y0) * ($b - $x0) / ($x1 - $x0)}]
        set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
        set span [expr {$span + $b - $a}]
    }
    if {$span <= 0.0 || $span < 0.99 * ($t1 - $t0)} {
        error [format "lines: the record does not cover %.4g to %.4g s" $t0 $t1]
    }
    expr {$area / $span}
}

# Value of a parameter file entry, failing when it is absent
proc lines::param {params key path} {
    if {![dict exists $params $key]} {
        error "lines: $path has no $key"
    }
    dict get $params $key
}

# Row of each corner from the command prefix measure, called with the corner.
# A dead bias leaves a row without figures. Returns {rows dead_corners}.
proc lines::collect {measure} {
    variable corners
    set rows {}
    set dead {}
    foreach corner $corners {
        if {[catch {{*}$measure $corner} row options]} {
            if {[dict get $options -errorcode] ne {LINES DEAD}} {
                return -options $options $row
            }
            puts "  $corner: no figure, $row"
            lappend dead $corner
            continue
        }
        lappend rows $row
    }
    list $rows $dead
}

# Number in the given format, any other word as it is
proc lines::field {field format} {
    if {[string is double -strict $field] && [wrdata::number $field]} {
        return [format $format $field]
    }
    return $field
}

# Print a table with its columns aligned under a heading
proc lines::show {heading columns rows {format %.4g}} {
    set cells [list $columns]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "lines: row '$row' does not fit the columns '$columns'"
        }
        lappend cells [lmap field $row {lines::field $field $format}]
    }
    set widths [lrepeat [llength $columns] 0]
    foreach row $cells {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    puts $heading
    foreach row $cells {
        set line ""
        foreach cell $row width $widths {
            append line [format "  %-*s" $width $cell]
        }
        puts [string trimright $line]
    }
}

# Fail after the table when any corner had a dead bias
proc lines::finish {name dead} {
    if {[llength $dead] > 0} {
        error "$name: no figure at [join $dead {, }], because the bias is dead there"
    }
}

