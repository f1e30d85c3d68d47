* pace_bridge input bias current and capacitance record
.include circuits/pace_bridge.spice
.param vcm=1.0

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bridge model with a meter in each input lead, either side driven alone
Vcm cm 0 {vcm}
Vdp bp cm dc 0 ac 1
Vdn bn cm dc 0 ac 0
Rbp bp bpin 1.75k
Rbn bn bnin 1.75k
Vinp bpin inp 0
Vinn bnin inn 0

* reference and load
Vref refsource 0 1.5
Rref refsource ref 10
Cload out 0 10p
Rload out 0 1Meg

Xdut vdd 0 inp inn ref en out pace_bridge

.control
set wr_singlescale
set wr_vecnames

* check the bias and read the input currents
op
let idd = -i(vdd)
let ibias_inp = i(vinp)
let ibias_inn = i(vinn)
echo "idd $&idd" > inbias.par
echo "ibias_inp $&ibias_inp" >> inbias.par
echo "ibias_inn $&ibias_inn" >> inbias.par
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* admittance of inp, then of inn
ac dec 1 100 10k
let yp = i(vinp) / v(inp)
set inp_plot = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 1
ac dec 1 100 10k
let yn = i(vinn) / v(inn)
let yp = {$inp_plot}.yp
wrdata inbias.dat yp yn
.endc
.end
