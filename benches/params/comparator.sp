Comparator, DAC edges and DAC currents for the model
.option num_threads=1

* The run folder holds these two, which include the corner's header and cells
.include params_header.inc
.include params_cells.inc

.param tclk=97.65625n
.param tedge=10n
.param sequence=1
.param previous=0
.param trial=0

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* Feed vref as the mod bench does
vref_source vref_buffer 0 {vref}
rref_source vref_buffer vref 100
cref_decoupling vref 0 100p

* Clock as in the mod bench, 200 ohm and 0.5 ns edges
vclk clks 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clks clk 200

* Step x2 by +-10 mV in the low half of each clock
* The decisions are 1 0 1 0, from the reset state, so that edges 2 and 3
* each follow a whole clock of the other bit.
.param tswitch={tedge+tclk/2}
vincm cm 0 {vcm}
vhalfp seqp cm pwl(
+ 0 {5m*sequence} {tswitch} {5m*sequence} {tswitch+1n} {-5m*sequence}
+ {tswitch+tclk} {-5m*sequence} {tswitch+tclk+1n} {5m*sequence}
+ {tswitch+2*tclk} {5m*sequence} {tswitch+2*tclk+1n} {-5m*sequence})
vhalfn cm seqn pwl(
+ 0 {5m*sequence} {tswitch} {5m*sequence} {tswitch+1n} {-5m*sequence}
+ {tswitch+tclk} {-5m*sequence} {tswitch+tclk+1n} {5m*sequence}
+ {tswitch+2*tclk} {5m*sequence} {tswitch+2*tclk+1n} {-5m*sequence})

* Offset search, one decision at previous and one at trial
vtrialp srcp seqp pwl(0 {previous/2} {tswitch} {previous/2} {tswitch+1n} {trial/2})
vtrialn seqn srcn pwl(0 {previous/2} {tswitch} {previous/2} {tswitch+1n} {trial/2})

* Drive the comparator from the second integrator's output impedance
rsrcp srcp x2p 2k
rsrcn srcn x2n 2k
cx2p x2p 0 0.5p
cx2n x2n 0 0.5p

xcomparator x2p x2n clk q qb dout doutb vdd vss rudel_comparator
xdriver q qb dac dacb vref vss rudel_dac_driver

* Add the top level's wire loads and the decimator's route and input
cw_q q vss 5f
cw_qb qb vss 5f
cw_dac dac vss 20f
cw_dacb dacb vss 20f
cw_dout dout vss 10f
cw_doutb doutb vss 10f
.include ../decimator_input.inc
xdecimator dout vdd vss decimator_input
xdecimatorb doutb vdd vss decimator_input

* Load dac and dacb with DAC1 and DAC2, their far ends held at vcm
* params_loads.inc holds the kit's units of both networks as the cells place
* them, read from the run's cells: xdac1 from dac to iin, and xdac2_p and
* xdac2_n from dac and dacb to sum_p and sum_n, each T-network's shunt on vcm.
* The source on iin then carries DAC1's current, and those on the summing
* nodes DAC2's.
vhold_iin iin 0 {vcm}
vsum_p sum_p 0 {vcm}
vsum_n sum_n 0 {vcm}
.include params_loads.inc

* Start from the reset state with b = -1
.ic v(q)=0 v(qb)={vdd} v(dac)={vref} v(dacb)=0
+ v(xcomparator.outp)=0 v(xcomparator.outn)=0 v(xcomparator.da)=0 v(xcomparator.db)=0

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(dac) v(dacb) v(vref) i(vhold_iin) i(vsum_p) i(vsum_n)
tran 5p 310n 0 20p

let tclk = 97.65625e-9
let vhalf = mean(v(vdd)) / 2
let vrhalf = mean(v(vref)) / 2
let sink = -i(vhold_iin)
let dac2 = i(vsum_p) - i(vsum_n)

