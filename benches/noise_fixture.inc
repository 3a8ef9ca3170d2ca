* First and second integrator for the noise benches, with noise stand-ins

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
* resistor of its value, measured in noise_standins.inc, shorted by a 0 V
* source whose current is injected across the array, so the array itself
* still sets the loading.
rstand_dac nstand_dac 0 375k
vstand_dac nstand_dac 0 0
fstand_dac dac iin vstand_dac 1
rstand_dum nstand_dum 0 1.5meg
vstand_dum nstand_dum 0 0
fstand_dum vcm_dut idum vstand_dum 1

* Add the thermal noise of DAC2's res_xhigh_po arms
* Each T of DAC2 starts with two equal res_xhigh_po units, from the DAC port
* to tp1 (tn1) and from there to tpm (tnm). noise_standins.inc measures the
* first from the current at the port, and both get a stand-in of that value.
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
* input arm plus the x2 arm parallel to the shunt), measured in
* noise_standins.inc, gives both its loading and its 4kT/R.
rstand_res_iin iin vcm 10meg
rstand_res_idum idum vcm 10meg
