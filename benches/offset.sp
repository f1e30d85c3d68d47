* pace_bridge offset testbench
.include circuits/pace_bridge.spice
.param vcm=1.0

* supply and enable, ramped together
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 10u {vdd})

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
tran 0.5u 250u 0 2u
let idd = -i(vdd)
let out = v(out)
let ref = v(ref)
set wr_singlescale
set wr_vecnames
wrdata offset.dat idd out ref
echo "settled 220e-6" > offset.par
echo "gain 100" >> offset.par
.endc
.end
