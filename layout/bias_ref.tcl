# bias_ref layout

# Devices: name, generator, parameters, lower-left corner of the bounding box (um).
# The resistor segments lie across the bottom with a dummy on each side. Above
# them come the output sinks and the diode chain, then the capacitors, the core
# pair in common centroid (2A 1A 2B 2C 1B 2D) and the small NMOS switches, then
# the PMOS mirrors, the current sense and the small PMOS switches.
set devices {
    XRD0   rppd          {w 1 l 126}              2.50    0.00
    XR1    rppd          {w 1 l 126}              2.50    2.00
    XR2    rppd          {w 1 l 126}              2.50    4.00
    XR3    rppd          {w 1 l 126}              2.50    6.00
    XR4    rppd          {w 1 l 126}              2.50    8.00
    XRD1   rppd          {w 1 l 126}              2.50   10.00

    XMD1   sg13_hv_nmos  {w 0.3 l 10 nf 1}        2.50   14.60
    XMD2   sg13_hv_nmos  {w 0.3 l 10 nf 1}       15.30   14.60
    XMD3   sg13_hv_nmos  {w 0.3 l 10 nf 1}       28.10   14.60
    XMD4   sg13_hv_nmos  {w 0.3 l 10 nf 1}       40.90   14.60
    XMD5   sg13_hv_nmos  {w 0.3 l 10 nf 1}       53.70   14.60
    XMNA   sg13_hv_nmos  {w 1 l 10 nf 1}         66.50   14.60
    XMN3   sg13_hv_nmos  {w 1 l 10 nf 1}         79.30   14.60
    XMNB   sg13_hv_nmos  {w 1 l 10 nf 1}         92.10   14.60
    XMND   sg13_hv_nmos  {w 1 l 10 nf 1}        104.90   14.60

    XC2    cap_cmim      {w 18 l 18}              2.50   21.00
    XC1    cap_cmim      {w 18 l 18}             22.70   21.00
    XMN2A  sg13_hv_nmos  {w 10 l 2 nf 4}         43.50   21.00
    XMN1A  sg13_hv_nmos  {w 10 l 2 nf 1}         55.56   21.00
    XMN2B  sg13_hv_nmos  {w 10 l 2 nf 4}         60.48   21.00
    XMN2C  sg13_hv_nmos  {w 10 l 2 nf 4}         72.54   21.00
    XMN1B  sg13_hv_nmos  {w 10 l 2 nf 1}         84.60   21.00
    XMN2D  sg13_hv_nmos  {w 10 l 2 nf 4}         89.52   21.00
    XMIN   sg13_hv_nmos  {w 0.3 l 0.45 nf 1}    104.50   21.00
    XMSN1  sg13_hv_nmos  {w 0.3 l 0.45 nf 1}    110.50   21.00
    XMSN2  sg13_hv_nmos  {w 0.3 l 0.45 nf 1}    116.50   21.00
    XMSN3  sg13_hv_nmos  {w 0.3 l 0.45 nf 1}    122.50   21.00

    XMS4A  sg13_hv_pmos  {w 0.3 l 10 nf 1}        2.50   46.60
    XMS4B  sg13_hv_pmos  {w 0.3 l 10 nf 1}       15.44   46.60
    XMS4C  sg13_hv_pmos  {w 0.3 l 10 nf 1}       28.38   46.60
    XMP3   sg13_hv_pmos  {w 1 l 10 nf 1}         41.32   46.60
    XMP1   sg13_hv_pmos  {w 2 l 10 nf 1}         54.26   46.60
    XMP2   sg13_hv_pmos  {w 2 l 10 nf 1}         67.20   46.60
    XMIP   sg13_hv_pmos  {w 0.6 l 0.45 nf 1}    107.00   46.60
    XMSP1  sg13_hv_pmos  {w 0.3 l 0.4 nf 1}     113.00   46.60
    XMSE   sg13_hv_pmos  {w 0.3 l 0.4 nf 1}     119.00   46.60
    XMSU   sg13_hv_pmos  {w 1 l 1 nf 1}         125.00   46.60
}

