* pace_bridge_chop function testbench
.include circuits/pace_bridge_chop.spice
.param vcm=1.0
.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0 td0=0 td1=0 td2=0 td3=0 td4=0

* supplies ramped together, en held low after the ramp so that the reset defines every flop
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Ven en 0 pwl(0 0 15u 0 15.1u {vdd})

* chop high with dvdd, and the clock at 400 kHz from a 100 ohm source with 4 ns edges
* The clock runs in bursts of 6 and 4 edges, so the amplifier settles parked in phase 1
* between them; chopping a settled output moves it only by the change of offset.
Vchop chop 0 pwl(0 0 10u {dvdd})
Vclk1 clkmid 0 pulse(0 {dvdd} 80u 4n 4n 1.246u 2.5u 6)
Vclk2 clksource clkmid pulse(0 {dvdd} 175u 4n 4n 1.246u 2.5u 4)
Rclk clksource clk 100

* trim codes as static dvdd levels, no trim unless a run sets them
Vtf0 trimf0 0 {tf0*dvdd}
Vtf1 trimf1 0 {tf1*dvdd}
Vtf2 trimf2 0 {tf2*dvdd}
Vtf3 trimf3 0 {tf3*dvdd}
Vtf4 trimf4 0 {tf4*dvdd}
Vtd0 trimd0 0 {td0*dvdd}
Vtd1 trimd1 0 {td1*dvdd}
Vtd2 trimd2 0 {td2*dvdd}
Vtd3 trimd3 0 {td3*dvdd}
Vtd4 trimd4 0 {td4*dvdd}

* bridge model at a fixed common mode, +10 mV then -10 mV
Vcm cm 0 {vcm}
Vdp bp cm pwl(0 5m 115u 5m 115.1u -5m)
Edn bn cm bp cm -1
Rbp bp inp 1.75k
Rbn bn inn 1.75k

* reference and load
Vref refsource 0 1.5
Rref refsource ref 10
Cload out 0 10p
Rload out 0 1Meg

Xdut vdd 0 inp inn ref en out dvdd clk chop trimf0 trimf1 trimf2 trimf3 trimf4 trimd0 trimd1 trimd2 trimd3 trimd4
+ pace_bridge_chop

.control
tran 10n 184u 0 250n
rusage time

* averages over one whole chopping period of 5 us in each burst
let vdiff = v(bp) - v(bn)
let idd = -i(vdd)
let idvdd = -i(vdvdd)
meas tran out_plus avg v(out) from=87.5u to=92.5u
meas tran out_minus avg v(out) from=177.5u to=182.5u
meas tran vdiff_plus avg vdiff from=87.5u to=92.5u
meas tran vdiff_minus avg vdiff from=177.5u to=182.5u
meas tran ref_mean avg v(ref) from=87.5u to=182.5u
meas tran ripple_plus pp v(out) from=87.5u to=92.5u
meas tran ripple_minus pp v(out) from=177.5u to=182.5u
meas tran idd_mean avg idd from=87.5u to=92.5u
meas tran idvdd_mean avg idvdd from=87.5u to=92.5u

* figures
let gain = (out_plus - out_minus) / (vdiff_plus - vdiff_minus)
let out_mean_mv = 1000 * ((out_plus + out_minus) / 2 - ref_mean)
let ripple_mv = 500 * (ripple_plus + ripple_minus + abs(ripple_plus - ripple_minus))
let idd_ua = 1e6 * idd_mean
let idvdd_ua = 1e6 * idvdd_mean
let points = length(time)
echo "gain = $&gain"
echo "out_mean_mv = $&out_mean_mv"
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "points = $&points"
.endc
.end
