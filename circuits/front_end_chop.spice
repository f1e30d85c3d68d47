* Chopped input stage

.subckt front_end_chop vdd vss inp inn outp outn senp senn ib_a ib_b p1 p2 m1 m2 f0 f1 f2 f3 f4 f4b

* amplifier A on the inp side, B on the inn side
* B takes the complement of the sign bit, so one code moves A and B apart.
Xa vdd vss inp fbp outp ib_a p1 p2 m1 m2 f0 f1 f2 f3 f4 opamp_in_chop
Xb vdd vss inn fbn outn ib_b p1 p2 m1 m2 f0 f1 f2 f3 f4b opamp_in_chop

* gain network, top ends brought out for the loop probes
Xnet senp fbp fbn senn vss gain_net

.ends front_end_chop
