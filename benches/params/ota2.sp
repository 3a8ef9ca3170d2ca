OTA2 gain, unity-gain frequency and offset for the model
.option num_threads=1

* The run folder holds these two, which include the corner's header and cells
.include params_header.inc
.include params_cells.inc

.include ../int2_fixture.inc

* The resonator ends at int1's virtual grounds, held here at vcm
xdut xp xn dac dacb vcm op on fbp fbn cmc cmc ib2 vcm vcm vdd vss rudel_int2

* Probe between the outputs and C2
vprobe_p fbp op dc 0 ac 1
vprobe_n fbn on dc 0 ac 1 180
iprobe_p 0 fbp dc 0 ac 0
iprobe_n 0 fbn dc 0 ac 0 180

.control
set num_threads=1
save v(xdut.vgp) v(xdut.vgn) v(op) v(on) v(fbp) v(fbn) i(vprobe_p) i(vprobe_n)

* Check the operating point and keep its input and output
op
let vin = v(xdut.vgp) - v(xdut.vgn)
let vout = v(op) - v(on)
if abs(vin) > 1m
  echo "error: summing nodes differ by $&vin V at the operating point"
  quit 1
end
if abs(vout) > 10m
  echo "error: x2 = $&vout V at the operating point"
  quit 1
end
let ota2_vin_v = vin
let ota2_vout_v = vout
echo "ota2_vin_v = $&ota2_vin_v"
echo "ota2_vout_v = $&ota2_vout_v"

* Inject voltage
ac dec 20 1k 5g
let tv = -(v(op)-v(on))/(v(fbp)-v(fbn))
let beta = (v(xdut.vgp)-v(xdut.vgn))/(v(fbp)-v(fbn))

* Inject current
alter @vprobe_p[acmag]=0
alter @vprobe_n[acmag]=0
alter @iprobe_p[acmag]=1
alter @iprobe_n[acmag]=1
ac dec 20 1k 5g
let idiff = i(vprobe_n)-i(vprobe_p)
let ti = -idiff/(idiff+2)

* Divide the loop gain by the feedback ratio
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let gain = db(loop/ac1.beta)
let f = real(frequency)

* Read the DC gain at the first point, 1 kHz
* The fixture's DC path opens above 0.2 mHz, and OTA2's own pole lies at 60 to
* 100 kHz, so the first-integrator bench's 50 kHz would read low here.
let gain_db = real(gain[0])

* Find the dominant pole, where the gain falls 3 dB
let k = 0
while real(gain[$&k]) > gain_db - 3
  let k = k + 1
end
let km = k - 1
let g1 = real(gain[$&km]) - gain_db + 3
let g0 = real(gain[$&k]) - gain_db + 3
let ota2_pole_hz = f[$&km]*exp(ln(f[$&k]/f[$&km])*g1/(g1-g0))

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
let ota2_ugf_hz = f[$&km]*exp(ln(f[$&k]/f[$&km])*g1/(g1-g0))
let ota2_gain = 10^(gain_db/20)
echo "ota2_gain = $&ota2_gain"
echo "ota2_pole_hz = $&ota2_pole_hz"
echo "ota2_ugf_hz = $&ota2_ugf_hz"
.endc
.end
