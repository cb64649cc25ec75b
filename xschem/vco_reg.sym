v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 7 100 -60 120 -60 {}
L 7 100 -20 120 -20 {}
L 7 100 20 120 20 {}
L 7 -120 -60 -100 -60 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 20 -100 20 {}
L 7 -120 60 -100 60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vt dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=tg dir=out}
B 5 117.5 17.5 122.5 22.5 {name=well dir=out}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ibias dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=startup dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
T {vt} 95 -66 0 1 0.2 0.2 {}
T {tg} 95 -26 0 1 0.2 0.2 {}
T {well} 95 14 0 1 0.2 0.2 {}
T {ibias} -95 -66 0 0 0.2 0.2 {}
T {startup} -95 -26 0 0 0.2 0.2 {}
T {vdd} -95 14 0 0 0.2 0.2 {}
T {vss} -95 54 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
