Input noise spectrum of the modulator for the model
.option num_threads=1

* The run folder holds these two, which include the corner's header and cells
.include params_header.inc
.include params_cells.inc

* Power the cells from the bias
vdd vdd 0 {vdd}
vss vss 0 0
vreference vcm_source 0 {vcm}
rreference vcm_source vcm 100
xbias ib1 ib2 ib3 vdd vss rudel_bias
* Stand-in for the counter-electrode driver on ib3, an NMOS diode of two 4/1 units
xload3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* Model the electrode with noiseless resistors
ifar ndl iin dc 0 ac 1
cdl iin ndl 20p
rct iin ndl 1meg noisy=0
rs ndl vcm 10k noisy=0
cin iin 0 5p

* Model the matched dummy
cdl_d idum ndd 20p
rct_d idum ndd 1meg noisy=0
rs_d ndd vcm 10k noisy=0
cin_d idum 0 5p

* Hold DAC1's far end at vcm through the driver
vdac ndac 0 {vcm}
rdac ndac dac 2k

* Close the DC loop across Cint, open above 0.01 Hz
* vcal shifts the inputs 0.1 V below the outputs while the arrays are measured.
lhold_p op ncal_p 1e15
vcal_p ncal_p idum dc 0
lhold_n on ncal_n 1e15
vcal_n ncal_n iin dc 0

* Meter the dummy array's far end
vmeter_vcm vcm vcm_dut 0

xdut iin idum dac vcm_dut op on op on cmc cmc ib1 vdd vss rudel_int1

* Follow with the second integrator, whose output x2 is read
* Its summing nodes are inside the cell, so its DC loop closes from each
* output back through its DAC2 network, and its DAC ports sit at vcm in AC.
* vstep_dac2 and vstep_dacb2 step DAC2 while its arms are measured.
xnext op on dac2_pin dacb2_pin vcm op2 on2 op2 on2 cmc2 cmc2 ib2 res_iin res_idum vdd vss rudel_int2
vstep_dac2 vcm nstep_dac2 dc 0
rdac2 nstep_dac2 dac2 2k
vstep_dacb2 vcm nstep_dacb2 dc 0
rdacb2 nstep_dacb2 dacb2 2k
vmeter_dac2 dac2 dac2_pin 0
vmeter_dacb2 dacb2 dacb2_pin 0
lhold2_n on2 dac2 1e15
lhold2_p op2 dacb2 1e15

* End the resonator at vcm through meters
* Like DAC1's, its loop through both integrators stays open here. Closed, it
* holds x1 and x2 near zero below its resonance, and neither measures the input.
vmeter_res_iin res_iin vcm 0
vmeter_res_idum res_idum vcm 0

* Add the arrays' thermal noise
* res_xhigh_po makes no thermal noise in .noise. Each array gets a linear
* resistor of its value measured below, shorted by a 0 V source whose current
* is injected across the array, so the array itself still sets the loading.
rstand_dac nstand_dac 0 375k
vstand_dac nstand_dac 0 0
fstand_dac dac iin vstand_dac 1
rstand_dum nstand_dum 0 1.5meg
vstand_dum nstand_dum 0 0
fstand_dum vcm_dut idum vstand_dum 1

* Add the thermal noise of DAC2's res_xhigh_po arms
* Each T of DAC2 starts with two equal res_xhigh_po units, from the DAC port
* to tp1 (tn1) and from there to tpm (tnm). The first is measured below from
* the current at the port, and both get a stand-in of that value.
rstand_dac2_1 nstand_dac2_1 0 50k
vstand_dac2_1 nstand_dac2_1 0 0
fstand_dac2_1 dac2_pin xnext.tp1 vstand_dac2_1 1
rstand_dac2_2 nstand_dac2_2 0 50k
vstand_dac2_2 nstand_dac2_2 0 0
fstand_dac2_2 xnext.tp1 xnext.tpm vstand_dac2_2 1
rstand_dacb2_1 nstand_dacb2_1 0 50k
vstand_dacb2_1 nstand_dacb2_1 0 0
fstand_dacb2_1 dacb2_pin xnext.tn1 vstand_dacb2_1 1
rstand_dacb2_2 nstand_dacb2_2 0 50k
vstand_dacb2_2 nstand_dacb2_2 0 0
fstand_dacb2_2 xnext.tn1 xnext.tnm vstand_dacb2_2 1

* Load each input with its resonator T-network
* A linear resistor of the T-network's output resistance with x2 held (the
* input arm plus the x2 arm parallel to the shunt), measured below, gives
* both its loading and its 4kT/R.
rstand_res_iin iin vcm 10meg
rstand_res_idum idum vcm 10meg

.include ../int1_nodesets.inc
.nodeset v(iin)={vcm} v(idum)={vcm} v(op)={vcm} v(on)={vcm} v(op2)={vcm} v(on2)={vcm}

