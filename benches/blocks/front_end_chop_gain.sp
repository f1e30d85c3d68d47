front_end_chop closed-loop gain, chopped against parked in each phase
.param ibias=0.25u vref=1.5
.param half=2.5u edge=1n dead=3.6n overlap=3.2n

* supply, switch levels and untrimmed code
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vref ref 0 {vref}

* ideal phases at 200 kHz: p1 and p2 break before make, m1 and m2 make before break,
* each pair's crossings centred on the phase boundary
Vp1 p1 0 pulse({vdd} 0 {half-dead/2-edge/2} {edge} {edge} {half+dead-edge} {2*half})
Vp2 p2 0 pulse(0 {vdd} {half+dead/2-edge/2} {edge} {edge} {half-dead-edge} {2*half})
Vm1 m1 0 pulse({vdd} 0 {half+overlap/2-edge/2} {edge} {edge} {half-overlap-edge} {2*half})
Vm2 m2 0 pulse(0 {vdd} {half-overlap/2-edge/2} {edge} {edge} {half+overlap-edge} {2*half})

* bridge models at vcm 0.7 and 1.3 V, +10 and -10 mV
.subckt bridge inp inn vcm=1 vdiff=0
Vp bp 0 {vcm+vdiff/2}
Vn bn 0 {vcm-vdiff/2}
Rbp bp inp 1.75k
Rbn bn inn 1.75k
.ends bridge

* front end under test, each output loaded by the difference stage
* outp sees R3 + R4 to ref; outn sees R1 into the virtual node at (10 outp + ref)/11.
.subckt loaded_front vdd vss inp inn outp outn ref p1 p2 m1 m2 high low ibias=0.25u
Iref_a ib_a vss {ibias}
Iref_b ib_b vss {ibias}
Xfe vdd vss inp inn outp outn outp outn ib_a ib_b p1 p2 m1 m2 low low low low low high front_end_chop
Rlp outp ref 2.2Meg
Bvirtual nv vss v=(10*v(outp) + v(ref))/11
Rln outn nv 200k
XCWP outp vss cparasitic c=40f
XCWN outn vss cparasitic c=40f
.ends loaded_front

Xb1 lp1 ln1 bridge vcm=0.7 vdiff=10m
Xb2 lp2 ln2 bridge vcm=0.7 vdiff=-10m
Xb3 lp3 ln3 bridge vcm=1.3 vdiff=10m
Xb4 lp4 ln4 bridge vcm=1.3 vdiff=-10m
X1 vdd 0 lp1 ln1 op1 on1 ref p1 p2 m1 m2 high low loaded_front ibias={ibias}
X2 vdd 0 lp2 ln2 op2 on2 ref p1 p2 m1 m2 high low loaded_front ibias={ibias}
X3 vdd 0 lp3 ln3 op3 on3 ref p1 p2 m1 m2 high low loaded_front ibias={ibias}
X4 vdd 0 lp4 ln4 op4 on4 ref p1 p2 m1 m2 high low loaded_front ibias={ibias}

.control

* Create the results before the first analysis, so they live in the const plot and stay
* visible from every later plot.
let vin = 20e-3
let vsup = 0
let gain_parked_p1_lo = 0
let gain_parked_p1_hi = 0
let gain_parked_p2_lo = 0
let gain_parked_p2_hi = 0
let gain_chopped_lo = 0
let gain_chopped_hi = 0
let settled_lo_uv = 0
let settled_hi_uv = 0
let ripple_lo_mv = 0
let ripple_hi_mv = 0
let idd_ua = 0

* the pulses start in phase 1, so the operating point is the bench parked there
echo "step: parked in phase 1"
op
let gain_parked_p1_lo = (v(op1) - v(on1) - v(op2) + v(on2))/vin
let gain_parked_p1_hi = (v(op3) - v(on3) - v(op4) + v(on4))/vin
let vsup = v(vdd)

