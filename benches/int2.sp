Second integrator alone, differential loop gain at fbp/fbn
.option num_threads=1

* Supplies and common mode
vdd vdd 0 {vdd}
vss vss 0 0
vreference vcm_source 0 {vcm}
rreference vcm_source vcm 100

* Bias current
* A bench source stands in for rudel_bias's ib2 output, a cascoded PMOS
* source of about 10 uA. The resistor and capacitor are its output
* resistance and the wire and drain capacitance of that node.
ibias vdd ib2 dc 10u
rbias vdd ib2 20meg
cbias ib2 vss 70f

* x1 from vcm through OTA1's closed-loop output resistance, about 1 kOhm
xrx_p vcm xp vss sky130_fd_pr__res_high_po_0p69 l=1.1
xrx_n vcm xn vss sky130_fd_pr__res_high_po_0p69 l=1.1

* DAC driver's pull-down, held on from vcm, its mean level
xdrv_p dac vdd vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.138 nrs=0.138 sa=0 sb=0 sd=0
xdrv_n dacb vdd vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.138 nrs=0.138 sa=0 sb=0 sd=0

* Comparator input pair in its reset phase, as sized in rudel_comparator
* The tail switch is off and the reset switches hold both drains at vss.
xcomp_p da op ctail ctail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xcomp_n db on ctail ctail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xcomp_tail ctail vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcomp_rst_p da vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xcomp_rst_n db vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* The resonator ends at int1's virtual grounds, held here at vcm
xdut xp xn dac dacb vcm op on fbp fbn cmc cmg ib2 vcm vcm vdd vss rudel_int2
vcmfb cmg cmc 0

* Bench-only DC path, open above 0.2 mHz
* The summing nodes are inside the cell, so the path closes from each output
* back to x1 and through R2 rather than across C2.
lhold_p op xn 1e6
lhold_n on xp 1e6

* Loop break at fbp/fbn, antiphase voltage and current injection
vinject_p fbp op dc 0 ac 1
vinject_n fbn on dc 0 ac 1 180
iinject_p 0 op dc 0 ac 0
iinject_n 0 on dc 0 ac 0 180

* Seed the outputs, the summing nodes and the resistor networks near vcm
.nodeset v(op)={vcm} v(on)={vcm} v(xdut.vgp)={vcm} v(xdut.vgn)={vcm}
+ v(xdut.r2p)={vcm} v(xdut.r2n)={vcm} v(xdut.tp1)={vcm} v(xdut.tpm)={vcm} v(xdut.tp2)={vcm}
+ v(xdut.tn1)={vcm} v(xdut.tnm)={vcm} v(xdut.tn2)={vcm} v(xdut.snm)={vcm} v(xdut.spm)={vcm}

.control
set num_threads=1

* Check the operating point
op
let x2 = v(op) - v(on)
let offset = v(xdut.vgp) - v(xdut.vgn)
let out_cm = (v(op) + v(on))/2
echo "op: V(ib2) = $&v(ib2) V, output common mode = $&out_cm V"
if abs(x2) >= 10m
  echo "error: x2 = $&x2 V at the operating point"
  quit 1
end
if abs(offset) >= 1m
  echo "error: summing nodes differ by $&offset V at the operating point"
  quit 1
end
if abs(out_cm - v(vcm)) >= 50m
  echo "error: output common mode $&out_cm V is off vcm"
  quit 1
end

* Voltage injection
ac dec 20 1e3 5e9
let tv = -v(op)/v(fbp)

* Current injection
alter vinject_p acmag = 0
alter vinject_n acmag = 0
alter iinject_p acmag = 1
alter iinject_n acmag = 1
ac dec 20 1e3 5e9
let iforward = -i(vinject_p)
let ti = (1 - iforward)/iforward
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)

* Crossover and phase margin
let magnitude = mag(loop)
let phase = cph(loop)*180/pi
let count = length(magnitude)
let k = 1
let found = 0
while k < count
  if magnitude[k-1] >= 1 and magnitude[k] < 1
    let fraction = ln(magnitude[k-1])/(ln(magnitude[k-1]) - ln(magnitude[k]))
    let fc = exp(ln(frequency[k-1]) + fraction*(ln(frequency[k]) - ln(frequency[k-1])))
    let pm = 180 + phase[k-1] + fraction*(phase[k] - phase[k-1])
    let found = 1
    break
  end
  let k = k + 1
end
if found = 0
  echo "error: loop gain never crosses unity"
  quit 1
end
while pm > 180
  let pm = pm - 360
end
while pm <= -180
  let pm = pm + 360
end
let fc_mhz = real(fc)/1e6
let pm_deg = real(pm)
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
.endc
.end
