* pace_bridge model block testbench

* supply, enable, reference
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref ref 0 1.5

* common-mode, differential and swing sources
Vcm cm 0 dc {vcm} ac 0
Vdm dm 0 dc 0 ac 0
Vsw sw 0 dc 0

* Keep the blocks first and in the top level's order. Sample k then draws the same
* mismatch here as in the whole-amplifier testbenches, so the loads come last.
Xbias vdd 0 en ib_a ib_b ib_d bias_ref
Xampa vdd 0 pa na outa ib_a opamp_in
Xampb vdd 0 pb nb outb ib_b opamp_in
Xnet gp gfp gfn gn 0 gain_net
Xdiff vdd 0 dp dn ref dout dout ib_d diff_stage

* input amplifiers from the bridge, half of Rg to the common mode
Bsa sa 0 V = v(cm) + 0.5 * v(dm)
Bsb sb 0 V = v(cm) - 0.5 * v(dm)
Rsa sa pa 1.75k
Rsb sb pb 1.75k

* gain network across 0.1 V, with the differential signal of the first stage
Bgp gp 0 V = v(cm) + 0.05 + 5 * v(dm)
Bgn gn 0 V = v(cm) - 0.05 - 5 * v(dm)

* difference stage from the first-stage outputs, 10 pF and 1 Mohm on out
Bdp dp 0 V = v(cm) + 5 * v(dm) + 0.5 * v(sw)
Bdn dn 0 V = v(cm) - 5 * v(dm) - 0.5 * v(sw)
Cload dout 0 10p
Rload dout 0 1Meg

* loads of A: Rf and half of Rg, then R3 + R4 of the difference stage to ref
XRFA outa na 0 rppd w=2u l=693.9u b=0
XRGA na cm 0 rppd w=2u l=77.1u b=0
XRLA outa ref 0 rppd w=1u l=8489.8u b=0

* loads of B: Rf and half of Rg, then R1 to the difference stage's virtual ground
XRFB outb nb 0 rppd w=2u l=693.9u b=0
XRGB nb cm 0 rppd w=2u l=77.1u b=0
Bvn vn 0 V = (10 * v(cm) + v(ref)) / 11
XRLB outb vn 0 rppd w=1u l=771.8u b=0

.control
set numdgt=12
set wr_singlescale
set wr_vecnames

* operating point
op
let idd = -i(vdd)
let np = v(xdiff.np)
let nn = v(xdiff.nn)
wrdata blocks_op.dat idd v(pa) v(na) v(outa) v(pb) v(nb) v(outb) v(gp) v(gfp) v(gfn) v(gn) v(dp) v(dn) np nn v(dout)

* common mode at 50 Hz
alter @vcm[acmag] = 1
ac lin 1 50 50
let np = v(xdiff.np)
let nn = v(xdiff.nn)
wrdata blocks_cm.dat v(pa) v(na) v(outa) v(pb) v(nb) v(outb) v(dp) v(dn) np nn v(dout)

* differential, at 50 Hz and swept
alter @vcm[acmag] = 0
alter @vdm[acmag] = 1
ac lin 1 50 50
let np = v(xdiff.np)
let nn = v(xdiff.nn)
wrdata blocks_dm.dat v(pa) v(na) v(outa) v(pb) v(nb) v(outb) v(dn) np nn v(dout)
ac dec 10 10 100Meg
let np = v(xdiff.np)
let nn = v(xdiff.nn)
wrdata blocks_dm_sweep.dat v(pa) v(na) v(outa) v(pb) v(nb) v(outb) np nn v(dout)

* +-10 mV of differential input
dc vdm -10m 10m 1m
let np = v(xdiff.np)
let nn = v(xdiff.nn)
wrdata blocks_dc.dat v(pa) v(na) v(outa) v(pb) v(nb) v(outb) v(dn) np nn v(dout)

* common mode from 0.7 to 1.3 V at DC
dc vcm 0.7 1.3 0.3
let np = v(xdiff.np)
let nn = v(xdiff.nn)
wrdata blocks_vcm.dat v(pa) v(na) v(outa) v(pb) v(nb) v(outb) np nn v(dout)

* output swing
dc vsw -0.4 0.4 0.05
wrdata blocks_swing.dat v(dout)
.endc
.end
