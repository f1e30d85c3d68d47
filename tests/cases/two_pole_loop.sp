* two-pole follower loop with a known phase margin
.param fa=1k fb=1meg

* ideal amplifier: gain 1000, poles at fa and fb, 1 kohm output
Vin in 0 dc 0
E1 n1 0 in outp 1000
R1 n1 n2 1k
C1 n2 0 {1/(2*3.141592653589793*1k*fa)}
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 {1/(2*3.141592653589793*1k*fb)}
E3 n5 0 n4 0 1
Ro n5 oa 1k

* 9 kohm load, so the loop gain is 900 at low frequency
RL outp 0 9k

* Tian probe between the output and the load
Vpra outp oa dc 0 ac 0
Ipra 0 outp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter @vpra[acmag] = 1
ac dec 20 1 100Meg
let va_d = v(oa)
let vb_d = v(outp)
let ve_d = v(in) - v(outp)
set voltage_plot = $curplot
alter @vpra[acmag] = 0
alter @ipra[acmag] = 1
ac dec 20 1 100Meg
let ip_d = i(vpra)
let va_d = {$voltage_plot}.va_d
let vb_d = {$voltage_plot}.vb_d
let ve_d = {$voltage_plot}.ve_d
wrdata two_pole_loop.dat va_d vb_d ip_d ve_d
.endc
.end
