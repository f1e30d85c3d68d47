* first-stage gain network

.subckt gain_net outp fbp fbn outn vss

* Rf, outp side, nine units
XRA1 outp na1 vss rppd w=2u l=77.1u b=0 ; 10 kohm unit, 2 um wide for ratio matching
XRA2 na1 na2 vss rppd w=2u l=77.1u b=0
XRA3 na2 na3 vss rppd w=2u l=77.1u b=0
XRA4 na3 na4 vss rppd w=2u l=77.1u b=0
XRA5 na4 na5 vss rppd w=2u l=77.1u b=0
XRA6 na5 na6 vss rppd w=2u l=77.1u b=0
XRA7 na6 na7 vss rppd w=2u l=77.1u b=0
XRA8 na7 na8 vss rppd w=2u l=77.1u b=0
XRA9 na8 fbp vss rppd w=2u l=77.1u b=0

* Rg, two units
XRG1 fbp ng1 vss rppd w=2u l=77.1u b=0 ; 20 kohm sets G1 = 10 and its noise is 18 nV/rtHz
XRG2 ng1 fbn vss rppd w=2u l=77.1u b=0

* Rf, outn side, nine units
XRB1 outn nb1 vss rppd w=2u l=77.1u b=0
XRB2 nb1 nb2 vss rppd w=2u l=77.1u b=0
XRB3 nb2 nb3 vss rppd w=2u l=77.1u b=0
XRB4 nb3 nb4 vss rppd w=2u l=77.1u b=0
XRB5 nb4 nb5 vss rppd w=2u l=77.1u b=0
XRB6 nb5 nb6 vss rppd w=2u l=77.1u b=0
XRB7 nb6 nb7 vss rppd w=2u l=77.1u b=0
XRB8 nb7 nb8 vss rppd w=2u l=77.1u b=0
XRB9 nb8 fbn vss rppd w=2u l=77.1u b=0

.ends gain_net
