opamp_in_chop operating point in each parked phase against opamp_in
.param vcm=1.0 ibias=0.25u

* supply, switch levels and untrimmed code
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vcm inp 0 {vcm}
Vload nl 0 {vcm}

* plain amplifier, output held at vcm by a DC servo
Vsup0 vdd vdd0 0
Iref0 ib0 0 {ibias}
X0 vdd0 0 inp inn0 out0 ib0 opamp_in
Lservo0 out0 inn0 1e9
Cservo0 inn0 0 1
XRL0 out0 nl 0 rppd w=1u l=190u b=0

* chopped amplifier parked in phase 1
Vsup1 vdd vdd1 0
Iref1 ib1 0 {ibias}
X1 vdd1 0 inp inn1 out1 ib1 high low high low low low low low low opamp_in_chop
Lservo1 out1 inn1 1e9
Cservo1 inn1 0 1
XRL1 out1 nl 0 rppd w=1u l=190u b=0

* chopped amplifier parked in phase 2
Vsup2 vdd vdd2 0
Iref2 ib2 0 {ibias}
X2 vdd2 0 inp inn2 out2 ib2 low high low high low low low low low opamp_in_chop
Lservo2 out2 inn2 1e9
Cservo2 inn2 0 1
XRL2 out2 nl 0 rppd w=1u l=190u b=0

.control
echo "step: operating point"
op

* report the DC across the drain chopper in each phase
let dv1 = 1000*(v(x1.sa) - v(x1.sn))
let dv2 = 1000*(v(x2.sa) - v(x2.sn))
let dv_ch2_mv = dv1
if abs(dv2) > abs(dv1)
  let dv_ch2_mv = dv2
end
echo "dv_ch2_ph1_mv = $&dv1"
echo "dv_ch2_ph2_mv = $&dv2"
echo "dv_ch2_mv = $&dv_ch2_mv"
let plain = 1000*(v(x0.da) - v(x0.n1))
echo "dv_plain_mv = $&plain"

* report the offset in each phase and its chopped part
let vos_plain_mv = 1000*(v(inn0) - v(inp))
let vos_ph1_mv = 1000*(v(inn1) - v(inp))
let vos_ph2_mv = 1000*(v(inn2) - v(inp))
let vos_mean_mv = (vos_ph1_mv + vos_ph2_mv)/2
let vos_chopped_mv = (vos_ph1_mv - vos_ph2_mv)/2
echo "vos_plain_mv = $&vos_plain_mv"
echo "vos_ph1_mv = $&vos_ph1_mv"
echo "vos_ph2_mv = $&vos_ph2_mv"
echo "vos_mean_mv = $&vos_mean_mv"
echo "vos_chopped_mv = $&vos_chopped_mv"

* report the supply current against the plain amplifier
let idd_plain_ua = 1e6*i(vsup0)
let idd_ph1_ua = 1e6*i(vsup1)
let idd_ph2_ua = 1e6*i(vsup2)
let idd_change_na = 1000*(idd_ph1_ua - idd_plain_ua)
echo "idd_plain_ua = $&idd_plain_ua"
echo "idd_ph1_ua = $&idd_ph1_ua"
echo "idd_ph2_ua = $&idd_ph2_ua"
echo "idd_change_na = $&idd_change_na"

* report the nodes on either side of the switches
let node = v(x1.da)
echo "v_da = $&node"
let node = v(x1.n1)
echo "v_n1 = $&node"
let node = v(x1.pd1)
echo "v_pd1 = $&node"
let node = v(x1.a3)
echo "v_a3 = $&node"
let node = v(x1.c3)
echo "v_c3 = $&node"
let node = v(x1.cs)
echo "v_cs = $&node"
let node = v(x1.sa)
echo "v_sa = $&node"
let node = v(x1.gk)
echo "v_gk = $&node"
let dv_mirror_mv = 1000*(v(x1.da) - v(x1.n1))
echo "dv_mirror_mv = $&dv_mirror_mv"
let gm1 = @n.x1.xm1.nsg13_hv_pmos[gm]
let gm1_us = 1e6*gm1
echo "gm1_us = $&gm1_us"

* check the second stage and the stacks stay saturated
let margin = abs(@n.x1.xm6a.nsg13_hv_nmos[vds]) - @n.x1.xm6a.nsg13_hv_nmos[vdss]
echo "xm6a_margin = $&margin"
let margin = v(x1.a3) - @n.x1.xm3a.nsg13_hv_nmos[vdss]
echo "xm3a_margin = $&margin"
let margin = abs(@n.x1.xmc4.nsg13_hv_nmos[vds]) - @n.x1.xmc4.nsg13_hv_nmos[vdss]
echo "xmc4_margin = $&margin"
let margin = abs(@n.x1.xm1.nsg13_hv_pmos[vds]) - @n.x1.xm1.nsg13_hv_pmos[vdss]
echo "xm1_margin = $&margin"
let margin = abs(@n.x1.xmka.nsg13_hv_pmos[vds]) - @n.x1.xmka.nsg13_hv_pmos[vdss]
echo "xmka_margin = $&margin"
let margin = abs(@n.x1.xmkn.nsg13_hv_pmos[vds]) - @n.x1.xmkn.nsg13_hv_pmos[vdss]
echo "xmkn_margin = $&margin"
.endc
.end
