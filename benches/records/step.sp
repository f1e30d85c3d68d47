* pace_bridge step response record
.include circuits/pace_bridge.spice
.param vcm=1.0
.param edge=100n full=10m rise=300u fall=800u stop=1.3m
.csparam rise={rise} fall={fall} stop={stop}

* supply ramp with enable following it
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 1n 0 {1n+10u} {vdd})

* bridge model: -10 mV, +10 mV, -10 mV
Vcm cm 0 {vcm}
Vdp bp cm pwl(0 {-full/2}
+ {rise} {-full/2} {rise+edge} {full/2}
+ {fall} {full/2} {fall+edge} {-full/2})
Edn bn cm bp cm -1
Rbp bp inp 1.75k
Rbn bn inn 1.75k

* reference and load
Vref refsource 0 1.5
Rref refsource ref 10
Cload out 0 10p
Rload out 0 1Meg

Xdut vdd 0 inp inn ref en out pace_bridge

.control
set wr_singlescale
set wr_vecnames

* rising step, then falling step
tran 0.1u $&stop 0 0.5u
let idd = -i(vdd)
let vdiff = v(bp) - v(bn)
let out = v(out)
wrdata step.dat idd vdiff out

* name the edges for the reduction
echo "settled_from 200e-6" > step.par
echo "rise $&rise" >> step.par
echo "fall $&fall" >> step.par
echo "stop $&stop" >> step.par
.endc
.end
