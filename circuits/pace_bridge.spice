* pace_bridge top level

.subckt pace_bridge vdd vss inp inn ref en out

* bias
Xbias vdd vss en ib_a ib_b ib_d bias_ref

* input stage, gain 10
Xfront vdd vss inp inn outp outn outp outn ib_a ib_b front_end

* difference stage, gain 10
Xdiff vdd vss outp outn ref out out ib_d diff_stage

.ends pace_bridge
