DAC2 current delay into the second integrator's summing node
.option num_threads=1

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
xbias ib1 ib2 ib3 vdd vss rudel_bias
xload1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
* Stand-in for the counter-electrode driver on ib3, an NMOS diode of two 4/1 units
xload3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* dac steps from 0 to vref through the driver's on-resistance, dacb held at vcm
vstep nstep 0 pwl(0 0 10n 0 10.1n {vref})
rdrive nstep dac 500
rdacb vcm dacb 500

* second integrator with x1 at vcm and both C2 held at vcm through the loop-break ports
* The resonator ends at int1's virtual grounds, held here at vcm.
xdut vcm vcm dac dacb vcm op on vcm vcm cmc cmc ib2 vcm vcm vdd vss rudel_int2

* hold the summing node at vcm, so its current is DAC2's alone
vsum xdut.vgp 0 {vcm}

* reference: one plain res_xhigh_po DAC2 of 2.13 MOhm, 20 units in series, the
* T-network's value before the loop was re-centred (1.82 MOhm at tt since,
* of res_high_po)
vplain nplain 0 pwl(0 0 10n 0 10.1n {vref})
xp1 nplain p1 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp2 p1 p2 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp3 p2 p3 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp4 p3 p4 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp5 p4 p5 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp6 p5 p6 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp7 p6 p7 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp8 p7 p8 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp9 p8 p9 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp10 p9 p10 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp11 p10 p11 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp12 p11 p12 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp13 p12 p13 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp14 p13 p14 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp15 p14 p15 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp16 p15 p16 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp17 p16 p17 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp18 p17 p18 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp19 p18 p19 vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
xp20 p19 nvp vss sky130_fd_pr__res_xhigh_po_0p35 l=14.49
vvp nvp 0 {vcm}

.nodeset v(xdut.tp1)={vcm} v(xdut.tpm)={vcm} v(xdut.tp2)={vcm} v(xdut.tn1)={vcm}
+ v(xdut.tnm)={vcm} v(xdut.tn2)={vcm} v(xdut.r2p)={vcm} v(xdut.r2n)={vcm}
+ v(xdut.snm)={vcm} v(xdut.spm)={vcm}
.control
set num_threads=1
save i(vsum) i(vvp)
tran 0.02n 120n 0 0.02n

* delay of each current to half its step, from the middle of the drive edge
let itnet = i(vsum)
let iplain = i(vvp)
let tstart = itnet[0]
let tfinal = itnet[length(itnet)-1]
let pstart = iplain[0]
let pfinal = iplain[length(iplain)-1]
let thalf = (tstart + tfinal)/2
let phalf = (pstart + pfinal)/2
meas tran ttnet when itnet=thalf cross=1
meas tran tplain when iplain=phalf cross=1
let tnet_delay_ns = (ttnet - 10.05n)*1e9
let plain_delay_ns = (tplain - 10.05n)*1e9
let tnet_reff_mohm = abs(1.2/(tfinal - tstart))/1e6
let plain_reff_mohm = abs(1.2/(pfinal - pstart))/1e6
echo "tnet_delay_ns = $&tnet_delay_ns"
echo "plain_delay_ns = $&plain_delay_ns"
echo "tnet_reff_mohm = $&tnet_reff_mohm"
echo "plain_reff_mohm = $&plain_reff_mohm"
.endc
.end
