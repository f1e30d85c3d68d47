opamp_in_chop charge carried by the drain chopper, chopped follower against parked followers
.param vcm=1.0 ibias=0.25u
.param half=2.5u edge=1n dead=3n
.param periods=20 settle=10

* supply and input
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vinp inp 0 {vcm}
Vload nl 0 {vcm}

* ideal phases at 200 kHz: p1 and p2 break before make, m1 and m2 make before break,
* each pair's crossings dead apart and centred on the phase boundary
Vp1 p1 0 pulse({vdd} 0 {half-dead/2-edge/2} {edge} {edge} {half+dead-edge} {2*half})
Vp2 p2 0 pulse(0 {vdd} {half+dead/2-edge/2} {edge} {edge} {half-dead-edge} {2*half})
Vm1 m1 0 pulse({vdd} 0 {half+dead/2-edge/2} {edge} {edge} {half-dead-edge} {2*half})
Vm2 m2 0 pulse(0 {vdd} {half-dead/2-edge/2} {edge} {edge} {half+dead-edge} {2*half})

* chopped follower
Iref1 ib1 0 {ibias}
X1 vdd 0 inp out1 out1 ib1 p1 p2 m1 m2 low low low low low opamp_in_chop
XRL1 out1 nl 0 rppd w=1u l=190u b=0
XCL1 out1 0 cap_cmim w=36.5u l=36.5u

* the same follower parked in phase 1 and in phase 2
Iref2 ib2 0 {ibias}
X2 vdd 0 inp out2 out2 ib2 high low high low low low low low low opamp_in_chop
XRL2 out2 nl 0 rppd w=1u l=190u b=0
XCL2 out2 0 cap_cmim w=36.5u l=36.5u
Iref3 ib3 0 {ibias}
X3 vdd 0 inp out3 out3 ib3 low high low high low low low low low opamp_in_chop
XRL3 out3 nl 0 rppd w=1u l=190u b=0
XCL3 out3 0 cap_cmim w=36.5u l=36.5u

.control
echo "step: chopped transient"
let period = 2*5e-6
tran 2n 100u 0 20n

* average the outputs over the last ten whole periods
let error1 = 1e6*(v(out1) - v(inp))
let error2 = 1e6*(v(out2) - v(inp))
let error3 = 1e6*(v(out3) - v(inp))
meas tran chopped_uv avg error1 from=50u to=100u
meas tran parked_ph1_uv avg error2 from=50u to=100u
meas tran parked_ph2_uv avg error3 from=50u to=100u
meas tran early_uv avg error1 from=25u to=50u
meas tran ripple_max max error1 from=50u to=100u
meas tran ripple_min min error1 from=50u to=100u

* report the carried charge against the mean of the parked phases
let parked_uv = (parked_ph1_uv + parked_ph2_uv)/2
let carried_uv = chopped_uv - parked_uv
let settled_uv = chopped_uv - early_uv
let ripple_uv = ripple_max - ripple_min
echo "parked_uv = $&parked_uv"
echo "carried_uv = $&carried_uv"
echo "settled_uv = $&settled_uv"
echo "ripple_uv = $&ripple_uv"

* report the supply current while chopping
meas tran idd_chopped avg i(vdd) from=50u to=100u
let idd_ua = -1e6*idd_chopped/3
echo "idd_ua = $&idd_ua"
.endc
.end
