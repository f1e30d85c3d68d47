* Chopped input op-amp with offset trim

.subckt opamp_in_chop vdd vss inp inn out ib p1 p2 m1 m2 t0 t1 t2 t3 t4
+ wch1=4u lch1=0.45u wch2=1u lch2=0.45u wch3=0.5u lch3=0.45u

* bias mirror
XMP0 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ; one 4u/4u unit at the 0.25 uA reference, moderate inversion keeps Vdsat near 0.14 V
XMP1 vbn ib vdd vdd sg13_hv_pmos w=2u l=4u ng=1 ; half a unit, 0.125 uA
XMN0 vbn vbn vss vss sg13_hv_nmos w=0.3u l=10u ng=1 ; narrow diode puts the load cascode sources near 0.23 V

* tail current source
* The level shift draws its 0.125 uA from x, so M5 carries 2.625 uA to leave 2.5 uA for the pair.
XM5 x ib vdd vdd sg13_hv_pmos w=42u l=4u ng=7 ; 2.625 uA at Vsd near 0.3 V
XM5C cs gb x vdd sg13_hv_pmos w=20u l=1u ng=2 ; weak inversion, Vdsat 0.1 V for headroom at high common mode

* cascode booster
XMS sh sh x x sg13_hv_pmos w=20u l=1u ng=2 ; wide, so its Vsg sits about 0.3 V below the booster
XMB gb sh vdd vdd sg13_hv_pmos w=1u l=4u ng=1 ; long and narrow, strong inversion sets vdd - x
XMNS sh vbn vss vss sg13_hv_nmos w=0.3u l=10u ng=1 ; 0.125 uA, copy of the bias diode
XMNB gb vbn vss vss sg13_hv_nmos w=0.3u l=10u ng=1 ; 0.125 uA, copy of the bias diode

* input chopper, straight in phase 1
XCH1 inp inn gp gn p1 p2 vss chopper w={wch1} l={lch1}

* input pair
XM1 pd1 gn cs cs sg13_hv_pmos w=200u l=5u ng=20 ; 1000 um2 for flicker noise and offset, L for gain
XM2 pd2 gp cs cs sg13_hv_pmos w=200u l=5u ng=20 ; 1000 um2 for flicker noise and offset, L for gain

* offset trim into the pair's drains, chopped with the pair
XTRIM vdd vss ib t0 t1 t2 t3 t4 pd1 pd2 trim_dac lunit=9u ; 62 uV steps at the input, 0.93 mV full scale

* drain chopper, crossed in the same phase as the input chopper
* XCH2 drives the cascode sources, whose 1/gm holds the switched pair drains still, so
* the drain capacitance carries almost no charge between the two sides at each transition.
XCH2 pd1 pd2 sa sn p1 p2 vss chopper w={wch2} l={lch2}

* drain cascodes
XMKA da gk sa sa sg13_hv_pmos w=20u l=1u ng=1 ; weak inversion, Vdsat near 0.11 V; own well keeps sa off the common mode
XMKN n1 gk sn sn sg13_hv_pmos w=20u l=1u ng=1 ; matches XMKA

* cascode gate bias
* The gate sits one replica Vsg below r, a stacked NMOS diode that tracks da, so the cascodes
* keep their margin at every corner and sa stays near 1 V, where the NMOS switches of XCH2 conduct.
* A bias that follows the tail node lifts sa with the common mode until XCH2 cuts off.
XMKS r ib vdd vdd sg13_hv_pmos w=2u l=4u ng=1 ; half a unit, 0.125 uA into the replica
XMKRA r r rs vss sg13_hv_nmos w=0.3u l=10u ng=1 ; three in series at 62 nA put r near da + 0.1 V
XMKRB rs r rt vss sg13_hv_nmos w=0.3u l=10u ng=1
XMKRC rt r vss vss sg13_hv_nmos w=0.3u l=10u ng=1
XMKD gk gk r r sg13_hv_pmos w=4u l=1u ng=1 ; a quarter of XMKA's density, lifts sa 0.1 V above r
XMKBA gk vbn gkb vss sg13_hv_nmos w=0.3u l=10u ng=1 ; two copies of the bias diode in series, 62 nA
XMKBB gkb vbn vss vss sg13_hv_nmos w=0.3u l=10u ng=1
XCK gk vss cap_cmim w=18u l=18u ; 0.5 pF with XMKD's 0.5 Mohm filters the cascode sources' kick at each transition

* mirror load, diode side
* Three 10 um devices in series act as one 10u/30u device, because L stops at 10 um.
XMC3 da vbn c3 vss sg13_hv_nmos w=20u l=4u ng=2 ; long for output resistance
XM3A a3 da m3a vss sg13_hv_nmos w=10u l=10u ng=1 ; 300 um2 stack, W/L 0.33 keeps da low enough for XM1 and XMKA at ff_hot and the stack saturated
XM3B m3a da m3b vss sg13_hv_nmos w=10u l=10u ng=1
XM3C m3b da vss vss sg13_hv_nmos w=10u l=10u ng=1

* mirror load, output side
XMC4 n1 vbn c4 vss sg13_hv_nmos w=20u l=4u ng=2 ; matches XMC3
XM4A a4 da m4a vss sg13_hv_nmos w=10u l=10u ng=1 ; matches the XM3 stack
XM4B m4a da m4b vss sg13_hv_nmos w=10u l=10u ng=1
XM4C m4b da vss vss sg13_hv_nmos w=10u l=10u ng=1

* mirror chopper, make-before-break so the cascode sources never float
XCH3 c3 c4 a3 a4 m1 m2 vss chopper w={wch3} l={lch3}

* second stage
* XM6 runs at the mirror stack's current density, so n1 sits within a few mV of da at
* every corner and the two halves of the mirror copy alike.
XM6A out n1 s6a vss sg13_hv_nmos w=9u l=5u ng=1 ; three in series, W/L 0.6 at 2.25 uA against the stack's 0.33 at 1.25 uA
XM6B s6a n1 s6b vss sg13_hv_nmos w=9u l=5u ng=1
XM6C s6b n1 vss vss sg13_hv_nmos w=9u l=5u ng=1
XM7 out ib vdd vdd sg13_hv_pmos w=36u l=4u ng=9 ; nine units, 2.25 uA, so 1.6 uA at ss_cold covers 1.5x the 0.9 uA peak load

* miller compensation
XRZ n1 nz vss rppd w=1u l=418u b=0 ; 110 kohm, 2.5/gm of the resized XM6, whose lower gm6 would otherwise leave the zero near the crossing
XCC nz out cap_cmim w=80u l=80u ; 9.6 pF keeps the common-mode follower loop above 60 deg at its low output-current point

* wire loads on the chopper nodes
* These are estimates for a cell not yet drawn; the extraction replaces them.
XCWGP gp vss cparasitic c=10f
XCWGN gn vss cparasitic c=10f
XCWD1 pd1 vss cparasitic c=10f
XCWD2 pd2 vss cparasitic c=10f
XCWSA sa vss cparasitic c=5f
XCWSN sn vss cparasitic c=5f
XCWC3 c3 vss cparasitic c=5f
XCWC4 c4 vss cparasitic c=5f
XCWA3 a3 vss cparasitic c=5f
XCWA4 a4 vss cparasitic c=5f

.ends opamp_in_chop
