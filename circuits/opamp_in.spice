* Input op-amp with regulated-cascode tail

.subckt opamp_in vdd vss inp inn out ib

* bias mirror
XMP0 ib ib vdd vdd sg13_hv_pmos w=8u l=4u ng=2 ; two 4u/4u units at 0.25 uA, moderate inversion keeps Vdsat near 0.14 V
XMP1 vbn ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ; one unit, 0.25 uA
XMN0 vbn vbn vss vss sg13_hv_nmos w=0.6u l=10u ng=1 ; narrow diode puts the load cascode sources near 0.23 V

* tail current source
* The level shift draws its 0.25 uA from x, so M5 carries 2.75 uA to leave 2.5 uA for the pair.
XM5 x ib vdd vdd sg13_hv_pmos w=44u l=4u ng=11 ; eleven units, 2.75 uA at Vsd near 0.3 V
XM5C cs gb x vdd sg13_hv_pmos w=20u l=1u ng=2 ; weak inversion, Vdsat 0.1 V for headroom at high common mode

* cascode booster
XMS sh sh x x sg13_hv_pmos w=20u l=1u ng=2 ; wide, so its Vsg sits about 0.3 V below the booster
XMB gb sh vdd vdd sg13_hv_pmos w=1u l=4u ng=1 ; long and narrow, strong inversion sets vdd - x
XMNS sh vbn vss vss sg13_hv_nmos w=0.6u l=10u ng=1 ; 0.25 uA, copy of the bias diode
XMNB gb vbn vss vss sg13_hv_nmos w=0.6u l=10u ng=1 ; 0.25 uA, copy of the bias diode

* input pair
XM1 da inn cs cs sg13_hv_pmos w=200u l=5u ng=20 ; 1000 um2 for flicker noise and offset, L for gain
XM2 n1 inp cs cs sg13_hv_pmos w=200u l=5u ng=20 ; 1000 um2 for flicker noise and offset, L for gain

* mirror load, diode side
* Three 10 um devices in series act as one 10u/30u device, because a single device cannot reach W/L 0.33 at 300 um2.
XMC3 da vbn a3 vss sg13_hv_nmos w=20u l=4u ng=2 ; long for output resistance
XM3A a3 da m3a vss sg13_hv_nmos w=10u l=10u ng=1 ; 300 um2 stack, W/L 0.33 keeps da low enough for XM1 at ff_hot
XM3B m3a da m3b vss sg13_hv_nmos w=10u l=10u ng=1
XM3C m3b da vss vss sg13_hv_nmos w=10u l=10u ng=1

* mirror load, output side
XMC4 n1 vbn a4 vss sg13_hv_nmos w=20u l=4u ng=2 ; matches XMC3
XM4A a4 da m4a vss sg13_hv_nmos w=10u l=10u ng=1 ; matches the XM3 stack
XM4B m4a da m4b vss sg13_hv_nmos w=10u l=10u ng=1
XM4C m4b da vss vss sg13_hv_nmos w=10u l=10u ng=1

* second stage
XM6 out n1 vss vss sg13_hv_nmos w=20u l=1u ng=2 ; weak inversion, 70 uS keeps the output pole well above the unity-gain frequency
XM7 out ib vdd vdd sg13_hv_pmos w=56u l=4u ng=14 ; fourteen units, 3.5 uA

* miller compensation
XRZ n1 nz vss rppd w=1u l=130u b=0 ; 34 kohm, left-half-plane zero near 1.5 MHz offsets the mirror pole
XCC nz out cap_cmim w=66u l=66u ; 6.5 pF keeps the common-mode follower loop at 58 deg or more with its light load

.ends
