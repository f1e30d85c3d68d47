* pace_bridge overload recovery record
.include circuits/pace_bridge.spice
.param vcm=1.0
.param edge=100n overload=30m settled=5m
.param over_pos=300u return_pos=1.3m over_neg=2.3m return_neg=3.3m stop=4.3m
.csparam over_pos={over_pos} return_pos={return_pos} over_neg={over_neg} return_neg={return_neg} stop={stop}

* supply ramp with enable following it
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 1n 0 {1n+10u} {vdd})

* bridge model: +5 mV, +30 mV for 1 ms, +5 mV, -30 mV for 1 ms, +5 mV
Vcm cm 0 {vcm}
Vdp bp cm pwl(0 {settled/2}
+ {over_pos} {settled/2} {over_pos+edge} {overload/2}
+ {return_pos} {overload/2} {return_pos+edge} {settled/2}
+ {over_neg} {settled/2} {over_neg+edge} {-overload/2}
+ {return_neg} {-overload/2} {return_neg+edge} {settled/2})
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

* run both overloads in one transient
tran 0.1u $&stop 0 0.5u
let idd = -i(vdd)
let vdiff = v(bp) - v(bn)
let out = v(out)
let ref = v(ref)
wrdata recovery.dat idd vdiff out ref

* name the edges for the reduction
echo "settled_from 200e-6" > recovery.par
echo "over_pos $&over_pos" >> recovery.par
echo "return_pos $&return_pos" >> recovery.par
echo "over_neg $&over_neg" >> recovery.par
echo "return_neg $&return_neg" >> recovery.par
echo "stop $&stop" >> recovery.par
.endc
.end
