v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -160 -40 -120 -40 {}
L 4 -160 40 -120 40 {}
L 4 60 100 60 120 {}
L 4 -160 80 -120 80 {}
L 4 120 0 160 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -162.5 -42.5 -157.5 -37.5 {name=inp dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=inn dir=in}
B 5 57.5 117.5 62.5 122.5 {name=ref dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=en dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {inp} -115 -50 0 0 0.2 0.2 {}
T {inn} -115 30 0 0 0.2 0.2 {}
T {ref} 65 80 0 0 0.2 0.2 {}
T {en} -115 70 0 0 0.2 0.2 {}
T {out} 85 -10 0 0 0.2 0.2 {}