# Options that every device of a generator takes. Gates are contacted at the
# top only, so the sources reach the ring below on metal1.
set options {
    sg13_hv_nmos {guard 1 botc 0 set_y_to_guard 0.8}
    sg13_hv_pmos {guard 1 botc 0 set_y_to_guard 0.8}
    rppd         {nx 1 bar 0 guard 0}
    cap_cmim     {}
}

# Short switches, drawn without terminal vias
set switches {XMIN XMSN1 XMSN2 XMSN3 XMIP XMSP1 XMSE}

# Horizontal tracks (metal3) between the rows
array set track {
    ib_a   12.0
    ib_b   12.8
    ib_d   13.6
    sense1 19.4
    src    20.2
    pbias  41.0
    nbias  41.8
    sense  42.6
    nmir   43.4
    en     44.2
    enb    45.0
    inj    45.8
}

# Paint helpers, shared and own, all in um
source [file join [file dirname [info script]] paint.tcl]

# Source strip tied to the device's own guard ring on metal1
proc tie {name} {
    lassign [pin $name S] x y
    rect metal1 [expr {$x - 0.15}] [yof $name B] [expr {$x + 0.15}] $y
}

# Drain of a diode-connected device joined to its gate contact on metal1
proc diode {name} {
    lassign [pin $name D] x y
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.4}] [expr {[yof $name G] + 0.1}]
}

# Widen the short strips of a 0.3 um device below their centre, away from
# the gate contact, to reach the minimum metal1 and metal2 areas, and take
# the terminal from there
proc widen {name args} {
    foreach label $args {
        lassign [pin $name $label] x y
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] $y
        set ::pins($name.$label) [list $x [expr {$y - 0.2}]]
    }
}

# Terminal moved sideways on metal3 to a free column, as a point for comb.
# Drain and gate of the short devices are too close for two drops.
proc jog {name label dx} {
    lassign [pin $name $label] x y
    square via2 $x $y 0.3
    wire metal3 0.3 $x $y [expr {$x + $dx}] $y
    return [list [expr {$x + $dx}] $y m3]
}

# Short switches are drawn without vias on their terminals. The generator's
# via pads on drain and gate leave less than the metal1 and metal2 spacing
# between them, so each terminal is brought out clear of the others instead.

# Drain of a short switch: metal1 below the strip with a via1, as its terminal
proc bare {name} {
    lassign [pin $name D] x y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] $y
    square via1 $x [expr {$y - 0.25}] 0.3
    set ::pins($name.D) [list $x [expr {$y - 0.25}]]
    lassign [pin $name S] x y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] $y
}

# Narrow the gate contact of a short switch. The generator leaves its
# corners 0.17 um from the drain and source strips (M1.b), so metal1 is
# taken off both sides.
proc trim {name} {
    lassign [pin $name G] x y
    foreach side {-1 1} {
        set inner [expr {$x + $side * 0.145}]
        set outer [expr {$x + $side * 0.25}]
        box values [format %.3f [expr {min($inner, $outer)}]] [format %.3f [expr {$y - 0.15}]] \
            [format %.3f [expr {max($inner, $outer)}]] [format %.3f [expr {$y + 0.15}]]
        erase metal1
    }
}

# Gate contact lifted above the gate to metal3, as a point for comb. A
# switch gets its via1 there too.
proc lift {name} {
    lassign [pin $name G] x y
    set via_y [expr {$y + 0.3}]
    if {$name in $::switches} {
        rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 0.5}]
        square via1 $x $via_y 0.3
    }
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.55}]
    square via2 $x $via_y 0.3
    rect metal3 [expr {$x - 0.15}] [expr {$y + 0.1}] [expr {$x + 0.15}] [expr {$y + 0.6}]
    return [list $x $via_y m3]
}

