level_down switching, levels and static current

* supplies through their meters
Vdd vdd 0 {vdd}
Vsupply vdd vdda 0
Vdvdd dvdd 0 {dvdd}
Ven en 0 pwl(0 0 5u 0 5.002u {vdd} 15u {vdd} 15.002u 0)
Xdut vdda 0 dvdd en en_lv level_down
Cload en_lv 0 10f

.control
echo "step: transient"
tran 0.1n 25u 0 20n

* measure the delays both ways at half of each swing
let en_half = v(dvdd)[0] / 2
let lv_half = v(dvdd)[0] / 2
meas tran t_en_rise when v(en)=en_half rise=1
meas tran t_lv_rise when v(en_lv)=lv_half rise=1
meas tran t_en_fall when v(en)=en_half fall=1
meas tran t_lv_fall when v(en_lv)=lv_half fall=1
let delay_rise = (t_lv_rise - t_en_rise) * 1e9
let delay_fall = (t_lv_fall - t_en_fall) * 1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"

* read the output levels
meas tran lv_high find v(en_lv) at=14u
meas tran lv_low find v(en_lv) at=24u
let high_drop = (v(dvdd)[0] - lv_high) * 1e3
let low_mv = lv_low * 1e3
echo "high_drop_mv = $&high_drop"
echo "low_mv = $&low_mv"

* measure both supplies' current in each static state
meas tran ivdd_high avg i(vsupply) from=10u to=14u
meas tran idvdd_high avg i(vdvdd) from=10u to=14u
meas tran ivdd_low avg i(vsupply) from=20u to=24u
meas tran idvdd_low avg i(vdvdd) from=20u to=24u
let static_high = (abs(ivdd_high) + abs(idvdd_high)) * 1e12
let static_low = (abs(ivdd_low) + abs(idvdd_low)) * 1e12
echo "static_high_pa = $&static_high"
echo "static_low_pa = $&static_low"
.endc
.end
