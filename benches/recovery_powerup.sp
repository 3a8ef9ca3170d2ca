RUDEL modulator, conversion after power-up from an all-zero state at +0.5 of full scale
.option num_threads=1
* the same integration as the mod bench
.option method=trap xmu=0.49
.include ../spice/rudel_modulator.spice

.param tclk=97.65625n
.param tramp=2u
* half of the full scale of a 375 kOhm DAC1 at vref/2
.param ihalf={vref/(4*375k)}
.csparam vcm_nominal={vcm}

* supply and references from their buffers, all ramping from 0 V over tramp
vsupply vin 0 pwl(0 0 {tramp} {vdd})
rsupply vin vdd 1
vss vss 0 0
vref_source vref_buffer 0 pwl(0 0 {tramp} {vref})
rref_source vref_buffer vref 100
cref_decoupling vref 0 100p
vcm_source vcm_buffer 0 pwl(0 0 {tramp} {vcm})
rcm_source vcm_buffer vcm 1k
ccm_decoupling vcm 0 100p

* clock from a gate on the same supply, 0.5 ns edges through 200 ohm
vphase phase 0 pulse(0 1 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
bclock clks 0 v = v(vin) * v(phase)
rclk clks clk 200

* electrode: the faradaic current flows from the start
ifar ndl iin pwl(0 {ihalf} 1 {ihalf})
cdl iin ndl 20p
rct iin ndl 1meg
rs ndl nrs 10k
vrs nsol nrs 0
vsol nsol 0 pwl(0 0 {tramp} {vcm})
cin iin 0 5p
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(dout) i(vrs) v(vcm) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 1n 48.9u 0 0.2n uic
let vcm_drift = abs(v(vcm)[length(v(vcm)) - 1] - vcm_nominal)
if vcm_drift gt 0.1
  echo "error: vcm ends $&vcm_drift V away from its buffer, a non-physical state"
  quit 1
end
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
wrdata recovery.dat v(clk) v(dout) i(vrs) x1 x2 v(vdd)
.endc
.end
