# diff_stage layout

# Amplifier devices: name, generator, parameters, lower-left corner of the
# bounding box (um)
set devices {
    XM3A   sg13_hv_nmos  {w 5 l 10 nf 1}        55.00    0.00
    XM4A   sg13_hv_nmos  {w 5 l 10 nf 1}        68.82    0.00
    XM4B   sg13_hv_nmos  {w 5 l 10 nf 1}        82.64    0.00
    XM3B   sg13_hv_nmos  {w 5 l 10 nf 1}        96.46    0.00
    XM6    sg13_hv_nmos  {w 10 l 2 nf 1}       110.28    0.00
    XMSHKA sg13_hv_nmos  {w 0.4 l 10 nf 1}     116.10    0.00
    XMSHKB sg13_hv_nmos  {w 0.4 l 10 nf 1}     129.92    0.00

    XM3C   sg13_hv_nmos  {w 8 l 2 nf 1}         55.00   20.00
    XM4C   sg13_hv_nmos  {w 8 l 2 nf 1}         60.82   20.00
    XMNB   sg13_hv_nmos  {w 0.4 l 10 nf 1}      66.64   20.00
    XMBSKA sg13_hv_nmos  {w 0.4 l 10 nf 1}      80.46   20.00
    XMBSKB sg13_hv_nmos  {w 0.4 l 10 nf 1}      94.28   20.00

    XM1A   sg13_hv_pmos  {w 10 l 5 nf 4}        55.00   40.00
    XM2A   sg13_hv_pmos  {w 10 l 5 nf 4}        80.58   40.00
    XM2B   sg13_hv_pmos  {w 10 l 5 nf 4}       106.16   40.00
    XM1B   sg13_hv_pmos  {w 10 l 5 nf 4}       131.74   40.00

    XM7A   sg13_hv_pmos  {w 4 l 4 nf 14}        55.00   62.00
    XM5    sg13_hv_pmos  {w 6.5 l 4 nf 4}      120.38   62.00
    XM5C   sg13_hv_pmos  {w 10 l 1 nf 1}       143.50   62.00
    XMSH   sg13_hv_pmos  {w 10 l 1 nf 1}       149.00   62.00

    XM7B   sg13_hv_pmos  {w 4 l 4 nf 14}        55.00   84.00
    XMB0   sg13_hv_pmos  {w 4 l 4 nf 1}        120.38   84.00
    XMB1   sg13_hv_pmos  {w 4 l 4 nf 1}        128.82   84.00
    XMBST  sg13_hv_pmos  {w 1 l 4 nf 1}        137.26   84.00

    XCC    cap_cmim      {w 45 l 45}            55.00  100.00
    XCY    cap_cmim      {w 11.5 l 11.5}       118.00  100.00
    XRZ    rppd          {w 1 l 60}            158.00  100.00
}

# Resistor array: two bands of 112 columns, every unit ten segments, five in
# each band. R1 and R3 share the two centre slots of five columns crosswise,
# R2 and R4 alternate outwards from them, so every resistor has its centroid
# at the array's centre. Full-length dummies close each band at both sides,
# and rows of short dummies lie above and below.
# Keep the pitch at 1.4 um. The SalBlock of neighbouring strips then abuts,
# while any space under 0.42 um between them breaks Sal.b.
set segment 76.94
set dummy_length 2.0
set pitch 1.4
set gap 1.0
set left -108.0
set columns 112
set slots {R4A R2A R4B R2B R4C R2C R4D R2D R4E R2E R1 R3 R2F R4F R2G R4G R2H R4H R2I R4I R2J R4J}
foreach name {R2 R4} {
    foreach letter {A B C D E F G H I J} {
        lappend chain($name) $name$letter
    }
}

set dummy_height [expr {$dummy_length + 0.86}]
set band_height [expr {$segment + 0.86}]
set row(bottom) -2.0
set row(B) [expr {$row(bottom) + $dummy_height + $gap}]
set row(T) [expr {$row(B) + $band_height + $gap}]
set row(top) [expr {$row(T) + $band_height + $gap}]

