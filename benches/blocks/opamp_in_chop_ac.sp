opamp_in_chop open-loop gain and follower stability in each parked phase
.param vcm=1.0 ibias=0.25u
.param vload={vcm}

* supply and switch levels
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vinp inp 0 dc {vcm} ac 1
Vload nl 0 {vload}

* open loop in phase 1 and phase 2, output held at vcm by a DC servo
Iref1 ib1 0 {ibias}
X1 vdd 0 inp inn1 out1 ib1 high low high low low low low low low opamp_in_chop
Lservo1 out1 inn1 1e9
Cservo1 inn1 0 1
XRL1 out1 nl 0 rppd w=1u l=190u b=0
XCL1 out1 0 cap_cmim w=36.5u l=36.5u
Iref2 ib2 0 {ibias}
X2 vdd 0 inp inn2 out2 ib2 low high low high low low low low low opamp_in_chop
Lservo2 out2 inn2 1e9
Cservo2 inn2 0 1
XRL2 out2 nl 0 rppd w=1u l=190u b=0
XCL2 out2 0 cap_cmim w=36.5u l=36.5u

* unity-gain followers in phase 1 and phase 2, loops opened by Tian probes
Iref3 ib3 0 {ibias}
X3 vdd 0 inp fb3 out3 ib3 high low high low low low low low low opamp_in_chop
Vprobe3 out3 fb3 dc 0 ac 1
Iprobe3 0 out3 dc 0 ac 0
XRL3 out3 nl 0 rppd w=1u l=190u b=0
XCL3 out3 0 cap_cmim w=36.5u l=36.5u
Iref4 ib4 0 {ibias}
X4 vdd 0 inp fb4 out4 ib4 low high low high low low low low low opamp_in_chop
Vprobe4 out4 fb4 dc 0 ac 1
Iprobe4 0 out4 dc 0 ac 0
XRL4 out4 nl 0 rppd w=1u l=190u b=0
XCL4 out4 0 cap_cmim w=36.5u l=36.5u

.control
echo "step: operating point"
op
let vos_ph1_mv = 1000*(v(inn1) - v(inp))
let vos_ph2_mv = 1000*(v(inn2) - v(inp))
echo "vos_ph1_mv = $&vos_ph1_mv"
echo "vos_ph2_mv = $&vos_ph2_mv"

echo "step: ac, voltage injection"
ac dec 20 0.01 100meg

* find gain, unity-gain frequency and phase margin of the open loops
let aol = v(out1)/(v(inp) - v(inn1))
let aol_db = db(aol)
let aol_ph = 180/pi*cph(aol)
let gain_dc_ph1 = mag(aol[0])
meas ac f_unity1 when aol_db=0
meas ac ph_unity1 find aol_ph at=f_unity1
let pm_open_ph1 = 180 + ph_unity1
let gbw_ph1_mhz = f_unity1/1e6
let aol = v(out2)/(v(inp) - v(inn2))
let aol_db = db(aol)
let aol_ph = 180/pi*cph(aol)
let gain_dc_ph2 = mag(aol[0])
meas ac f_unity2 when aol_db=0
meas ac ph_unity2 find aol_ph at=f_unity2
let pm_open_ph2 = 180 + ph_unity2
let gbw_ph2_mhz = f_unity2/1e6
echo "gain_dc_ph1 = $&gain_dc_ph1"
echo "gain_dc_ph2 = $&gain_dc_ph2"
echo "gbw_ph1_mhz = $&gbw_ph1_mhz"
echo "gbw_ph2_mhz = $&gbw_ph2_mhz"
echo "pm_open_ph1 = $&pm_open_ph1"
echo "pm_open_ph2 = $&pm_open_ph2"

echo "step: ac, current injection"
alter Vinp acmag = 0
alter Vprobe3 acmag = 0
alter Iprobe3 acmag = 1
alter Vprobe4 acmag = 0
alter Iprobe4 acmag = 1
ac dec 20 0.01 100meg

* find the follower loops' crossings and margins
let loop = -1/(1 - 1/(2*(ac1.i(vprobe3)*ac2.v(out3) - ac1.v(out3)*ac2.i(vprobe3)) + ac1.v(out3) + ac2.i(vprobe3)))
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_cross3 when loop_mag=1 fall=1
meas ac ph_cross3 find loop_ph at=f_cross3
let pm_follower_ph1 = 180 + ph_cross3
let loop = -1/(1 - 1/(2*(ac1.i(vprobe4)*ac2.v(out4) - ac1.v(out4)*ac2.i(vprobe4)) + ac1.v(out4) + ac2.i(vprobe4)))
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_cross4 when loop_mag=1 fall=1
meas ac ph_cross4 find loop_ph at=f_cross4
let pm_follower_ph2 = 180 + ph_cross4
echo "pm_follower_ph1 = $&pm_follower_ph1"
echo "pm_follower_ph2 = $&pm_follower_ph2"

* report the worse margin of the two phases
let pm_min = ac1.pm_open_ph1
if ac1.pm_open_ph2 < pm_min
  let pm_min = ac1.pm_open_ph2
end
if pm_follower_ph1 < pm_min
  let pm_min = pm_follower_ph1
end
if pm_follower_ph2 < pm_min
  let pm_min = pm_follower_ph2
end
echo "pm_min = $&pm_min"
.endc
.end
