bias_ref start-up from a supply ramp
* A reference that has not started by the end of the run lands outside the
* bias window, and then no t_start_us is printed, so the row fails.

* supply and enable ramp together over 10 us
VDD vdd 0 pwl(0 0 10u {vdd})
VEN en 0 pwl(0 0 10u {vdd})

* device under test
XDUT vdd 0 en ia ib id bias_ref

* outputs into diode-connected loads like the amplifiers' bias mirrors
VA ia na 0
VB ib nb 0
VD id nd 0
XLA na na vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XLB nb nb vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XLD nd nd vdd vdd sg13_hv_pmos w=4u l=4u ng=1

.control
set noaskquit
save i(va) i(vb) i(vd)
echo "bias_start: transient of 300 us"
tran 0.1u 300u 0 0.5u

* Take the final output currents
let ia = -i(va)
let ib = -i(vb)
let id = -i(vd)
let ia_final = ia[length(ia) - 1]
let ib_final = ib[length(ib) - 1]
let id_final = id[length(id) - 1]
let ia_final_ua = ia_final * 1e6
let ib_final_ua = ib_final * 1e6
let id_final_ua = id_final * 1e6
echo "ia_final_ua = $&ia_final_ua"
echo "ib_final_ua = $&ib_final_ua"
echo "id_final_ua = $&id_final_ua"

* Check every output against the bias window
let outside = 0
if ia_final_ua lt 0.15 | ia_final_ua gt 0.45
  echo "bias_start: ib_a ends at $&ia_final_ua uA, outside the window of 0.15 to 0.45 uA"
  let outside = 1
end
if ib_final_ua lt 0.15 | ib_final_ua gt 0.45
  echo "bias_start: ib_b ends at $&ib_final_ua uA, outside the window of 0.15 to 0.45 uA"
  let outside = 1
end
if id_final_ua lt 0.15 | id_final_ua gt 0.45
  echo "bias_start: ib_d ends at $&id_final_ua uA, outside the window of 0.15 to 0.45 uA"
  let outside = 1
end

* Time the last exit from the 5 % band of each output
if outside eq 0
  let error_a = abs(ia / ia_final - 1)
  let error_b = abs(ib / ib_final - 1)
  let error_d = abs(id / id_final - 1)
  meas tran settle_a when error_a=0.05 cross=last
  meas tran settle_b when error_b=0.05 cross=last
  meas tran settle_d when error_d=0.05 cross=last
  let t_start = max(max(settle_a, settle_b), settle_d) * 1e6
  echo "t_start_us = $&t_start"
else
  echo "bias_start: no start-up time, because an output is outside the bias window"
end
.endc
.end
