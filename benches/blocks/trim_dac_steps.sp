trim_dac steps of all 32 codes at the input of each chopped op-amp
.param vcm=1.0 ibias=0.25u

* supply, switch levels and the code
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vcm inp 0 {vcm}
Vload nl 0 {vcm}
Vref ref 0 1.5

* input op-amp parked in phase 1, output held at vcm by a DC servo
Iref1 ib1 0 {ibias}
X1 vdd 0 inp inn1 out1 ib1 high low high low t0 t1 t2 t3 t4 opamp_in_chop
Lservo1 out1 inn1 1e9
Cservo1 inn1 0 1
XRL1 out1 nl 0 rppd w=1u l=190u b=0

* difference stage parked in phase 1 with its output load
Iref2 ib2 0 {ibias}
X2 vdd 0 inp inp ref out2 out2 ib2 high low high low t0 t1 t2 t3 t4 diff_stage_chop
XRL2 out2 0 0 rppd w=1u l=385u b=9

.control
echo "step: supply level"
op
let vhigh = v(high)

* step through every code, bit 4 the sign
* Vectors live in the plot of the last operating point, so each pass
* reads its levels again and the code counts in a shell variable.
echo "step: 32 codes"
set codes = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $word
  let vhigh = v(high)
  foreach place 0 1 2 3 4
    let level = vhigh*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    set drive = "$&level"
    alter vt$place dc = $drive
  end
  op
  let vos_in = 1e6*(v(inn1) - v(inp))
  let vos_out = 1e6*(v(x2.nn) - v(x2.np))
  echo "$word $&vos_in" >> trim_in.dat
  echo "$word $&vos_out" >> trim_out.dat
  set codes = "$word"
end
echo "last_code = $codes"
.endc
.end
