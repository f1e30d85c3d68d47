front_end loop stability, block alone
.include circuits/bias_ref.spice
.param vcm=1.0

* supply and bias from the reference
VDD vdd 0 {vdd}
Xbias vdd 0 vdd ib_a ib_b ib_d bias_ref
XLD ib_d ib_d vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XCWA ib_a 0 cparasitic c=60f
XCWB ib_b 0 cparasitic c=60f

* bridge model
VCM cm 0 {vcm}
VDP bp cm 0
EDN bn cm bp cm -1
RBP bp inp 1.75k
RBN bn inn 1.75k

* device under test, each loop opened between its amplifier and the network top
XDUT vdd 0 inp inn oa ob sp sn ib_a ib_b front_end
VPRA oa sp dc 0 ac 0
IPRA 0 oa dc 0 ac 0
VPRB ob sn dc 0 ac 0
IPRB 0 ob dc 0 ac 0

* difference stage's input resistance and the wires to it
VREF ref 0 1.5
RLP sp ref 2.2Meg
RLN sn ref 200k
XCWP sp 0 cparasitic c=40f
XCWN sn 0 cparasitic c=40f

.control
set noaskquit
let pm_front = 1000
let several = 0
let dead = 0

* Create the loop counters before the first analysis, so they live in the
* const plot and stay visible from every later plot.
let k = 1
let j = 1

* Inject at both probes at once, in phase for the common-mode loop and in
* antiphase for the differential loop. A probe at one output with the other
* loop closed reads neither loop.
set points = ( rest low_up low_down high_up high_down )
set vcms = ( 1.0 0.7 0.7 1.3 1.3 )
set halves = ( 0 5m -5m 5m -5m )
set modes = ( cm dm )
set signs = ( 1 -1 )
repeat 5
  set point = $points[$&k]
  alter VCM dc = $vcms[$&k]
  alter VDP dc = $halves[$&k]
  op
  let out_a = v(oa)
  let out_b = v(ob)
  let idd_ua = -1e6*i(vdd)
  echo "outp_$point = $&out_a"
  echo "outn_$point = $&out_b"
  echo "idd_ua_$point = $&idd_ua"

  * Check the bias and both outputs, so that a dead amplifier or reference
  * gives no figure.
  let error_a = abs(out_a - v(cm) - 10*v(bp, cm))
  let error_b = abs(out_b - v(cm) + 10*v(bp, cm))
  if idd_ua < 5 | idd_ua > 40 | error_a > 0.05 | error_b > 0.05
    let dead = 1
  end

  let j = 1
  repeat 2
    set mode = $modes[$&j]
    set sign = $signs[$&j]

    * voltage injection, then current injection; B's quantities are
    * taken times its sign, so both read as a unit injection
    alter VPRA acmag = 1
    alter VPRB acmag = $sign
    alter IPRA acmag = 0
    alter IPRB acmag = 0
    ac dec 40 1 100meg
    let v_a = v(oa)
    let i_a = i(vpra)
    let v_b = $sign * v(ob)
    let i_b = $sign * i(vprb)
    set voltage_plot = $curplot
    alter VPRA acmag = 0
    alter VPRB acmag = 0
    alter IPRA acmag = 1
    alter IPRB acmag = $sign
    ac dec 40 1 100meg
    let v_a = {$voltage_plot}.v_a
    let i_a = {$voltage_plot}.i_a
    let v_b = {$voltage_plot}.v_b
    let i_b = {$voltage_plot}.i_b
    let w_a = v(oa)
    let j_a = i(vpra)
    let w_b = $sign * v(ob)
    let j_b = $sign * i(vprb)
    let loop_a = -1/(1 - 1/(2*(i_a*w_a - v_a*j_a) + v_a + j_a))
    let loop_b = -1/(1 - 1/(2*(i_b*w_b - v_b*j_b) + v_b + j_b))

    * Count each amplifier's 0 dB crossings, then take the margin at the last.
    * The unwrapped phase may start a turn away, so the margin is folded into
    * -180 to 180 deg.
    foreach side a b
      let loop_mag = mag(loop_{$side})
      let loop_ph = 180/pi*cph(loop_{$side})
      let above = loop_mag ge 1
      let count = length(above)
      let changes = abs(above[1,count-1] - above[0,count-2])
      let crossings = mean(changes)*length(changes)
      if crossings > 1
        let several = 1
      end
      meas ac f_{$side} when loop_mag=1 fall=LAST
      meas ac phase_{$side} find loop_ph at=f_{$side}
      let pm = 180 + phase_{$side}
      let pm = pm - 360*floor((pm + 180)/360)
      echo "pm_{$point}_{$mode}_{$side} = $&pm"
      if pm < pm_front
        let pm_front = pm
      end
    end
    alter IPRA acmag = 0
    alter IPRB acmag = 0
    let j = j + 1
  end
  let k = k + 1
end

if dead = 1
  echo "supply current or an output outside its window, so no pm_front"
else
  if several = 0
    echo "pm_front = $&pm_front"
  else
    echo "several 0 dB crossings, so no pm_front"
  end
end
.endc
.end
