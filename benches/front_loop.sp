front_end loop stability, block alone
* Each input amplifier's loop is opened by a Tian probe between its output
* and the top of its gain network, one at a time, with the other probe
* left at ac 0 so that the other loop stays closed.
.include circuits/bias_ref.spice

* supply and bias
VDD vdd 0 {vdd}
Xbias vdd 0 vdd ib_a ib_b ib_d bias_ref
XMPD ib_d ib_d vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* bridge halves
VSP sp 0 dc 1.0
VSN sn 0 dc 1.0
RSP sp inp 1.75k
RSN sn inn 1.75k

* device under test
XDUT vdd 0 inp inn outp outn senp senn ib_a ib_b front_end

* Tian probes: source from the output to the network, current into the output
VPRA outp senp dc 0 ac 0
IPRA 0 outp dc 0 ac 0
VPRB outn senn dc 0 ac 0
IPRB 0 outn dc 0 ac 0

* difference stage inputs: R3 + R4 on outp, R1 on outn, both returned to 1.5 V
VREF ref 0 1.5
RLP outp ref 2.2Meg
RLN outn ref 200k
CWP outp 0 40f
CWN outn 0 40f

.control
set noaskquit

* Create the counters and results before the first analysis, so they live
* in the const plot and stay visible from every later plot.
let pm_front = 1000
let several = 0
let dead = 0
let k = 1
let j = 1

* rest and both input extremes at each common-mode end
set points = ( low_rest low_plus low_minus high_rest high_plus high_minus )
set inps = ( 0.7 0.705 0.695 1.3 1.305 1.295 )
set inns = ( 0.7 0.695 0.705 1.3 1.295 1.305 )
set amplifiers = ( a b )
set outputs = ( outp outn )
repeat 6
  set point = $points[$&k]
  alter VSP dc = $inps[$&k]
  alter VSN dc = $inns[$&k]
  op
  let idd = -i(vdd)
  let idd_ua = 1e6*idd
  let vp = v(outp)
  let vn = v(outn)
  echo "idd_ua_$point = $&idd_ua"
  echo "outp_$point = $&vp"
  echo "outn_$point = $&vn"

  * Check the bias before any margin counts
  if idd < 5e-6
    let dead = 1
  end
  if idd > 40e-6
    let dead = 1
  end

  let j = 1
  repeat 2
    set amplifier = $amplifiers[$&j]
    set probe = vpr$amplifier
    set source = ipr$amplifier
    set node = $outputs[$&j]

    * voltage injection, then current injection
    alter $probe acmag = 1
    alter $source acmag = 0
    ac dec 40 1 100meg
    let vi_out = v($node)
    let vi_probe = i($probe)
    set voltage_plot = $curplot
    alter $probe acmag = 0
    alter $source acmag = 1
    ac dec 40 1 100meg
    let vi_out = {$voltage_plot}.vi_out
    let vi_probe = {$voltage_plot}.vi_probe
    let loop = -1/(1 - 1/(2*(vi_probe*v($node) - vi_out*i($probe)) + vi_out + i($probe)))
    let loop_mag = mag(loop)
    let loop_ph = 180/pi*cph(loop)
    alter $source acmag = 0

    * count the 0 dB crossings
    let above = loop_mag ge 1
    let count = length(above)
    let changes = abs(above[1,count-1] - above[0,count-2])
    let crossings = mean(changes)*length(changes)
    if crossings > 1
      let several = 1
      echo "$amplifier at $point: several 0 dB crossings"
    end

    * margin at the last crossing
    meas ac f_{$amplifier}_$point when loop_mag=1 fall=LAST
    meas ac phase_{$amplifier}_$point find loop_ph at=f_{$amplifier}_$point
    let pm = 180 + phase_{$amplifier}_$point
    echo "pm_{$amplifier}_$point = $&pm"
    if pm < pm_front
      let pm_front = pm
    end
    let j = j + 1
  end
  destroy all
  let k = k + 1
end

if dead = 1
  echo "supply current outside 5 to 40 uA, so no pm_front"
else
  if several = 1
    echo "several 0 dB crossings, so no pm_front"
  else
    echo "pm_front = $&pm_front"
  end
end
.endc
.end
