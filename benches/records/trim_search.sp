* pace_bridge_chop trim search in parked phase 1, inputs shorted

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* inputs shorted at the common mode through the bridge's resistors
Vcm cm 0 1.0
Rbp cm inp 1.75k
Rbn cm inn 1.75k

* reference and load
Vref refsource 0 1.5
Rref refsource ref 10
Cload out 0 10p
Rload out 0 1Meg

* leaves wired as in pace_bridge_chop, with the logic absent
Xbias vdd 0 en ib_a ib_b ib_d bias_ref
Xfront vdd 0 inp inn outp outn outp outn ib_a ib_b p1 p2 m1 m2 f0 f1 f2 f3 f4 f4b front_end_chop
Xdiff vdd 0 outp outn ref out out ib_d p1 p2 m1 m2 d0 d1 d2 d3 d4 diff_stage_chop

* phase held low, phase 1
Vph ph 0 0
Xphase vdd 0 ph p1 p2 m1 m2 chop_phase

* The trim bits are driven at vdd level straight into the leaves, since the
* level shifters only copy them; the search adds the drives for each run.

.end
