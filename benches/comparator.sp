RUDEL comparator and DAC driver
.option num_threads=1

.param tclk=97.65625n
.param tedge=20n
.param sequence=1
.param previous=0
.param trial=0

* supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm vcm 0 {vcm}
vss vss 0 0

* clock through 200 ohm with 0.2 ns edges, first rising edge at tedge
vclk clks 0 pulse(0 {vdd} {tedge-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clks clk 200

* differential input +10m -10m +1m -1m -1m +400m -1m -400m +1m +1m, changed mid-period
vincm cm 0 {vcm}
vhalfp seqp cm pwl(
+ 0 {5m*sequence} 68.828n {5m*sequence} 69.828n {-5m*sequence}
+ 166.484n {-5m*sequence} 167.484n {0.5m*sequence}
+ 264.141n {0.5m*sequence} 265.141n {-0.5m*sequence}
+ 361.797n {-0.5m*sequence} 362.797n {-0.5m*sequence}
+ 459.453n {-0.5m*sequence} 460.453n {200m*sequence}
+ 557.109n {200m*sequence} 558.109n {-0.5m*sequence}
+ 654.766n {-0.5m*sequence} 655.766n {-200m*sequence}
+ 752.422n {-200m*sequence} 753.422n {0.5m*sequence}
+ 850.078n {0.5m*sequence} 851.078n {0.5m*sequence})
vhalfn cm seqn pwl(
+ 0 {5m*sequence} 68.828n {5m*sequence} 69.828n {-5m*sequence}
+ 166.484n {-5m*sequence} 167.484n {0.5m*sequence}
+ 264.141n {0.5m*sequence} 265.141n {-0.5m*sequence}
+ 361.797n {-0.5m*sequence} 362.797n {-0.5m*sequence}
+ 459.453n {-0.5m*sequence} 460.453n {200m*sequence}
+ 557.109n {200m*sequence} 558.109n {-0.5m*sequence}
+ 654.766n {-0.5m*sequence} 655.766n {-200m*sequence}
+ 752.422n {-200m*sequence} 753.422n {0.5m*sequence}
+ 850.078n {0.5m*sequence} 851.078n {0.5m*sequence})

* offset search: one decision at previous, then one at trial
vtrialp srcp seqp pwl(0 {previous/2} {tedge+tclk/2} {previous/2} {tedge+tclk/2+1n} {trial/2})
vtrialn seqn srcn pwl(0 {previous/2} {tedge+tclk/2} {previous/2} {tedge+tclk/2+1n} {trial/2})

* second integrator output: 2 kOhm and 0.5 pF a side
rsrcp srcp inp 2k
rsrcn srcn inn 2k
cinp inp 0 0.5p
cinn inn 0 0.5p

xcmp inp inn clk q qb dout doutb vdd vss rudel_comparator
xdrv q qb dac dacb vref vss rudel_dac_driver

* routes as estimated at the top level
cw_q q vss 5f
cw_qb qb vss 5f
cw_dac dac vss 20f
cw_dacb dacb vss 20f
cw_dout dout vss 10f
cw_doutb doutb vss 10f

* decimator route and input on each output
.include decimator_input.inc
xdecimator dout vdd vss decimator_input
xdecimatorb doutb vdd vss decimator_input

* DAC1 array, 5 x 75 kOhm. vcm stands in for the integrators' virtual grounds.
xd1a dac d1a vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1b d1a d1b vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1c d1b d1c vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1d d1c d1d vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1e d1d vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9

* DAC2 T-networks, 100 kOhm arms and a 4.2 kOhm shunt
xd2pa dac t2p vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3
xd2pc t2p vcm vss sky130_fd_pr__res_high_po_0p35 L=4
xd2pb t2p vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3
xd2na dacb t2n vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3
xd2nc t2n vcm vss sky130_fd_pr__res_high_po_0p35 L=4
xd2nb t2n vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3

* static drivers for on-resistance, 10 uA forced against each output
xronl vdd vss dlow dlowb vref vss rudel_dac_driver
xronh vss vdd dhigh dhighb vref vss rudel_dac_driver
ilow 0 dlow 10u
ilowb dlowb 0 10u
ihigh dhigh 0 10u
ihighb 0 dhighb 10u

* defined start: latch reset, driver outputs at their reset levels
* tail starts at vdd, where every decision leaves it. From its DC level the
* first decision of the drawn cell, whose tail carries 16 fF of wiring, ran
* 40 ps late at ss_cold and skewed dac against dacb by as much.
.ic v(q)=0 v(qb)={vdd} v(dac)={vref} v(dacb)=0
+ v(xcmp.outp)=0 v(xcmp.outn)=0 v(xcmp.da)=0 v(xcmp.db)=0 v(xcmp.tail)={vdd}
.nodeset v(d1a)={vcm} v(d1b)={vcm} v(d1c)={vcm} v(d1d)={vcm} v(t2p)={vcm} v(t2n)={vcm}

.control
save v(clk) v(q) v(qb) v(dac) v(dacb) v(inp) v(inn) v(srcp) v(srcn) v(vdd) v(vref)
+ i(vdd) v(dlow) v(dlowb) v(dhigh) v(dhighb)
tran 5p 1000n 0 10p

let tclk = 97.65625e-9
let vhalf = mean(v(vdd)) / 2
let vrhalf = mean(v(vref)) / 2
compose expect values 1 0 1 0 0 1 0 0 1 1
compose edge values 0 0 0 0 0 0 0 0 0 0
compose qdelay values 0 0 0 0 0 0 0 0 0 0
compose dacdelay values 0 0 0 0 0 0 0 0 0 0
compose dacbdelay values 0 0 0 0 0 0 0 0 0 0

* check each decision, time its q, dac and dacb edges
let state = 0
let k = 0
while k lt 10
  let rise = k + 1
  let tc = -1
  meas tran tc when v(clk)=$&vhalf rise=$&rise
  if tc lt 0
    echo "error: clock edge $&rise not found"
    quit 1
  end
  let edge[k] = tc
  let tsample = tc + tclk / 2
  let qnow = -1
  meas tran qnow find v(q) at=$&tsample
  let bit = qnow gt vhalf
  if bit ne expect[k]
    echo "error: decision $&rise is $&bit against the expected bit"
    quit 1
  end
  if bit ne state
    let tq = -1
    let tdac = -1
    let tdacb = -1
    meas tran tq when v(q)=$&vhalf cross=1 td=$&tc
    meas tran tdac when v(dac)=$&vrhalf cross=1 td=$&tc
    meas tran tdacb when v(dacb)=$&vrhalf cross=1 td=$&tc
    if tq lt tc or tdac lt tc or tdacb lt tc
      echo "error: no output edge after clock $&rise"
      quit 1
    end
    let qdelay[k] = tq - tc
    let dacdelay[k] = tdac - tc
    let dacbdelay[k] = tdacb - tc
  end
  let state = bit
  let k = k + 1
end

* delay to q at 10 mV and at 1 mV, worse of both directions
let delay_10mv_ns = max(qdelay[0], qdelay[1]) * 1e9
let delay_1mv_ns = max(max(qdelay[2], qdelay[3]), max(qdelay[6], qdelay[8])) * 1e9

* delay to dac at 10 mV, and its rising less falling skew
let dac_fall_ns = dacdelay[0] * 1e9
let dac_rise_ns = dacdelay[1] * 1e9
let skew_dac_ps = (dacdelay[1] - dacdelay[0]) * 1e12
let skew_dacb_ps = (dacbdelay[0] - dacbdelay[1]) * 1e12
let skew_ps = max(abs(skew_dac_ps), abs(skew_dacb_ps))

* average comparator current over four toggling clocks
let tfrom = edge[0] - 1n
let tto = tfrom + 4 * tclk
let iavg = 0
meas tran iavg avg i(vdd) from=$&tfrom to=$&tto
let idd_ua = -iavg * 1e6
if idd_ua le 0
  echo "error: comparator supply current not measured"
  quit 1
end

* kickback at the inputs after the first edge
let kdiff = abs(v(inp) - v(inn) - v(srcp) + v(srcn))
let kcm = abs(v(inp) - v(srcp))
let tk0 = edge[0]
let tk1 = tk0 + 10n
let kdmax = -1
let kcmax = -1
meas tran kdmax max kdiff from=$&tk0 to=$&tk1
meas tran kcmax max kcm from=$&tk0 to=$&tk1
if kdmax lt 0 or kcmax lt 0
  echo "error: kickback not measured"
  quit 1
end
let kick_diff_mv = kdmax * 1e3
let kick_cm_mv = kcmax * 1e3

* driver on-resistance at 10 uA
let tron = 800n
let vlow = -1
let vlowb = -1
let vhigh = -1
let vhighb = -1
meas tran vlow find v(dlow) at=$&tron
meas tran vlowb find v(dlowb) at=$&tron
meas tran vhigh find v(dhigh) at=$&tron
meas tran vhighb find v(dhighb) at=$&tron
if vlow lt 0 or vlowb lt 0 or vhigh lt 0 or vhighb lt 0
  echo "error: driver output levels not measured"
  quit 1
end
let vr = mean(v(vref))
let ron_down_ohm = max(vlow, vhighb) / 10u
let ron_up_ohm = max(vr - vhigh, vr - vlowb) / 10u

echo "delay_10mv_ns = $&delay_10mv_ns"
echo "delay_1mv_ns = $&delay_1mv_ns"
echo "dac_rise_ns = $&dac_rise_ns"
echo "dac_fall_ns = $&dac_fall_ns"
echo "skew_ps = $&skew_ps"
echo "idd_ua = $&idd_ua"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "ron_up_ohm = $&ron_up_ohm"
echo "ron_down_ohm = $&ron_down_ohm"

* offset after a 1 and after a 0, by bisection
* The decisions above already hold +-1 mV after either bit, so the search
* starts there. Each trial decides previous at the first edge and trial at
* the second, with steps of 50 ps at most.
destroy all
let search = 1m
let trials = 8
compose offset values 0 0
alterparam sequence = 0
alterparam tedge = 5n
let j = 0
while j lt 2
  let before = 1 - j
  let lo = -search
  let hi = search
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
    tran 5p 124n 0 50p

    * check the previous decision, then read the trial's
    let vh = mean(v(vdd)) / 2
    let qbefore = -10
    let qafter = -10
    meas tran qbefore find v(q) at=54n
    meas tran qafter find v(q) at=123n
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
    echo "error: the offset after a $&before lies outside +-1 mV"
    quit 1
  end
  let offset[j] = (lo + hi) / 2
  let j = j + 1
end

* memory: offset after a 1 less offset after a 0
let offset_one_mv = offset[0] * 1e3
let offset_zero_mv = offset[1] * 1e3
let memory_mv = offset_one_mv - offset_zero_mv
let memory_abs_mv = abs(memory_mv)
let resolution_mv = 2 * search / 2^trials * 1e3
echo "offset_one_mv = $&offset_one_mv"
echo "offset_zero_mv = $&offset_zero_mv"
echo "memory_mv = $&memory_mv"
echo "memory_abs_mv = $&memory_abs_mv"
echo "search resolution $&resolution_mv mV"
.endc
.end