* Check each decision and time its edges
compose expect values 1 0 1 0
compose edge values 0 0 0 0
compose qdelay values 0 0 0 0
compose dacdelay values 0 0 0 0
compose tdac values 0 0 0 0
let k = 0
while k lt 4
  let rise = k + 1
  let tc = -1
  meas tran tc when v(clk)=$&vhalf rise=$&rise
  if tc lt 0
    echo "error: clock edge $&rise not found"
    quit 1
  end
  let edge[k] = tc
  let tsample = tc + 5n
  let qnow = -1
  meas tran qnow find v(q) at=$&tsample
  if qnow lt -0.5
    echo "error: decision $&rise not read"
    quit 1
  end
  let bit = qnow gt vhalf
  if bit ne expect[k]
    echo "error: decision $&rise is $&bit against the expected bit"
    quit 1
  end
  let tq = -1
  let td = -1
  meas tran tq when v(q)=$&vhalf cross=1 td=$&tc
  meas tran td when v(dac)=$&vrhalf cross=1 td=$&tc
  if tq lt tc or td lt tc
    echo "error: no output edge after clock $&rise"
    quit 1
  end
  let qdelay[k] = tq - tc
  let dacdelay[k] = td - tc
  let tdac[k] = td
  let k = k + 1
end

* Read the settled currents just before edges 3 and 4
* The decision at edge 2 puts dac at vref (DAC1 sources into iin), and the
* one at edge 3 puts it low (DAC1 sinks).
let tsource = edge[2] - 1n
let tsink = edge[3] - 1n
let source_level = 0
let sink_level = 0
let dac2_high = 0
let dac2_low = 0
meas tran source_level find sink at=$&tsource
meas tran sink_level find sink at=$&tsink
meas tran dac2_high find dac2 at=$&tsource
meas tran dac2_low find dac2 at=$&tsink
let dac1_source_a = -source_level
let dac1_sink_a = sink_level
if dac1_sink_a le 0 or dac1_source_a le 0
  echo "error: DAC1 currents of the wrong sign: $&dac1_sink_a and $&dac1_source_a A"
  quit 1
end
if dac2_high le dac2_low
  echo "error: DAC2 current does not follow dac"
  quit 1
end
let vdac_low = -1
let vdac_high = -1
meas tran vdac_low find v(dac) at=$&tsink
meas tran vdac_high find v(dac) at=$&tsource
if vdac_low lt 0 or vdac_high lt 0
  echo "error: dac levels not measured"
  quit 1
end

* Time each current behind its dac edge, rising at edge 2 and falling at edge 3
let dac1_mid = (sink_level + source_level) / 2
let dac2_mid = (dac2_high + dac2_low) / 2
let tfrom_rise = tdac[1] - 2n
let tfrom_fall = tdac[2] - 2n
let t1source = -1
let t1sink = -1
let t2source = -1
let t2sink = -1
meas tran t1source when sink=$&dac1_mid cross=1 td=$&tfrom_rise
meas tran t1sink when sink=$&dac1_mid cross=1 td=$&tfrom_fall
meas tran t2source when dac2=$&dac2_mid cross=1 td=$&tfrom_rise
meas tran t2sink when dac2=$&dac2_mid cross=1 td=$&tfrom_fall
if t1source lt tfrom_rise or t1sink lt tfrom_fall or t2source lt tfrom_rise or t2sink lt tfrom_fall
  echo "error: DAC current edges not found"
  quit 1
end

* Find the charge centroid of DAC1's current behind each dac edge
* The array's RC rounds the current's edge, so the delay that moves the same
* charge as the real edge sits later than the 50 % crossing.
let to_source = (sink - sink_level) / (source_level - sink_level)
let to_sink = (sink - source_level) / (sink_level - source_level)
let rest_source = 1 - to_source
let rest_sink = 1 - to_sink
let tend_rise = tfrom_rise + 30n
let tend_fall = tfrom_fall + 30n
let area_source = -1
let area_sink = -1
meas tran area_source integ rest_source from=$&tfrom_rise to=$&tend_rise
meas tran area_sink integ rest_sink from=$&tfrom_fall to=$&tend_fall
if area_source lt 0 or area_sink lt 0
  echo "error: DAC1 charge centroids not measured"
  quit 1