proc column_x {column} {
    expr {$::left + $column * $::pitch}
}

# Half units: band, first column, direction. A rightward half enters at the
# top of its first column and leaves at the bottom of its last.
set slot 0
foreach name $slots {
    set first [expr {5 * $slot + 1}]
    set halves($name) [list T $first right B $first left]
    incr slot
}

# R1 and R3 cross between the bands
set halves(R1) [list T 51 right B 56 right]
set halves(R3) [list T 56 left B 51 left]

# Segments and dummies: name, lower-left corner, length
set segments {}
foreach name [array names halves] {
    set index 0
    foreach {band first direction} $halves($name) {
        for {set k 0} {$k < 5} {incr k} {
            set column [expr {$direction eq "right" ? $first + $k : $first + 4 - $k}]
            incr index
            lappend segments X${name}_$index [column_x $column] $row($band) $segment
        }
    }
}
for {set column 0} {$column < $columns} {incr column} {
    foreach band {bottom top} {
        lappend segments XDUM_${band}_$column [column_x $column] $row($band) $dummy_length
    }
    if {$column == 0 || $column == $columns - 1} {
        foreach band {B T} {
            lappend segments XDUM_${band}_$column [column_x $column] $row($band) $segment
        }
    }
}

# Options that every device of a generator takes. Gates are contacted at
# the top only, so the sources reach the ring below on metal1, and the ring
# is moved out to keep the implant clear of the uncontacted gate ends.
set options {
    sg13_hv_nmos {guard 1 botc 0 set_y_to_guard 0.8}
    sg13_hv_pmos {guard 1 botc 0 set_y_to_guard 0.8}
    rppd         {nx 1 bar 0 guard 0}
    cap_cmim     {}
}

# Paint helpers, shared and own, all in um
source [file join [file dirname [info script]] paint.tcl]

# Gate of a device, as a point for comb: a metal3 bar over the gate
# contacts of a multi-finger device, or the single contact on metal2
proc gate {name} {
    set xs [strips $name G]
    if {[llength $xs] == 1} {
        return [pin $name G]
    }
    set y [yof $name G0]
    bar $xs $y
    return [list [lindex $xs 0] $y m3]
}

# Source strips tied to the device's own guard ring on metal1
proc tie {name} {
    set ring [yof $name B]
    foreach key [array names ::pins $name.S*] {
        lassign $::pins($key) x y
        rect metal1 [expr {$x - 0.15}] $ring [expr {$x + 0.15}] $y
    }
}

