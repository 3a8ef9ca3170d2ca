* First-integrator operating point

* Find the operating point by source stepping alone
* Newton from these seeds falls back to gmin stepping, which can land in a
* false state with the DAC1 array at hundreds of volts. Source stepping
* starts every node near 0 V, where no unit sees such a voltage.
.option noopiter gminsteps=0

* Seed the resistor arrays of int1 and its int2 load near vcm
* res_xhigh_po has false operating points of hundreds of volts, which an
* unseeded op can reach when the load changes.
.nodeset v(xdut.d1)={vcm} v(xdut.d2)={vcm} v(xdut.d3)={vcm}
+ v(xdut.u1)={vcm} v(xdut.u2)={vcm} v(xdut.u3)={vcm} v(xdut.u4)={vcm}
+ v(xdut.u5)={vcm} v(xdut.u6)={vcm} v(xdut.u7)={vcm} v(xdut.u8)={vcm}
+ v(xdut.u9)={vcm} v(xdut.u10)={vcm} v(xdut.u11)={vcm} v(xdut.u12)={vcm}
+ v(xdut.u13)={vcm} v(xdut.u14)={vcm} v(xdut.u15)={vcm}
+ v(xnext.r2p)={vcm} v(xnext.r2n)={vcm} v(xnext.vgp)={vcm} v(xnext.vgn)={vcm}
+ v(xnext.tp1)={vcm} v(xnext.tpm)={vcm} v(xnext.tp2)={vcm}
+ v(xnext.tn1)={vcm} v(xnext.tnm)={vcm} v(xnext.tn2)={vcm}
+ v(xnext.sn1)={vcm} v(xnext.sn2)={vcm} v(xnext.sn3)={vcm} v(xnext.sn4)={vcm} v(xnext.snm)={vcm} v(xnext.snv)={vcm}
+ v(xnext.sn5)={vcm} v(xnext.sn6)={vcm} v(xnext.sn7)={vcm} v(xnext.sn8)={vcm}
+ v(xnext.sp1)={vcm} v(xnext.sp2)={vcm} v(xnext.sp3)={vcm} v(xnext.sp4)={vcm} v(xnext.spm)={vcm} v(xnext.spv)={vcm}
+ v(xnext.sp5)={vcm} v(xnext.sp6)={vcm} v(xnext.sp7)={vcm} v(xnext.sp8)={vcm}
