* Sign-and-magnitude offset trim DAC

* One bit's current source: eight long PMOS in series copy the 0.25 uA reference, because L
* stops at 10 um and the unit must be near 1/150 of it. The bits differ only in their number
* of 0.3 um fingers, so that every finger is the same narrow device and the ratios hold.
.subckt trim_bit vdd ib d fingers=1 lunit=9u
XMUA ua ib vdd vdd sg13_hv_pmos w={0.3u*fingers} l={lunit} ng={fingers}
XMUB ub ib ua vdd sg13_hv_pmos w={0.3u*fingers} l={lunit} ng={fingers}
XMUC uc ib ub vdd sg13_hv_pmos w={0.3u*fingers} l={lunit} ng={fingers}
XMUD ud ib uc vdd sg13_hv_pmos w={0.3u*fingers} l={lunit} ng={fingers}
XMUE ue ib ud vdd sg13_hv_pmos w={0.3u*fingers} l={lunit} ng={fingers}
XMUF uf ib ue vdd sg13_hv_pmos w={0.3u*fingers} l={lunit} ng={fingers}
XMUG ug ib uf vdd sg13_hv_pmos w={0.3u*fingers} l={lunit} ng={fingers}
XMUH d ib ug vdd sg13_hv_pmos w={0.3u*fingers} l={lunit} ng={fingers}
.ends trim_bit

.subckt trim_dac vdd vss ib t0 t1 t2 t3 t4 lega legb lunit=9u

* binary-weighted current sources
XB0 vdd ib b0 trim_bit fingers=1 lunit={lunit}
XB1 vdd ib b1 trim_bit fingers=2 lunit={lunit}
XB2 vdd ib b2 trim_bit fingers=4 lunit={lunit}
XB3 vdd ib b3 trim_bit fingers=8 lunit={lunit}

* magnitude switches
* A bit that is off leaves its source's drain floating up to vdd behind an off switch, so it
* draws no current and adds nothing to the legs.
XMK0 b0 t0 hub vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMK1 b1 t1 hub vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMK2 b2 t2 hub vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMK3 b3 t3 hub vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* sign inverter
XMIP t4b t4 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1
XMIN t4b t4 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* sign switches, minimum size to keep capacitance off the pair's drains
XMSA hub t4b lega vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMSB hub t4 legb vss sg13_hv_nmos w=0.3u l=0.45u ng=1

.ends trim_dac
