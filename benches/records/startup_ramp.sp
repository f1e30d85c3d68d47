* pace_bridge start-up record
.include circuits/pace_bridge.spice
.param vcm=1.0

* supply ramp with enable following it. The DC values serve only the bias check,
* because the transient starts from the ramps' zero.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Ven en 0 dc {vdd} pwl(0 0 1n 0 {1n+10u} {vdd})

* bridge model, no differential input
Vcm cm 0 {vcm}
Rbp cm inp 1.75k
Rbn cm inn 1.75k

* reference and load
Vref refsource 0 1.5
Rref refsource ref 10
Cload out 0 10p
Rload out 0 1Meg

Xdut vdd 0 inp inn ref en out pace_bridge

.control
set wr_singlescale
set wr_vecnames

* check the bias
op
let idd = -i(vdd)
echo "idd $&idd" > startup_ramp.par
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* ramp the supply from zero
tran 0.2u 300u 0 1u
let idd = -i(vdd)
let supply = v(vdd)
let out = v(out)
wrdata startup_ramp.dat supply idd out
.endc
.end