echo "step: chopped transient"
tran 2n 100u 0 20n

* average the outputs over the last twelve whole periods
let out1 = v(op1) - v(on1)
let out2 = v(op2) - v(on2)
let out3 = v(op3) - v(on3)
let out4 = v(op4) - v(on4)
meas tran out1_avg avg out1 from=40u to=100u
meas tran out2_avg avg out2 from=40u to=100u
meas tran out3_avg avg out3 from=40u to=100u
meas tran out4_avg avg out4 from=40u to=100u
meas tran out1_early avg out1 from=20u to=40u
meas tran out3_early avg out3 from=20u to=40u
meas tran out1_max max out1 from=40u to=100u
meas tran out1_min min out1 from=40u to=100u
meas tran out3_max max out3 from=40u to=100u
meas tran out3_min min out3 from=40u to=100u
meas tran idd_chopped avg i(vdd) from=40u to=100u
let gain_chopped_lo = (out1_avg - out2_avg)/vin
let gain_chopped_hi = (out3_avg - out4_avg)/vin
let settled_lo_uv = 1e6*(out1_avg - out1_early)
let settled_hi_uv = 1e6*(out3_avg - out3_early)
let ripple_lo_mv = 1000*(out1_max - out1_min)
let ripple_hi_mv = 1000*(out3_max - out3_min)
let idd_ua = -1e6*idd_chopped/8

* park the bench in phase 2 by holding the phase sources at the other levels
echo "step: parked in phase 2"
alter @vp1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp2[pulse] = [ $&vsup $&vsup 0 1n 1n 1 2 ]
alter @vm1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vm2[pulse] = [ $&vsup $&vsup 0 1n 1n 1 2 ]
op
let gain_parked_p2_lo = (v(op1) - v(on1) - v(op2) + v(on2))/vin
let gain_parked_p2_hi = (v(op3) - v(on3) - v(op4) + v(on4))/vin

* report the gains at each common mode
echo "gain_chopped_lo = $&gain_chopped_lo"
echo "gain_chopped_hi = $&gain_chopped_hi"
echo "gain_parked_p1_lo = $&gain_parked_p1_lo"
echo "gain_parked_p1_hi = $&gain_parked_p1_hi"
echo "gain_parked_p2_lo = $&gain_parked_p2_lo"
echo "gain_parked_p2_hi = $&gain_parked_p2_hi"
echo "settled_lo_uv = $&settled_lo_uv"
echo "settled_hi_uv = $&settled_hi_uv"
echo "ripple_lo_mv = $&ripple_lo_mv"
echo "ripple_hi_mv = $&ripple_hi_mv"

* report the worst of each kind against the network's 10
let gain_chopped = gain_chopped_lo
if abs(gain_chopped_hi - 10) > abs(gain_chopped_lo - 10)
  let gain_chopped = gain_chopped_hi
end
let gain_parked_p1 = gain_parked_p1_lo
if abs(gain_parked_p1_hi - 10) > abs(gain_parked_p1_lo - 10)
  let gain_parked_p1 = gain_parked_p1_hi
end
let gain_parked_p2 = gain_parked_p2_lo
if abs(gain_parked_p2_hi - 10) > abs(gain_parked_p2_lo - 10)
  let gain_parked_p2 = gain_parked_p2_hi
end
let gain_error_pct = 100*(gain_chopped/10 - 1)
let ripple_mv = ripple_lo_mv
if ripple_hi_mv > ripple_lo_mv
  let ripple_mv = ripple_hi_mv
end
echo "gain_chopped = $&gain_chopped"
echo "gain_parked_p1 = $&gain_parked_p1"
echo "gain_parked_p2 = $&gain_parked_p2"
echo "gain_error_pct = $&gain_error_pct"
echo "ripple_mv = $&ripple_mv"

* report the supply current of one op-amp while chopping
echo "idd_ua = $&idd_ua"
.endc
.end
