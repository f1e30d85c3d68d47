front_end loop stability, block alone
.include circuits/bias_ref.spice
.param vcm=1.0

* supply and bias from the reference
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ib_a ib_b ib_d bias_ref
XLD ib_d ib_d vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XCWA ib_a 0 cparasitic c=60f
XCWB ib_b 0 cparasitic c=60f

* bridge model
Vcm cm 0 {vcm}
Vdp bp cm 0
Edn bn cm bp cm -1
Rbp bp inp 1.75k
Rbn bn inn 1.75k

* device under test, each amplifier's loop opened at the top of the network
Xdut vdd 0 inp inn oa ob sp sn ib_a ib_b front_end

* Tian probes: source from driver to load side, current into the load side
Vpra sp oa dc 0 ac 0
Ipra 0 sp dc 0 ac 0
Vprb sn ob dc 0 ac 0
Iprb 0 sn dc 0 ac 0

* difference stage's input resistance to 1.5 V, and the wires to it
Vref ref 0 1.5
Rlp sp ref 2.2Meg
Rln sn ref 200k
XCWP sp 0 cparasitic c=40f
XCWN sn 0 cparasitic c=40f

.control
set wr_singlescale
set wr_vecnames

* Create the loop counters before the first analysis, so they live in the
* const plot and stay visible from every later plot.
let k = 1
let j = 1

* rest, then the output-current extremes at both common-mode ends
set points = ( rest low_up low_down high_up high_down )
set vcms = ( 1.0 0.7 0.7 1.3 1.3 )
set halves = ( 0 5m -5m 5m -5m )
repeat 5
  set point = $points[$&k]
  alter vcm dc = $vcms[$&k]
  alter vdp dc = $halves[$&k]

  * check the bias and both outputs at this point
  op
  let idd = -i(vdd)
  let error_a = v(oa) - v(cm) - 10*v(bp, cm)
  let error_b = v(ob) - v(cm) + 10*v(bp, cm)
  echo "idd_$point $&idd" >> front_loop.par
  echo "error_a_$point $&error_a" >> front_loop.par
  echo "error_b_$point $&error_b" >> front_loop.par

  * in phase for the common-mode loop, then in antiphase for the differential loop
  set loops = ( cm dm )
  set signs = ( 1 -1 )
  let j = 1
  repeat 2
    set loop = $loops[$&j]
    set sign = $signs[$&j]
    alter @vpra[acmag] = 1
    alter @vprb[acmag] = $sign
    ac dec 20 1 100Meg
    let va_a = v(oa)
    let vb_a = v(sp)
    let ve_a = v(inp) - v(xdut.fbp)
    let va_b = v(ob)
    let vb_b = v(sn)
    let ve_b = v(inn) - v(xdut.fbn)
    set voltage_plot = $curplot
    alter @vpra[acmag] = 0
    alter @vprb[acmag] = 0
    alter @ipra[acmag] = 1
    alter @iprb[acmag] = $sign
    ac dec 20 1 100Meg
    let ip_a = i(vpra)
    let ip_b = i(vprb)
    let va_a = {$voltage_plot}.va_a
    let vb_a = {$voltage_plot}.vb_a
    let ve_a = {$voltage_plot}.ve_a
    let va_b = {$voltage_plot}.va_b
    let vb_b = {$voltage_plot}.vb_b
    let ve_b = {$voltage_plot}.ve_b
    wrdata loop_{$point}_{$loop}.dat va_a vb_a ip_a ve_a va_b vb_b ip_b ve_b
    alter @ipra[acmag] = 0
    alter @iprb[acmag] = 0
    let j = j + 1
  end
  destroy all
  let k = k + 1
end
.endc
.end
