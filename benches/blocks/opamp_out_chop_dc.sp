opamp_out_chop operating point in each parked phase against the plain difference stage
.param vcm=1.0 ibias=0.25u

* supply, switch levels, inputs and untrimmed code
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
Vref ref 0 1.5

* plain difference stage with the output load
Vsup0 vdd vdd0 0
Iref0 ib0 0 {ibias}
X0 vdd0 0 inp inn ref out0 out0 ib0 diff_stage
XRL0 out0 0 0 rppd w=1u l=385u b=9

* chopped stage parked in phase 1
Vsup1 vdd vdd1 0
Iref1 ib1 0 {ibias}
X1 vdd1 0 inp inn ref out1 out1 ib1 high low high low low low low low low diff_stage_chop
XRL1 out1 0 0 rppd w=1u l=385u b=9

* chopped stage parked in phase 2
Vsup2 vdd vdd2 0
Iref2 ib2 0 {ibias}
X2 vdd2 0 inp inn ref out2 out2 ib2 low high low high low low low low low diff_stage_chop
XRL2 out2 0 0 rppd w=1u l=385u b=9

.control
echo "step: operating point"
op

* report the DC across the drain chopper in each phase
let dv1 = 1000*(v(x1.xamp.d1) - v(x1.xamp.out1))
let dv2 = 1000*(v(x2.xamp.d1) - v(x2.xamp.out1))
let dv_ch2_mv = dv1
if abs(dv2) > abs(dv1)
  let dv_ch2_mv = dv2
end
echo "dv_ch2_ph1_mv = $&dv1"
echo "dv_ch2_ph2_mv = $&dv2"
echo "dv_ch2_mv = $&dv_ch2_mv"
let plain = 1000*(v(x0.xamp.d1) - v(x0.xamp.out1))
echo "dv_plain_mv = $&plain"

* report opamp_out's own offset in each phase and its chopped part
let vos_plain_mv = 1000*(v(x0.nn) - v(x0.np))
let vos_ph1_mv = 1000*(v(x1.nn) - v(x1.np))
let vos_ph2_mv = 1000*(v(x2.nn) - v(x2.np))
let vos_mean_mv = (vos_ph1_mv + vos_ph2_mv)/2
let vos_chopped_mv = (vos_ph1_mv - vos_ph2_mv)/2
echo "vos_plain_mv = $&vos_plain_mv"
echo "vos_ph1_mv = $&vos_ph1_mv"
echo "vos_ph2_mv = $&vos_ph2_mv"
echo "vos_mean_mv = $&vos_mean_mv"
echo "vos_chopped_mv = $&vos_chopped_mv"
let out_ph1 = v(out1)
echo "out_ph1 = $&out_ph1"

* report the supply current against the plain stage
let idd_plain_ua = 1e6*i(vsup0)
let idd_ph1_ua = 1e6*i(vsup1)
let idd_ph2_ua = 1e6*i(vsup2)
let idd_change_na = 1000*(idd_ph1_ua - idd_plain_ua)
echo "idd_plain_ua = $&idd_plain_ua"
echo "idd_ph1_ua = $&idd_ph1_ua"
echo "idd_ph2_ua = $&idd_ph2_ua"
echo "idd_change_na = $&idd_change_na"

* report the nodes on either side of the switches
let node = v(x1.xamp.d1)
echo "v_d1 = $&node"
let node = v(x1.xamp.out1)
echo "v_out1 = $&node"
let node = v(x1.xamp.m3)
echo "v_m3 = $&node"
let node = v(x1.xamp.s)
echo "v_s = $&node"
let gm1 = @n.x1.xamp.xm1.nsg13_hv_pmos[gm]
let gm1_us = 1e6*gm1
echo "gm1_us = $&gm1_us"

* check the output stage and the load cascode stay saturated
let margin = abs(@n.x1.xamp.xm6a.nsg13_hv_nmos[vds]) - @n.x1.xamp.xm6a.nsg13_hv_nmos[vdss]
echo "xm6a_margin = $&margin"
let margin = abs(@n.x1.xamp.xm4c.nsg13_hv_nmos[vds]) - @n.x1.xamp.xm4c.nsg13_hv_nmos[vdss]
echo "xm4c_margin = $&margin"
let margin = abs(@n.x1.xamp.xm1.nsg13_hv_pmos[vds]) - @n.x1.xamp.xm1.nsg13_hv_pmos[vdss]
echo "xm1_margin = $&margin"
.endc
.end
