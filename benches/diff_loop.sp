diff_stage loop stability, block alone
.include circuits/bias_ref.spice
* The inputs sit at 1.0 V common mode behind 1 kohm. A difference of
* 100.5 mV moves out by 1 V, because the source resistors add to R1.

* supply, inputs and reference
VDD vdd 0 {vdd}
VINP sp 0 dc 1.0
VINN sn 0 dc 1.0
RSP sp inp 1k
RSN sn inn 1k
VREF refsource 0 1.5
RREF refsource ref 10

* bias from the reference, its spare outputs into diode-connected loads
* A fixed bias current would hide the starved second stage at ss_cold and
* the fast one at ff_hot, where the reference gives 0.71 and 1.44 times tt.
Xbias vdd 0 vdd ib_a ib_b ib bias_ref
XLA ib_a ib_a vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XLB ib_b ib_b vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* device under test, loop opened between out and fb by a Tian probe
XDUT vdd 0 inp inn ref out fb ib diff_stage
VPROBE out fb dc 0 ac 0
IPROBE 0 out dc 0 ac 0

* output load
CL out 0 10p
RL out 0 1Meg

.control
set noaskquit
let pm_diff = 1000
let several = 0
let idd_ua = 0
let biased = 0

* rest, then out at 0.5 V and at 2.5 V
set points = ( rest low high )
set inps = ( 1.0 0.94975 1.05025 )
set inns = ( 1.0 1.05025 0.94975 )
let k = 1

* check the bias before any figure
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
let biased = (idd_ua ge 5) & (idd_ua le 40)

repeat 3
  set point = $points[$&k]
  alter VINP dc = $inps[$&k]
  alter VINN dc = $inns[$&k]
  op
  let vout = v(out)
  echo "out_$point = $&vout"

  * voltage injection, then current injection
  alter VPROBE acmag = 1
  alter IPROBE acmag = 0
  ac dec 40 1 100meg
  let vi_out = v(out)
  let vi_probe = i(vprobe)
  set voltage_plot = $curplot
  alter VPROBE acmag = 0
  alter IPROBE acmag = 1
  ac dec 40 1 100meg
  let vi_out = {$voltage_plot}.vi_out
  let vi_probe = {$voltage_plot}.vi_probe
  let loop = -1/(1 - 1/(2*(vi_probe*v(out) - vi_out*i(vprobe)) + vi_out + i(vprobe)))
  let loop_mag = mag(loop)
  let loop_ph = 180/pi*cph(loop)

  * count the 0 dB crossings
  let above = loop_mag ge 1
  let count = length(above)
  let changes = abs(above[1,count-1] - above[0,count-2])
  let crossings = mean(changes)*length(changes)
  if crossings > 1
    let several = 1
  end

  * margin at the last crossing
  meas ac f_$point when loop_mag=1 fall=LAST
  meas ac phase_$point find loop_ph at=f_$point
  let pm = 180 + phase_$point
  echo "pm_$point = $&pm"
  if pm < pm_diff
    let pm_diff = pm
  end
  let k = k + 1
end

if biased = 0
  echo "supply current out of its window, so no pm_diff"
else
  if several = 0
    echo "pm_diff = $&pm_diff"
  else
    echo "several 0 dB crossings, so no pm_diff"
  end
end
.endc
.end
