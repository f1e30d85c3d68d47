chopper on-resistance of the CH1 size across the input range

* one straight switch on, 1 mV across it, the other pair at the same level
Vdd vdd 0 {vdd}
Vsource a 0 1.0
Vdrain ya a -0.001
Vb b a 0
Vyb yb a 0
Xdut a b ya yb vdd 0 0 chopper w=4u l=0.45u

.control
* sweep the source over the common-mode range of the pair's gates
dc vsource 0.7 1.32 0.02
let ron = 0.001 / abs(i(vdrain))
let ron_0v70 = ron[0]
let ron_1v00 = ron[15]
let ron_1v32 = ron[31]
let worst = vecmax(ron)
echo "ron_0v70_ohm = $&ron_0v70"
echo "ron_1v00_ohm = $&ron_1v00"
echo "ron_1v32_ohm = $&ron_1v32"
echo "ron_max_ohm = $&worst"

* read the gate and junction capacitance of one switch at 1 V
alter vsource dc = 1.0
op
let cgg = @n.xdut.xmsa.nsg13_hv_nmos[cgg] * 1e15
let cjd = @n.xdut.xmsa.nsg13_hv_nmos[cjd] * 1e15
echo "cgg_on_ff = $&cgg"
echo "cjd_ff = $&cjd"
.endc
.end
