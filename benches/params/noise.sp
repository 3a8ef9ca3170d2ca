Input noise spectrum of the modulator for the model
.option num_threads=1

* The run folder holds these two, which include the corner's header and cells
.include params_header.inc
.include params_cells.inc

.include ../noise_fixture.inc

.include ../int1_nodesets.inc
.nodeset v(iin)={vcm} v(idum)={vcm} v(op)={vcm} v(on)={vcm} v(op2)={vcm} v(on2)={vcm}

* Seed the second integrator's bias and folding nodes
* Source stepping alone lost OTA2's bias to a diverging solution at ss_cold
* once DAC2's shunts doubled, with the CMFB resistors in res_high_po.
.nodeset v(xnext.vbn)=0.65 v(xnext.vcp)=0.7 v(xnext.vbp)={vdd-0.7}
+ v(xnext.fn)=0.15 v(xnext.fp)=0.15 v(xnext.tail)={vdd-0.4}

.control
set num_threads=1
.include ../noise_standins.inc

* Take the input-referred spectrum at x2, with every stage's noise
save all
noise v(op2,on2) ifar dec 50 0.1 80k 1
setplot previous

* Hand the input-referred spectrum to the script
set wr_singlescale
set wr_vecnames
option numdgt=8
let input_density = inoise_spectrum
wrdata noise_spectrum.dat input_density
let rdac_stand_ohm = $rdac
let rdummy_stand_ohm = $rdum
let rres_stand_ohm = $rres_iin
echo "rdac_stand_ohm = $&rdac_stand_ohm"
echo "rdummy_stand_ohm = $&rdummy_stand_ohm"
echo "rres_stand_ohm = $&rres_stand_ohm"
.endc
.end
