bias_ref start-up after a supply ramp or an enable edge
* mode=0 ramps vdd over 10 us with en tied to it, mode=1 raises en over 1 us with vdd up
.param mode=0 tstop=100u
.param tedge={1u+4u*mode}
Vdd vdd 0 pwl(0 {vdd*mode} 1u {vdd*mode} 11u {vdd})
Ven en 0 pwl(0 {vdd*(1-mode)} 5u {vdd*(1-mode)} 6u {vdd})
Vedge tedge 0 {tedge}
Xdut vdd 0 en ia ib id bias_ref
Va ia na 0
Vb ib nb 0
Vd id nd 0
XLA na na vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XLB nb nb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XLD nd nd vdd vdd sg13_hv_pmos w=2u l=4u ng=1
.tran 20n {tstop}
.control
echo "running transient"
run

* Measure settling to 5 % of the final value
let ia=-i(va)
let ib=-i(vb)
let id=-i(vd)
let ifa=ia[length(ia)-1]
let ifb=ib[length(ib)-1]
let ifd=id[length(id)-1]
let ea=abs(ia/ifa-1)
let eb=abs(ib/ifb-1)
let ed=abs(id/ifd-1)
meas tran ta_cross when ea=0.05 cross=last
meas tran tb_cross when eb=0.05 cross=last
meas tran td_cross when ed=0.05 cross=last

* Report from the start of the edge
let t0=v(tedge)[0]
let tsa=(ta_cross-t0)*1e6
let tsb=(tb_cross-t0)*1e6
let tsd=(td_cross-t0)*1e6
let ifa_ua=ifa*1e6
let ifb_ua=ifb*1e6
let ifd_ua=ifd*1e6
let imax=vecmax(ia)*1e6
let isup=-i(vdd)
let isup_ua=isup[length(isup)-1]*1e6-ifa_ua-ifb_ua-ifd_ua
echo "final_ua = $&ifa_ua $&ifb_ua $&ifd_ua"
echo "t_start_us = $&tsa $&tsb $&tsd"
echo "ia_max_ua = $&imax"
echo "isup_block_ua = $&isup_ua"
.endc
.end
