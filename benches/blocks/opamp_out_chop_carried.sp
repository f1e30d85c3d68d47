opamp_out_chop charge carried by the drain chopper, chopped difference stage against parked ones
.param vcm=1.0 ibias=0.25u
.param half=2.5u edge=1n dead=3n

* supply, inputs and reference
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
Vref ref 0 1.5

* ideal phases at 200 kHz: p1 and p2 break before make, m1 and m2 make before break,
* each pair's crossings dead apart and centred on the phase boundary
Vp1 p1 0 pulse({vdd} 0 {half-dead/2-edge/2} {edge} {edge} {half+dead-edge} {2*half})
Vp2 p2 0 pulse(0 {vdd} {half+dead/2-edge/2} {edge} {edge} {half-dead-edge} {2*half})
Vm1 m1 0 pulse({vdd} 0 {half+dead/2-edge/2} {edge} {edge} {half-dead-edge} {2*half})
Vm2 m2 0 pulse(0 {vdd} {half-dead/2-edge/2} {edge} {edge} {half+dead-edge} {2*half})

* chopped stage with 10 pF and 1 Mohm
Iref1 ib1 0 {ibias}
X1 vdd 0 inp inn ref out1 out1 ib1 p1 p2 m1 m2 low low low low low diff_stage_chop
XCL1 out1 0 cap_cmim w=81.6u l=81.6u
XRL1 out1 0 0 rppd w=1u l=385u b=9

* the same stage parked in phase 1 and in phase 2
Iref2 ib2 0 {ibias}
X2 vdd 0 inp inn ref out2 out2 ib2 high low high low low low low low low diff_stage_chop
XCL2 out2 0 cap_cmim w=81.6u l=81.6u
XRL2 out2 0 0 rppd w=1u l=385u b=9
Iref3 ib3 0 {ibias}
X3 vdd 0 inp inn ref out3 out3 ib3 low high low high low low low low low diff_stage_chop
XCL3 out3 0 cap_cmim w=81.6u l=81.6u
XRL3 out3 0 0 rppd w=1u l=385u b=9

.control
echo "step: chopped transient"
tran 2n 100u 0 20n

* average the outputs over the last ten whole periods, at opamp_out's input
* With both inputs at vcm the noise gain of 11 carries opamp_out's offset to out.
let error1 = 1e6*(v(out1) - v(ref))/11
let error2 = 1e6*(v(out2) - v(ref))/11
let error3 = 1e6*(v(out3) - v(ref))/11
meas tran chopped_uv avg error1 from=50u to=100u
meas tran parked_ph1_uv avg error2 from=50u to=100u
meas tran parked_ph2_uv avg error3 from=50u to=100u
meas tran early_uv avg error1 from=25u to=50u
meas tran ripple_max max v(out1) from=50u to=100u
meas tran ripple_min min v(out1) from=50u to=100u

* report the carried charge against the mean of the parked phases
let parked_uv = (parked_ph1_uv + parked_ph2_uv)/2
let carried_uv = chopped_uv - parked_uv
let carried_amp_uv = carried_uv/10
let settled_uv = chopped_uv - early_uv
let ripple_out_mv = 1000*(ripple_max - ripple_min)
echo "parked_uv = $&parked_uv"
echo "carried_uv = $&carried_uv"
echo "carried_amp_uv = $&carried_amp_uv"
echo "settled_uv = $&settled_uv"
echo "ripple_out_mv = $&ripple_out_mv"

* report the supply current while chopping
meas tran idd_chopped avg i(vdd) from=50u to=100u
let idd_ua = -1e6*idd_chopped/3
echo "idd_ua = $&idd_ua"
.endc
.end
