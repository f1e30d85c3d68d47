# GDSII stream reader

namespace eval gds {
    variable names
    array set names {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME
        7 ENDSTR 8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER
        14 DATATYPE 15 WIDTH 16 XY 17 ENDEL 18 SNAME 19 COLROW 20 TEXTNODE
        21 NODE 22 TEXTTYPE 23 PRESENTATION 24 SPACING 25 STRING 26 STRANS
        27 MAG 28 ANGLE 29 UINTEGER 30 USTRING 31 REFLIBS 32 FONTS
        33 PATHTYPE 34 GENERATIONS 35 ATTRTABLE 36 STYPTABLE 37 STRTYPE
        38 ELFLAGS 39 ELKEY 40 LINKTYPE 41 LINKKEYS 42 NODETYPE 43 PROPATTR
        44 PROPVALUE 45 BOX 46 BOXTYPE 47 PLEX 48 BGNEXTN 49 ENDEXTN
        50 TAPENUM 51 TAPECODE 52 STRCLASS 53 RESERVED 54 FORMAT 55 MASK
        56 ENDMASKS 57 LIBDIRSIZE 58 SRFNAME 59 LIBSECUR
    }

    # data type of each record that is read (0 none, 1 bits, 2 int16,
    # 3 int32, 5 real8, 6 text)
    variable dtypes
    array set dtypes {
        0 2 1 2 3 5 4 0 5 2 6 6 7 0 8 0 9 0 10 0 11 0 12 0 13 2 14 2 15 3
        16 3 17 0 18 6 19 2 21 0 26 1 27 5 28 5 33 2 45 0 46 2 48 3 49 3
    }
    variable openers {BOUNDARY PATH SREF AREF TEXT NODE BOX}
    variable header_records {REFLIBS FONTS GENERATIONS ATTRTABLE FORMAT MASK ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR}

    # per cell: shapes (dict layer/datatype -> raw shapes), references
    # ({child transform offsets}) and the flattened rectangles
    variable shapes
    variable refs
    variable flat
}

# Decode an excess-64 base-16 real
proc gds::real8 {bytes} {
    binary scan $bytes Wu bits
    set mantissa [expr {$bits & 0xffffffffffffff}]
    if {$mantissa == 0} {
        return 0.0
    }
    set exponent [expr {(($bits >> 56) & 0x7f) - 64}]
    set value [expr {double($mantissa) / 72057594037927936.0 * pow(16.0, $exponent)}]
    if {$bits >> 63} {
        set value [expr {-$value}]
    }
    return $value
}

# Drop repeated points of an x y list
proc gds::distinct_points {xy} {
    set points {}
    foreach {x y} $xy {
        if {[llength $points] >= 2 && [lindex $points end-1] == $x && [lindex $points end] == $y} {
            continue
        }
        lappend points $x $y
    }
    return $points
}

# Split a rectilinear boundary into rectangles
proc gds::polygon_rects {xy where} {
    set points [gds::distinct_points $xy]
    if {[llength $points] > 2 && [lindex $points 0] == [lindex $points end-1] \
            && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        error "gds: degenerate boundary of $count points $where"
    }

    # collect vertical edges, refuse slanted ones
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {$xa != $xb && $ya != $yb} {
            error "gds: non-Manhattan boundary edge ($xa,$ya)-($xb,$yb) in database units $where"
        }
        if {$xa == $xb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
    }
    if {$count == 4} {
        lassign $points x1 y1 x2 y2 x3 y3
        return [list [list [expr {min($x1, $x3)}] [expr {min($y1, $y3)}] \
            [expr {max($x1, $x3)}] [expr {max($y1, $y3)}]]]
    }

    # scan the bands between distinct y values
    set ys {}
    foreach {x y} $points {
        lappend ys $y
    }
    set ys [lsort -real -unique $ys]
    set bands {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set bottom [lindex $ys $k]
        set top [lindex $ys [expr {$k + 1}]]
        set xs {}
        foreach edge $edges {
            lassign $edge x lo hi
            if {$lo <= $bottom && $hi >= $top} {
                lappend xs $x
            }
        }
        if {[llength $xs] % 2} {
            error "gds: self-crossing boundary $where"
        }
        set intervals {}
        foreach {xa xb} [lsort -real $xs] {
            if {$xa != $xb} {
                lappend intervals $xa $xb
            }
        }
        lappend bands [list $bottom $top $intervals]
    }
    return [gds::band_rects $bands]
}

