Comparator alone, clock to q with the DAC driver and the decimator as loads
.option num_threads=1

.param tclk=97.65625n
.param tedge=20n

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* Feed vref as the mod bench does
vref_source vref_buffer 0 {vref}
rref_source vref_buffer vref 100
cref_decoupling vref 0 100p

* Clock through 200 ohm with 0.2 ns edges, first rising edge at tedge
vclk clks 0 pulse(0 {vdd} {tedge-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clks clk 200

* Step the input by +-10 mV in the low half of each clock
* The decisions are 1 0 1 0 from the reset state.
.param tswitch={tedge+tclk/2}
vincm cm 0 {vcm}
vhalfp srcp cm pwl(
+ 0 5m {tswitch} 5m {tswitch+1n} -5m
+ {tswitch+tclk} -5m {tswitch+tclk+1n} 5m
+ {tswitch+2*tclk} 5m {tswitch+2*tclk+1n} -5m)
vhalfn cm srcn pwl(
+ 0 5m {tswitch} 5m {tswitch+1n} -5m
+ {tswitch+tclk} -5m {tswitch+tclk+1n} 5m
+ {tswitch+2*tclk} 5m {tswitch+2*tclk+1n} -5m)

* Feed the inputs through the second integrator's output impedance
rsrcp srcp inp 2k
rsrcn srcn inn 2k
cinp inp 0 0.5p
cinn inn 0 0.5p

xcmp inp inn clk q qb dout doutb vdd vss rudel_comparator

* Load q and qb with the DAC driver's inverters on the vref rail
* The devices are those of rudel_dac_driver, with its junction areas.
xdrive_up dac q vref vref sky130_fd_pr__pfet_01v8_lvt l=0.35 w=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0
xdrive_down dac q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0
xdriveb_up dacb qb vref vref sky130_fd_pr__pfet_01v8_lvt l=0.35 w=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0
xdriveb_down dacb qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0

* Add the top level's routes
cw_q q vss 5f
cw_qb qb vss 5f
cw_dac dac vss 20f
cw_dacb dacb vss 20f
cw_dout dout vss 10f
cw_doutb doutb vss 10f

* Load dout and doutb with the decimator's route and input
.include decimator_input.inc
xdecimator dout vdd vss decimator_input
xdecimatorb doutb vdd vss decimator_input

* Load dac with DAC1 and a DAC2 arm and dacb with the other arm, far ends at vcm
xd1a dac d1a vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1b d1a d1b vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1c d1b d1c vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1d d1c d1d vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1e d1d vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd2pa dac t2p vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3
xd2pc t2p vcm vss sky130_fd_pr__res_high_po_0p35 L=4
xd2pb t2p vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3
xd2na dacb t2n vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3
xd2nc t2n vcm vss sky130_fd_pr__res_high_po_0p35 L=4
xd2nb t2n vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3

* Start from the reset state with q low
.ic v(q)=0 v(qb)={vdd} v(dac)={vref} v(dacb)=0
+ v(xcmp.outp)=0 v(xcmp.outn)=0 v(xcmp.da)=0 v(xcmp.db)=0
.nodeset v(d1a)={vcm} v(d1b)={vcm} v(d1c)={vcm} v(d1d)={vcm} v(t2p)={vcm} v(t2n)={vcm}

.control
set num_threads=1
save v(clk) v(q) v(qb) v(dout) v(doutb) v(vdd) i(vdd)
tran 5p 410n 0 10p

let tclk = 97.65625e-9
let vhalf = mean(v(vdd)) / 2
let vlow = 0.1 * mean(v(vdd))
let vhigh = 0.9 * mean(v(vdd))
compose expect values 1 0 1 0
compose qdelay values 0 0 0 0
compose qbdelay values 0 0 0 0
compose doutdelay values 0 0 0 0
compose doutedge values 0 0 0 0
compose edge values 0 0 0 0

* Check each decision and time its q, qb and dout edges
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
  let tsample = tc + 48n
  let qnow = -1
  let doutnow = -1
  meas tran qnow find v(q) at=$&tsample
  meas tran doutnow find v(dout) at=$&tsample
  if qnow lt -0.5 or doutnow lt -0.5
    echo "error: decision $&rise not read"
    quit 1
  end
  let bit = qnow gt vhalf
  if bit ne expect[k]
    echo "error: decision $&rise is $&bit against the expected bit"
    quit 1
  end
  if (doutnow gt vhalf) ne bit
    echo "error: dout does not follow q at decision $&rise"
    quit 1
  end
  let tq = -1
  let tqb = -1
  let tdout = -1
  let tfirst = -1
  let tlast = -1
  meas tran tq when v(q)=$&vhalf cross=1 td=$&tc
  meas tran tqb when v(qb)=$&vhalf cross=1 td=$&tc
  meas tran tdout when v(dout)=$&vhalf cross=1 td=$&tc
  if bit
    meas tran tfirst when v(dout)=$&vlow rise=1 td=$&tc
    meas tran tlast when v(dout)=$&vhigh rise=1 td=$&tc
  else
    meas tran tfirst when v(dout)=$&vhigh fall=1 td=$&tc
    meas tran tlast when v(dout)=$&vlow fall=1 td=$&tc
  end
  if tq lt tc or tqb lt tc or tdout lt tc or tfirst lt tc or tlast lt tfirst
    echo "error: no output edge after clock $&rise"
    quit 1
  end
  let qdelay[k] = tq - tc
  let qbdelay[k] = tqb - tc
  let doutdelay[k] = tdout - tc
  let doutedge[k] = tlast - tfirst
  let k = k + 1
end

* Clock to q at 10 mV, the worse direction, and the same for dout
let delay_10mv_ns = vecmax(qdelay) * 1e9
let delay_qb_ns = vecmax(qbdelay) * 1e9
let dout_delay_ns = vecmax(doutdelay) * 1e9
let dout_edge_ns = vecmax(doutedge) * 1e9

* Average supply current over the four decisions
let tfrom = edge[0] - 1n
let tto = tfrom + 4 * tclk
let iavg = 0
meas tran iavg avg i(vdd) from=$&tfrom to=$&tto
let idd_ua = -iavg * 1e6
if idd_ua le 0
  echo "error: supply current not measured"
  quit 1
end

echo "delay_10mv_ns = $&delay_10mv_ns"
echo "delay_qb_ns = $&delay_qb_ns"
echo "dout_delay_ns = $&dout_delay_ns"
echo "dout_edge_ns = $&dout_edge_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
