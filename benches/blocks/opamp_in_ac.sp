opamp_in open-loop gain, follower stability, noise and headroom
.param vcm=1.0 ibias=0.25u
.param vload={vcm}

* supply and reference sinks
Vdd vdd 0 {vdd}
Iref ib 0 {ibias}
Iref2 ib2 0 {ibias}

* open loop, output held at vcm by a DC servo
* The load returns to vcm because the gain network midpoint follows the common mode in the amplifier.
Vinp inp 0 dc {vcm} ac 1
X1 vdd 0 inp inn out ib opamp_in
Lservo out inn 1e9
Cservo inn 0 1
XRL1 out nl 0 rppd w=1u l=190u b=0
XCL1 out 0 cap_cmim w=36.5u l=36.5u
Vload nl 0 {vload}

* unity-gain follower
X2 vdd 0 inp out2 out2 ib2 opamp_in
XRL2 out2 nl 0 rppd w=1u l=190u b=0
XCL2 out2 0 cap_cmim w=36.5u l=36.5u

.control
echo "step: operating point"
op

* report offset, supply current and nodes
let vos_mv = 1000*(v(inn)-v(inp))
let idd_ua = -1e6*i(vdd)/2
echo "vos_mv = $&vos_mv"
echo "idd_ua = $&idd_ua"
let node = v(x1.x)
echo "v_x = $&node"
let node = v(x1.cs)
echo "v_cs = $&node"
let node = v(x1.gb)
echo "v_gb = $&node"
let node = v(x1.sh)
echo "v_sh = $&node"
let node = v(x1.da)
echo "v_da = $&node"
let node = v(x1.n1)
echo "v_n1 = $&node"
let node = v(x1.vbn)
echo "v_vbn = $&node"
let node = v(x1.a3)
echo "v_a3 = $&node"
let node = v(x1.a4)
echo "v_a4 = $&node"
let node = v(out)
echo "v_out = $&node"

* check saturation margins
let worst = 10
let vds = abs(@n.x1.xmp0.nsg13_hv_pmos[vds])
let vdsat = @n.x1.xmp0.nsg13_hv_pmos[vdss]
let idev = 1e6*abs(@n.x1.xmp0.nsg13_hv_pmos[ids])
let margin = vds - vdsat
echo "xmp0: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xmp1.nsg13_hv_pmos[vds])
let vdsat = @n.x1.xmp1.nsg13_hv_pmos[vdss]
let idev = 1e6*abs(@n.x1.xmp1.nsg13_hv_pmos[ids])
let margin = vds - vdsat
echo "xmp1: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xm5.nsg13_hv_pmos[vds])
let vdsat = @n.x1.xm5.nsg13_hv_pmos[vdss]
let idev = 1e6*abs(@n.x1.xm5.nsg13_hv_pmos[ids])
let margin = vds - vdsat
echo "xm5: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xm5c.nsg13_hv_pmos[vds])
let vdsat = @n.x1.xm5c.nsg13_hv_pmos[vdss]
let idev = 1e6*abs(@n.x1.xm5c.nsg13_hv_pmos[ids])
let margin = vds - vdsat
echo "xm5c: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xms.nsg13_hv_pmos[vds])
let vdsat = @n.x1.xms.nsg13_hv_pmos[vdss]
let idev = 1e6*abs(@n.x1.xms.nsg13_hv_pmos[ids])
let margin = vds - vdsat
echo "xms: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xmb.nsg13_hv_pmos[vds])
let vdsat = @n.x1.xmb.nsg13_hv_pmos[vdss]
let idev = 1e6*abs(@n.x1.xmb.nsg13_hv_pmos[ids])
let margin = vds - vdsat
echo "xmb: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xm1.nsg13_hv_pmos[vds])
let vdsat = @n.x1.xm1.nsg13_hv_pmos[vdss]
let idev = 1e6*abs(@n.x1.xm1.nsg13_hv_pmos[ids])
let margin = vds - vdsat
echo "xm1: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xm2.nsg13_hv_pmos[vds])
let vdsat = @n.x1.xm2.nsg13_hv_pmos[vdss]
let idev = 1e6*abs(@n.x1.xm2.nsg13_hv_pmos[ids])
let margin = vds - vdsat
echo "xm2: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xm7.nsg13_hv_pmos[vds])
let vdsat = @n.x1.xm7.nsg13_hv_pmos[vdss]
let idev = 1e6*abs(@n.x1.xm7.nsg13_hv_pmos[ids])
let margin = vds - vdsat
echo "xm7: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xmn0.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xmn0.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xmn0.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xmn0: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xmns.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xmns.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xmns.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xmns: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xmnb.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xmnb.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xmnb.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xmnb: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xmc3.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xmc3.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xmc3.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xmc3: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xmc4.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xmc4.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xmc4.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xmc4: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xm6.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xm6.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xm6.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xm6: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
if margin < worst
  let worst = margin
end
let vds = abs(@n.x1.xm3a.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xm3a.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xm3a.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xm3a: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
let vds = abs(@n.x1.xm3c.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xm3c.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xm3c.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xm3c: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
let vds = abs(@n.x1.xm4a.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xm4a.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xm4a.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xm4a: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
let vds = abs(@n.x1.xm4c.nsg13_hv_nmos[vds])
let vdsat = @n.x1.xm4c.nsg13_hv_nmos[vdss]
let idev = 1e6*abs(@n.x1.xm4c.nsg13_hv_nmos[ids])
let margin = vds - vdsat
echo "xm4c: id $&idev uA vds $&vds vdsat $&vdsat margin $&margin"
echo "note: the load stacks are judged as one device from v_a3 and v_a4"
echo "sat_margin_min = $&worst"
let m5_vsd = v(vdd) - v(x1.x)
let m5c_extra = abs(@n.x1.xm5c.nsg13_hv_pmos[vds]) - @n.x1.xm5c.nsg13_hv_pmos[vdss]
echo "m5_vsd = $&m5_vsd"
echo "m5c_extra = $&m5c_extra"

echo "step: ac"
ac dec 20 0.01 100meg

* find gain, unity-gain frequency and phase margin
let aol = v(out)/(v(inp)-v(inn))
let aol_db = db(aol)
let aol_ph = 180/pi*cph(aol)
let gain_dc = mag(aol[0])
echo "gain_dc = $&gain_dc"
meas ac f_unity when aol_db=0
meas ac ph_unity find aol_ph at=f_unity
let pm = 180 + ph_unity
let gbw_mhz = f_unity/1e6
echo "gbw_mhz = $&gbw_mhz"
echo "pm_follower = $&pm"

* find follower error at 50 Hz
let cmerr = mag(v(out2)/v(inp) - 1)
meas ac cm50 find cmerr at=50
let cmrr_db = -db(cm50)
echo "follower_err_50hz = $&cm50"
echo "cmrr_50hz_db = $&cmrr_db"

echo "step: noise"
noise v(out) Vinp dec 10 10 1meg
setplot noise1

* read input noise at 1 kHz and 10 kHz
let f1k = frequency[20]
let f10k = frequency[30]
echo "noise points at $&f1k and $&f10k Hz"
let en_1k_nv = 1e9*inoise_spectrum[20]
let en_thermal_nv = 1e9*inoise_spectrum[30]
let en_flicker_nv = sqrt(en_1k_nv^2 - en_thermal_nv^2)
echo "en_1k_nv = $&en_1k_nv"
echo "en_thermal_nv = $&en_thermal_nv"
echo "en_flicker_nv = $&en_flicker_nv"
echo "done = 1"
.endc
.end
