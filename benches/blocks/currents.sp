pace_bridge supply current by block
.param vcm=1.0

* supply to each block through its own meter
Vdd vdd 0 {vdd}
Vmb vdd vddb 0
Vma vdd vdda 0
Vmn vdd vddn 0
Vmd vdd vddd 0
Ven en 0 {vdd}

* bridge model, no differential input
Vcm cm 0 {vcm}
Rbp cm inp 1.75k
Rbn cm inn 1.75k

* reference and load
Vref refsource 0 1.5
Rref refsource ref 10
Cload out 0 10p
Rload out 0 1Meg

* leaves wired as in pace_bridge
Xbias vddb 0 en ib_a ib_b ib_d bias_ref
Xampa vdda 0 inp fbp outp ib_a opamp_in
Xampb vddn 0 inn fbn outn ib_b opamp_in
Xnet outp fbp fbn outn 0 gain_net
Xdiff vddd 0 outp outn ref out out ib_d diff_stage

.control
* Run a transient past start-up, because the operating point may land in the off state.
tran 1u 200u
let bias_ua = i(vmb)[length(time)-1] * 1e6
let amp_a_ua = i(vma)[length(time)-1] * 1e6
let amp_b_ua = i(vmn)[length(time)-1] * 1e6
let diff_ua = i(vmd)[length(time)-1] * 1e6
let total_ua = -i(vdd)[length(time)-1] * 1e6
let ref_ua = -i(vref)[length(time)-1] * 1e6
echo "bias_ref_ua = $&bias_ua"
echo "opamp_in_a_ua = $&amp_a_ua"
echo "opamp_in_b_ua = $&amp_b_ua"
echo "diff_stage_ua = $&diff_ua"
echo "total_ua = $&total_ua"
echo "ref_source_ua = $&ref_ua"
.endc
.end
