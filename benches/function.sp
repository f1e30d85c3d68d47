* pace_bridge function testbench
.include circuits/pace_bridge.spice
.param vcm=1.0

* supply and enable, ramped together
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 10u {vdd})

* bridge model, 50 Hz common mode, +10 mV then -10 mV
Vcm cm 0 sin({vcm} 0.3 50)
Vdp bp cm pwl(0 5m 12.5m 5m 12.501m -5m)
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
tran 2u 20.2m 0 10u

* write the record; samples at 10 ms and 20 ms see the same common mode
let idd = -i(vdd)
let out = v(out)
let vdiff = v(bp) - v(bn)
set wr_singlescale
set wr_vecnames
wrdata function.dat idd out vdiff
echo "settled 19e-3" > function.par
echo "sample1 10e-3" >> function.par
echo "sample2 20e-3" >> function.par
.endc
.end
