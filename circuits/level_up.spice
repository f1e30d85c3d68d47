* Level shifter, dvdd to vdd

.subckt level_up vdd vss dvdd in out outb

* invert the input on dvdd
XMIP inb in dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 ; 6 uA at 1.08 V, ss, -40 C is fast enough for a 200 kHz phase
XMIN inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only

* latch, skewed towards out low
XMNA xa in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 30 uA at a 1.08 V gate, ss, -40 C, over twice the stronger pull-up
XMNB xb inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; matches XMNA
XMPA xa xb vdd vdd sg13_hv_pmos w=0.3u l=3u ng=1 ; the stronger pull-up, so a bare vdd ramp favours xa high
XMPB xb xa vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 ; the weaker pull-up, about 1.5 uA, which XMR overrides near its threshold

* pull xb to a low input, and to vss with dvdd absent
* XMG passes dvdd to g while dvdd is up, so XMR conducts only when in is low, as a second input device. When dvdd
* falls, XMG, its body at vdd, stops near its raised threshold and leaves about 0.8 V on g, so XMR pulls xb down to the
* grounded input and the latch settles at out low; XCG lifts g in the same way when vdd ramps with dvdd at 0.
XMG g vss dvdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 ; body at vdd for the threshold that sets what g keeps
XCG g vdd cap_cmim w=4u l=4u ; 24 fF, several times the gate of XMR
XMR xb g in vss sg13_hv_nmos w=4u l=0.45u ng=1 ; wide, for the small overdrive it gets with dvdd absent

* drive the outputs
XMOP out xa vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XMON out xa vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only
XMBP outb xb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XMBN outb xb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only

.ends level_up
