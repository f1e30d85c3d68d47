# Paint helpers shared by the leaf layouts, all in um

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

# Manhattan wire through the points, each end extended by half the width
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal$from up to metal$to, with pads on the metals between
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            square metal$level $x $y 0.45
        }
        square via$level $x $y 0.3
    }
}

# Terminal positions, filled in when a device is placed
proc pin {name label} {
    return $::pins($name.$label)
}

proc xof {name label} {
    lindex [pin $name $label] 0
}

proc yof {name label} {
    lindex [pin $name $label] 1
}

# Metal3 bar across strips at height y, with a via2 on each strip
proc bar {xs y} {
    foreach x $xs {
        square via2 $x $y 0.3
    }
    wire metal3 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Metal1 rail along the bottom edges of guard rings, 0.3 um wide so that it
# stays clear of the wide-line spacing rule
proc rail {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.08}]
}

# Terminal labels that the generators write
proc labels {device parameters} {
    switch $device {
        rppd {return {R1 R2}}
        cap_cmim {return {C1 C2}}
    }
    set fingers [dict get $parameters nf]
    if {$fingers == 1} {
        return {D S G B}
    }
    set names {B}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend names [expr {$finger % 2 ? "S" : "D"}]$finger G$finger
    }
    return $names
}

# Metal3 track joining points {x y} on metal2 or {x y m3} on metal3, each
# reached by a metal4 drop where it lies off the track. The track is a
# height, or a net whose height the array track holds.
proc comb {track args} {
    if {![string is double -strict $track]} {
        set track $::track($track)
    }
    set xs {}
    foreach point $args {
        lassign $point x y layer
        if {$layer ne "m3"} {
            square via2 $x $y 0.3
            square metal3 $x $y 0.45
        }
        if {abs($y - $track) > 0.01} {
            square via3 $x $y 0.3
            wire metal4 0.3 $x $y $x $track
            square via3 $x $track 0.3
        }
        lappend xs $x
    }
    wire metal3 0.3 [tcl::mathfunc::min {*}$xs] $track [tcl::mathfunc::max {*}$xs] $track
}

# Draw a device with the kit's generator, or copy the cell of one already
# drawn with the same parameters, and leave it selected
proc generate {name device parameters extra} {
    global drawn
    box values 0 0 0 0
    set key "$device $parameters $extra"
    if {[info exists drawn($key)]} {
        # away from the copies already placed, which Magic refuses to overlap exactly
        select clear
        box values -1000 -1000 -1000 -1000
        getcell $drawn($key) 0
        identify $name
    } else {
        magic::gencell sg13g2::$device $name {*}$parameters {*}$extra
        set drawn($key) [instance list celldef $name]
    }
    select cell $name
}

# Extra generator parameters of a device: the options of its generator, and
# a cap_cmim's own size as the limit in place of the generator's 30 um
proc extras {device parameters} {
    set extra [dict get $::options $device]
    if {$device eq "cap_cmim"} {
        lappend extra wmax [dict get $parameters w] lmax [dict get $parameters l]
    }
    return $extra
}

# Terminal positions of placed devices, from the labels their generators write
proc record {owner devices} {
    foreach {name device parameters x y} $devices {
        foreach label [labels $device $parameters] {
            box values -1000 -1000 -1000 -1000
            findlabel $name/$label
            lassign [box values] label_x label_y
            if {$label_x == -1000} {
                error "$owner: no label $name/$label"
            }
            set ::pins($name.$label) [list $label_x $label_y]
        }
    }
}

# Strips of one terminal of a multi-finger device. With an even finger
# count the generator leaves the last drain unlabelled, one pitch on.
proc strips {name prefix} {
    set xs {}
    foreach key [lsort -dictionary [array names ::pins $name.$prefix*]] {
        lappend xs [lindex $::pins($key) 0]
    }
    set xs [lsort -real $xs]
    if {$prefix eq "D" && [llength $xs] > 1 && [llength [array names ::pins $name.S*]] == [llength $xs]} {
        lappend xs [expr {2 * [lindex $xs end] - [lindex $xs end-1]}]
    }
    return $xs
}
