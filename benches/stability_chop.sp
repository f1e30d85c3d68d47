* pace_bridge_chop stability testbench in each parked phase
.include circuits/pace_bridge_chop.spice
.param vcm=1.0

* supply with a step for the booster record, and enable
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 50u {vdd} 51u {vdd+0.05})
Ven en 0 {vdd}

* bridge model
Vcm cm 0 {vcm}
Vdp bp cm 0
Edn bn cm bp cm -1
Rbp bp inp 1.75k
Rbn bn inn 1.75k

* reference and load
Vref refsource 0 1.5
Rref refsource ref 10
Cload out 0 10p
Rload out 0 1Meg

* leaves wired as in pace_bridge_chop, probes at senp, senn and fb, no trim
Xbias vdd 0 en ib_a ib_b ib_d bias_ref
Xfront vdd 0 inp inn oa ob outp outn ib_a ib_b p1 p2 m1 m2 0 0 0 0 0 0 front_end_chop
Xdiff vdd 0 outp outn ref out fb ib_d p1 p2 m1 m2 0 0 0 0 0 diff_stage_chop

* Park the phase by a static level where the logic's ph would be, because an
* operating point through the flops can leave them metastable.
Eph ph 0 vdd 0 0
Xphase vdd 0 ph p1 p2 m1 m2 chop_phase

* estimated loads of the top level's wires, as in pace_bridge_chop
Xwires ib_a ib_b ib_d outp outn out p1 p2 m1 m2 0 chop_wires

* Tian probes: source from driver to load side, current into the load side
Vpra outp oa dc 0 ac 0
Ipra 0 outp dc 0 ac 0
Vprb outn ob dc 0 ac 0
Iprb 0 outn dc 0 ac 0
Vprd fb out dc 0 ac 0
Iprd 0 fb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Create the loop counters before the first analysis, so they live in the
* const plot and stay visible from every later plot.
let k = 1
let j = 1
let m = 1

* check the bias
op
let idd = -i(vdd)
echo "idd $&idd" > stability.par
echo "step 50e-6" >> stability.par
echo "phases 2" >> stability.par

* phase 1 (ph low), then phase 2 (ph at vdd)
set phases = ( p1 p2 )
set levels = ( 0 1 )
repeat 2
  set phase = $phases[$&m]
  alter @eph[gain] = $levels[$&m]
  let k = 1
  * rest, then the two worst output-current points
  set points = ( rest low high )
  set vcms = ( 1.0 1.3 0.7 )
  set halves = ( 0 -5m 5m )
  repeat 3
    set point = $points[$&k]
    alter vcm dc = $vcms[$&k]
    alter vdp dc = $halves[$&k]

    * input amplifiers, in phase then in antiphase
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
      let vb_a = v(outp)
      let ve_a = v(inp) - v(xfront.fbp)
      let va_b = v(ob)
      let vb_b = v(outn)
      let ve_b = v(inn) - v(xfront.fbn)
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
      wrdata loop_{$point}_{$phase}_{$loop}.dat va_a vb_a ip_a ve_a va_b vb_b ip_b ve_b
      alter @ipra[acmag] = 0
      alter @iprb[acmag] = 0
      let j = j + 1
    end

    * difference stage between out and fb
    alter @vprd[acmag] = 1
    ac dec 20 1 100Meg
    let va_d = v(out)
    let vb_d = v(fb)
    let ve_d = v(xdiff.np) - v(xdiff.nn)
    set voltage_plot = $curplot
    alter @vprd[acmag] = 0
    alter @iprd[acmag] = 1
    ac dec 20 1 100Meg
    let ip_d = i(vprd)
    let va_d = {$voltage_plot}.va_d
    let vb_d = {$voltage_plot}.vb_d
    let ve_d = {$voltage_plot}.ve_d
    wrdata loop_{$point}_{$phase}_diff.dat va_d vb_d ip_d ve_d
    alter @iprd[acmag] = 0
    destroy all
    let k = k + 1
  end
  let m = m + 1
end

* booster loop: 50 mV supply step at rest, in phase 1
alter @eph[gain] = 0
alter vcm dc = 1.0
alter vdp dc = 0
tran 0.1u 150u 0 0.5u
let headroom = v(vdd) - v(xfront.xa.x)
wrdata booster.dat headroom
.endc
.end
