chop_ctrl on the kit's cells at 400 kHz
* The vdd domain is idle here; its source stands alone because signoff takes
* the supply from {vdd} in every deck.
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* clk at 400 kHz, rising at 1.25 us and every 2.5 us after
Vclk clk 0 pulse(0 {dvdd} 1.25u 2n 2n 1.248u 2.5u)

* reset released in a high clk phase, chop high from 10 us to 48 us
Vrst rst_n 0 pwl(0 0 4.4u 0 4.402u {dvdd})
Vchop chop 0 pwl(0 0 10u 0 10.002u {dvdd} 48u {dvdd} 48.002u 0)

Xdut dvdd 0 clk chop rst_n ph chop_ctrl
* level_up's two input gates and a short wire
Cph ph 0 10f

.control
save v(dvdd) v(clk) v(chop) v(ph) i(vdvdd)
echo "chop_ctrl_tran: transient"
tran 1n 70u 0 20n

let half = v(dvdd)[0]/2
let clk_period = 2.5u

* Count the rising clk edges from a chop edge to ph's first and last move
meas tran ph_first when v(ph)=$&half rise=1
meas tran ph_last when v(ph)=$&half fall=last
let start_edges = floor((ph_first - 11.25u)/clk_period) + 1
let stop_edges = floor((ph_last - 48.75u)/clk_period) + 1
echo "ph_start_edges = $&start_edges"
echo "ph_stop_edges = $&stop_edges"

* Measure ph's period against the clock's, and its duty cycle
meas tran ph_rise_a when v(ph)=$&half rise=2
meas tran ph_rise_b when v(ph)=$&half rise=6
meas tran ph_fall_a when v(ph)=$&half fall=2
let ph_period = (ph_rise_b - ph_rise_a)/4
let ph_ratio = ph_period/clk_period
let ph_duty_pct = 100*(ph_fall_a - ph_rise_a)/ph_period
echo "ph_clk_ratio = $&ph_ratio"
echo "ph_duty_pct = $&ph_duty_pct"

* Measure the ph edge delays from the clk edge at half of dvdd
meas tran tph_rise trig v(clk) val=$&half td=20u rise=1 targ v(ph) val=$&half td=20u rise=1
meas tran tph_fall trig v(clk) val=$&half td=22u rise=1 targ v(ph) val=$&half td=22u fall=1
let tph_rise_ns = 1e9*tph_rise
let tph_fall_ns = 1e9*tph_fall
echo "tph_rise_ns = $&tph_rise_ns"
echo "tph_fall_ns = $&tph_fall_ns"

* Average the dvdd current over ten clk periods chopping, five parked
meas tran idvdd_chop avg i(vdvdd) from=20u to=45u
meas tran idvdd_park avg i(vdvdd) from=57.5u to=70u
meas tran ph_parked max v(ph) from=57.5u to=70u
let idvdd_ua = -1e6*idvdd_chop
let idvdd_parked_ua = -1e6*idvdd_park
echo "idvdd_ua = $&idvdd_ua"
echo "idvdd_parked_ua = $&idvdd_parked_ua"
echo "ph_parked_v = $&ph_parked"
.endc
.end
