* pace_bridge start-up testbench
.include circuits/pace_bridge.spice
.param vcm=1.0 enstart=1n enrise=10u

* supply ramp; enable follows the supply or rises later
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 {enstart} 0 {enstart+enrise} {vdd})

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
echo "tolerance 0.02" > startup.par
echo "tail 30e-6" >> startup.par

* enable with the supply ramp
tran 0.2u 300u 0 1u
let idd = -i(vdd)
let out = v(out)
wrdata startup_ramp.dat idd out
echo "edge_ramp 0" >> startup.par

* enable rising 100 us after the supply
alterparam enstart=100u
alterparam enrise=1u
reset
tran 0.2u 400u 0 1u
let idd = -i(vdd)
let out = v(out)
wrdata startup_enable.dat idd out
echo "edge_enable 100e-6" >> startup.par
.endc
.end
