OTA1 gain, unity-gain frequency and offset for the model
.option num_threads=1

* The run folder holds these two, which include the corner's header and cells
.include params_header.inc
.include params_cells.inc

.include ../int1_fixture.inc

* Probe between the outputs and Cint
vprobe_p fbp op dc 0 ac 1
vprobe_n fbn on dc 0 ac 1 180
iprobe_p 0 fbp dc 0 ac 0
iprobe_n 0 fbn dc 0 ac 0 180

* Close the DC loop across Cint, open above 0.01 Hz
lhold_p fbp idum 1e15
lhold_n fbn iin 1e15

xdut iin idum dac vcm op on fbp fbn cmc cmc ib1 vdd vss rudel_int1

.control
set num_threads=1
save v(iin) v(idum) v(op) v(on) v(fbp) v(fbn) i(vprobe_p) i(vprobe_n)

* Check the operating point and keep its input and output
op
let vin = v(iin) - v(idum)
let vout = v(op) - v(on)
if abs(vin) > 1m
  echo "error: V(iin)-V(idum) = $&vin V at the operating point"
  quit 1
end
if abs(vout) > 10m
  echo "error: V(op)-V(on) = $&vout V at the operating point"
  quit 1
end
let ota1_vin_v = vin
let ota1_vout_v = vout
echo "ota1_vin_v = $&ota1_vin_v"
echo "ota1_vout_v = $&ota1_vout_v"

* Inject voltage
ac dec 20 10k 2g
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
* The current that Cint feeds straight through to the outputs is not gain.
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let gain = db(loop/ac1.beta)
let f = real(frequency)

* Read the in-band gain at 50 kHz
* OTA2's summing nodes float at DC in this fixture, and from about 30 kHz its
* own loop holds R2 at a virtual ground, while Cint still barely loads OTA1.
let k = 0
while f[$&k] < 50k
  let k = k + 1
end
let gain_db = real(gain[$&k])

* Find the dominant pole above it, where the gain falls 3 dB
while real(gain[$&k]) > gain_db - 3
  let k = k + 1
end
let km = k - 1
let g1 = real(gain[$&km]) - gain_db + 3
let g0 = real(gain[$&k]) - gain_db + 3
let ota1_pole_hz = f[$&km]*exp(ln(f[$&k]/f[$&km])*g1/(g1-g0))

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
let ota1_ugf_hz = f[$&km]*exp(ln(f[$&k]/f[$&km])*g1/(g1-g0))
let ota1_gain = 10^(gain_db/20)
echo "ota1_gain = $&ota1_gain"
echo "ota1_ugf_hz = $&ota1_ugf_hz"
echo "ota1_pole_hz = $&ota1_pole_hz"
.endc
.end