# Rectangles of bands {y1 y2 {x1 x2 x3 x4 ...}}, sorted by y. A rectangle
# grows upward while the next band touches it and repeats its interval.
proc gds::band_rects {bands} {
    set rects {}
    set open [dict create]
    set previous ""
    foreach band $bands {
        lassign $band y1 y2 intervals
        set next [dict create]
        foreach {a b} $intervals {
            if {$previous == $y1 && [dict exists $open "$a $b"]} {
                set index [dict get $open "$a $b"]
                lset rects $index 3 $y2
            } else {
                set index [llength $rects]
                lappend rects [list $a $y1 $b $y2]
            }
            dict set next "$a $b" $index
        }
        set open $next
        set previous $y2
    }
    return $rects
}

# Split a Manhattan path into one rectangle per segment. Each segment is
# extended by half the width at an inner vertex, which fills the corner.
proc gds::path_rects {xy width pathtype begin end where} {
    if {$width < 0} {
        error "gds: path of absolute width $where"
    }
    if {$width == 0} {
        return {}
    }
    set half [expr {$width / 2.0}]
    switch -- $pathtype {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {}
        default { error "gds: path type $pathtype (not flush or square ended) $where" }
    }
    set points [gds::distinct_points $xy]
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        error "gds: path of one point $where"
    }
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        set first [expr {$i == 0 ? $begin : $half}]
        set last [expr {$i == $count - 2 ? $end : $half}]
        if {$ya == $yb} {
            set sign [expr {$xb > $xa ? 1 : -1}]
            set u [expr {$xa - $sign * $first}]
            set v [expr {$xb + $sign * $last}]
            lappend rects [list [expr {min($u, $v)}] [expr {$ya - $half}] \
                [expr {max($u, $v)}] [expr {$ya + $half}]]
        } elseif {$xa == $xb} {
            set sign [expr {$yb > $ya ? 1 : -1}]
            set u [expr {$ya - $sign * $first}]
            set v [expr {$yb + $sign * $last}]
            lappend rects [list [expr {$xa - $half}] [expr {min($u, $v)}] \
                [expr {$xa + $half}] [expr {max($u, $v)}]]
        } else {
            error "gds: non-Manhattan path segment ($xa,$ya)-($xb,$yb) in database units $where"
        }
    }
    return $rects
}

# Read the stream into the cell arrays, returning {dbu_um cells}
proc gds::load {path wanted} {
    variable names
    variable dtypes
    variable openers
    variable header_records
    variable shapes
    variable refs
    array unset shapes
    array unset refs
    if {![file isfile $path] || ![file readable $path]} {
        error "gds: cannot read $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "gds: $path is empty"
    }
    set filter [dict create]
    foreach key $wanted {
        dict set filter $key 1
    }

    set pos 0
    set unit ""
    set cells {}
    set cell ""
    set element ""
    set ended 0
    while {$pos < $size} {
        if {$ended} {
            if {[string trim [string range $data $pos end] \x00] ne ""} {
                error "gds: $path holds data after the end of the library"
            }
            break
        }

        # check the record header
        if {$pos + 4 > $size} {
            error "gds: $path is truncated at byte $pos"
        }
        binary scan $data @${pos}Sucucu length type dtype
        if {$pos == 0 && ($type != 0 || $dtype != 2 || $length != 6)} {
            error "gds: $path is not a GDSII stream"
        }
        if {$length < 4 || $length % 2} {
            error "gds: $path has a garbled record at byte $pos"
        }
        if {$pos + $length > $size} {
            error "gds: $path is truncated in a record at byte $pos"
        }
        if {![info exists names($type)]} {
            error "gds: $path has an unknown record type $type at byte $pos"
        }
        if {[info exists dtypes($type)] && $dtypes($type) != $dtype} {
            error "gds: $path has a garbled $names($type) record at byte $pos"
        }
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $length - 1}]]
        set at $pos
        incr pos $length
        set name $names($type)

        # open an element
        if {$name in $openers} {
            if {$cell in {"" "\x00"} || $element ne ""} {
                error "gds: $path has a misplaced $name record at byte $at"
            }
            set element [dict create kind $name layer 0 datatype 0 xy {} width 0 \
                pathtype 0 begin 0 end 0 strans 0 mag 1.0 angle 0.0 cols 1 rows 1 sname ""]
            continue
        }

        switch -- $name {
            HEADER - BGNLIB - LIBNAME {}
            UNITS {
                if {[string length $body] != 16} {
                    error "gds: $path has a garbled UNITS record"
                }
                set unit [expr {[gds::real8 [string range $body 8 15]] * 1e6}]
                if {$unit <= 0.0} {
                    error "gds: $path has a database unit of $unit um"
                }
            }
            ENDLIB {
                if {$cell ne ""} {
                    error "gds: $path ends inside a cell"
                }
                set ended 1
            }
            BGNSTR {
                if {$cell ne "" || $unit eq ""} {
                    error "gds: $path has a misplaced cell start at byte $at"
                }
                set cell "\x00"
            }
            STRNAME {
                if {$cell ne "\x00"} {
                    error "gds: $path has a misplaced cell name at byte $at"
                }
                set cell [string trimright $body \x00]
                if {$cell eq "" || [info exists refs($cell)]} {
                    error "gds: $path defines cell '$cell' twice or without a name"
                }
                set refs($cell) {}
                set shapes($cell) [dict create]
                lappend cells $cell
            }
            ENDSTR {
                if {$cell in {"" "\x00"} || $element ne ""} {
                    error "gds: $path has a misplaced cell end at byte $at"
                }
                set cell ""
            }
            ENDEL {
                if {$element eq ""} {
                    error "gds: $path has a misplaced element end at byte $at"
                }
                gds::store $element $cell $filter "in cell $cell of $path"
                set element ""
            }
            default {
                if {$element eq ""} {
                    if {($cell eq "" && $name in $header_records) || ($cell ne "" && $name eq "STRCLASS")} {
                        continue
                    }
                    error "gds: $path has a $name record outside an element at byte $at"
                }
                gds::field element $name $body $path $at
            }
        }
    }
    if {!$ended} {
        error "gds: $path is truncated (no end of library)"
    }
    if {$unit eq ""} {
        error "gds: $path has no UNITS record"
    }
    return [list $unit $cells]
}

