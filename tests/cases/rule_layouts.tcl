# Rule measurement test layouts

namespace eval gdsw {
    variable layer
    array set layer {
        activ {1 0} psd {14 0} nwell {31 0} ind {27 0} metal1 {8 0}
        metal2 {10 0} metal3 {30 0} metal4 {50 0} metal5 {67 0}
        topmetal2 {134 0} other {63 0}
    }
}

# Encode one record
proc gdsw::record {type dtype {body ""}} {
    if {[string length $body] % 2} {
        append body \x00
    }
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $dtype]$body
}

# Encode an excess-64 base-16 real
proc gdsw::real8 {value} {
    if {$value == 0.0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 128 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 72057594037927936.0)}]
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc gdsw::dbu {values} {
    set out {}
    foreach value $values {
        lappend out [expr {round($value * 1000.0)}]
    }
    return $out
}

# Draw a rectangle (um)
proc gdsw::box {name x1 y1 x2 y2} {
    gdsw::polygon $name [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
}

# Draw a polygon from x y points (um)
proc gdsw::polygon {name points} {
    variable layer
    lassign $layer($name) number datatype
    lappend points [lindex $points 0] [lindex $points 1]
    return [gdsw::record 8 0][gdsw::record 13 2 [binary format S $number]][gdsw::record 14 2 [binary format S $datatype]][gdsw::record 16 3 [binary format I* [gdsw::dbu $points]]][gdsw::record 17 0]
}

# Draw a path (um)
proc gdsw::path {name width type points} {
    variable layer
    lassign $layer($name) number datatype
    return [gdsw::record 9 0][gdsw::record 13 2 [binary format S $number]][gdsw::record 14 2 [binary format S $datatype]][gdsw::record 33 2 [binary format S $type]][gdsw::record 15 3 [binary format I [gdsw::dbu $width]]][gdsw::record 16 3 [binary format I* [gdsw::dbu $points]]][gdsw::record 17 0]
}

proc gdsw::strans {angle reflect mag} {
    set out ""
    if {$reflect || $angle != 0 || $mag != 1} {
        append out [gdsw::record 26 1 [binary format S [expr {$reflect ? 0x8000 : 0}]]]
        if {$mag != 1} {
            append out [gdsw::record 27 5 [gdsw::real8 $mag]]
        }
        if {$angle != 0} {
            append out [gdsw::record 28 5 [gdsw::real8 $angle]]
        }
    }
    return $out
}

# Place a cell (um)
proc gdsw::sref {cell x y {angle 0} {reflect 0} {mag 1}} {
    return [gdsw::record 10 0][gdsw::record 18 6 $cell][gdsw::strans $angle $reflect $mag][gdsw::record 16 3 [binary format I* [gdsw::dbu [list $x $y]]]][gdsw::record 17 0]
}

# Place an array of a cell (um)
proc gdsw::aref {cell cols rows x y xpitch ypitch {angle 0} {reflect 0}} {
    set points [list $x $y [expr {$x + $cols * $xpitch}] $y $x [expr {$y + $rows * $ypitch}]]
    return [gdsw::record 11 0][gdsw::record 18 6 $cell][gdsw::strans $angle $reflect 1][gdsw::record 19 2 [binary format SS $cols $rows]][gdsw::record 16 3 [binary format I* [gdsw::dbu $points]]][gdsw::record 17 0]
}

proc gdsw::cell {name body} {
    return [gdsw::record 5 2 [binary format S12 {126 12 25 0 0 0 126 12 25 0 0 0}]][gdsw::record 6 6 $name]$body[gdsw::record 7 0]
}

# Build a library from cell names and bodies, with a 1 nm database unit
proc gdsw::library {cells} {
    set out [gdsw::record 0 2 [binary format S 600]]
    append out [gdsw::record 1 2 [binary format S12 {126 12 25 0 0 0 126 12 25 0 0 0}]]
    append out [gdsw::record 2 6 rule_layouts]
    append out [gdsw::record 3 5 [gdsw::real8 0.001][gdsw::real8 1e-9]]
    foreach {name body} $cells {
        append out [gdsw::cell $name $body]
    }
    append out [gdsw::record 4 0]
    return $out
}

proc gdsw::write {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

namespace eval rule_layouts {}

# Draw a substrate tie (Activ under pSD)
proc rule_layouts::tie {x1 y1 x2 y2} {
    return [gdsw::box activ $x1 $y1 $x2 $y2][gdsw::box psd [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]]
}

# Draw N+ active (Activ without pSD)
proc rule_layouts::nplus {x1 y1 x2 y2} {
    gdsw::box activ $x1 $y1 $x2 $y2
}

# Draw a line of the given width and, after the gap, a second line
proc rule_layouts::pair {name width gap {length 10} {other 0.2}} {
    set y [expr {$width + $gap}]
    return [gdsw::box $name 0 0 $length $width][gdsw::box $name 0 $y $length [expr {$y + $other}]]
}

proc rule_layouts::layouts {} {
    set out {}
    # LU.b
    # farthest N+ corner (32, 0) is 30 um from the tie edge x = 2
    dict set out lub_break [tie 0 0 2 2][nplus 20 0 32 2]
    # farthest corner 10 um away
    dict set out lub_hold [tie 0 0 2 2][nplus 4 0 12 2]
    # corner (8, 10) lies 6 and 8 um from the tie corner (2, 2): 10 um
    dict set out lub_diag [tie 0 0 2 2][nplus 5 5 8 10]
    # N+ only inside NWell (an n-well tap): 0
    dict set out lub_nwell_only [tie 0 0 2 2][nplus 20 0 32 2][gdsw::box nwell 19 -1 33 3]
    # N+ with no tie at all
    dict set out lub_notie [nplus 20 0 32 2]
    # the tie is half under NWell, so only x 0..5 ties: 22 um (17 if the
    # whole tie counted)
    dict set out lub_tie_in_nwell [tie 0 0 10 2][gdsw::box nwell 5 -1 15 3][nplus 20 0 27 2]
    # two N+ areas 12 and 25 um away, in both orders: 25
    dict set out lub_order_a [tie 0 0 2 2][nplus 10 0 14 2][nplus 0 20 2 27]
    dict set out lub_order_b [tie 0 0 2 2][nplus 0 20 2 27][nplus 10 0 14 2]

    # Metal1: wider than 0.3 um, space 0.22 um over a run above 1 um
    dict set out m1_break [pair metal1 0.5 0.2]
    dict set out m1_hold [pair metal1 0.5 0.22]
    # two 0.3 um lines (not wider than 0.3) at 0.2 um: no violation
    dict set out m1_narrow [pair metal1 0.3 0.2 10 0.3]
    # 0.31 um wide: one violation
    dict set out m1_width_above [pair metal1 0.31 0.2 10 0.3]
    # run exactly 1 um: none; 1.01 um: one
    dict set out m1_run_at [gdsw::box metal1 0 0 10 0.5][gdsw::box metal1 3 0.7 4 0.9]
    dict set out m1_run_above [gdsw::box metal1 0 0 10 0.5][gdsw::box metal1 3 0.7 4.01 0.9]
    # one wire of abutting and overlapping pieces: no space at all
    dict set out m1_abut [gdsw::box metal1 0 0 5 0.5][gdsw::box metal1 5 0 10 0.5][gdsw::box metal1 9 0 12 0.5][gdsw::box metal1 0 0.5 12 0.7]
    # two abutting 0.2 um halves make one 0.4 um wide line, along x and
    # along y: one violation each
    dict set out m1_merged_width [gdsw::box metal1 0 0 10 0.2][gdsw::box metal1 0 0.2 10 0.4][gdsw::box metal1 0 0.6 10 0.8]
    dict set out m1_merged_width_x [gdsw::box metal1 0 0 0.2 10][gdsw::box metal1 0.2 0 0.4 10][gdsw::box metal1 0.6 0 0.8 10]
    # wider than 10 um over a run above 10 um: 0.6 um
    dict set out m1_wide_break [gdsw::box metal1 0 0 20 12][gdsw::box metal1 0 12.5 20 24.5]
    dict set out m1_wide_hold [gdsw::box metal1 0 0 20 12][gdsw::box metal1 0 12.6 20 24.6]
    dict set out m1_wide_width_at [gdsw::box metal1 0 0 20 10][gdsw::box metal1 0 10.5 20 20.5]
    dict set out m1_wide_run_at [gdsw::box metal1 0 0 20 12][gdsw::box metal1 5 12.5 15 24.5]
    dict set out m1_wide_run_above [gdsw::box metal1 0 0 20 12][gdsw::box metal1 5 12.5 15.01 24.5]
    # a 0.16 um line between two wide lines shields them from each other:
    # four violations between neighbours (M1.e and M1.f on each side), none
    # across the middle line
    dict set out m1_shielded [gdsw::box metal1 0 0 20 12][gdsw::box metal1 0 12.18 20 12.34][gdsw::box metal1 0 12.52 20 24.52]
    # vertical lines, the wide one on the right: one violation
    dict set out m1_vertical [gdsw::box metal1 0 0 0.2 10][gdsw::box metal1 0.4 0 0.9 10]
    # 0.23 um: holds on Metal1, breaks on Metal3
    dict set out m1_m3_space [pair metal1 0.5 0.23][pair metal3 0.5 0.23]

    # Metal2 to Metal5: wider than 0.39 um, space 0.24 um
    dict set out m3_break [pair metal3 0.4 0.23]
    dict set out m3_hold [pair metal3 0.4 0.24]
    dict set out m3_width_at [pair metal3 0.39 0.23]
    # 0.35 um would be wide on Metal1 but is not on Metal3
    dict set out m3_narrow [pair metal3 0.35 0.2]
    # one break on each of Metal2, Metal4 and Metal5
    set body ""
    foreach {name y} {metal2 0 metal4 10 metal5 20} {
        append body [gdsw::box $name 0 $y 10 [expr {$y + 0.4}]][gdsw::box $name 0 [expr {$y + 0.63}] 10 [expr {$y + 0.83}]]
    }
    dict set out mn_layers $body
    dict set out m3_wide_break [gdsw::box metal3 0 0 20 12][gdsw::box metal3 0 12.5 20 24.5]

    # TopMetal2: wider than 5 um over a run above 50 um, space 5 um
    dict set out tm2_break [gdsw::box topmetal2 0 0 60 6][gdsw::box topmetal2 0 10 60 12]
    dict set out tm2_hold [gdsw::box topmetal2 0 0 60 6][gdsw::box topmetal2 0 11 60 13]
    dict set out tm2_width_at [gdsw::box topmetal2 0 0 60 5][gdsw::box topmetal2 0 9 60 11]
    dict set out tm2_run_at [gdsw::box topmetal2 0 0 60 6][gdsw::box topmetal2 5 10 55 12]
    dict set out tm2_run_above [gdsw::box topmetal2 0 0 60 6][gdsw::box topmetal2 5 10 55.01 12]
    # the wide line inside an inductor region is not checked
    dict set out tm2_ind [dict get $out tm2_break][gdsw::box ind -1 -1 61 7]

    # Manhattan path, joint filled: the narrow box faces the first leg
    dict set out path_m1 [gdsw::path metal1 0.5 0 {0 0.25 10 0.25 10 10}][gdsw::box metal1 0 0.7 9.5 0.9]
    # a 45 degree shape on a measured layer must fail; on another layer it
    # is not read
    dict set out diagonal [pair metal1 0.5 0.2][gdsw::polygon metal1 {20 0 22 0 24 2 20 2}]
    dict set out diagonal_other [pair metal1 0.5 0.2][gdsw::polygon other {20 0 22 0 24 2 20 2}]
    dict set out round_path [gdsw::path metal1 0.5 1 {0 0 10 0}]
    return $out
}

# Hierarchy: a tie placed turned by 90 degrees and reflected, and a pair of
# lines placed as a 3 x 2 array turned by 180 degrees, once turned and
# reflected and once magnified by 2 (no violation at twice the size).
# LU.b is 30 um (farthest N+ corner (132, 110) to tie edge x = 102) and
# Metal1 has 7 violations.
proc rule_layouts::hierarchy {} {
    set tap [tie 10 0 12 2]
    set lines [pair metal1 0.5 0.2]
    set top [gdsw::sref tap 100 100 90 1][nplus 130 110 132 112]
    append top [gdsw::aref lines 3 2 0 200 20 5 180]
    append top [gdsw::sref lines 300 0 90 1]
    append top [gdsw::sref lines 400 0 0 0 2]
    return [gdsw::library [list tap $tap lines $lines hier $top]]
}

proc rule_layouts::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: tclsh rule_layouts.tcl FOLDER"
    }
    set folder [lindex $argv 0]
    file mkdir $folder
    dict for {name body} [layouts] {
        gdsw::write [file join $folder $name.gds] [gdsw::library [list $name $body]]
    }
    gdsw::write [file join $folder hier.gds] [hierarchy]
    # two top cells
    gdsw::write [file join $folder two_tops.gds] \
        [gdsw::library [list first [pair metal1 0.5 0.2] second [pair metal1 0.5 0.3]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rule_layouts::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