proc terminal {name index layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

# Place a device in the scratch cell
proc place {name device parameters x y} {
    generate $name $device $parameters [extras $device $parameters]
    move to ${x}um ${y}um
}

puts "diff_stage: placing devices"
cellname create diff_stage_parts
load diff_stage_parts
foreach {name device parameters x y} $devices {
    place $name $device $parameters $x $y
}
puts "diff_stage: placing [expr {[llength $segments] / 4}] resistor segments"
foreach {name x y length} $segments {
    place $name rppd [list w 1 l $length] $x $y
}

# Record every terminal position
record diff_stage $devices

# Flatten into the top cell
select top cell
flatten -nolabels diff_stage
load diff_stage
puts "diff_stage: routing"

# Head of a segment: centre of its contacts' metal, and the metal1 span
proc head {band column end} {
    set height [expr {$band in {T B} ? $::band_height : $::dummy_height}]
    set x [expr {[column_x $column] + 0.5}]
    if {$end eq "bottom"} {
        return [list $x [expr {$::row($band) + 0.19}]]
    }
    return [list $x [expr {$::row($band) + $height - 0.19}]]
}

proc head_metal {band column end x1 x2} {
    lassign [head $band $column $end] x y
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# Metal1 jumper between the heads of two neighbouring columns
proc jumper {band end first second} {
    set low [expr {min($first, $second)}]
    set high [expr {max($first, $second)}]
    head_metal $band $low $end [expr {[column_x $low] + 0.02}] [expr {[column_x $high] + 0.98}]
}

# Metal1 across the gap, from the top head of a band to the bottom head above
proc straight {column lower upper} {
    set x [column_x $column]
    set y1 [expr {[lindex [head $lower $column top] 1] - 0.145}]
    set y2 [expr {[lindex [head $upper $column bottom] 1] + 0.145}]
    rect metal1 [expr {$x + 0.02}] $y1 [expr {$x + 0.98}] $y2
}

# Metal4 from a head to a metal3 track
proc riser {band column end track} {
    lassign [head $band $column $end] x y
    stack $x $y 2 4
    wire metal4 0.3 $x $y $x $track
    square via3 $x $track 0.3
    return $x
}

# Walk each half: jumpers alternate bottom and top from the entry column
puts "diff_stage: resistor array"
foreach name [array names halves] {
    set ends {}
    foreach {band first direction} $halves($name) {
        set order {}
        for {set k 0} {$k < 5} {incr k} {
            lappend order [expr {$direction eq "right" ? $first + $k : $first + 4 - $k}]
        }
        for {set k 0} {$k < 4} {incr k} {
            jumper $band [expr {$k % 2 ? "top" : "bottom"}] [lindex $order $k] [lindex $order $k+1]
        }
        lappend ends [lindex $order 0] [lindex $order end]
    }
    lassign $ends entry($name) exit_top entry_bottom exit($name)
    if {$exit_top == $entry_bottom} {
        straight $exit_top B T
    }
}

# R1 and R3 cross between the centre slots, R1 on metal1 and R3 on metal2
set middle [expr {($row(T) + $row(B) + $band_height) / 2.0}]
foreach {layer from to} {metal1 55 56 metal2 56 55} {
    lassign [head T $from bottom] x1 y1
    lassign [head B $to top] x2 y2
    wire $layer 0.3 $x1 $y1 $x1 $middle $x2 $middle $x2 $y2
}

# Tracks above and below the array
set above [expr {$row(top) + $dummy_height + 0.8}]
set below [expr {$row(bottom) - 0.8}]
set track(R2.top) $above
set track(R4.top) [expr {$above + 0.8}]
set track(nn) [expr {$above + 1.6}]
set track(np) [expr {$above + 2.4}]
set track(R2.bottom) $below
set track(R4.bottom) [expr {$below - 0.8}]

# Unit to unit links, alternating below and above
foreach name {R2 R4} {
    for {set k 0} {$k < 9} {incr k} {
        set first [lindex $chain($name) $k]
        set second [lindex $chain($name) $k+1]
        if {$k % 2 == 0} {
            set y $track($name.bottom)
            set x1 [riser B $exit($first) bottom $y]
            set x2 [riser B $exit($second) bottom $y]
        } else {
            set y $track($name.top)
            set x1 [riser T $entry($first) top $y]
            set x2 [riser T $entry($second) top $y]
        }
        wire metal3 0.3 $x1 $y $x2 $y
    }
}

# Summing nodes out to the amplifier's risers at x = 52 and 51, fb and ref
# out to their ports
foreach {net units end} {nn {R2A R1} 52.0 np {R4A R3} 51.0} {
    set xs {}
    foreach unit $units {
        lappend xs [riser T $entry($unit) top $track($net)]
    }
    wire metal3 0.3 [tcl::mathfunc::min {*}$xs] $track($net) $end $track($net)
}
foreach {net unit} {fb R2J ref R4J} {
    set track($net) $track([string range $unit 0 1].top)
    set x [riser T $entry($unit) top $track($net)]
    wire metal3 0.3 $x $track($net) 49.0 $track($net)
}

# Inputs straight down to the bottom edge
set track(ports) [expr {$below - 1.8}]
foreach {net unit} {inn R1 inp R3} {
    lassign [head B $exit($unit) bottom] x y
    stack $x $y 2 4
    wire metal4 0.3 $x $y $x $track(ports)
    set port($net) [list $x $track(ports)]
}

# Dummies: every head on vss, through bars along the dummy rows and a
# metal1 line at each side of the array
set side_left [expr {[column_x 0] - 0.8}]
set side_right [expr {[column_x [expr {$columns - 1}]] + 1.8}]
foreach band {bottom top} {
    foreach end {bottom top} {
        head_metal $band 0 $end [expr {$side_left - 0.15}] [expr {$side_right + 0.15}]
    }
}
foreach band {B T} {
    foreach end {bottom top} {
        head_metal $band 0 $end [expr {$side_left - 0.15}] [expr {[column_x 0] + 0.98}]
        set last [expr {$columns - 1}]
        head_metal $band $last $end [expr {[column_x $last] + 0.02}] [expr {$side_right + 0.15}]
    }
}
set vss_low [lindex [head bottom 0 bottom] 1]
set vss_high [lindex [head top 0 top] 1]
wire metal1 0.3 $side_left $vss_low $side_left $vss_high
wire metal1 0.3 $side_right $vss_low $side_right $vss_high
wire metal1 0.3 $side_right $vss_low 53.0 $vss_low

# Supply rails along the guard rings
puts "diff_stage: supplies"
rail [yof XM3A B] 52.85 [xof XMSHKB B]
rail [yof XM3C B] 52.85 [xof XMBSKB B]
rail [yof XM7A B] 52.85 [xof XM5 B]
rail [yof XM7B B] 52.85 [xof XMBST B]
wire metal1 0.3 53.0 $vss_low 53.0 [yof XM3C B]
wire metal1 0.3 53.0 [yof XM7A B] 53.0 [yof XM7B B]

# Widen the short strips of the 0.4 um devices below their centre, away
# from the gate contacts, to reach the minimum metal1 and metal2 areas,
# and take their terminals from there
foreach name {XMNB XMBSKA XMBSKB XMSHKA XMSHKB} {
    foreach label {D S} {
        lassign [pin $name $label] x y
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        set pins($name.$label) [list $x [expr {$y - 0.2}]]
    }
}

# Sources tied to their rings
foreach name {XM4B XM3B XM6 XMSHKB XMNB XMBSKB XM7A XM7B XM5 XMB0 XMB1 XMBST XM1A XM2A XM2B XM1B XM5C XMSH} {
    tie $name
}

# Input pair: sources and wells on one rail, drains on bars
rail [yof XM1A B] [xof XM1A B] [xof XM1B B]
rail [yof XM5C B] [xof XM5C B] [xof XMSH B]
foreach name {XM1A XM2A XM2B XM1B} {
    bar [strips $name D] [expr {[yof $name D0] + 2.5}]
}
set pair_bar [expr {[yof XM1A D0] + 2.5}]

# Mirror and cascode nodes
puts "diff_stage: signal nets"
comb 13.0 [pin XM3A D] [pin XM3C S]
comb 14.0 [pin XM4A D] [pin XM4C S]
comb 15.0 [pin XM3A S] [pin XM3B D]
comb [yof XM4A S] [pin XM4A S] [pin XM4B D]
comb [yof XMBSKA S] [pin XMBSKA S] [pin XMBSKB D]
comb [yof XMSHKA S] [pin XMSHKA S] [pin XMSHKB D]

# d1: pair drains, cascode drain and mirror gates
comb 38.0 [list 70.0 $pair_bar m3] [list 136.0 $pair_bar m3] [pin XM3C D]
comb 17.0 [pin XM3C D] [pin XM3A G] [pin XM4A G] [pin XM4B G] [pin XM3B G]

# out1: pair drains, cascode drain, output gate and nulling resistor
comb 37.0 [list 95.0 $pair_bar m3] [list 121.0 $pair_bar m3] [pin XM4C D] [pin XM6 G] [pin XRZ R2]

# nb, y and gb
comb 31.0 [pin XM3C G] [pin XM4C G] [pin XMNB D] [pin XMNB G] [pin XMBSKA G] [pin XMBSKB G] \
    [pin XMSHKA G] [pin XMSHKB G] [pin XMB1 D]
comb 32.0 [pin XMBSKA D] [pin XM5C G] [pin XMBST D]
comb 33.0 [pin XMSHKA D] [pin XMSH D] [pin XMSH G] [pin XMBST G]

# ib
comb 92.0 [gate XM7B] [gate XM7A] [pin XMB0 D] [pin XMB0 G] [pin XMB1 G] [gate XM5]

# x: tail drain to the cascode source, s: cascode drain down to the pair rail
bar [concat [strips XM5 D] [xof XM5C S]] [expr {[yof XM5 D0] - 1.6}]
stack {*}[pin XM5C D] 2 4
wire metal4 0.3 [xof XM5C D] [yof XM5C D] [xof XM5C D] [yof XM1B B]
stack [xof XM5C D] [yof XM1B B] 1 4

# nn and np from the array risers to the pair gates
comb 55.0 [list 52.0 $track(nn) m3] [gate XM1A] [gate XM1B]
comb 56.0 [list 51.0 $track(np) m3] [gate XM2A] [gate XM2B]

# out: output drains on one metal4 line up to the Miller capacitor
set out_x 111.25
bar [strips XM7A D] [expr {[yof XM7A D0] + 1.0}]
bar [strips XM7B D] [expr {[yof XM7B D0] + 1.0}]
stack {*}[pin XM6 D] 2 4
wire metal4 0.3 $out_x [yof XM6 D] $out_x 120.0
square via3 $out_x [expr {[yof XM7A D0] + 1.0}] 0.3
square via3 $out_x [expr {[yof XM7B D0] + 1.0}] 0.3

# out: Miller capacitor bottom plate (metal5) by a tab
puts "diff_stage: capacitors"
rect metal5 101.0 119.7 [expr {$out_x + 0.35}] 120.3
square via4 $out_x 120.0 0.3

# cz: Miller capacitor top plate to the nulling resistor. A top plate is
# TopMetal1 (metal6 in Magic) and comes down through a via5 beyond the
# bottom plate.
rect metal6 77.68 140.0 79.32 150.5
square via5 78.5 149.5 0.62
square via4 78.5 149.5 0.3
wire metal4 0.3 78.5 149.5 [xof XRZ R1] 149.5 [xof XRZ R1] [yof XRZ R1]
stack {*}[pin XRZ R1] 2 4

# y: booster capacitor top plate down to the booster drain
rect metal6 125.0 105.53 139.4 107.17
square via5 [xof XMBST D] 106.35 0.62
square via4 [xof XMBST D] 106.35 0.3
wire metal4 0.3 [xof XMBST D] [yof XMBST D] [xof XMBST D] 106.35

# vdd: booster capacitor bottom plate down to the rail
rect metal5 127.7 98.2 128.3 100.3
square via4 128.0 98.5 0.3
wire metal4 0.3 128.0 98.5 128.0 [yof XMB0 B]
stack 128.0 [yof XMB0 B] 1 4

# Ports in the schematic's order, and the summing nodes for probes
puts "diff_stage: ports"
terminal vdd 1 metal1 53.0 [yof XM7B B]
terminal vss 2 metal1 53.0 [yof XM3A B]
terminal inp 3 metal4 {*}$port(inp)
terminal inn 4 metal4 {*}$port(inn)
terminal ref 5 metal3 49.0 $track(ref)
terminal out 6 metal4 $out_x 95.0
terminal fb 7 metal3 49.0 $track(fb)
terminal ib 8 metal3 [xof XM7B G0] 92.0
box values 52.0 100.0 52.0 100.0
label nn c metal4
box values 51.0 100.0 51.0 100.0
label np c metal4

# Write GDS
file mkdir build/gds
gds write build/gds/diff_stage.gds
puts "diff_stage: wrote build/gds/diff_stage.gds"
quit -noprompt