# Store one record of an open element
proc gds::field {varname name body path at} {
    upvar 1 $varname element
    switch -- $name {
        LAYER - DATATYPE - BOXTYPE {
            binary scan $body Su value
            dict set element [dict get {LAYER layer DATATYPE datatype BOXTYPE datatype} $name] $value
        }
        PATHTYPE {
            binary scan $body S value
            dict set element pathtype $value
        }
        WIDTH - BGNEXTN - ENDEXTN {
            binary scan $body I value
            dict set element [dict get {WIDTH width BGNEXTN begin ENDEXTN end} $name] $value
        }
        XY {
            if {[string length $body] % 8} {
                error "gds: $path has a garbled XY record at byte $at"
            }
            binary scan $body I* xy
            dict set element xy $xy
        }
        SNAME {
            dict set element sname [string trimright $body \x00]
        }
        COLROW {
            binary scan $body SS cols rows
            dict set element cols $cols
            dict set element rows $rows
        }
        STRANS {
            binary scan $body Su bits
            dict set element strans $bits
        }
        MAG {
            dict set element mag [gds::real8 $body]
        }
        ANGLE {
            dict set element angle [gds::real8 $body]
        }
    }
}

# File a finished element under its cell
proc gds::store {element cell filter where} {
    variable shapes
    variable refs
    set kind [dict get $element kind]
    set xy [dict get $element xy]
    if {$kind in {TEXT NODE}} {
        return
    }

    # keep a reference with its transform and instance offsets
    if {$kind in {SREF AREF}} {
        set strans [dict get $element strans]
        if {$strans & 0x0006} {
            error "gds: absolute magnification or angle in a reference $where"
        }
        set angle [dict get $element angle]
        set quarter [expr {round($angle / 90.0)}]
        if {abs($angle - 90.0 * $quarter) > 1e-9} {
            error "gds: non-Manhattan rotation of $angle degrees $where"
        }
        set mag [dict get $element mag]
        if {$mag <= 0.0} {
            error "gds: magnification $mag $where"
        }
        set transform [list [expr {($strans & 0x8000) != 0}] [expr {$quarter & 3}] $mag]
        set child [dict get $element sname]
        if {$child eq ""} {
            error "gds: reference without a cell name $where"
        }
        if {$kind eq "SREF"} {
            if {[llength $xy] != 2} {
                error "gds: reference with [llength $xy] coordinates $where"
            }
            set offsets [list $xy]
        } else {
            set cols [dict get $element cols]
            set rows [dict get $element rows]
            if {[llength $xy] != 6 || $cols < 1 || $rows < 1} {
                error "gds: garbled array reference $where"
            }
            lassign $xy x0 y0 xc yc xr yr
            set offsets {}
            for {set i 0} {$i < $cols} {incr i} {
                for {set j 0} {$j < $rows} {incr j} {
                    lappend offsets [list \
                        [expr {round($x0 + $i * ($xc - $x0) / double($cols) + $j * ($xr - $x0) / double($rows))}] \
                        [expr {round($y0 + $i * ($yc - $y0) / double($cols) + $j * ($yr - $y0) / double($rows))}]]
                }
            }
        }
        lappend refs($cell) [list $child $transform $offsets]
        return
    }

    # keep a shape on a wanted layer until its cell is flattened
    set key "[dict get $element layer]/[dict get $element datatype]"
    if {[dict size $filter] > 0 && ![dict exists $filter $key]} {
        return
    }
    dict lappend shapes($cell) $key [list $kind $xy [dict get $element width] \
        [dict get $element pathtype] [dict get $element begin] [dict get $element end]]
}

