* pace_bridge_chop top level

.subckt pace_bridge_chop vdd vss inp inn ref en out dvdd clk chop
+ trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 trim_d0 trim_d1 trim_d2 trim_d3 trim_d4

* bias, as in pace_bridge
Xbias vdd vss en ib_a ib_b ib_d bias_ref

* input stage, gain 10, B trimmed with the opposite sign
Xfront vdd vss inp inn outp outn outp outn ib_a ib_b p1 p2 m1 m2
+ f0 f1 f2 f3 f4 f4b front_end_chop

* difference stage, gain 10
Xdiff vdd vss outp outn ref out out ib_d p1 p2 m1 m2 d0 d1 d2 d3 d4 diff_stage_chop

* enable into the logic domain as its reset
Xen vdd vss dvdd en en_lv level_down

* phase logic on dvdd
Xctrl dvdd vss clk chop en_lv ph_lv chop_ctrl

* phase into the vdd domain, then the switch drives
Xph vdd vss dvdd ph_lv ph ph_b level_up
Xphase vdd vss ph p1 p2 m1 m2 chop_phase

* trim codes into the vdd domain
Xf0 vdd vss dvdd trim_f0 f0 f0_b level_up
Xf1 vdd vss dvdd trim_f1 f1 f1_b level_up
Xf2 vdd vss dvdd trim_f2 f2 f2_b level_up
Xf3 vdd vss dvdd trim_f3 f3 f3_b level_up
Xf4 vdd vss dvdd trim_f4 f4 f4b level_up
Xd0 vdd vss dvdd trim_d0 d0 d0_b level_up
Xd1 vdd vss dvdd trim_d1 d1 d1_b level_up
Xd2 vdd vss dvdd trim_d2 d2 d2_b level_up
Xd3 vdd vss dvdd trim_d3 d3 d3_b level_up
Xd4 vdd vss dvdd trim_d4 d4 d4_b level_up

* estimated loads of the top level's wires
Xwires ib_a ib_b ib_d outp outn out p1 p2 m1 m2 vss chop_wires

.ends pace_bridge_chop


* Estimated loads of the undrawn top level's wires: the plain top's measured loads
* on the nets it shares, and about 60 fF on each phase line, which runs to all three
* op-amps. The testbenches that place the leaves apart use the same subcircuit.
.subckt chop_wires ib_a ib_b ib_d outp outn out p1 p2 m1 m2 vss
XCWA ib_a vss cparasitic c=31f
XCWB ib_b vss cparasitic c=14f
XCWD ib_d vss cparasitic c=15f
XCWP outp vss cparasitic c=17f
XCWN outn vss cparasitic c=17f
XCWO out vss cparasitic c=12f
XCWP1 p1 vss cparasitic c=60f
XCWP2 p2 vss cparasitic c=60f
XCWM1 m1 vss cparasitic c=60f
XCWM2 m2 vss cparasitic c=60f
.ends chop_wires
