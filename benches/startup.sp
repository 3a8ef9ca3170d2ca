RUDEL start-up from an all-zero state
.option num_threads=1

.param tclk=97.65625n
.param tramp=10u
.csparam vdd_nominal={vdd}

* supply through the package resistance, references from their buffers
* Everything ramps from 0 V together over tramp.
vsupply vin 0 pwl(0 0 {tramp} {vdd})
rsupply vin vdd 1
vground vss 0 0
vref_source vref_buffer 0 pwl(0 0 {tramp} {vref})
rref_source vref_buffer vref 100
cref_decoupling vref 0 100p
vcm_source vcm_buffer 0 pwl(0 0 {tramp} {vcm})
rcm_source vcm_buffer vcm 1k
ccm_decoupling vcm 0 100p

* clock from a gate on the same supply, 0.5 ns edges through 200 ohm
vphase phase 0 pulse(0 1 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
bclock clock_source 0 v = v(vin) * v(phase)
rclk clock_source clk 200

.include step_markers.inc

* electrode with no faradaic current, and the matched dummy
vsol nsol 0 pwl(0 0 {tramp} {vcm})
cdl iin ndl 20p
rct iin ndl 1meg
rs ndl nsol 10k
cin iin 0 5p
cdl_d idum ndd 20p
rct_d idum ndd 1meg
rs_d ndd nsol 10k
cin_d idum 0 5p

* modulator as wired at the top level
* The top level is repeated here so that rudel_int1 gets its own supply
* ammeter, and must follow the hand-written top level when its ports change.
vmeter_int1 vdd vdd_int1 0
xint1 iin idum dac vcm x1p x1n x1p x1n cm1 cm1 ib1_int1 vdd_int1 vss rudel_int1
xint2 x1p x1n dac dacb vcm x2p x2n x2p x2n cm2 cm2 ib2_int2 iin idum vdd vss rudel_int2
xcomp x2p x2n clk q qb dout doutb vdd vss rudel_comparator
xdrv q qb dac dacb vref vss rudel_dac_driver
xbias ib1 ib2 ib3 vdd vss rudel_bias
vmeter1 ib1 ib1_int1 0
vmeter2 ib2 ib2_int2 0
* Stand-in for the counter-electrode driver on ib3, an NMOS diode of two 4/1 units
vmeter3 ib3 ib3_load 0
xload3 ib3_load ib3_load vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* estimated wire loads between the blocks, as at the top level
cw_x1p x1p vss 8f
cw_x1n x1n vss 8f
cw_x2p x2p vss 8f
cw_x2n x2n vss 8f
cw_dac dac vss 20f
cw_dacb dacb vss 20f
cw_q q vss 5f
cw_qb qb vss 5f
cw_dout dout vss 10f
cw_doutb doutb vss 10f
cw_ib1 ib1 vss 15f
cw_ib2 ib2 vss 15f

* decimator route and input on each output
.include decimator_input.inc
xdecimator dout vdd vss decimator_input
xdecimatorb doutb vdd vss decimator_input

.control
set num_threads=1
save i(vmeter_int1) i(vmeter1) i(vmeter2) i(vsupply) v(vdd) v(x1p) v(x1n) v(iin) v(idum)
save i(vmeter3)
save v(dac) v(dacb) v(x2p) v(x2n)
* Away from the markers the truncation error sets the step, up to 5 ns.
* res_xhigh_po's false state puts DAC1's array at hundreds of volts, and a
* supply can then absorb power: both are checked, and a run that shows either
* is repeated once with a 4 ns cap, which takes another sequence of steps.
foreach cap 5n 4n
  tran 10n 16u 0 $cap uic
  let outside = 0
  foreach node iin idum dac dacb x1p x1n x2p x2n
    if vecmin(v($node)) lt -0.5 or vecmax(v($node)) gt vdd_nominal + 0.5
      let outside = 1
    end
  end
  let int1_first = 0
  let idd_first = 0
  meas tran int1_first avg i(vmeter_int1) from=14u to=16u
  meas tran idd_first avg i(vsupply) from=14u to=16u
  if int1_first le 0 or idd_first ge 0
    let outside = 1
  end
  if outside = 0
    break
  end
  echo "startup: the run with steps up to $cap left the physical range"
end
if outside ne 0
  echo "error: the run left the physical range on both step caps"
  quit 1
end

* average over the last 2 us
let ib1_avg = 0
let ib2_avg = 0
let int1_avg = 0
let idd_avg = 0
meas tran ib1_avg avg i(vmeter1) from=14u to=16u
meas tran ib2_avg avg i(vmeter2) from=14u to=16u
meas tran int1_avg avg i(vmeter_int1) from=14u to=16u
meas tran idd_avg avg i(vsupply) from=14u to=16u
if ib1_avg = 0 or ib2_avg = 0 or int1_avg = 0 or idd_avg = 0
  echo "error: current measures failed"
  quit 1
end
let ib3_avg = 0
meas tran ib3_avg avg i(vmeter3) from=14u to=16u
if ib3_avg = 0
  echo "error: the ib3 measure failed"
  quit 1
end

* refuse a state in which a supply absorbs power, such as res_xhigh_po's false state
if int1_avg le 0 or idd_avg ge 0
  echo "error: a supply absorbs power at the end of the ramp, a non-physical state"
  quit 1
end

* state of the first integrator at the end
let x1 = v(x1p) - v(x1n)
let x1abs = abs(x1)
let x1_peak = -1
meas tran x1_peak max x1abs from=14u to=16u
if x1_peak lt 0
  echo "error: x1 not measured"
  quit 1
end
let vdd_end = 0
meas tran vdd_end avg v(vdd) from=14u to=16u
if x1_peak gt vdd_end
  echo "error: x1 exceeds the supply, a non-physical state"
  quit 1
end

let iref_ua = ib1_avg * 1e6
let ib2_ua = ib2_avg * 1e6
let ib3_ua = ib3_avg * 1e6
let int1_idd_ua = int1_avg * 1e6
let idd_ua = -idd_avg * 1e6
let x1_end_mv = x1_peak * 1e3
echo "iref_ua = $&iref_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "int1_idd_ua = $&int1_idd_ua"
echo "idd_ua = $&idd_ua"
echo "x1_end_mv = $&x1_end_mv"
.endc
.end
