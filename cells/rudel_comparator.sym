v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
T {inp} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
T {inn} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
T {clk} -75 34 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
T {q} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=qb dir=out}
T {qb} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=dout dir=out}
T {dout} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=doutb dir=out}
T {doutb} 75 54 0 1 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
T {vdd} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout}
T {vss} -75 74 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
