* pace_bridge top level

.subckt pace_bridge vdd vss inp inn ref en out

* bias
Xbias vdd vss en ib_a ib_b ib_d bias_ref

* input stage, gain 10
Xampa vdd vss inp fbp outp ib_a opamp_in
Xampb vdd vss inn fbn outn ib_b opamp_in
Xnet outp fbp fbn outn vss gain_net

* difference stage, gain 10
Xdiff vdd vss outp outn ref out out ib_d diff_stage

.ends pace_bridge
