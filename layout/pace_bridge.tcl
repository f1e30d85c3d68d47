# pace_bridge top level

# Leaves: cell, instance and Magic orientation. front_end lies across the
# top. diff_stage is placed upside down below it, so that its inputs face
# front_end's outputs, and bias_ref is turned clockwise beside it, with its
# bias outputs at the top.
set leaves {
    front_end  Xfront 0
    diff_stage Xdiff  v
    bias_ref   Xbias  90
}

# Space around the leaves for the supply ring, and between the two rows
set margin 8.0
set channel 8.0

# Paint helpers, shared and own, all in um
source [file join [file dirname [info script]] paint.tcl]

# Stack vias from metal$from up to metal$to. TopVia1 and TopVia2 (via5 and
# via6) are larger than the lower vias, and TopMetal1 and TopMetal2 need
# pads of at least 1.64 and 2.0 um.
proc lift {x y from to} {
    array set cut {1 0.3 2 0.3 3 0.3 4 0.3 5 0.62 6 1.9}
    array set pad {2 0.45 3 0.45 4 0.45 5 0.62 6 2.0 7 2.0}
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            square metal$level $x $y $pad($level)
        }
        square via$level $x $y $cut($level)
    }
    square metal$to $x $y $pad($to)
}

proc terminal {name index direction use layer x y} {
    square $layer $x $y 0.3
    box values $x $y $x $y
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

proc tag {name layer x y} {
    square $layer $x $y 0.3
    box values $x $y $x $y
    label $name c $layer
}

# Map a point of a placed leaf to the top cell
proc at {instance x y} {
    lassign $::frame($instance) orientation left bottom right top x0 y0
    switch $orientation {
        0  {return [list [expr {$x - $left + $x0}] [expr {$y - $bottom + $y0}]]}
        v  {return [list [expr {$x - $left + $x0}] [expr {$top - $y + $y0}]]}
        90 {return [list [expr {$y - $bottom + $x0}] [expr {$right - $x + $y0}]]}
    }
}

proc xat {instance x y} {
    lindex [at $instance $x $y] 0
}

proc yat {instance x y} {
    lindex [at $instance $x $y] 1
}

# Read the leaves read-only, so that their GDS, EXTBlock included, is
# copied unchanged into the top level's
puts "pace_bridge: reading the leaves"
gds readonly true
foreach {cell instance orientation} $leaves {
    gds read build/gds/$cell.gds
    load $cell
    select top cell
    set bounds($cell) [box values]
}

# Find front_end's own probe labels, so that the top cell labels the same points
load front_end
foreach label {fbp fbn xa_x xb_x} {
    box values -1000 -1000 -1000 -1000
    findlabel $label
    set probe($label) [lrange [box values] 0 1]
    if {$probe($label) eq {-1000 -1000}} {
        error "pace_bridge: front_end has no label $label"
    }
}

# Size each placed leaf
proc size {cell orientation} {
    lassign $::bounds($cell) left bottom right top
    if {$orientation eq "90"} {
        return [list [expr {$top - $bottom}] [expr {$right - $left}]]
    }
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}
lassign [size front_end 0] front_width front_height
lassign [size diff_stage v] diff_width diff_height
lassign [size bias_ref 90] bias_width bias_height

# Set the floorplan: diff_stage in the lower left corner, bias_ref flush
# with front_end's right side and with diff_stage's top
set lower_top [expr {$margin + $diff_height}]
set corner(Xfront) [list $margin [expr {$lower_top + $channel}]]
set corner(Xdiff) [list $margin $margin]
set corner(Xbias) [list [expr {$margin + $front_width - $bias_width}] [expr {$lower_top - $bias_height}]]
set width [expr {2 * $margin + $front_width}]
set height [expr {$lower_top + $channel + $front_height + $margin}]

# Place the leaves
puts "pace_bridge: placing the leaves"
cellname create pace_bridge
load pace_bridge
foreach {cell instance orientation} $leaves {
    select clear
    box values -1000 -1000 -1000 -1000
    getcell $cell $orientation
    identify $instance
    select cell $instance
    lassign $corner($instance) x0 y0
    move to ${x0}um ${y0}um
    set frame($instance) [list $orientation {*}$bounds($cell) $x0 $y0]
}
select clear

# Draw the supply ring: vss on TopMetal1 and vdd on TopMetal2 over it
puts "pace_bridge: supplies"
set ring 3.0
foreach layer {metal6 metal7} {
    rect $layer 0 0 $width $ring
    rect $layer 0 [expr {$height - $ring}] $width $height
    rect $layer 0 0 $ring $height
    rect $layer [expr {$width - $ring}] 0 $width $height
}
set ring_left [expr {$ring / 2.0}]
set ring_right [expr {$width - $ring / 2.0}]
set ring_bottom [expr {$ring / 2.0}]

# Tie both ends of front_end's metal3 buses to the ring. A vdd stack stands
# inside the ring, because its TopMetal1 pad must clear the vss ring.
foreach {x_end x_stack edge} [list 2.85 6.0 0 322.15 [expr {$width - 6.0}] $width] {
    lassign [at Xfront $x_end 88.0] x y
    wire metal3 0.3 $x $y $x_stack $y
    lift $x_stack $y 3 7
    rect metal7 $x_stack [expr {$y - 1.0}] $edge [expr {$y + 1.0}]
}
foreach {x_end x_stack} [list 3.15 $ring_left 321.85 $ring_right] {
    lassign [at Xfront $x_end 1.5] x y
    wire metal3 0.3 $x $y $x_stack $y
    lift $x_stack $y 3 6
}

# Tie the vss line along the left side of diff_stage's array to the ring
foreach y_leaf {150.0 10.0} {
    lassign [at Xdiff -108.8 $y_leaf] x y
    wire metal1 0.3 $x $y $ring_left $y
    lift $ring_left $y 1 6
}

# Run a vss strap on TopMetal1 down the gap between diff_stage and bias_ref
# to the ring, taking the right end of diff_stage's mirror rail and both
# ends of bias_ref's vss spine
set gap_x [expr {([xat Xdiff 159.0 0] + [xat Xbias 0 0.0]) / 2.0}]
set strap_top 0.0
foreach {instance x_leaf y_leaf} {Xdiff 122.0 0.39 Xbias 0.8 16.0 Xbias 131.2 8.0} {
    lassign [at $instance $x_leaf $y_leaf] x y
    lift $x $y 1 6
    wire metal6 1.64 $x $y $gap_x $y
    set strap_top [expr {max($strap_top, $y)}]
}
wire metal6 1.64 $gap_x $ring_bottom $gap_x $strap_top

# Run a vdd strap on TopMetal2 across the block along diff_stage's vdd rail
# under its output devices, taking both ends of that rail and bias_ref's
# vdd rail where it crosses
set rail_y [yat Xdiff 0 84.7]
rect metal7 0 [expr {$rail_y - 1.0}] $width [expr {$rail_y + 1.0}]
foreach x_leaf {53.0 135.5} {
    lift [xat Xdiff $x_leaf 84.7] $rail_y 1 7
}
lift [xat Xbias 0 47.3] $rail_y 1 7

# Tie both ends of bias_ref's vdd rail to the ring
foreach x_leaf {45.0 116.5} {
    lassign [at Xbias $x_leaf 47.3] x y
    lift $x $y 1 7
    rect metal7 $x [expr {$y - 1.0}] $width [expr {$y + 1.0}]
}

# Route outp and outn. front_end's terminals lie in the order outp, senn,
# senp, outn across the block, so each output runs on metal5 to the far
# sense end and climbs to it on metal4. The two joins change layer at
# mirrored points and cross once, outn's metal4 under outp's metal5. A
# metal4 branch drops from each join to the channel, where the pair runs on
# metal5 to diff_stage's inputs. The branches lie as far apart as the
# inputs, so outp and outn have the same length on every layer.
puts "pace_bridge: outp and outn"
set track(outp) [expr {$lower_top + 6.5}]
set track(outn) [expr {$lower_top + 2.0}]
foreach {net output join sense branch input} {
    outp 125.5 33.0 188.0 134.0 -36.1
    outn 199.5 27.0 137.0 146.6 -23.5
} {
    lassign [at Xfront $output 30.0] x y
    lift $x $y 3 5
    set y_join [yat Xfront 0 $join]
    wire metal5 0.3 $x $y $x $y_join [xat Xfront $sense 0] $y_join
    lassign [at Xfront $sense 149.5] x_sense y_sense
    square via4 $x_sense $y_join 0.3
    wire metal4 0.3 $x_sense $y_join $x_sense $y_sense
    square via3 $x_sense $y_sense 0.3
    set x_branch [xat Xfront $branch 0]
    set x_input [xat Xdiff $input 0]
    square via4 $x_branch $y_join 0.3
    wire metal4 0.3 $x_branch $y_join $x_branch $track($net)
    square via4 $x_branch $track($net) 0.3
    wire metal5 0.3 $x_branch $track($net) $x_input $track($net)
    square via4 $x_input $track($net) 0.3
    wire metal4 0.3 $x_input $track($net) $x_input $lower_top
}

# Bring each bias line from bias_ref up a metal3 riser to its own track in
# the channel
puts "pace_bridge: bias lines"
foreach {net leaf_y rise} {ib_a 12.0 6.0 ib_b 12.8 3.5 ib_d 13.6 1.0} {
    lassign [at Xbias 0.3 $leaf_y] x y
    set track($net) [expr {$lower_top + $rise}]
    wire metal3 0.3 $x $y $x $track($net)
    lift $x $track($net) 3 5
    set start($net) $x
}

# Route ib_a over the gain network's top end and down to amplifier A's bias
# comb, so that it crosses neither outp and outn nor the amplifier's input
set x_up [xat Xfront 205.0 0]
set y_over [yat Xfront 0 170.0]
set x_down [xat Xfront 117.0 0]
lassign [at Xfront 85.0 89.0] x_tap y_tap
wire metal5 0.3 $start(ib_a) $track(ib_a) $x_up $track(ib_a)
square via4 $x_up $track(ib_a) 0.3
wire metal4 0.3 $x_up $track(ib_a) $x_up $y_over
square via4 $x_up $y_over 0.3
wire metal5 0.3 $x_up $y_over $x_down $y_over
square via4 $x_down $y_over 0.3
wire metal4 0.3 $x_down $y_over $x_down $y_tap
square via4 $x_down $y_tap 0.3
wire metal5 0.3 $x_down $y_tap $x_tap $y_tap
square via4 $x_tap $y_tap 0.3

# Route ib_b up beside ib_a and over to amplifier B's bias comb
set x_up [xat Xfront 210.5 0]
lassign [at Xfront 240.0 89.0] x_tap y_tap
wire metal5 0.3 $start(ib_b) $track(ib_b) $x_up $track(ib_b)
square via4 $x_up $track(ib_b) 0.3
wire metal4 0.3 $x_up $track(ib_b) $x_up $y_tap
square via4 $x_up $y_tap 0.3
wire metal5 0.3 $x_up $y_tap $x_tap $y_tap
square via4 $x_tap $y_tap 0.3

# Bias diff_stage from ib_d's line, down over its amplifier to the ib pin
lassign [at Xdiff 58.47 92.0] x_tap y_tap
wire metal5 0.3 $start(ib_d) $track(ib_d) $x_tap $track(ib_d) $x_tap $y_tap
square via4 $x_tap $y_tap 0.3

# Bring the inputs out to the sides on metal5
puts "pace_bridge: pins"
lassign [at Xfront 55.0 66.0] x y
lift $x $y 3 5
wire metal5 0.3 $x $y 0.15 $y
set pin(inp) [list metal5 0.15 $y]
lassign [at Xfront 270.0 66.0] x y
lift $x $y 3 5
wire metal5 0.3 $x $y [expr {$width - 0.15}] $y
set pin(inn) [list metal5 [expr {$width - 0.15}] $y]

# Bring ref straight down to the bottom edge, and out down from the Miller
# capacitor's plate. fb runs down and along the bottom to meet out at its
# pin, so that the loop senses the pin itself.
lassign [at Xdiff 45.0 163.92] x y
square via3 $x $y 0.3
wire metal4 0.3 $x $y $x 0.15
set pin(ref) [list metal4 $x 0.15]
lassign [at Xdiff 111.25 120.0] x_out y_out
wire metal5 0.3 $x_out $y_out $x_out 0.15
set pin(out) [list metal5 $x_out 0.15]
lassign [at Xdiff 48.9 163.12] x y
square via3 $x $y 0.3
wire metal4 0.3 $x $y $x 1.5
square via4 $x 1.5 0.3
wire metal5 0.3 $x 1.5 $x_out 1.5

# Bring en straight down from bias_ref
lassign [at Xbias 131.5 44.2] x y
wire metal3 0.3 $x $y $x 0.15
set pin(en) [list metal3 $x 0.15]

# Label the ports in the schematic's order, and the nets that testbenches
# read by their flat names
set pin(vss) [list metal6 [expr {$width / 2.0 - 40.0}] [expr {$height - 0.15}]]
set pin(vdd) [list metal7 [expr {$width / 2.0 + 40.0}] [expr {$height - 0.15}]]
set index 0
foreach {name direction use} {
    vdd inout power
    vss inout ground
    inp input analog
    inn input analog
    ref input analog
    en  input signal
    out output analog
} {
    terminal $name [incr index] $direction $use {*}$pin($name)
}
tag outp metal5 [xat Xfront 160.0 0] [yat Xfront 0 33.0]
tag outn metal5 [xat Xfront 165.0 0] [yat Xfront 0 27.0]
foreach net {ib_a ib_b ib_d} {
    tag $net metal3 $start($net) [expr {$lower_top + 0.5}]
}
foreach label {fbp fbn xa_x xb_x} {
    tag xfront_$label metal3 {*}[at Xfront {*}$probe($label)]
}
tag xdiff_np metal4 {*}[at Xdiff 51.0 100.0]
tag xdiff_nn metal4 {*}[at Xdiff 52.0 100.0]

# Write the GDS and the abstract, with obstructions over all other metal
file mkdir build/gds build/lef
gds write build/gds/pace_bridge.gds
puts "pace_bridge: wrote build/gds/pace_bridge.gds"
lef write build/lef/pace_bridge.lef -hide
puts "pace_bridge: wrote build/lef/pace_bridge.lef"
quit -noprompt
