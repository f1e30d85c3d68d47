* pace_bridge_chop noise record in each parked phase
.include circuits/pace_bridge_chop.spice
.param vcm=1.0

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bridge model, noiseless, whole differential source on one side
Vcm cm 0 {vcm}
Vd bp cm dc 0 ac 1
Rbp bp inp 1.75k noisy=0
Rbn cm inn 1.75k noisy=0

* reference and load, noiseless
Vref refsource 0 1.5
Rref refsource ref 10 noisy=0
Cload out 0 10p
Rload out 0 1Meg noisy=0

* leaves wired as in pace_bridge_chop, no trim
Xbias vdd 0 en ib_a ib_b ib_d bias_ref
Xfront vdd 0 inp inn outp outn outp outn ib_a ib_b p1 p2 m1 m2 0 0 0 0 0 0 front_end_chop
Xdiff vdd 0 outp outn ref out out ib_d p1 p2 m1 m2 0 0 0 0 0 diff_stage_chop

* Park the phase by a static level where the logic's ph would be, because an
* operating point through the flops can leave them metastable.
Eph ph 0 vdd 0 0
Xphase vdd 0 ph p1 p2 m1 m2 chop_phase

* estimated loads of the top level's wires, as in pace_bridge_chop
Xwires ib_a ib_b ib_d outp outn out p1 p2 m1 m2 0 chop_wires

.control
set filetype=ascii
let m = 1

* phase 1 (ph low), then phase 2 (ph at vdd)
set phases = ( p1 p2 )
set levels = ( 0 1 )
echo "phases 2" > noise_chop.par
repeat 2
  set phase = $phases[$&m]
  alter @eph[gain] = $levels[$&m]

  * check the bias and the parked phase lines
  op
  let idd = -i(vdd)
  let drive = v(p1) - v(p2)
  echo "idd_$phase $&idd" >> noise_chop.par
  echo "drive_$phase $&drive" >> noise_chop.par

  * Sweep with every device's contribution at every point. Clear the plots
  * first, so that the spectrum is noise1 in each phase.
  destroy all
  noise v(out) vd dec 5 0.1 100k 1
  setplot noise1
  write noise_{$phase}.raw all
  let m = m + 1
end
.endc
.end
