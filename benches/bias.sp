RUDEL bias start-up from an all-zero state, the bias alone with its loads
.option num_threads=1

.param tramp=10u
.csparam vdd_level={vdd}

* supply through the package resistance, ramping from 0 V over tramp
vsupply vin 0 pwl(0 0 {tramp} {vdd})
rsupply vin vdd 1
vground vss 0 0

xbias ib1 ib2 ib3 vdd vss rudel_bias
vmeter1 ib1 ib1_load 0
vmeter2 ib2 ib2_load 0
vmeter3 ib3 ib3_load 0

* rudel_int1's bias section, as in its schematic
* ib1 feeds the cascoded diode MB1C and MB1 and the gates of MB2, MS1, MB6
* and both OTA1 sinks. The sinks' drains sit at vdd here, since their
* folded branches are not part of this load.
xmb1c ib1_load ncas1 nb1 vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xmb1 nb1 ib1_load vss vss sky130_fd_pr__nfet_01v8 L=8 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.022308 nrs=0.022308 sa=0 sb=0 sd=0
xmb2c pb1 ncas1 nb2 vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0
xmb2 nb2 ib1_load vss vss sky130_fd_pr__nfet_01v8 L=8 W=26 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 nrd=0.011154 nrs=0.011154 sa=0 sb=0 sd=0
xmb3 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0
xmb4 ncas1 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmb5a ncas1 ncas1 nx1 vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xmb5b nx1 ncas1 vss vss sky130_fd_pr__nfet_01v8 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xms1 pb1 ib1_load ncas1 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
xmb6 pcas1 ib1_load vss vss sky130_fd_pr__nfet_01v8 L=8 W=6.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.044615 nrs=0.044615 sa=0 sb=0 sd=0
xmb7 pcas1 pcas1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmn1a vdd ib1_load vss vss sky130_fd_pr__nfet_01v8 L=8 W=169 nf=13 ad=26.39 as=26.39 pd=186.06 ps=186.06 nrd=0.001716 nrs=0.001716 sa=0 sb=0 sd=0
xmn1b vdd ib1_load vss vss sky130_fd_pr__nfet_01v8 L=8 W=169 nf=13 ad=26.39 as=26.39 pd=186.06 ps=186.06 nrd=0.001716 nrs=0.001716 sa=0 sb=0 sd=0

* rudel_int2's ib2 input, as in its schematic
* ib2 feeds R1 into the diode stack M2 and M1 and the cascode gates of M4,
* M14 and M15, each over its own sink. The cascodes' drains sit at vdd here.
xr1_2 vbn2 ib2_load vss sky130_fd_pr__res_high_po_0p69 L=45
xm2_2 vbn2 ib2_load nb1_2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xm1_2 nb1_2 vbn2 vss vss sky130_fd_pr__nfet_01v8 L=8 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0
xm4_2 vdd ib2_load nb2_2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xm3_2 nb2_2 vbn2 vss vss sky130_fd_pr__nfet_01v8 L=8 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0
xm14_2 vdd ib2_load fn2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xm10_2 fn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 L=8 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0
xm15_2 vdd ib2_load fp2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xm12_2 fp2 vbn2 vss vss sky130_fd_pr__nfet_01v8 L=8 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0

* counter-electrode driver's bias input, its stand-in diode
xload3 ib3_load ib3_load vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

.control
set num_threads=1
save i(vmeter1) i(vmeter2) i(vmeter3) i(vsupply) v(vdd)
tran 10n 16u 0 5n uic

* average over the last 2 us
let ib1_avg = 0
let ib2_avg = 0
let ib3_avg = 0
let idd_avg = 0
let vdd_end = 0
meas tran ib1_avg avg i(vmeter1) from=14u to=16u
meas tran ib2_avg avg i(vmeter2) from=14u to=16u
meas tran ib3_avg avg i(vmeter3) from=14u to=16u
meas tran idd_avg avg i(vsupply) from=14u to=16u
meas tran vdd_end avg v(vdd) from=14u to=16u
if ib1_avg = 0 or ib2_avg = 0 or ib3_avg = 0 or idd_avg = 0 or vdd_end = 0
  echo "error: a measure failed"
  quit 1
end

* refuse a supply that absorbs power or a rail that did not ramp
if idd_avg ge 0
  echo "error: the supply absorbs power at the end of the ramp, a non-physical state"
  quit 1
end
if vdd_end lt 0.99 * vdd_level
  echo "error: vdd ends at $&vdd_end V"
  quit 1
end

* ib1 mirrors the reference branch 1:1, so its current reads Iref
let iref_ua = ib1_avg * 1e6
let ib2_ua = ib2_avg * 1e6
let ib3_ua = ib3_avg * 1e6
let idd_ua = -idd_avg * 1e6
echo "iref_ua = $&iref_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
