* RUDEL modulator bench, electrode, holds and the modulator
cdl iin ndl 20p
rct iin ndl 1meg
rs ndl nrs 10k
vrs nsol nrs 0
vsol nsol 0 {vcm}
cin iin 0 5p

* bench-only paths that hold the .ic nodes while DAC1 is measured, opened before conversion
* Left alone, the integrators are open at DC and the latch rests at its symmetric point.
vforce nforce 0 {vcm}
rforce iin nforce {rforce}
vhold nhold 0 {vcm}
rhold_dum idum nhold {rforce}
rhold_x1p xdut.x1p nhold {rforce}
rhold_x1n xdut.x1n nhold {rforce}
rhold_x2p xdut.x2p nhold {rforce}
rhold_x2n xdut.x2n nhold {rforce}
rset_q xdut.q nset_q {rforce}
vset_q nset_q 0 {vdd}
rset_qb xdut.qb nset_qb {rforce}
vset_qb nset_qb 0 0

* matched dummy cell
cdl_d idum ndd 20p
rct_d idum ndd 1meg
rs_d ndd nsol 10k
cin_d idum 0 5p

xdut iin idum clk vcm vref dout doutb ib3 vdd vss rudel_modulator
* Stand-in for the counter-electrode driver on ib3, an NMOS diode of two 4/1 units
xload3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* decimator route and input on each output
.include decimator_input.inc
xdecimator dout vdd vss decimator_input
xdecimatorb doutb vdd vss decimator_input

* seed the resistor arrays near vcm, away from res_xhigh_po's false operating points
.nodeset v(xdut.xint1.d1)={vcm} v(xdut.xint1.d2)={vcm} v(xdut.xint1.d3)={vcm}
+ v(xdut.xint1.u1)={vcm} v(xdut.xint1.u2)={vcm} v(xdut.xint1.u3)={vcm}
+ v(xdut.xint2.r2p)={vcm} v(xdut.xint2.r2n)={vcm} v(xdut.xint2.vgp)={vcm} v(xdut.xint2.vgn)={vcm}
+ v(xdut.xint2.tp1)={vcm} v(xdut.xint2.tpm)={vcm} v(xdut.xint2.tp2)={vcm}
+ v(xdut.xint2.tn1)={vcm} v(xdut.xint2.tnm)={vcm} v(xdut.xint2.tn2)={vcm}
+ v(xdut.xint2.snm)={vcm} v(xdut.xint2.spm)={vcm}

* defined start: inputs and integrators at vcm, latch set
.ic v(iin)={vcm} v(idum)={vcm} v(xdut.x1p)={vcm} v(xdut.x1n)={vcm}
+ v(xdut.x2p)={vcm} v(xdut.x2n)={vcm} v(xdut.q)={vdd} v(xdut.qb)=0
+ v(xdut.dac)=0 v(xdut.dacb)={vref} v(ndl)={vcm} v(ndd)={vcm}
