* Chopper phase generator

.subckt chop_phase vdd vss ph p1 p2 m1 m2

* invert the phase
XMIP phb ph vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XMIN phb ph vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only

* gate phase 1 until p2 has fallen
XNA1P na1 ph vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; series pair, twice the inverter's width
XNA2P n1 d2 na1 vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; as XNA1P
XNA1N n1 ph vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only
XNA2N n1 d2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only

* gate phase 2 until p1 has fallen
XNB1P nb1 phb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; as XNA1P
XNB2P n2 d1 nb1 vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; as XNA1P
XNB1N n2 phb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only
XNB2N n2 d1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only

* drive p1 and p2
XBA1P p1b n1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XBA1N p1b n1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only
XBA2P p1 p1b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; edges near 1 ns into 0.15 pF
XBA2N p1 p1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; edges near 1 ns into 0.15 pF
XBB1P p2b n2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XBB1N p2b n2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only
XBB2P p2 p2b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; as XBA2P
XBB2N p2 p2b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XBA2N

* delay the fed-back lines
* The delay is taken from the driven lines, so a heavier load stretches the edges but never closes the gap.
XDA1P d1b p1 vdd vdd sg13_hv_pmos w=0.9u l=3u ng=1 ; long channel into the next gate sets the delay, P three times N for equal edges
XDA1N d1b p1 vss vss sg13_hv_nmos w=0.3u l=3u ng=1 ; long channel into the next gate sets the delay
XDA2P d1 d1b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ; with XDA2N, 6 um2 of gate loads the first stage, 3.1 to 4 ns in all over the corners
XDA2N d1 d1b vss vss sg13_hv_nmos w=1u l=2u ng=1 ; as XDA2P
XDB1P d2b p2 vdd vdd sg13_hv_pmos w=0.9u l=3u ng=1 ; as XDA1P
XDB1N d2b p2 vss vss sg13_hv_nmos w=0.3u l=3u ng=1 ; as XDA1N
XDB2P d2 d2b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ; as XDA2P
XDB2N d2 d2b vss vss sg13_hv_nmos w=1u l=2u ng=1 ; as XDA2N

* hold m1 until m2 has risen
XMA1N ma1 ph vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; series pair, twice the inverter's width
XMA2N q1 e2 ma1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XMA1N
XMA1P q1 ph vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XMA2P q1 e2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only

* hold m2 until m1 has risen
XMB1N mb1 phb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XMA1N
XMB2N q2 e1 mb1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XMA1N
XMB1P q2 phb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XMB2P q2 e1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only

* drive m1 and m2
XCA1P m1b q1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XCA1N m1b q1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only
XCA2P m1 m1b vdd vdd sg13_hv_pmos w=1.5u l=0.4u ng=1 ; edges near 1 ns into 0.1 pF
XCA2N m1 m1b vss vss sg13_hv_nmos w=0.7u l=0.45u ng=1 ; edges near 1 ns into 0.1 pF
XCB1P m2b q2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XCB1N m2b q2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only
XCB2P m2 m2b vdd vdd sg13_hv_pmos w=1.5u l=0.4u ng=1 ; as XCA2P
XCB2N m2 m2b vss vss sg13_hv_nmos w=0.7u l=0.45u ng=1 ; as XCA2N

* delay the fed-back lines
XEA1P e1b m1 vdd vdd sg13_hv_pmos w=0.9u l=3u ng=1 ; as XDA1P
XEA1N e1b m1 vss vss sg13_hv_nmos w=0.3u l=3u ng=1 ; as XDA1N
XEA2P e1 e1b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ; as XDA2P
XEA2N e1 e1b vss vss sg13_hv_nmos w=1u l=2u ng=1 ; as XDA2N
XEB1P e2b m2 vdd vdd sg13_hv_pmos w=0.9u l=3u ng=1 ; as XDA1P
XEB1N e2b m2 vss vss sg13_hv_nmos w=0.3u l=3u ng=1 ; as XDA1N
XEB2P e2 e2b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ; as XDA2P
XEB2N e2 e2b vss vss sg13_hv_nmos w=1u l=2u ng=1 ; as XDA2N

.ends chop_phase
