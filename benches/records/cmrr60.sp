* pace_bridge cmrr at both mains frequencies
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
echo "idd $&idd" > cmrr60.par
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* differential, then common mode, at 50 and 60 Hz. ngspice 45 gives a
* two-point linear sweep only its first point, so 55 Hz rides along.
ac lin 3 50 60
let adm = v(out) / (v(bp) - v(bn))
set mains_dm = $curplot
alter @vdp[acmag] = 0
alter @vcm[acmag] = 1
ac lin 3 50 60
let acm = v(out) / v(cm)
let adm = {$mains_dm}.adm
wrdata cmrr60.dat adm acm
.endc
.end
