* Bias reference
.subckt bias_ref vdd vss en ib_a ib_b ib_d

* Invert enable
XMIP enb en vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 ; logic only
XMIN enb en vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; logic only

* Mirror the core branches
XMP1 nbias pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 ; long L for supply rejection and 20 um2 matching
XMP2 pbias pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 ; matches XMP1

* Set the current with the weak-inversion pair
* XMN1 and XMN2 are split into parts of one and four fingers for the common centroid
XMN1A nbias nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ; two 10u/2u fingers give W/L 10, so 0.5 uA stays near weak inversion (gm/Id 24 /V)
XMN1B nbias nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ; as XMN1A
XMN2A pbias nbias src vss sg13_hv_nmos w=40u l=2u ng=4 ; four of these give K = 8 in the same 10u/2u fingers as XMN1
XMN2B pbias nbias src vss sg13_hv_nmos w=40u l=2u ng=4 ; as XMN2A
XMN2C pbias nbias src vss sg13_hv_nmos w=40u l=2u ng=4 ; as XMN2A
XMN2D pbias nbias src vss sg13_hv_nmos w=40u l=2u ng=4 ; as XMN2A
XR1 src r1 vss rppd w=1u l=126u b=0 ; four 126-square segments give 131 kohm, so the 0.25 uA outputs land on target at tt
XR2 r1 r2 vss rppd w=1u l=126u b=0 ; as XR1
XR3 r2 r3 vss rppd w=1u l=126u b=0 ; as XR1
XR4 r3 vss vss rppd w=1u l=126u b=0 ; as XR1

* Hold the core gates during supply ramps
* Ramp coupling would otherwise start the core at a rate-dependent moment, so start-up is left to XMSU alone.
XC1 vdd pbias cap_cmim w=18u l=18u ; 0.49 pF, several times the pbias node capacitance to vss
XC2 nbias vss cap_cmim w=18u l=18u ; 0.49 pF, keeps nbias at vss while vdd rises

* Copy the core current into the output reference
XMP3 nmir pbias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ; half of XMP1, 0.25 uA
XMN3 nmir nmir vss vss sg13_hv_nmos w=1u l=10u ng=1 ; strong inversion for better output matching than the core

* Sink the output currents
XMNA ib_a nmir vss vss sg13_hv_nmos w=1u l=10u ng=1 ; 1:1 with XMN3 at 0.25 uA, L 10u for 2 % change from 1.5 V to vdd
XMNB ib_b nmir vss vss sg13_hv_nmos w=1u l=10u ng=1 ; as XMNA
XMND ib_d nmir vss vss sg13_hv_nmos w=1u l=10u ng=1 ; as XMNA

* Clamp the gates when disabled
XMSN1 nbias enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; switch
XMSN2 nmir enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; switch
XMSP1 pbias en vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ; switch

* Sense the core current
XMS4A sense pbias s1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ; three in series give about 5 % of a core branch
XMS4B s1 pbias s2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ; as XMS4A
XMS4C s2 pbias vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 ; as XMS4A
XMD1 sense sense d1 vss sg13_hv_nmos w=0.3u l=10u ng=1 ; five diodes take only nanoamps below vdd, so sense sits near vdd when running
XMD2 d1 d1 d2 vss sg13_hv_nmos w=0.3u l=10u ng=1 ; as XMD1
XMD3 d2 d2 d3 vss sg13_hv_nmos w=0.3u l=10u ng=1 ; as XMD1
XMD4 d3 d3 d4 vss sg13_hv_nmos w=0.3u l=10u ng=1 ; as XMD1
XMD5 d4 d4 vss vss sg13_hv_nmos w=0.3u l=10u ng=1 ; as XMD1
XMSN3 sense enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; switch

* Inject start-up current
XMSE inj enb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ; switch
XMSU nbias sense inj vdd sg13_hv_pmos w=1u l=1u ng=1 ; 4 to 6 uA at 1.2 V gate drive, off once sense rises
.ends
