* Input stage

.subckt front_end vdd vss inp inn outp outn senp senn ib_a ib_b

* amplifier A on the inp side, B on the inn side
Xa vdd vss inp fbp outp ib_a opamp_in
Xb vdd vss inn fbn outn ib_b opamp_in

* gain network, top ends brought out for the loop probes
Xnet senp fbp fbn senn vss gain_net

.ends front_end
