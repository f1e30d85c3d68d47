* pace_bridge 0.1 to 10 Hz noise record
.include circuits/pace_bridge.spice
.param vcm=1.0

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bridge model, noiseless, whole differential source on one side
Vcm cm 0 {vcm}
Vd bp cm dc 0 ac 1
Rbp bp inp 1.75k noisy=0
Rbn cm inn 1.75k noisy=0

* reference and load, noiseless
Vref refsource 0 1.5
Rref refsource ref 10 noisy=0
Cload out 0 10p
Rload out 0 1Meg noisy=0

Xdut vdd 0 inp inn ref en out pace_bridge

.control
set wr_singlescale
set wr_vecnames

* check the bias
op
let idd = -i(vdd)
echo "idd $&idd" > lfnoise.par
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* sweep the density over the band, 20 points a decade
noise v(out) vd dec 20 0.1 10
setplot noise1
wrdata lfnoise.dat inoise_spectrum onoise_spectrum

* keep ngspice's own integral for a cross-check
setplot noise2
let total = inoise_total
echo "ngspice_total $&total" >> lfnoise.par
.endc
.end
