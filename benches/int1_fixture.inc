* First integrator in its loop position, shared by ota1, loop1 and cmfb1

* Power the cells from the bias
vdd vdd 0 {vdd}
vss vss 0 0
vreference vcm_source 0 {vcm}
rreference vcm_source vcm 100
xbias ib1 ib2 ib3 vdd vss rudel_bias
* Stand-in for the counter-electrode driver on ib3, an NMOS diode of two 4/1 units
xload3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* Model the electrode
ifar ndl iin dc 0
cdl iin ndl 20p
rct iin ndl 1meg
rs ndl vcm 10k
cin iin 0 5p

* Model the matched dummy
cdl_d idum ndd 20p
rct_d idum ndd 1meg
rs_d ndd vcm 10k
cin_d idum 0 5p

* Hold DAC1's far end at vcm through the driver
vdac ndac 0 {vcm}
rdac ndac dac 2k

* Load with the second integrator
* Its summing nodes are inside the cell, so its DC loop closes from each
* output back through its DAC2 network, and its DAC ports sit at vcm in AC.
* Its resonator ends at vcm, so that the loop through both integrators stays
* open like DAC1's, and the in-band gain is OTA1's own.
xnext op on dac2 dacb2 vcm op2 on2 op2 on2 cmc2 cmc2 ib2 vcm vcm vdd vss rudel_int2
rdac2 vcm dac2 2k
rdacb2 vcm dacb2 2k
lhold2_n on2 dac2 1e15
lhold2_p op2 dacb2 1e15

.include int1_nodesets.inc
.nodeset v(iin)={vcm} v(idum)={vcm} v(op)={vcm} v(on)={vcm} v(op2)={vcm} v(on2)={vcm}