* Seed the second integrator's bias and folding nodes
* Source stepping alone lost OTA2's bias to a diverging solution at ss_cold
* once DAC2's shunts doubled, with the CMFB resistors in res_high_po.
.nodeset v(xnext.vbn)=0.65 v(xnext.vcp)=0.7 v(xnext.vbp)={vdd-0.7}
+ v(xnext.fn)=0.15 v(xnext.fp)=0.15 v(xnext.tail)={vdd-0.4}

.control
set num_threads=1
save v(iin) v(idum) v(op) v(on) v(dac) v(vcm_dut) i(vdac) i(vmeter_vcm)
save i(vmeter_res_iin) i(vmeter_res_idum) i(vmeter_dac2) i(vmeter_dacb2)
save v(dac2_pin) v(dacb2_pin) v(xnext.tp1) v(xnext.tn1)

* Measure both arrays with 0.1 V across them, and step the ends of the
* resonator and of DAC2
alter @vcal_p[dc]=0.1
alter @vcal_n[dc]=0.1
alter @vmeter_res_iin[dc]=0.1
alter @vmeter_res_idum[dc]=0.1
alter @vstep_dac2[dc]=0.1
alter @vstep_dacb2[dc]=-0.1
op
let vdac2_cal = v(dac2_pin) - v(xnext.tp1)
let idac2_cal = i(vmeter_dac2)
let vdacb2_cal = v(dacb2_pin) - v(xnext.tn1)
let idacb2_cal = i(vmeter_dacb2)
set vdac2_cal = $&vdac2_cal
set idac2_cal = $&idac2_cal
set vdacb2_cal = $&vdacb2_cal
set idacb2_cal = $&idacb2_cal
let rdac_meas = (v(dac)-v(iin))/(-i(vdac))
let rdum_meas = (v(vcm_dut)-v(idum))/i(vmeter_vcm)
if rdac_meas < 100k or rdac_meas > 1meg or rdum_meas < 400k or rdum_meas > 4meg
  echo "error: array measurement out of range: $&rdac_meas and $&rdum_meas ohm"
  quit 1
end
set rdac = $&rdac_meas
set rdum = $&rdum_meas
alter rstand_dac = $rdac
alter rstand_dum = $rdum
let ires_iin_cal = i(vmeter_res_iin)
let ires_idum_cal = i(vmeter_res_idum)
set ires_iin_cal = $&ires_iin_cal
set ires_idum_cal = $&ires_idum_cal
alter @vcal_p[dc]=0
alter @vcal_n[dc]=0
alter @vmeter_res_iin[dc]=0
alter @vmeter_res_idum[dc]=0
alter @vstep_dac2[dc]=0
alter @vstep_dacb2[dc]=0

* Check the operating point
op
let vin_offset = abs(v(iin)-v(idum))
let vout_offset = abs(v(op)-v(on))
if vin_offset > 1m
  echo "error: V(iin)-V(idum) = $&vin_offset V at the operating point"
  quit 1
end
if vout_offset > 10m
  echo "error: V(op)-V(on) = $&vout_offset V at the operating point"
  quit 1
end

* Measure each resonator T-network from the 0.1 V step at its end
let rres_iin_meas = 0.1/(i(vmeter_res_iin) - $ires_iin_cal)
let rres_idum_meas = 0.1/(i(vmeter_res_idum) - $ires_idum_cal)
if rres_iin_meas < 3meg or rres_iin_meas > 40meg or rres_idum_meas < 3meg or rres_idum_meas > 40meg
  echo "error: resonator measurement out of range: $&rres_iin_meas and $&rres_idum_meas ohm"
  quit 1
end
set rres_iin = $&rres_iin_meas
set rres_idum = $&rres_idum_meas
alter rstand_res_iin = $rres_iin
alter rstand_res_idum = $rres_idum

* Measure DAC2's first arm on each side from the step at its port
let rdac2_meas = ($vdac2_cal - (v(dac2_pin) - v(xnext.tp1)))/($idac2_cal - i(vmeter_dac2))
let rdacb2_meas = ($vdacb2_cal - (v(dacb2_pin) - v(xnext.tn1)))/($idacb2_cal - i(vmeter_dacb2))
if rdac2_meas < 20k or rdac2_meas > 200k or rdacb2_meas < 20k or rdacb2_meas > 200k
  echo "error: DAC2 arm measurement out of range: $&rdac2_meas and $&rdacb2_meas ohm"
  quit 1
end
set rdac2 = $&rdac2_meas
set rdacb2 = $&rdacb2_meas
alter rstand_dac2_1 = $rdac2
alter rstand_dac2_2 = $rdac2
alter rstand_dacb2_1 = $rdacb2
alter rstand_dacb2_2 = $rdacb2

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
