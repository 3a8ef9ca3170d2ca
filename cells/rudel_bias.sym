v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -130 -20 130 100 {}
B 5 147.5 -2.5 152.5 2.5 {name=ib1 dir=out}
L 7 130 0 150 0 {}
T {ib1} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ib2 dir=out}
L 7 130 20 150 20 {}
T {ib2} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ib3 dir=out}
L 7 130 40 150 40 {}
T {ib3} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vdd dir=inout}
L 7 130 60 150 60 {}
T {vdd} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=vss dir=inout}
L 7 130 80 150 80 {}
T {vss} 125 76 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
