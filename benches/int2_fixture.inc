* Second integrator in its loop position, shared by loop2 and cmfb2

* Supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm_source 0 {vcm}
rreference vcm_source vcm 100

* Bias, with an input diode standing in for int1 on ib1
xbias ib1 ib2 ib3 vdd vss rudel_bias
xload1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
* Stand-in for the counter-electrode driver on ib3, an NMOS diode of two 4/1 units
xload3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* x1 from vcm through the closed-loop output resistance of OTA1
rxp vcm xp 1k
rxn vcm xn 1k

* DAC driver held at its mean level, vcm, through its on-resistance
rdac vcm dac 2k
rdacb vcm dacb 2k

* Comparator with the clock idle (reset phase)
vclock clock_source 0 0
rclock clock_source clk 200
xcomparator op on clk q qb dout doutb vdd vss rudel_comparator
.nodeset v(q)={vdd} v(qb)=0

* Bench-only DC path, open above 0.2 mHz
* The summing nodes are inside the cell, so the path closes from each output
* back to x1 and through R2 rather than across C2.
lhold_p op xn 1e6
lhold_n on xp 1e6

.nodeset v(op)={vcm} v(on)={vcm} v(xdut.vgp)={vcm} v(xdut.vgn)={vcm}

* Seed the resonator arms near vcm, away from res_xhigh_po's false operating points
.nodeset v(xdut.snm)={vcm} v(xdut.spm)={vcm}
