# front_end layout

# Input amplifier devices: name, generator, parameters, lower-left corner of
# the bounding box (um), in the cell of its own. Rows from the bottom: the
# mirror stacks and their cascodes, the input pair in two rows, the tail and
# bias row, then the Miller capacitor. The pair halves cross-couple, each
# mirror stack alternates with the other, and the nulling resistor runs up
# the outer edge.
set amplifier {
    XMC3   sg13_hv_nmos  {w 10 l 4 nf 2}          4.00   10.00
    XM3A   sg13_hv_nmos  {w 15 l 10 nf 1}        16.20   10.00
    XM4A   sg13_hv_nmos  {w 15 l 10 nf 1}        30.02   10.00
    XM4B   sg13_hv_nmos  {w 15 l 10 nf 1}        43.84   10.00
    XM3B   sg13_hv_nmos  {w 15 l 10 nf 1}        57.66   10.00
    XM3C   sg13_hv_nmos  {w 15 l 10 nf 1}        71.48   10.00
    XM4C   sg13_hv_nmos  {w 15 l 10 nf 1}        85.30   10.00
    XMC4   sg13_hv_nmos  {w 10 l 4 nf 2}         99.12   10.00
    XM6    sg13_hv_nmos  {w 10 l 2 nf 1}        111.32   10.00

    XM1A   sg13_hv_pmos  {w 10 l 5 nf 10}         4.00   34.00
    XM2A   sg13_hv_pmos  {w 10 l 5 nf 10}        62.36   34.00
    XM2B   sg13_hv_pmos  {w 10 l 5 nf 10}         4.00   49.69
    XM1B   sg13_hv_pmos  {w 10 l 5 nf 10}        62.36   49.69

    XMS    sg13_hv_pmos  {w 10 l 1 nf 2}          4.00   74.00
    XM5    sg13_hv_pmos  {w 8.5 l 4 nf 7}        11.82   74.00
    XM5C   sg13_hv_pmos  {w 10 l 1 nf 2}         47.04   74.00
    XMP0   sg13_hv_pmos  {w 4 l 4 nf 1}          54.36   74.00
    XMP1   sg13_hv_pmos  {w 2 l 4 nf 1}          63.30   74.00
    XMB    sg13_hv_pmos  {w 1 l 4 nf 1}          72.24   74.00
    XM7    sg13_hv_pmos  {w 4.5 l 4 nf 9}        81.18   74.00

    XCCA   cap_cmim      {w 80 l 40}              4.00   98.00
    XCCB   cap_cmim      {w 80 l 40}              4.00  140.20
    XMN0   sg13_hv_nmos  {w 0.3 l 10 nf 1}       92.00  100.00
    XMNS   sg13_hv_nmos  {w 0.3 l 10 nf 1}       92.00  105.00
    XMNB   sg13_hv_nmos  {w 0.3 l 10 nf 1}       92.00  110.00

    XRZ    rppd          {w 1 l 190}              1.00    0.00
}

# Gain network: 20 units and a dummy at each end, one row every 3 um. Rg sits
# in the centre and the two Rf strings alternate on both sides of it.
set network_x 130.0
set network_y 67.0
set network_order {
    XRD0 XRA9 XRB1 XRA8 XRB2 XRA7 XRB3 XRA6 XRB4 XRA5 XRG1
    XRG2 XRB5 XRA4 XRB6 XRA3 XRB7 XRA2 XRB8 XRA1 XRB9 XRD1
}

# Options that every device of a generator takes
set options {
    sg13_hv_nmos {guard 1 botc 0 set_y_to_guard 0.8}
    sg13_hv_pmos {guard 1 botc 0 set_y_to_guard 0.8}
    rppd         {nx 1 bar 0 guard 0}
    cap_cmim     {}
}

# Paint helpers, shared and own, all in um
source [file join [file dirname [info script]] paint.tcl]

