v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pace_bridge.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -160 -40 0 0 {name=p3 lab=inp}
C {lab_pin.sym} -160 40 0 0 {name=p4 lab=inn}
C {lab_pin.sym} 60 120 0 0 {name=p5 lab=ref}
C {lab_pin.sym} -160 80 0 0 {name=p6 lab=en}
C {lab_pin.sym} 160 0 0 1 {name=p7 lab=out}
