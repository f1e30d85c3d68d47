* pace_bridge top level

.subckt pace_bridge vdd vss inp inn ref en out

* bias
Xbias vdd vss en ib_a ib_b ib_d bias_ref

* input stage, gain 10
Xfront vdd vss inp inn outp outn outp outn ib_a ib_b front_end

* difference stage, gain 10
Xdiff vdd vss outp outn ref out out ib_d diff_stage

* estimated loads of the wires between blocks
XCWA ib_a vss cparasitic c=60f ; bias lines cross to the input amplifiers
XCWB ib_b vss cparasitic c=60f
XCWD ib_d vss cparasitic c=80f ; longer run to the difference stage
XCWP outp vss cparasitic c=40f ; outp and outn cross to the difference stage
XCWN outn vss cparasitic c=40f
XCWO out vss cparasitic c=20f ; out and fb meet at the output pin

.ends pace_bridge
