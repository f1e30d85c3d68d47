diff_stage bias, gain, offset, bandwidth and start-up
.param vcm=1.0 vd=0 ibias=0.25u

* supplies and inputs
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VINP inp 0 dc {vcm+vd/2} ac 0.5
VINN inn 0 dc {vcm-vd/2} ac 0.5 180
VREF refsrc 0 1.5
RREF refsrc ref 10
IIB ib 0 dc {ibias} pwl(0 0 10u {ibias})

* device under test with out joined to fb
XDUT vdd 0 inp inn ref out fb ib diff_stage
VFB out fb 0

* output load
XCL out 0 cap_cmim w=81.6u l=81.6u
XRL out 0 0 rppd w=1u l=385u b=9

.control
set noaskquit
op
echo "operating point"
let idd = -i(VDD)
print idd v(out) v(xdut.np) v(xdut.nn)
print v(xdut.xamp.x) v(xdut.xamp.s) v(xdut.xamp.y) v(xdut.xamp.gb) v(xdut.xamp.nb)
print v(xdut.xamp.d1) v(xdut.xamp.out1) v(xdut.xamp.m3) v(xdut.xamp.m4) v(ib)

* check saturation margin of every transistor
let sat_min = 10
set sat_worst = none
foreach dev xmb0 xmb1 xm5 xm5c xmbst xmsh xm1 xm2 xm7
  let margin = @n.xdut.xamp.{$dev}.nsg13_hv_pmos[vds] - @n.xdut.xamp.{$dev}.nsg13_hv_pmos[vdss]
  let current = @n.xdut.xamp.{$dev}.nsg13_hv_pmos[ids]
  echo "$dev id=$&current margin=$&margin"
  if margin lt sat_min
    let sat_min = margin
    set sat_worst = $dev
  end
end
foreach dev xmnb xm3c xm4c xm6
  let margin = @n.xdut.xamp.{$dev}.nsg13_hv_nmos[vds] - @n.xdut.xamp.{$dev}.nsg13_hv_nmos[vdss]
  let current = @n.xdut.xamp.{$dev}.nsg13_hv_nmos[ids]
  echo "$dev id=$&current margin=$&margin"
  if margin lt sat_min
    let sat_min = margin
    set sat_worst = $dev
  end
end

* list the series stacks, which act as one long device each
foreach dev xmbska xmbskb xmshka xmshkb xm3a xm3b xm4a xm4b
  let vds = @n.xdut.xamp.{$dev}.nsg13_hv_nmos[vds]
  echo "$dev vds=$&vds"
end
echo "note: the load stacks are judged as one device from v(xdut.xamp.m3) and v(xdut.xamp.m4)"
echo "sat_min = $&sat_min"
echo "sat_worst: $sat_worst"

* offset referred to the stage input
let vos_uv = 1e6*((v(out) - v(ref))/10 - (v(inp) - v(inn)))
let vos_amp_uv = 1e6*(v(xdut.np) - v(xdut.nn))
echo "vos_uv = $&vos_uv"
echo "vos_amp_uv = $&vos_amp_uv"

* differential response
ac dec 20 1 10meg
let gdiff = mag(v(out))
let aolv = mag(v(out)/(v(xdut.np) - v(xdut.nn)))
let gain_dc = gdiff[0]
let gain_err_pct = 100*(gain_dc/10 - 1)
let aol_dc = aolv[0]
let aol_db = db(aol_dc)
set gain_keep = $&gain_dc
echo "gain = $&gain_dc"
echo "gain_err_pct = $&gain_err_pct"
echo "aol_db = $&aol_db"
let g3db = gain_dc/sqrt(2)
meas ac bw_hz when gdiff=g3db fall=1
let bw_khz = bw_hz/1000
echo "bw_khz = $&bw_khz"

* common-mode response at 50 Hz
alter VINN acphase = 0
alter VINP acmag = 1
alter VINN acmag = 1
ac lin 1 50 50
let cm_gain = mag(v(out))
let cmrr_db = db($gain_keep/cm_gain)
echo "cm_gain_50hz = $&cm_gain"
echo "cmrr_db = $&cmrr_db"

* ramp supply and bias together
echo "start-up"
tran 10n 100u
meas tran out_final find v(out) at=99.9u
let out_error = abs(v(out) - out_final)
meas tran t_settle when out_error=0.005 cross=last from=1u to=99.9u
let t_start_us = 1e6*t_settle
echo "t_start_us = $&t_start_us"
.endc
.end
