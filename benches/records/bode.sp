* pace_bridge gain and phase record
.include circuits/pace_bridge.spice
.param vcm=1.0

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bridge model, differential drive split between both sides
Vcm cm 0 {vcm}
Vdp bp cm dc 0 ac 0.5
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

* check the bias
op
let idd = -i(vdd)
echo "idd $&idd" > bode.par
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* sweep the differential gain
ac dec 20 1 1Meg
let adm = v(out) / (v(bp) - v(bn))
wrdata bode.dat adm
.endc
.end
