Second integrator differential loop gain
.option num_threads=1
.include int2_fixture.inc

* The resonator ends at int1's virtual grounds, held here at vcm
xdut xp xn dac dacb vcm op on fbp fbn cmc cmg ib2 vcm vcm vdd vss rudel_int2
vcmfb cmg cmc 0

* Loop break at fbp/fbn, antiphase voltage and current injection
vinject_p fbp op dc 0 ac 1
vinject_n fbn on dc 0 ac 1 180
iinject_p 0 op dc 0 ac 0
iinject_n 0 on dc 0 ac 0 180

.control
set num_threads=1
op
let x2 = v(op) - v(on)
let offset = v(xdut.vgp) - v(xdut.vgn)
if abs(x2) >= 10m
  echo "error: x2 = $&x2 V at the operating point"
  quit 1
end
if abs(offset) >= 1m
  echo "error: summing nodes differ by $&offset V at the operating point"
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
