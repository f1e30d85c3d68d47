bias_ref operating point, line, output compliance and disable
Vdd vdd 0 {vdd}
Vld vdd vld 0
Ven en vdd 0
Vfd fd 0 {vdd}
Xdut vdd 0 en ia ib id bias_ref
Va ia na 0
Vb ib nb 0
Vd id fd 0
XLA na na vld vld sg13_hv_pmos w=2u l=4u ng=1
XLB nb nb vld vld sg13_hv_pmos w=2u l=4u ng=1
.control
* Solve the enabled operating point
echo "operating point with en high"
op
let ia_ua=-i(va)*1e6
let ib_ua=-i(vb)*1e6
let id_ua=-i(vd)*1e6
let isup_ua=(-i(vdd)-i(vld))*1e6
let istart_na=@n.xdut.xms4c.nsg13_hv_pmos[ids]*1e9
let vtop=v(vdd)
set vt = "$&vtop"
echo "ib_a_ua = $&ia_ua"
echo "ib_b_ua = $&ib_ua"
echo "ib_d_ua = $&id_ua"
echo "isup_block_ua = $&isup_ua"
echo "istartup_na = $&istart_na"
print v(xdut.nbias) v(xdut.pbias) v(xdut.src) v(xdut.nmir) v(xdut.sense) v(na)

* Sum the parts of XMN1 and XMN2, which the common centroid splits
let mn1_ids = @n.xdut.xmn1a.nsg13_hv_nmos[ids] + @n.xdut.xmn1b.nsg13_hv_nmos[ids]
let mn2_ids = @n.xdut.xmn2a.nsg13_hv_nmos[ids] + @n.xdut.xmn2b.nsg13_hv_nmos[ids] + @n.xdut.xmn2c.nsg13_hv_nmos[ids] + @n.xdut.xmn2d.nsg13_hv_nmos[ids]
let mn1_gm = @n.xdut.xmn1a.nsg13_hv_nmos[gm] + @n.xdut.xmn1b.nsg13_hv_nmos[gm]
let mn2_gm = @n.xdut.xmn2a.nsg13_hv_nmos[gm] + @n.xdut.xmn2b.nsg13_hv_nmos[gm] + @n.xdut.xmn2c.nsg13_hv_nmos[gm] + @n.xdut.xmn2d.nsg13_hv_nmos[gm]
print mn1_ids mn2_ids @n.xdut.xmn3.nsg13_hv_nmos[ids] @n.xdut.xmp2.nsg13_hv_pmos[ids]
print mn1_gm mn2_gm @n.xdut.xmn3.nsg13_hv_nmos[gm] @n.xdut.xmp2.nsg13_hv_pmos[gm]

* Sweep the supply for line sensitivity
echo "line sweep 3.0 V to 3.6 V"
dc Vdd 3.0 3.6 0.05
let il=-i(va)
let il_lo=il[0]*1e6
let il_hi=il[length(il)-1]*1e6
let line_pct_v=100*(il_hi-il_lo)/(0.6*(il_hi+il_lo)/2)
echo "ib_a_3v0_ua = $&il_lo"
echo "ib_a_3v6_ua = $&il_hi"
echo "line_pct_per_v = $&line_pct_v"

* Force the ib_d drain from 1.5 V to vdd
echo "output compliance 1.5 V to vdd"
dc Vfd 1.5 $vt 0.05
let idc=-i(vd)
let idlo=idc[0]*1e6
let idhi=idc[length(idc)-1]*1e6
let comp_pct=100*(idhi-idlo)/idlo
echo "ib_d_1v5_ua = $&idlo"
echo "ib_d_vdd_ua = $&idhi"
echo "compliance_pct = $&comp_pct"

* Disable and check leakage
echo "operating point with en low"
alter Ven dc=-$vt
op
let off_a_pa=-i(va)*1e12
let off_d_pa=-i(vd)*1e12
let off_sup_na=(-i(vdd)-i(vld))*1e9
echo "off_ib_a_pa = $&off_a_pa"
echo "off_ib_d_pa = $&off_d_pa"
echo "off_isup_block_na = $&off_sup_na"
.endc
.end
