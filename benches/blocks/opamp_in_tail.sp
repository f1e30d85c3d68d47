opamp_in common-mode error with its regulated-cascode tail and with a plain cascode tail
.param vcm=1.0

* supply, enable and common-mode drive
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm inp 0 dc {vcm} ac 1
Vload nl 0 1.5

* amplifier at gain 10, half of Rg returning to the drive
Vsupply vdd vdda 0
Xbias vdd 0 en ib ib_b ib_d bias_ref
Vib vdd ib_b 0
Vid vdd ib_d 0
Xdut vdda 0 inp inn out ib opamp_in
Rf out inn 90k
Rg inn inp 10k
Rload out nl 2.2Meg

* fixed cascode gate bias, open while the booster is measured
* The source drives the inner node xdut.gb, so both tails are the same cell with the same mismatch draw.
Vgate level 0 {vdd - 1.1}
Rforce level xdut.gb 1e15

.control
set wr_singlescale
set wr_vecnames

* solve with the booster and copy its gate level
op
let level = v(xdut.gb)
set level = "$&level"
alter vgate dc = $level
let idd = i(vsupply)
let vsd = v(vdd) - v(xdut.x)
let gds = @n.xdut.xm5.nsg13_hv_pmos[gds]
echo "idd_boost $&idd" > tail.par
echo "vsd_boost $&vsd" >> tail.par
echo "gds_boost $&gds" >> tail.par
echo "gate $level" >> tail.par

* measure the booster tail at 50 Hz
ac lin 1 50 50

* hold the gate at the same level and solve again
alter rforce = 1
op
let idd = i(vsupply)
let vsd = v(vdd) - v(xdut.x)
let gds = @n.xdut.xm5.nsg13_hv_pmos[gds]
echo "idd_plain $&idd" >> tail.par
echo "vsd_plain $&vsd" >> tail.par
echo "gds_plain $&gds" >> tail.par

* measure the plain tail at 50 Hz
ac lin 1 50 50

* write the records of both tails
let drive = v(inp)
let error_boost = ac1.v(inp) - ac1.v(inn)
let x_boost = ac1.v(xdut.x)
let cs_boost = ac1.v(xdut.cs)
let error_plain = v(inp) - v(inn)
let x_plain = v(xdut.x)
let cs_plain = v(xdut.cs)
wrdata tail.dat drive error_boost x_boost cs_boost error_plain x_plain cs_plain
.endc
.end
