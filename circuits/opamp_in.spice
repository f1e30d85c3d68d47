* Input op-amp with regulated-cascode tail

.subckt opamp_in vdd vss inp inn out ib

* bias mirror
XMP0 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ; one 4u/4u unit at the 0.25 uA reference, moderate inversion keeps Vdsat near 0.14 V
XMP1 vbn ib vdd vdd sg13_hv_pmos w=2u l=4u ng=1 ; half a unit, 0.125 uA
XMN0 vbn vbn vss vss sg13_hv_nmos w=0.3u l=10u ng=1 ; narrow diode puts the load cascode sources near 0.23 V

* tail current source
* The level shift draws its 0.125 uA from x, so M5 carries 3.72 uA to leave 3.6 uA for the pair.
XM5 x ib vdd vdd sg13_hv_pmos w=59.5u l=4u ng=7 ; 3.72 uA at Vsd near 0.3 V; 1.8 uA a side keeps the pair's noise under 80 nV/rtHz at 125 C
XM5C cs gb x vdd sg13_hv_pmos w=20u l=1u ng=2 ; weak inversion, Vdsat 0.1 V for headroom at high common mode

* cascode booster
XMS sh sh x x sg13_hv_pmos w=20u l=1u ng=2 ; wide, so its Vsg sits about 0.3 V below the booster
XMB gb sh vdd vdd sg13_hv_pmos w=1u l=4u ng=1 ; long and narrow, strong inversion sets vdd - x
XMNS sh vbn vss vss sg13_hv_nmos w=0.3u l=10u ng=1 ; 0.125 uA, copy of the bias diode
XMNB gb vbn vss vss sg13_hv_nmos w=0.3u l=10u ng=1 ; 0.125 uA, copy of the bias diode

* input pair
XM1 da inn cs cs sg13_hv_pmos w=200u l=5u ng=20 ; 1000 um2 for flicker noise and offset, L for gain
XM2 n1 inp cs cs sg13_hv_pmos w=200u l=5u ng=20 ; 1000 um2 for flicker noise and offset, L for gain

* mirror load, diode side
* Three 10 um devices in series act as one 15u/30u device, because L stops at 10 um.
XMC3 da vbn a3 vss sg13_hv_nmos w=20u l=4u ng=2 ; long for output resistance
XM3A a3 da m3a vss sg13_hv_nmos w=15u l=10u ng=1 ; 450 um2 stack, W/L 0.5 keeps da low enough for XM1 at ff_hot and vcm 0.7 V; a3 sits near 0.2 V, below the stack's saturation voltage
XM3B m3a da m3b vss sg13_hv_nmos w=15u l=10u ng=1
XM3C m3b da vss vss sg13_hv_nmos w=15u l=10u ng=1

* mirror load, output side
XMC4 n1 vbn a4 vss sg13_hv_nmos w=20u l=4u ng=2 ; matches XMC3
XM4A a4 da m4a vss sg13_hv_nmos w=15u l=10u ng=1 ; matches the XM3 stack
XM4B m4a da m4b vss sg13_hv_nmos w=15u l=10u ng=1
XM4C m4b da vss vss sg13_hv_nmos w=15u l=10u ng=1

* second stage
XM6 out n1 vss vss sg13_hv_nmos w=10u l=2u ng=1 ; W/L 5 lifts n1 so XMC4 stays saturated at ff_hot, still weak inversion
XM7 out ib vdd vdd sg13_hv_pmos w=40.5u l=4u ng=9 ; nine 4.5u fingers, 2.53 uA: XM6's gm keeps the phase margin against the pair's, and 1.8 uA at ss_cold covers 2x the 0.9 uA peak load

* miller compensation
XRZ n1 nz vss rppd w=1u l=190u b=0 ; 50 kohm, left-half-plane zero near 1 MHz recovers the phase that the 2.5 uA second stage loses
XCC nz out cap_cmim w=80u l=80u ; 9.6 pF keeps the common-mode follower loop near 60 deg at its low output-current point at ff_hot

.ends
