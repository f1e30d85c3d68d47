* pace_bridge supply rejection record
.include circuits/pace_bridge.spice
.param vcm=1.0

* supply with the AC source, enable held quiet
Vdd vdd 0 dc {vdd} ac 0
Ven en 0 {vdd}

* bridge model, quiet during the supply run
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
echo "idd $&idd" > psrr.par
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* drive the difference, over the band and at 50 Hz
ac dec 10 1 1Meg
let adm = v(out) / (v(bp) - v(bn))
set sweep_dm = $curplot
ac lin 1 50 50
let adm = v(out) / (v(bp) - v(bn))
set mains_dm = $curplot

* drive the supply, in the same two runs
alter @vdp[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1 1Meg
let avdd = v(out) / v(vdd)
let adm = {$sweep_dm}.adm
wrdata psrr_sweep.dat adm avdd
ac lin 1 50 50
let avdd = v(out) / v(vdd)
let adm = {$mains_dm}.adm
wrdata psrr_50hz.dat adm avdd
.endc
.end