# Strips of one terminal of a multi-finger device. The generator leaves the
# last strip unlabelled, one pitch on: a drain for an even finger count, a
# source for an odd one. This replaces the shared strips, which add only the
# last drain, because the odd-fingered tail and output devices here tie their
# last source too.
proc strips {name prefix} {
    set xs {}
    foreach key [lsort -dictionary [array names ::pins $name.$prefix*]] {
        lappend xs [lindex $::pins($key) 0]
    }
    set xs [lsort -real $xs]
    if {$prefix eq "G"} {
        return $xs
    }
    set fingers [llength [array names ::pins $name.G*]]
    set last [expr {$fingers % 2 ? "S" : "D"}]
    if {$fingers > 1 && $prefix eq $last} {
        set pitch [expr {[xof $name S1] - [xof $name D0]}]
        lappend xs [expr {[xof $name D0] + $fingers * $pitch}]
    }
    return $xs
}

# Gate bar of a multi-finger device
proc gate {name} {
    set xs [strips $name G]
    bar $xs [yof $name G0]
}

# Source strips tied to the device's own guard ring on metal1
proc tie {name} {
    set ring [yof $name B]
    set y [lindex $::pins([lindex [array names ::pins $name.S*] 0]) 1]
    foreach x [strips $name S] {
        rect metal1 [expr {$x - 0.15}] $ring [expr {$x + 0.15}] $y
    }
}

