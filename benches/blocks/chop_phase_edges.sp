chop_phase dead time, overlap and supply current at 200 kHz
.param period=5u

* supply and phase drive
Vdd vdd 0 {vdd}
Vsupply vdd vddp 0
Vph ph 0 pulse(0 {vdd} 1u 1n 1n {period/2 - 1n} {period})

* generator with the gate load of three op-amps' choppers
Xdut vddp 0 ph p1 p2 m1 m2 chop_phase
Cp1 p1 0 0.15p
Cp2 p2 0 0.15p
Cm1 m1 0 0.1p
Cm2 m2 0 0.1p

.control
echo "step: transient over three periods"
tran 0.1n 16u 0 0.5n

* measure the second period, after the first edges have set every node
let half = v(vdd)[0] / 2
meas tran t_p1_fall when v(p1)=half fall=1 from=5.9u to=6.5u
meas tran t_p2_rise when v(p2)=half rise=1 from=5.9u to=6.5u
meas tran t_p2_fall when v(p2)=half fall=1 from=8.4u to=9u
meas tran t_p1_rise when v(p1)=half rise=1 from=8.4u to=9u
meas tran t_m2_rise when v(m2)=half rise=1 from=5.9u to=6.5u
meas tran t_m1_fall when v(m1)=half fall=1 from=5.9u to=6.5u
meas tran t_m1_rise when v(m1)=half rise=1 from=8.4u to=9u
meas tran t_m2_fall when v(m2)=half fall=1 from=8.4u to=9u
let dead_12 = (t_p2_rise - t_p1_fall) * 1e9
let dead_21 = (t_p1_rise - t_p2_fall) * 1e9
let overlap_12 = (t_m1_fall - t_m2_rise) * 1e9
let overlap_21 = (t_m2_fall - t_m1_rise) * 1e9
echo "dead_12_ns = $&dead_12"
echo "dead_21_ns = $&dead_21"
echo "overlap_12_ns = $&overlap_12"
echo "overlap_21_ns = $&overlap_21"
let dead_min = min(dead_12, dead_21)
let dead_max = max(dead_12, dead_21)
let overlap_min = min(overlap_12, overlap_21)
let overlap_max = max(overlap_12, overlap_21)
echo "dead_min_ns = $&dead_min"
echo "dead_max_ns = $&dead_max"
echo "overlap_min_ns = $&overlap_min"
echo "overlap_max_ns = $&overlap_max"

* measure the edges of the loaded lines
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 9 / 10
meas tran p1_lo when v(p1)=low fall=1 from=5.9u to=6.5u
meas tran p1_hi when v(p1)=high fall=1 from=5.9u to=6.5u
meas tran p2_lo when v(p2)=low rise=1 from=5.9u to=6.5u
meas tran p2_hi when v(p2)=high rise=1 from=5.9u to=6.5u
let p_fall = (p1_lo - p1_hi) * 1e9
let p_rise = (p2_hi - p2_lo) * 1e9
echo "p_fall_ns = $&p_fall"
echo "p_rise_ns = $&p_rise"

* average the supply current over one whole period
meas tran idd_avg avg i(vsupply) from=5u to=10u
let idd_ua = idd_avg * 1e6
echo "idd_avg_ua = $&idd_ua"
meas tran idd_idle avg i(vsupply) from=7u to=8u
let idle_na = idd_idle * 1e9
echo "idd_idle_na = $&idle_na"
.endc
.end
