level_up switching, static current and dvdd-absent states

* switching copy on both supplies
Vdd vdd 0 {vdd}
Vsupply vdd vdda 0
Vdvdd dvdda 0 {dvdd}
Vin ina 0 pwl(0 0 30u 0 30.001u {dvdd} 60u {dvdd} 60.001u 0)
Xswitch vdda 0 dvdda ina outa outba level_up
Cout outa 0 20f
Coutb outba 0 20f

* vdd ramp with dvdd at 0
Vramp vddr 0 pwl(0 0 1u 0 11u {vdd})
Xramp vddr 0 0 0 outr outbr level_up

* dvdd falling with out high, the input falling with its supply
Vfall dvddf 0 pwl(0 {dvdd} 20u {dvdd} 30u 0)
Xfall vdd 0 dvddf dvddf outf outbf level_up

.control
echo "step: transient"
tran 0.1n 70u 0 20n

* measure the delays both ways at half of each swing
let in_half = v(dvdda)[0] / 2
let out_half = v(vdd)[0] / 2
meas tran t_in_rise when v(ina)=in_half rise=1
meas tran t_out_rise when v(outa)=out_half rise=1
meas tran t_in_fall when v(ina)=in_half fall=1
meas tran t_out_fall when v(outa)=out_half fall=1
let delay_rise = (t_out_rise - t_in_rise) * 1e9
let delay_fall = (t_out_fall - t_in_fall) * 1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"

* measure both supplies' current in each static state
meas tran ivdd_high avg i(vsupply) from=50u to=59u
meas tran idvdd_high avg i(vdvdd) from=50u to=59u
meas tran ivdd_low avg i(vsupply) from=20u to=29u
meas tran idvdd_low avg i(vdvdd) from=20u to=29u
let static_high = (abs(ivdd_high) + abs(idvdd_high)) * 1e12
let static_low = (abs(ivdd_low) + abs(idvdd_low)) * 1e12
echo "static_high_pa = $&static_high"
echo "static_low_pa = $&static_low"
meas tran out_high find v(outa) at=59u
meas tran out_low find v(outa) at=69u
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"

* read the final levels with dvdd absent
meas tran ramp_out find v(outr) at=70u
meas tran ramp_outb find v(outbr) at=70u
meas tran fall_before find v(outf) at=19u
meas tran fall_out find v(outf) at=70u
meas tran fall_outb find v(outbf) at=70u
echo "ramp_out_v = $&ramp_out"
echo "ramp_outb_v = $&ramp_outb"
echo "fall_before_v = $&fall_before"
echo "fall_out_v = $&fall_out"
echo "fall_outb_v = $&fall_outb"
meas tran ramp_peak max v(outr) from=1u to=70u
echo "ramp_out_peak_v = $&ramp_peak"
.endc
.end
