* Difference stage

.subckt opamp_out vdd vss inp inn out ib

* bias mirror
XMB0 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ; one unit at the 0.25 uA reference
XMB1 nb ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ; one unit feeds the NMOS bias
XMNB nb nb vss vss sg13_hv_nmos w=0.4u l=10u ng=1 ; strong inversion sets nb near 1 V for the load cascodes

* regulated-cascode tail
XM5 x ib vdd vdd sg13_hv_pmos w=26u l=4u ng=4 ; 1.625 uA, pair tail plus the shift current
XM5C s y x x sg13_hv_pmos w=10u l=1u ng=1 ; wide for low Vsd at ss_cold
XMBST y gb vdd vdd sg13_hv_pmos w=1u l=4u ng=1 ; strong inversion, Vsg 0.3 V above the shift
XMBSKA y nb yk vss sg13_hv_nmos w=0.4u l=10u ng=1 ; two in series give the 0.125 uA booster load
XMBSKB yk nb vss vss sg13_hv_nmos w=0.4u l=10u ng=1
XMSH gb gb x x sg13_hv_pmos w=10u l=1u ng=1 ; weak inversion level shift
XMSHKA gb nb gk vss sg13_hv_nmos w=0.4u l=10u ng=1 ; two in series give the 0.125 uA shift sink
XMSHKB gk nb vss vss sg13_hv_nmos w=0.4u l=10u ng=1

* Keep XCY. It makes y the dominant pole of the booster loop, which rings
* by about 60 % after a tail current step without it.
XCY y vdd cap_cmim w=11.5u l=11.5u ; 0.2 pF

* input pair
XM1 d1 inn s s sg13_hv_pmos w=80u l=5u ng=8 ; 400 um2 for flicker noise, weak inversion at 0.75 uA
XM2 out1 inp s s sg13_hv_pmos w=80u l=5u ng=8 ; matches XM1

* cascoded mirror load
XM3C d1 nb m3 vss sg13_hv_nmos w=8u l=2u ng=1 ; low Vgs leaves about 0.3 V on XM3
XM3A m3 d1 m3b vss sg13_hv_nmos w=5u l=10u ng=1 ; two in series act as 5u/20u, 100 um2 at W/L 0.25 for flicker noise
XM3B m3b d1 vss vss sg13_hv_nmos w=5u l=10u ng=1
XM4C out1 nb m4 vss sg13_hv_nmos w=8u l=2u ng=1 ; matches XM3C
XM4A m4 d1 m4b vss sg13_hv_nmos w=5u l=10u ng=1 ; matches XM3A
XM4B m4b d1 vss vss sg13_hv_nmos w=5u l=10u ng=1

* output stage
XM6 out out1 vss vss sg13_hv_nmos w=10u l=2u ng=1 ; narrow to lift out1 so XM4C stays saturated at ff_hot
XM7 out ib vdd vdd sg13_hv_pmos w=112u l=4u ng=28 ; 7 uA, 4.9 uA at ss_cold covers 1.5x the 3.3 uA peak load

* compensation
XRZ out1 cz vss rppd w=1u l=60u b=0 ; 16 kohm, about 1/gm of XM6
XCC cz out cap_cmim w=45u l=45u ; 3 pF for 650 kHz with 10 pF

.ends opamp_out


.subckt diff_stage vdd vss inp inn ref out fb ib

XAMP vdd vss np nn out ib opamp_out

* Every resistor is one 200 kohm unit, drawn straight (about 770 squares).

* input resistors
XR1 inn nn vss rppd w=1u l=771.8u b=0
XR3 inp np vss rppd w=1u l=771.8u b=0

* feedback resistor
XR2A nn f1 vss rppd w=1u l=771.8u b=0
XR2B f1 f2 vss rppd w=1u l=771.8u b=0
XR2C f2 f3 vss rppd w=1u l=771.8u b=0
XR2D f3 f4 vss rppd w=1u l=771.8u b=0
XR2E f4 f5 vss rppd w=1u l=771.8u b=0
XR2F f5 f6 vss rppd w=1u l=771.8u b=0
XR2G f6 f7 vss rppd w=1u l=771.8u b=0
XR2H f7 f8 vss rppd w=1u l=771.8u b=0
XR2I f8 f9 vss rppd w=1u l=771.8u b=0
XR2J f9 fb vss rppd w=1u l=771.8u b=0

* reference resistor
XR4A np r1 vss rppd w=1u l=771.8u b=0
XR4B r1 r2 vss rppd w=1u l=771.8u b=0
XR4C r2 r3 vss rppd w=1u l=771.8u b=0
XR4D r3 r4 vss rppd w=1u l=771.8u b=0
XR4E r4 r5 vss rppd w=1u l=771.8u b=0
XR4F r5 r6 vss rppd w=1u l=771.8u b=0
XR4G r6 r7 vss rppd w=1u l=771.8u b=0
XR4H r7 r8 vss rppd w=1u l=771.8u b=0
XR4I r8 r9 vss rppd w=1u l=771.8u b=0
XR4J r9 ref vss rppd w=1u l=771.8u b=0

.ends diff_stage