# Split the shapes of one cell into rectangles. This is done only for
# cells that are placed, so a slanted shape elsewhere in a library does not
# stop the run.
proc gds::cell_rects {cell path} {
    variable shapes
    set result [dict create]
    dict for {key list} $shapes($cell) {
        set where "on layer $key in cell $cell of $path"
        set rects {}
        foreach shape $list {
            lassign $shape kind xy width pathtype begin end
            if {$kind eq "PATH"} {
                lappend rects {*}[gds::path_rects $xy $width $pathtype $begin $end $where]
            } else {
                lappend rects {*}[gds::polygon_rects $xy $where]
            }
        }
        dict set result $key $rects
    }
    return $result
}

# Place rectangles: reflect about x, magnify, turn by quarters, then move
proc gds::transform {rects transform dx dy} {
    lassign $transform reflect quarter mag
    set scaled [expr {$mag != 1.0}]
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$reflect} {
            lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
        }
        if {$scaled} {
            set x1 [expr {$x1 * $mag}]
            set y1 [expr {$y1 * $mag}]
            set x2 [expr {$x2 * $mag}]
            set y2 [expr {$y2 * $mag}]
        }
        switch -- $quarter {
            0 { set turned [list $x1 $y1 $x2 $y2] }
            1 { set turned [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] }
            2 { set turned [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] }
            3 { set turned [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
        }
        lassign $turned x1 y1 x2 y2
        if {$scaled} {
            lappend out [list [expr {round($x1 + $dx)}] [expr {round($y1 + $dy)}] \
                [expr {round($x2 + $dx)}] [expr {round($y2 + $dy)}]]
        } else {
            lappend out [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return $out
}

# Flatten a cell into a dict layer/datatype -> rectangles
proc gds::flatten {cell trail path} {
    variable refs
    variable flat
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    if {$cell in $trail} {
        error "gds: cell $cell contains itself ([join [concat $trail [list $cell]] { > }])"
    }
    set result [gds::cell_rects $cell $path]
    foreach ref $refs($cell) {
        lassign $ref child transform offsets
        if {![info exists refs($child)]} {
            error "gds: cell $cell refers to a missing cell $child"
        }
        set inner [gds::flatten $child [concat $trail [list $cell]] $path]
        dict for {key rects} $inner {
            foreach offset $offsets {
                lassign $offset dx dy
                dict lappend result $key {*}[gds::transform $rects $transform $dx $dy]
            }
        }
    }
    set flat($cell) $result
    return $result
}

# Read a GDS file and flatten one cell (by default the only top cell).
# Returns a dict of top, dbu_um, count, dbu (layer/datatype -> rectangles
# {x1 y1 x2 y2} in database units) and um (the same in um). Shapes on
# layers outside wanted are skipped unread, so a slanted shape there does
# not stop the run. On a wanted layer it raises an error instead of being
# dropped.
proc gds::layout {path {top ""} {wanted {}}} {
    variable refs
    variable flat
    array unset flat
    lassign [gds::load $path $wanted] unit cells
    if {[llength $cells] == 0} {
        error "gds: $path holds no cell"
    }

    # find the top cell; the context cell KLayout adds is never one
    if {$top eq ""} {
        set used [dict create {$$$CONTEXT_INFO$$$} 1]
        foreach cell $cells {
            foreach ref $refs($cell) {
                dict set used [lindex $ref 0] 1
            }
        }
        set tops {}
        foreach cell $cells {
            if {![dict exists $used $cell]} {
                lappend tops $cell
            }
        }
        if {[llength $tops] != 1} {
            error "gds: $path has [llength $tops] top cells ([join [lrange $tops 0 9] {, }]); name one"
        }
        set top [lindex $tops 0]
    } elseif {![info exists refs($top)]} {
        error "gds: $path has no cell $top"
    }

    # flatten and convert to um
    set layers [gds::flatten $top {} $path]
    set microns [dict create]
    set count 0
    dict for {key rects} $layers {
        set converted {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend converted [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
        dict set microns $key $converted
        incr count [llength $rects]
    }
    array unset flat
    return [dict create top $top dbu_um $unit count $count dbu $layers um $microns]
}
