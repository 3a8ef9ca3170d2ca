* First-integrator operating point

* Find the operating point by source stepping alone
* Newton from these seeds falls back to gmin stepping, which can land in a
* false state with the DAC1 array at hundreds of volts. Source stepping
* starts every node near 0 V, where no unit sees such a voltage. The ramp
* takes 20 fixed steps, since the adaptive one diverged at ss_cold once the
* second integrator's sinks were 8 um long.
.option noopiter gminsteps=0 srcsteps=20

* Seed the resistor arrays of int1 and its int2 load near vcm
* res_xhigh_po has false operating points of hundreds of volts, which an
* unseeded op can reach when the load changes.
.nodeset v(xdut.d1)={vcm} v(xdut.d2)={vcm} v(xdut.d3)={vcm}
+ v(xdut.u1)={vcm} v(xdut.u2)={vcm} v(xdut.u3)={vcm}
+ v(xnext.r2p)={vcm} v(xnext.r2n)={vcm} v(xnext.vgp)={vcm} v(xnext.vgn)={vcm}
+ v(xnext.tp1)={vcm} v(xnext.tpm)={vcm} v(xnext.tp2)={vcm}
+ v(xnext.tn1)={vcm} v(xnext.tnm)={vcm} v(xnext.tn2)={vcm}
+ v(xnext.snm)={vcm} v(xnext.spm)={vcm}
