First integrator alone, OTA1 loop gain over the feedback factor
.option num_threads=1

* Supplies and common mode
vdd vdd 0 {vdd}
vss vss 0 0
vreference vcm_source 0 {vcm}
rreference vcm_source vcm 100

* Bias current
* A bench source stands in for rudel_bias's ib1 output, a cascoded PMOS
* source of about 10 uA. The resistor and capacitor are its output
* resistance and the wire and drain capacitance of that node. The current
* stays at 10 uA at every corner, unlike the constant-gm bias, so the ota1
* bench with rudel_bias remains the check of the bias across corners.
ibias vdd ib1 dc 10u
rbias vdd ib1 20meg
cbias ib1 vss 70f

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

* Load with the second integrator's input resistors
* Two res_high_po units of 50 kOhm per side run from each output to OTA2's
* summing nodes, as in rudel_int2. OTA2 holds those nodes at vcm in band, and
* the source here holds them at vcm at every frequency, so the resistors load
* OTA1 fully at its unity-gain frequency too, the heavier case.
xr2p_1 r2p op vss sky130_fd_pr__res_high_po_0p35 l=49.27
xr2p_2 sump r2p vss sky130_fd_pr__res_high_po_0p35 l=49.27
xr2n_1 r2n on vss sky130_fd_pr__res_high_po_0p35 l=49.27
xr2n_2 sumn r2n vss sky130_fd_pr__res_high_po_0p35 l=49.27
vsump sump vcm_source 0
vsumn sumn vcm_source 0

* Probe between the outputs and Cint
vprobe_p fbp op dc 0 ac 1
vprobe_n fbn on dc 0 ac 1 180
iprobe_p 0 fbp dc 0 ac 0
iprobe_n 0 fbn dc 0 ac 0 180

* Close the DC loop across Cint, open above 0.01 Hz
lhold_p fbp idum 1e15
lhold_n fbn iin 1e15

xdut iin idum dac vcm op on fbp fbn cmc cmc ib1 vdd vss rudel_int1

* Seed the resistor arrays near vcm
* res_xhigh_po has false operating points of hundreds of volts.
.nodeset v(iin)={vcm} v(idum)={vcm} v(op)={vcm} v(on)={vcm}
+ v(r2p)={vcm} v(r2n)={vcm}
+ v(xdut.d1)={vcm} v(xdut.d2)={vcm} v(xdut.d3)={vcm}
+ v(xdut.u1)={vcm} v(xdut.u2)={vcm} v(xdut.u3)={vcm}

.control
set num_threads=1
save v(iin) v(idum) v(op) v(on) v(fbp) v(fbn) v(ib1) i(vprobe_p) i(vprobe_n) v(vcm) v(xdut.u1) v(xdut.u3) v(xdut.d2)

* Check the operating point
* Repeat the operating point once on a slower gmin ramp if an array node left
* the rails: Newton does not converge from the seeds here, and dynamic gmin
* stepping at ff_hot once landed in res_xhigh_po's false state, with the
* dummy array's nodes at hundreds of volts.
op
let array_worst = abs(v(xdut.u1)-v(vcm)) + abs(v(xdut.u3)-v(vcm)) + abs(v(xdut.d2)-v(vcm))
if array_worst > 2
  echo "int1: the operating point left the rails, repeating it with gminfactor=3"
  option gminfactor=3
  op
end
let vin_offset = abs(v(iin)-v(idum))
let vout_offset = abs(v(op)-v(on))
let vout_cm = (v(op)+v(on))/2
echo "op: V(ib1) = $&v(ib1) V, output common mode = $&vout_cm V"
if vin_offset > 1m
  echo "error: V(iin)-V(idum) = $&vin_offset V at the operating point"
  quit 1
end
if vout_offset > 10m
  echo "error: V(op)-V(on) = $&vout_offset V at the operating point"
  quit 1
end

* Inject voltage
ac dec 20 10k 2g
set voltage_plot = $curplot
let tv = -(v(op)-v(on))/(v(fbp)-v(fbn))
let beta = (v(iin)-v(idum))/(v(fbp)-v(fbn))

* Inject current
alter @vprobe_p[acmag]=0
alter @vprobe_n[acmag]=0
alter @iprobe_p[acmag]=1
alter @iprobe_n[acmag]=1
ac dec 20 10k 2g
let idiff = i(vprobe_n)-i(vprobe_p)
let ti = -idiff/(idiff+2)

* Divide the loop gain by the feedback ratio
let loop = ({$voltage_plot}.tv*ti-1)/({$voltage_plot}.tv+ti+2)
let gain = db(loop/{$voltage_plot}.beta)
let f = real(frequency)

* Read the in-band gain at 50 kHz
let k = 0
while f[$&k] < 50k
  let k = k + 1
end
let gain_db = real(gain[$&k])

* Find the last downward 0 dB crossing
let k = length(gain) - 1
let km = k - 1
while km > 0
  if real(gain[$&km]) > 0
    break
  end
  let k = k - 1
  let km = k - 1
end
if km < 1
  echo "error: no unity-gain crossing in the sweep"
  quit 1
end
let g1 = real(gain[$&km])
let g0 = real(gain[$&k])
let ugf_mhz = f[$&km]*exp(ln(f[$&k]/f[$&km])*g1/(g1-g0))/1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
