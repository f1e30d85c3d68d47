* pace_bridge shutdown current record
.include circuits/pace_bridge.spice
.param vcm=1.0

* supply ramp from zero with enable held low. Without rshunt the operating point at
* full supply with en low needs ngspice's transient fallback, so the run starts from
* the ramp's zero and lasts 10 s, by which time the floating nodes draw a steady current.
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 0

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
tran 1u 10 0 1
let idd = -i(vdd)
let iref = -i(vref)
let out = v(out)
wrdata shutdown.dat idd iref out
.endc
.end
