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

* operating point
op
let idd = -i(vdd)
wrdata blocks_op.dat idd v(inp) v(xdut.xfront.fbp) v(xdut.outp) v(inn) v(xdut.xfront.fbn) v(xdut.outn) v(xdut.xdiff.np) v(xdut.xdiff.nn) v(out)

* common mode at 50 Hz
alter @vcm[acmag] = 1
ac lin 1 50 50
wrdata blocks_cm.dat v(inp) v(xdut.xfront.fbp) v(xdut.outp) v(inn) v(xdut.xfront.fbn) v(xdut.outn) v(xdut.xdiff.np) v(xdut.xdiff.nn) v(out)

* differential, at 50 Hz and swept
alter @vcm[acmag] = 0
alter @vdp[acmag] = 0.5
ac lin 1 50 50
wrdata blocks_dm.dat v(inp) v(xdut.xfront.fbp) v(xdut.outp) v(inn) v(xdut.xfront.fbn) v(xdut.outn) v(xdut.xdiff.np) v(xdut.xdiff.nn) v(out)
ac dec 10 10 100Meg
wrdata blocks_dm_sweep.dat v(inp) v(xdut.xfront.fbp) v(xdut.outp) v(inn) v(xdut.xfront.fbn) v(xdut.outn) v(xdut.xdiff.np) v(xdut.xdiff.nn) v(out)

* +-10 mV of differential input, which also puts the gain network's ratios across Rg
dc vdp -5m 5m 0.5m
wrdata blocks_dc.dat v(inp) v(xdut.xfront.fbp) v(xdut.outp) v(inn) v(xdut.xfront.fbn) v(xdut.outn) v(xdut.xdiff.np) v(xdut.xdiff.nn) v(out)

* common mode from 0.7 to 1.3 V at DC
dc vcm 0.7 1.3 0.3
wrdata blocks_vcm.dat v(inp) v(xdut.xfront.fbp) v(xdut.outp) v(inn) v(xdut.xfront.fbn) v(xdut.outn) v(xdut.xdiff.np) v(xdut.xdiff.nn) v(out)

* output swing, driven past both rails
dc vdp -20m 20m 2m
wrdata blocks_swing.dat v(out)
.endc
.end
