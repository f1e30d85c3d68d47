* pace_bridge cmrr against frequency record
.include circuits/pace_bridge.spice
.param vcm=1.0

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bridge model
Vcm cm 0 dc {vcm} ac 0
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
echo "idd $&idd" > cmrr_sweep.par
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* drive the difference, over the band and at 50 Hz
ac dec 10 1 100k
let adm = v(out) / (v(bp) - v(bn))
set sweep_dm = $curplot
ac lin 1 50 50
let adm = v(out) / (v(bp) - v(bn))
set mains_dm = $curplot

* drive the common mode, in the same two runs
alter @vdp[acmag] = 0
alter @vcm[acmag] = 1
ac dec 10 1 100k
let acm = v(out) / v(cm)
let adm = {$sweep_dm}.adm
wrdata cmrr_sweep.dat adm acm
ac lin 1 50 50
let acm = v(out) / v(cm)
let adm = {$mains_dm}.adm
wrdata cmrr_50hz.dat adm acm
.endc
.end
