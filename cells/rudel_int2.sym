v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -130 -20 130 180 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=xp dir=in}
L 7 -150 0 -130 0 {}
T {xp} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=xn dir=in}
L 7 -150 20 -130 20 {}
T {xn} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=dac dir=in}
L 7 -150 40 -130 40 {}
T {dac} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=dacb dir=in}
L 7 -150 60 -130 60 {}
T {dacb} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vcm dir=in}
L 7 -150 80 -130 80 {}
T {vcm} -125 76 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=op dir=out}
L 7 130 0 150 0 {}
T {op} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=on dir=out}
L 7 130 20 150 20 {}
T {on} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=fbp dir=in}
L 7 -150 100 -130 100 {}
T {fbp} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=fbn dir=in}
L 7 -150 120 -130 120 {}
T {fbn} -125 116 0 0 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=cmc dir=out}
L 7 130 40 150 40 {}
T {cmc} 125 36 0 1 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=cmg dir=in}
L 7 -150 140 -130 140 {}
T {cmg} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=ib2 dir=in}
L 7 -150 160 -130 160 {}
T {ib2} -125 156 0 0 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=res_iin dir=inout}
L 7 130 100 150 100 {}
T {res_iin} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=res_idum dir=inout}
L 7 130 120 150 120 {}
T {res_idum} 125 116 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vdd dir=inout}
L 7 130 60 150 60 {}
T {vdd} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=vss dir=inout}
L 7 130 80 150 80 {}
T {vss} 125 76 0 1 0.2 0.2 {}
T {@symname} -60 185 0 0 0.25 0.25 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
