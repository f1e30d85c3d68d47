* pace_bridge model block testbench

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bridge model
Vcm cm 0 dc {vcm} ac 0
Vdp bp cm dc 0 ac 0
Edn bn cm bp cm -1
Rbp bp inp 1.75k
Rbn bn inn 1.75k

* reference and load
Vref refsource 0 1.5
Rref refsource ref 10
Cload out 0 10p
Rload out 0 1Meg

* Build the amplifier exactly as the cmrr testbench does, with no other kit
* device, so that sample k draws the same mismatch in both.
Xdut vdd 0 inp inn ref en out pace_bridge

.control
set numdgt=12
set wr_singlescale
set wr_vecnames

* Every analysis solves the operating point again, which costs more than the
* analysis itself, so the records share as few analyses as they can.

* common mode at 50 Hz
alter @vcm[acmag] = 1
ac lin 1 50 50
wrdata blocks_cm.dat v(inp) v(xdut.xfront_fbp) v(xdut.outp) v(inn) v(xdut.xfront_fbn) v(xdut.outn) v(xdut.xdiff_np) v(xdut.xdiff_nn) v(out)

* differential, swept from 5 Hz so that 50 Hz is one of its points
alter @vcm[acmag] = 0
alter @vdp[acmag] = 0.5
ac dec 10 5 100Meg
wrdata blocks_dm_sweep.dat v(inp) v(xdut.xfront_fbp) v(xdut.outp) v(inn) v(xdut.xfront_fbn) v(xdut.outn) v(xdut.xdiff_np) v(xdut.xdiff_nn) v(out)

* +-40 mV of differential input, out to both rails; its middle point is the
* operating point, and the middle +-10 mV carry the gain network's ratios
dc vdp -20m 20m 1m
let idd = -i(vdd)
wrdata blocks_dc.dat idd v(inp) v(xdut.xfront_fbp) v(xdut.outp) v(inn) v(xdut.xfront_fbn) v(xdut.outn) v(xdut.xdiff_np) v(xdut.xdiff_nn) v(out)

* common mode from 0.7 to 1.3 V at DC
dc vcm 0.7 1.3 0.3
wrdata blocks_vcm.dat v(inp) v(xdut.xfront_fbp) v(xdut.outp) v(inn) v(xdut.xfront_fbn) v(xdut.outn) v(xdut.xdiff_np) v(xdut.xdiff_nn) v(out)
.endc
.end