end

* q rises at the 1 decisions (edges 1 and 3) and falls at the 0 decisions
let comp_delay_rise_s = qdelay[2]
let comp_delay_fall_s = qdelay[1]
let dac1_delay_sink_s = dacdelay[2]
let dac1_delay_source_s = dacdelay[1]
let dac1_array_delay_sink_s = t1sink - tdac[2]
let dac1_array_delay_source_s = t1source - tdac[1]
let dac1_charge_delay_sink_s = tfrom_fall + area_sink - tdac[2]
let dac1_charge_delay_source_s = tfrom_rise + area_source - tdac[1]
let dac2_delay_sink_s = t2sink - tdac[2]
let dac2_delay_source_s = t2source - tdac[1]
echo "comp_delay_rise_s = $&comp_delay_rise_s"
echo "comp_delay_fall_s = $&comp_delay_fall_s"
echo "dac1_delay_sink_s = $&dac1_delay_sink_s"
echo "dac1_delay_source_s = $&dac1_delay_source_s"
echo "dac1_sink_a = $&dac1_sink_a"
echo "dac1_source_a = $&dac1_source_a"
echo "dac_low_v = $&vdac_low"
echo "dac_high_v = $&vdac_high"
echo "dac1_array_delay_sink_s = $&dac1_array_delay_sink_s"
echo "dac1_array_delay_source_s = $&dac1_array_delay_source_s"
echo "dac1_charge_delay_sink_s = $&dac1_charge_delay_sink_s"
echo "dac1_charge_delay_source_s = $&dac1_charge_delay_source_s"
echo "dac2_delay_sink_s = $&dac2_delay_sink_s"
echo "dac2_delay_source_s = $&dac2_delay_source_s"

* Find the offset after a 0, then after a 1, by bisection
* Each trial decides previous at the first edge and trial at the second. The
* search after a 1 spans 1 mV either side of the offset after a 0, the
* comparator_memory row's limit, at the same step.
destroy all
alterparam sequence = 0
let width = 4m
let centre = 0
let trials = 9
compose offset values 0 0
let j = 0
while j lt 2
  let before = j
  let lo = centre - width
  let hi = centre + width
  let moved_lo = 0
  let moved_hi = 0
  let n = 0
  while n lt trials
    let mid = (lo + hi) / 2
    if before
      alterparam previous = 20m
    else
      alterparam previous = -20m
    end
    alterparam trial = $&mid
    reset
    tran 5p 112n 0 50p

    * Check the previous decision, then read the trial's
    let vh = mean(v(vdd)) / 2
    let qbefore = -10
    let qafter = -10
    meas tran qbefore find v(q) at=55n
    meas tran qafter find v(q) at=111.5n
    if qbefore lt -1 or qafter lt -1
      echo "error: offset trial not measured"
      quit 1
    end
    if (qbefore gt vh) ne before
      echo "error: offset trial did not set the previous bit"
      quit 1
    end
    if qafter gt vh
      let hi = mid
      let moved_hi = 1
    else
      let lo = mid
      let moved_lo = 1
    end
    destroy all
    let n = n + 1
  end
  if moved_lo eq 0 or moved_hi eq 0
    echo "error: the offset after a $&before lies outside the search range"
    quit 1
  end
  let offset[j] = (lo + hi) / 2
  let step = 2 * width / 2^trials
  let centre = offset[j]
  let width = 1m
  let trials = 7
  let j = j + 1
end
let comp_offset_zero_v = offset[0]
let comp_offset_one_v = offset[1]
let comp_resolution_v = step
echo "comp_offset_zero_v = $&comp_offset_zero_v"
echo "comp_offset_one_v = $&comp_offset_one_v"
echo "comp_resolution_v = $&comp_resolution_v"
.endc
.end
