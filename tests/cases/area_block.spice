* area test block

.subckt area_leaf a b
XM1 a b b b sg13_hv_nmos w=2u l=3u ng=2 ; 6 um2, ng does not count
XR1 a b b rppd w=1u l=10u b=0 ; 10 um2
.ends area_leaf

.subckt area_block a b c
XMP a b c c sg13_hv_pmos w=4u l=0.5u ng=1 m=2 ; 4 um2
XC1 a c cap_cmim w=5u l=5u ; 25 um2
XCW a c cparasitic c=30f ; no area
XL1 a b area_leaf
XL2 b c area_leaf
XMN a b c c sg13_hv_nmos
+ w = 1u l = 2e-6 ; 2 um2
.ends
