* Chopper switch quad

* Sizes by use, set on each instance
* CH1 w=4u: at most 0.72 kohm from 0.7 to 1.33 V at every corner, under the 1 kohm for each switch in series with the pair's gates
* CH2 w=1u: at most 2.4 kohm from 0.2 to 0.9 V, far below the tens of kohm at da, with 0.3 fF of junction on each node
* CH3 w=0.5u: at most 4 kohm from 0.1 to 0.3 V, 5 mV at 1.25 uA, the smallest gate load on m1 and m2
.subckt chopper a b ya yb ps pc vss w=2u l=0.45u

* straight in phase 1
XMSA ya ps a vss sg13_hv_nmos w={w} l={l} ng=1 ; minimum length for the lowest on-resistance per gate charge
XMSB yb ps b vss sg13_hv_nmos w={w} l={l} ng=1 ; matches XMSA

* crossed in phase 2
XMCA yb pc a vss sg13_hv_nmos w={w} l={l} ng=1 ; matches XMSA
XMCB ya pc b vss sg13_hv_nmos w={w} l={l} ng=1 ; matches XMSA

.ends chopper