proc terminal {name index layer x y} {
    square $layer $x $y 0.3
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

proc tag {name layer x y} {
    square $layer $x $y 0.3
    box values $x $y $x $y
    label $name c $layer
}

# Place devices in a scratch cell, record their terminals and flatten them
# into the named cell
proc place {cell devices} {
    cellname create ${cell}_parts
    load ${cell}_parts
    foreach {name device parameters x y} $devices {
        generate $name $device $parameters [extras $device $parameters]
        move to ${x}um ${y}um
    }
    record front_end $devices

    select top cell
    flatten -nolabels $cell
    load $cell
}

# Input amplifier
puts "front_end: placing the input amplifier"
place opamp_in $amplifier

# Widen the short strips of the 0.3 um devices below their centre and
# outwards, away from the gate contact, to reach the minimum metal1 and
# metal2 areas, and take their terminals from there
foreach name {XMN0 XMNS XMNB} {
    foreach {label inner outer} {D 0.1 -0.25  S -0.1 0.25} {
        lassign [pin $name $label] x y
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        rect metal2 [expr {$x + $outer}] [expr {$y - 0.45}] [expr {$x + $inner}] [expr {$y + 0.1}]
        set shift [expr {$label eq "D" ? ($inner + $outer) / 2.0 : 0.0}]
        set pins($name.$label) [list [expr {$x + $shift}] [expr {$y - 0.2}]]
    }
}

# Tie sources to their rings
puts "front_end: amplifier supplies"
foreach name {XM3C XM4C XM6 XMN0 XMNS XMNB XM1A XM2A XM2B XM1B XMS XM5 XMP0 XMP1 XMB XM7} {
    tie $name
}

# vss: take the mirror row rail down to the bus, join the bias sinks on
# their left ring edges and drop them to the bus on metal4
set nring [yof XM3A B]
rail $nring 3.15 [expr {[xof XM6 B] + 2.0}]
wire metal1 0.3 3.3 1.5 3.3 $nring
stack 3.3 1.5 1 3
wire metal3 0.3 3.3 1.5 126.0 1.5
wire metal1 0.3 92.45 [yof XMN0 B] 92.45 [yof XMNB B]
rail [yof XMN0 B] 92.3 110.45
stack 110.3 [yof XMN0 B] 1 4
wire metal4 0.3 110.3 [yof XMN0 B] 110.3 1.5
square via3 110.3 1.5 0.3

# vdd: lift the bias row rail to the bus
set pring [yof XM5 B]
rail $pring [expr {[xof XM5 B] - 16.0}] 123.0
stack 53.36 $pring 1 4
wire metal4 0.3 53.36 $pring 53.36 88.0
square via3 53.36 88.0 0.3
wire metal3 0.3 3.0 88.0 126.0 88.0

# cs: join the four pair rings and bring down the cascode drains to the
# top edge of the upper rings
rail [yof XM1A B] [expr {[xof XM1A B] - 27.0}] [expr {[xof XM2A B] + 27.0}]
rail [yof XM2B B] [expr {[xof XM2B B] - 27.0}] [expr {[xof XM1B B] + 27.0}]
set pair_top [expr {[yof XM2B B] + 13.69 - 2 * 0.77}]
foreach x {4.77 117.95} {
    wire metal1 0.2 $x [yof XM1A B] $x [yof XM2B B]
}
bar [strips XM5C D] [expr {[yof XM5C D0] + 2.5}]
stack 48.32 $pair_top 1 4
wire metal4 0.3 48.32 $pair_top 48.32 [expr {[yof XM5C D0] + 2.5}]
square via3 48.32 [expr {[yof XM5C D0] + 2.5}] 0.3

# Mirror stacks and cascodes
puts "front_end: amplifier signal nets"
comb 8.5 [pin XMC3 S1] [pin XM3A D]
comb 7.5 [pin XM3A S] [pin XM3B D]
comb 6.5 [pin XM3B S] [pin XM3C D]
comb 5.5 [pin XMC4 S1] [pin XM4A D]
comb 4.5 [pin XM4A S] [pin XM4B D]
comb 3.5 [pin XM4B S] [pin XM4C D]

# Bar the pair drains and gates
foreach name {XM1A XM2A XM2B XM1B} {
    bar [strips $name D] [expr {[yof $name D0] + 2.5}]
    gate $name
}
set row1_drain [expr {[yof XM1A D0] + 2.5}]
set row2_drain [expr {[yof XM2B D0] + 2.5}]
set row1_gate [yof XM1A G0]
set row2_gate [yof XM2B G0]

# da: pair drains, cascode drains and mirror gates
bar [strips XMC3 D] [expr {[yof XMC3 D0] + 2.5}]
bar [strips XMC4 D] [expr {[yof XMC4 D0] + 2.5}]
comb 28.0 [list 12.0 [expr {[yof XMC3 D0] + 2.5}] m3] [pin XM3A G] [pin XM4A G] [pin XM4B G] \
    [pin XM3B G] [pin XM3C G] [pin XM4C G] [list 20.0 $row1_drain m3] [list 90.0 $row2_drain m3]

# n1: pair drains, cascode drains, output gate and nulling resistor
comb 29.0 [list 107.5 [expr {[yof XMC4 D0] + 2.5}] m3] [pin XM6 G] \
    [list 80.0 $row1_drain m3] [list 30.0 $row2_drain m3] [list [xof XRZ R2] 29.0 m3]
stack {*}[pin XRZ R2] 2 4
wire metal4 0.3 {*}[pin XRZ R2] [xof XRZ R2] 29.0
square via3 [xof XRZ R2] 29.0 0.3

# vbn: cascode gates, lifted to the bias row on a riser at the edge
gate XMC3
gate XMC4
comb 31.0 [list 10.5 [yof XMC3 G0] m3] [list 103.0 [yof XMC4 G0] m3] [list 121.0 31.0 m3]
wire metal4 0.3 121.0 31.0 121.0 92.0
square via3 121.0 31.0 0.3
square via3 121.0 92.0 0.3

# inn and inp: pair gates, with inn out to the edge for the network
comb 65.0 [list 10.0 $row1_gate m3] [list 100.0 $row2_gate m3] [list 126.0 65.0 m3]
comb 66.0 [list 70.0 $row1_gate m3] [list 40.0 $row2_gate m3]

# x: tail drains, cascode source and level shift source
bar [concat [strips XMS S] [strips XM5 D] [strips XM5C S]] [expr {[yof XM5 D0] - 1.6}]

# Bar the bias row gates and drains
gate XM5
gate XM7
gate XM5C
gate XMS
bar [strips XMS D] [expr {[yof XMS D0] + 2.5}]
bar [strips XM7 D] [expr {[yof XM7 D0] + 1.0}]

# ib
comb 89.0 [list 20.0 [yof XM5 G0] m3] [pin XMP0 D] [pin XMP0 G] [pin XMP1 G] [list 85.0 [yof XM7 G0] m3]

# gb
comb 90.0 [list 49.7 [yof XM5C G0] m3] [pin XMB D] [list 88.5 [yof XMNB D] m3]
square via2 {*}[pin XMNB D] 0.3
wire metal3 0.3 {*}[pin XMNB D] 88.5 [yof XMNB D]

# sh
comb 91.0 [list [xof XMS S1] [yof XMS G0] m3] [list [lindex [strips XMS D] end] [expr {[yof XMS D0] + 2.5}] m3] \
    [pin XMB G] [list 89.5 [yof XMNS D] m3]
square via2 {*}[pin XMNS D] 0.3
wire metal3 0.3 {*}[pin XMNS D] 89.5 [yof XMNS D]

# vbn: bias diode, sink gates
comb 92.0 [pin XMP1 D] [list 98.16 [yof XMNB G] m3] [list 121.0 92.0 m3]
foreach name {XMN0 XMNS XMNB} {
    square via2 {*}[pin $name G] 0.3
    square metal3 {*}[pin $name G] 0.45
    square via3 {*}[pin $name G] 0.3
}
wire metal4 0.3 98.16 [yof XMN0 G] 98.16 [yof XMNB G]
square via2 {*}[pin XMN0 D] 0.3
wire metal3 0.3 {*}[pin XMN0 D] [xof XMN0 D] [yof XMN0 G] 98.16 [yof XMN0 G]

# out: output drains on a metal4 line up to the Miller capacitors, and to the edge
puts "front_end: amplifier capacitors"
set out_x [xof XM6 D]
stack {*}[pin XM6 D] 2 4
wire metal4 0.3 $out_x [yof XM6 D] $out_x 100.0
square via3 $out_x [expr {[yof XM7 D0] + 1.0}] 0.3
square via3 $out_x 30.0 0.3
wire metal3 0.3 $out_x 30.0 126.0 30.0
rect metal5 84.0 99.7 [expr {$out_x + 0.35}] 100.3
square via4 $out_x 100.0 0.3
rect metal5 84.0 139.0 85.2 140.4

# nz: capacitor top plates on a TopMetal1 strip, down beyond the capacitors
# and over to the top of the nulling resistor
rect metal6 43.78 120.0 45.42 186.0
square via5 44.6 185.0 0.62
square via4 44.6 185.0 0.3
wire metal4 0.3 44.6 185.0 [xof XRZ R1] 185.0 [xof XRZ R1] [yof XRZ R1]
stack {*}[pin XRZ R1] 2 4

# Keep the cell's extent and the tail node's place for the block
select top cell
lassign [box values] cell_left cell_bottom cell_right
set x_node [list 30.0 [expr {[yof XM5 D0] - 1.6}]]
array unset pins

# Gain network
puts "front_end: placing the gain network"
set network {}
foreach name $network_order {
    lappend network $name rppd {w 2 l 77.1} \
        [expr {$network_x + 3.0 * [llength [lsearch -all $network rppd]]}] $network_y
}
place front_end $network

# Link the units at both ends: A on the inner tracks, B on the outer, Rg above both
proc link {end track first second} {
    lassign [pin $first $end] x1 y1
    lassign [pin $second $end] x2 y2
    wire metal2 0.3 $x1 $y1 $x1 $track
    wire metal2 0.3 $x2 $y2 $x2 $track
    bar [list $x1 $x2] $track
}
set bottom(A) 66.0
set bottom(B) 64.0
set top(A) 146.0
set top(B) 147.0
foreach chain {A B} {
    foreach {first second} {1 2  3 4  5 6  7 8} {
        link R2 $bottom($chain) XR$chain$first XR$chain$second
    }
    foreach {first second} {2 3  4 5  6 7  8 9} {
        link R1 $top($chain) XR$chain$first XR$chain$second
    }
}
link R1 148.0 XRG1 XRG2

# fbp and fbn: one track, each end out to its amplifier's inn
foreach name {XRA9 XRG1 XRG2 XRB9} {
    lassign [pin $name R2] x y
    wire metal2 0.3 $x $y $x 65.0
    square via2 $x 65.0 0.3
}
wire metal3 0.3 126.0 65.0 [xof XRG1 R2] 65.0
set axis2 [expr {2.0 * $network_x + 3.0 * 21 + 2.0}]
set right_edge [expr {$axis2 - 126.0}]
wire metal3 0.3 [xof XRG2 R2] 65.0 $right_edge 65.0

# senp and senn: bring up the free top ends
foreach name {XRA1 XRB1} {
    lassign [pin $name R1] x y
    wire metal2 0.3 $x $y $x 149.5
    square via2 $x 149.5 0.3
    wire metal3 0.3 $x 149.5 [expr {$x + 1.0}] 149.5
}

# Tie the dummies to vss on metal4
foreach name {XRD0 XRD1} {
    stack {*}[pin $name R1] 2 4
    stack {*}[pin $name R2] 2 4
    wire metal4 0.3 [xof $name R1] [yof $name R1] [xof $name R1] 1.5
    square via3 [xof $name R1] 1.5 0.3
}

# Place amplifier A as drawn and B mirrored about the block's axis
puts "front_end: placing the amplifiers"
foreach instance {xa xb} {
    select clear
    box values -1000 -1000 -1000 -1000
    getcell opamp_in 0
    identify $instance
    select cell $instance
    if {$instance eq "xa"} {
        move to ${cell_left}um ${cell_bottom}um
    } else {
        sideways
        move to [expr {$axis2 - $cell_right}]um ${cell_bottom}um
    }
}

# Map an amplifier point to the block
proc at {instance x y} {
    if {$instance eq "xa"} {
        return [list $x $y]
    }
    return [list [expr {$::axis2 - $x}] $y]
}

# Join the supply buses across the network
puts "front_end: block wiring"
wire metal3 0.3 126.0 1.5 $right_edge 1.5
wire metal3 0.3 126.0 88.0 $right_edge 88.0

# Label the ports in the schematic's order, and the nets that testbenches read
puts "front_end: ports"
terminal vdd 1 metal3 160.0 88.0
terminal vss 2 metal3 160.0 1.5
terminal inp 3 metal3 {*}[at xa 55.0 66.0]
terminal inn 4 metal3 {*}[at xb 55.0 66.0]
terminal outp 5 metal3 {*}[at xa 125.5 30.0]
terminal outn 6 metal3 {*}[at xb 125.5 30.0]
terminal senp 7 metal3 [expr {[xof XRA1 R1] + 0.8}] 149.5
terminal senn 8 metal3 [expr {[xof XRB1 R1] + 0.8}] 149.5
terminal ib_a 9 metal3 {*}[at xa 50.0 89.0]
terminal ib_b 10 metal3 {*}[at xb 50.0 89.0]
tag fbp metal3 140.0 65.0
tag fbn metal3 [expr {$right_edge - 14.0}] 65.0
tag xa_x metal3 {*}[at xa {*}$x_node]
tag xb_x metal3 {*}[at xb {*}$x_node]

# Write GDS
file mkdir build/gds
gds write build/gds/front_end.gds
puts "front_end: wrote build/gds/front_end.gds"
quit -noprompt
