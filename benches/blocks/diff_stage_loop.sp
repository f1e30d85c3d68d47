diff_stage loop stability and tail regulator steps
.param vcm=1.0 vd=0 ibias=0.25u

* supplies and inputs
VDD vdd 0 dc {vdd} pwl(0 {vdd} 80u {vdd} 80.01u {vdd+0.05})
VINP inp 0 dc {vcm+vd/2}
VINN inn 0 dc {vcm-vd/2}
VREF refsrc 0 1.5
RREF refsrc ref 10
IIB ib 0 {ibias}

* step the tail current through a large coupling capacitor at ib
VKICK kick vdd dc 0 pwl(0 0 110u 0 110.001u -5m)
XCK kick ib cap_cmim w=200u l=200u

* device under test, loop opened between out and fb by a Tian probe
XDUT vdd 0 inp inn ref out fb ib diff_stage
VPROBE out fb dc 0 ac 1
IPROBE 0 out dc 0 ac 0

* output load
XCL out 0 cap_cmim w=81.6u l=81.6u
XRL out 0 0 rppd w=1u l=385u b=9

.control
set noaskquit
op
echo "out_v = $&v(out)"

* voltage injection then current injection
ac dec 40 1 100meg
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec 40 1 100meg
let loop = -1/(1 - 1/(2*(ac1.i(vprobe)*ac2.v(out) - ac1.v(out)*ac2.i(vprobe)) + ac1.v(out) + ac2.i(vprobe)))
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_cross when loop_mag=1 fall=1
meas ac ph_cross find loop_ph at=f_cross
let pm_deg = 180 + ph_cross
let f_cross_khz = f_cross/1000
let loop_dc_db = db(loop_mag[0])
echo "pm_deg = $&pm_deg"
echo "f_cross_khz = $&f_cross_khz"
echo "loop_dc_db = $&loop_dc_db"

* step the supply by 50 mV, then kick the bias
echo "transient"
tran 5n 140u

* check the tail headroom across the supply step
let headroom = v(vdd) - v(xdut.xamp.x)
meas tran hx_before find headroom at=79.9u
meas tran hx_min min headroom from=80u to=109.9u
meas tran hx_max max headroom from=80u to=109.9u
meas tran hx_after find headroom at=109.9u

* measure ringing of the tail node after the kick
* Start 5 ns after the edge to skip the gate-drain feedthrough of M5.
meas tran hk_base find headroom at=111u
meas tran hk_max max headroom from=110.005u to=111u
meas tran hk_min min headroom from=110.005u to=111u
let rise = hk_max - hk_base
let fall = hk_base - hk_min
let x_ring_pct = 100*((rise lt fall)*rise/fall + (rise ge fall)*fall/rise)
let x_kick_mv = 1000*(rise ge fall)*rise + 1000*(rise lt fall)*fall
echo "x_kick_mv = $&x_kick_mv"
echo "x_ring_pct = $&x_ring_pct"
.endc
.end
