opamp_in start-up and cascode booster step response
.param vcm=1.0 ibias=0.25u
.param vload={vcm}

* supply and reference, which turns on at 1 us and steps up 10 % at 250 us
Vdd vdd 0 {vdd}
Iref ib 0 pwl(0 0 1u 0 2u {ibias} 250u {ibias} 250.01u {1.1*ibias})

* follower with a 0.1 V common-mode ramp at 150 us, its load returning to the common mode as the gain network does
Vinp inp 0 pwl(0 {vcm} 150u {vcm} 151u {vcm+0.1})
X1 vdd 0 inp out out ib opamp_in
XRL out nl 0 rppd w=1u l=190u b=0
XCL out 0 cap_cmim w=36.5u l=36.5u
Vload nl 0 pwl(0 {vload} 150u {vload} 151u {vload+0.1})

.control
echo "step: transient"
tran 10n 350u 0 50n

* check the off state and start-up
meas tran idd_off find i(vdd) at=0.5u
let idd_off_na = -1e9*idd_off
echo "idd_off_na = $&idd_off_na"
meas tran out_100us find v(out) at=100u
meas tran x_100us find v(x1.x) at=100u
meas tran idd_100us find i(vdd) at=100u
let idd_ua = -1e6*idd_100us
let xdrop = v(vdd)[0] - x_100us
echo "out_settled = $&out_100us"
echo "m5_vsd_tran = $&xdrop"
echo "idd_ua_tran = $&idd_ua"

* measure the disturbance at x from the common-mode ramp
meas tran x_before find v(x1.x) at=149u
meas tran x_high max v(x1.x) from=150u to=160u
meas tran x_low min v(x1.x) from=150u to=160u
meas tran x_late find v(x1.x) at=154u
meas tran x_final find v(x1.x) at=240u
let cm_swing_mv = 1000*(x_high - x_low)
let cm_late_uv = 1e6*abs(x_late - x_final)
echo "x_cm_swing_mv = $&cm_swing_mv"
echo "x_cm_err_3us_uv = $&cm_late_uv"

* measure the tail current step response at x
meas tran xs_before find v(x1.x) at=249.9u
meas tran xs_final find v(x1.x) at=349u
meas tran xs_max max v(x1.x) from=250u to=349u
meas tran xs_min min v(x1.x) from=250u to=349u
let step_mv = 1000*(xs_final - xs_before)
let over_up = (xs_max - xs_final)/abs(xs_final - xs_before)
let over_down = (xs_final - xs_min)/abs(xs_final - xs_before)
if step_mv > 0
  let step_ring_pct = 100*over_up
else
  let step_ring_pct = 100*over_down
end
echo "x_step_mv = $&step_mv"
echo "x_ring_step_pct = $&step_ring_pct"
echo "done = 1"
.endc
.end
