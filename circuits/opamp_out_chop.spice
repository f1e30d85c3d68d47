* Chopped output op-amp with offset trim

.subckt opamp_out_chop vdd vss inp inn out ib p1 p2 m1 m2 t0 t1 t2 t3 t4
+ wch1=4u lch1=0.45u wch2=1u lch2=0.45u wch3=0.5u lch3=0.45u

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

* input chopper, straight in phase 1
XCH1 inp inn gp gn p1 p2 vss chopper w={wch1} l={lch1}

* input pair
XM1 pd1 gn s s sg13_hv_pmos w=80u l=5u ng=8 ; 400 um2 for flicker noise, weak inversion at 0.75 uA
XM2 pd2 gp s s sg13_hv_pmos w=80u l=5u ng=8 ; matches XM1

* offset trim into the pair's drains, chopped with the pair
XTRIM vdd vss ib t0 t1 t2 t3 t4 pd1 pd2 trim_dac lunit=7.5u ; 135 uV steps at the input, 2.0 mV full scale

* drain chopper, crossed in the same phase as the input chopper
XCH2 pd1 pd2 d1 out1 p1 p2 vss chopper w={wch2} l={lch2}

* cascoded mirror load
XM3C d1 nb c3 vss sg13_hv_nmos w=8u l=2u ng=1 ; low Vgs leaves about 0.3 V on XM3
XM3A m3 d1 m3b vss sg13_hv_nmos w=5u l=10u ng=1 ; two in series act as 5u/20u, 100 um2 at W/L 0.25 for flicker noise
XM3B m3b d1 vss vss sg13_hv_nmos w=5u l=10u ng=1
XM4C out1 nb c4 vss sg13_hv_nmos w=8u l=2u ng=1 ; matches XM3C
XM4A m4 d1 m4b vss sg13_hv_nmos w=5u l=10u ng=1 ; matches XM3A
XM4B m4b d1 vss vss sg13_hv_nmos w=5u l=10u ng=1

* mirror chopper, make-before-break so the cascode sources never float
XCH3 c3 c4 m3 m4 m1 m2 vss chopper w={wch3} l={lch3}

* output stage
* XM6 is sized so that out1 sits within a few mV of d1 at every corner, so a pair drain
* carries almost no charge across XCH2 at each transition.
XM6A out out1 s6 vss sg13_hv_nmos w=11u l=3u ng=1 ; two in series, W/L 1.8 puts out1 on d1 with 5.5 uA and the 1.5 V output loaded
XM6B s6 out1 vss vss sg13_hv_nmos w=11u l=3u ng=1
XM7 out ib vdd vdd sg13_hv_pmos w=112u l=4u ng=28 ; 7 uA, 4.9 uA at ss_cold covers 1.5x the 3.3 uA peak load

* compensation
XRZ out1 cz vss rppd w=1u l=100u b=0 ; 27 kohm, about 1/gm of the stacked XM6
XCC cz out cap_cmim w=50u l=50u ; 3.7 pF, for the margin that the stacked XM6 leaves with 10 pF

* wire loads on the chopper nodes
* These are estimates for a cell not yet drawn; the extraction replaces them.
XCWGP gp vss cparasitic c=10f
XCWGN gn vss cparasitic c=10f
XCWD1 pd1 vss cparasitic c=10f
XCWD2 pd2 vss cparasitic c=10f
XCWC3 c3 vss cparasitic c=5f
XCWC4 c4 vss cparasitic c=5f
XCWM3 m3 vss cparasitic c=5f
XCWM4 m4 vss cparasitic c=5f

.ends opamp_out_chop