proc terminal {name index layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

# Place devices in a scratch cell
puts "bias_ref: placing devices"
cellname create bias_ref_parts
load bias_ref_parts
foreach {name device parameters x y} $devices {
    set extra [dict get $options $device]
    if {$name in $switches} {
        lappend extra viasrc 0 viadrn 0 viagate 0
    }
    generate $name $device $parameters $extra

    # lay the resistor segments across the block
    if {$device eq "rppd"} {
        rotate 90
    }
    move to ${x}um ${y}um
}

# Record every terminal position
record bias_ref $devices

# Flatten into the top cell
select top cell
flatten -nolabels bias_ref
load bias_ref
puts "bias_ref: routing"

# Link the resistor chain, src at the right end of XR1 and vss at the right
# end of XR4
set left 0.80
set right 131.20
wire metal1 0.3 {*}[pin XR1 R2] {*}[pin XR2 R2]
wire metal1 0.3 {*}[pin XR2 R1] {*}[pin XR3 R1]
wire metal1 0.3 {*}[pin XR3 R2] {*}[pin XR4 R2]

# Tie the dummies and the chain's end to vss spines at both sides
foreach name {XRD0 XRD1} {
    wire metal1 0.3 {*}[pin $name R2] $left [yof $name R2]
}
foreach name {XRD0 XR4 XRD1} {
    wire metal1 0.3 {*}[pin $name R1] $right [yof $name R1]
}

# Run supply rails along the guard rings
puts "bias_ref: supplies"
set rail_n [yof XMD1 B]
set rail_m [yof XMN2A B]
set rail_p [yof XMS4A B]
rail $rail_n $left $right
rail $rail_m $left [xof XMSN3 B]
rail $rail_p [xof XMS4A D] [xof XMSU B]
wire metal1 0.3 $left [yof XRD0 R2] $left $rail_m
wire metal1 0.3 $right [yof XRD0 R1] $right $rail_n

# Widen short strips, tie sources to their rings, join diodes
foreach name {XMD1 XMD2 XMD3 XMD4 XMD5 XMS4A XMS4B XMS4C} {
    widen $name D S
}
foreach name {XMD5 XMNA XMN3 XMNB XMND XMN1A XMN1B XMIN XMSN1 XMSN2 XMSN3
              XMS4C XMP3 XMP1 XMP2 XMIP XMSP1 XMSE} {
    tie $name
}
foreach name {XMD1 XMD2 XMD3 XMD4 XMD5 XMN3 XMP2} {
    diode $name
}
foreach name $switches {
    bare $name
    trim $name
}

# Chain the diodes and the sense devices, source to the next drain on metal2
puts "bias_ref: signal nets"
foreach {first second} {XMD1 XMD2  XMD2 XMD3  XMD3 XMD4  XMD4 XMD5  XMS4A XMS4B  XMS4B XMS4C} {
    wire metal2 0.3 {*}[pin $first S] {*}[pin $second D]
}

# Join drains, sources and gates of the core pair on bars across the centroid
set drain_y [expr {[yof XMN2A D0] - 2.5}]
set source_y [expr {[yof XMN2A D0] + 2.5}]
set gate_y [yof XMN2A G0]
set drains {}
set sources {}
set gates {}
foreach name {XMN2A XMN2B XMN2C XMN2D} {
    lappend drains {*}[strips $name D]
    lappend sources {*}[strips $name S]
    lappend gates {*}[strips $name G]
}
foreach name {XMN1A XMN1B} {
    diode $name
    lappend gates [xof $name G]
}
bar $drains $drain_y
bar $sources $source_y
bar $gates $gate_y

# Join the sink gates to the XMN3 diode
set sink_gate_y [yof XMN3 G]
bar [list [xof XMNA G] [xof XMN3 G] [xof XMNB G] [xof XMND G]] $sink_gate_y

# Take src from the core sources down to XR1
comb src [list [lindex $sources end] $source_y m3] [pin XR1 R1]

# Bring the output currents to the left edge
comb ib_a [pin XMNA D] [list 0.3 $track(ib_a) m3]
comb ib_b [pin XMNB D] [list 0.3 $track(ib_b) m3]
comb ib_d [pin XMND D] [list 0.3 $track(ib_d) m3]

# Route sense past the core on its own riser: diode chain top, sense chain
# drain, clamp switch and injector gate
comb sense1 [pin XMD1 D] [list 100.0 $track(sense1) m3]
comb sense [list 100.0 $track(sense1) m3] [pin XMS4A D] [jog XMSN3 D -1.47] [lift XMSU]

# Route pbias: core drains, mirror and sense gates, clamp switch
comb pbias [list [xof XMN2B D2] $drain_y m3] [pin XMS4A G] [pin XMS4B G] [pin XMS4C G] \
    [pin XMP3 G] [pin XMP1 G] [pin XMP2 G] [jog XMSP1 D -1.28]

# Route nbias: XC2, core gates, XMP1 drain, clamp switch and injector
comb nbias [list 7.0 $track(nbias) m3] [list [xof XMN2C G1] $gate_y m3] [pin XMP1 D] [jog XMSN1 D -1.47] [jog XMSU D -1.28]

# Route nmir up from the sink gates: XMP3 drain, clamp switch
comb nmir [list 103.0 $sink_gate_y m3] [pin XMP3 D] [jog XMSN2 D -1.47]

# Route the enable inverter and the switch gates
comb en [lift XMIN] [lift XMIP] [lift XMSP1] [list 131.5 $track(en) m3]
comb enb [jog XMIN D -1.47] [jog XMIP D -1.28] [lift XMSN1] [lift XMSN2] [lift XMSN3] [lift XMSE]

# Join the enable switch to the injector source
comb inj [jog XMSE D -1.28] [jog XMSU S 0.9]

# Capacitors. A top plate is TopMetal1 (metal6 in Magic) and comes down
# through a via5 beyond the bottom plate.
puts "bias_ref: capacitors"
set cap_top [expr {[yof XC2 C1] + 9.6}]

# Tie the XC2 bottom plate to the vss rail by a tab on its left side
rect metal5 1.6 [expr {$rail_m - 0.3}] 2.6 [expr {$rail_m + 0.3}]
stack 1.9 $rail_m 1 5

# Bring the XC2 top plate down to nbias
set x 7.0
rect metal6 [expr {$x - 0.82}] [expr {$cap_top - 1.0}] [expr {$x + 0.82}] [expr {$track(nbias) + 1.0}]
square via5 $x $track(nbias) 0.62
stack $x $track(nbias) 3 5

# Join the XC1 bottom plate to pbias by a tab on its top side
set x 38.3
rect metal5 [expr {$x - 0.3}] [expr {$cap_top - 0.2}] [expr {$x + 0.3}] [expr {$track(pbias) + 0.3}]
stack $x $track(pbias) 3 5

# Bring the XC1 top plate down to the vdd rail
set x 31.0
rect metal6 [expr {$x - 0.82}] [expr {$cap_top - 1.0}] [expr {$x + 0.82}] [expr {$rail_p + 1.0}]
square via5 $x $rail_p 0.62
stack $x $rail_p 1 5

# Label ports in the schematic's order
puts "bias_ref: ports"
terminal vdd 1 metal1 [xof XMS4A D] $rail_p
terminal vss 2 metal1 $left $rail_n
terminal en 3 metal3 131.5 $track(en)
terminal ib_a 4 metal3 0.3 $track(ib_a)
terminal ib_b 5 metal3 0.3 $track(ib_b)
terminal ib_d 6 metal3 0.3 $track(ib_d)

# Write the GDS
file mkdir build/gds
gds write build/gds/bias_ref.gds
puts "bias_ref: wrote build/gds/bias_ref.gds"
quit -noprompt
