* pace_bridge noise spectrum record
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
echo "idd $&idd" > noise_spectrum.par
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* sweep the noise density
noise v(out) vd dec 10 1 100k
setplot noise1
wrdata noise_spectrum.dat inoise_spectrum onoise_spectrum
.endc
.end
