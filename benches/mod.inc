* RUDEL modulator bench, shared by mod and mod_1ua
.option num_threads=1
* Damp the trapezoidal rule slightly (xmu 0.49 against its 0.5), because the
* plain rule collapsed its step near a close decision at ss_cold and did not
* finish a 500-clock run in 30 minutes. Gear and xmu 0.4 finish too, but their
* damping raises the peak of x2 at ff_hot from 245 mV to 656 and 750 mV.
.option method=trap xmu=0.49
.include ../spice/rudel_modulator.spice

.param tclk=97.65625n
.param nlevel=250
.param ilev=0
.csparam ilevel_fixed={ilevel}
.csparam vcm_nominal={vcm}
.csparam vdd_nominal={vdd}
.param rforce=1

.include mod_supplies.inc

* clock through a 200 ohm source with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clks clk 200

.include step_markers.inc

* electrode: faradaic current across the double layer, Rs to the solution
ifar ndl iin pwl(0 {-ilev} {(nlevel+0.5)*tclk} {-ilev} {(nlevel+0.5)*tclk+1n} {ilev})
.include mod_loop.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* measure RDAC1 at DC with iin held at vcm, dac low and no input
* full scale is that DAC1 current with the vref that reaches the pin
op
let vacross = abs(v(iin) - v(xdut.dac))
if vacross < 0.5 or vacross > 0.7
  echo "error: DAC1 has $&vacross V across it at the operating point, not vref/2"
  quit 1
end
let rdac1 = (v(iin) - v(xdut.dac)) / (-i(vforce))
if rdac1 < 100k or rdac1 > 2meg
  echo "error: DAC1 resistance $&rdac1 out of range"
  quit 1
end
let level = 0.5 * v(vref) / (2 * rdac1)
if ilevel_fixed gt 0
  let level = ilevel_fixed
end
let rdac1_kohm = rdac1 / 1000
set rdac1_text = "$&rdac1_kohm"
alterparam ilev = $&level
alterparam rforce = 1e15
reset

* convert from the defined state, 250 clocks a level from the first rising edge
save v(vdd) v(vref) v(vcm) v(clk) v(dout) i(vrs) i(vdd) i(vref) i(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
save v(iin) v(idum) v(xdut.dac) v(xdut.dacb)
* Away from the markers the truncation error sets the step, up to 5 ns.
* A Newton iterate can still carry a res_xhigh_po unit past the voltage at
* which the kit's body expression turns negative, and the run then stays in
* that false state, with the array's nodes at hundreds of volts. Each loop node
* and vcm are checked against the rails, and a run that left them is repeated
* once with a 4 ns cap, which takes another sequence of steps.
foreach cap 5n 4n
  tran 1n 48.9u 0 $cap
  let outside = 0
  foreach node iin idum xdut.dac xdut.dacb xdut.x1p xdut.x1n xdut.x2p xdut.x2n
    if vecmin(v($node)) lt -0.5 or vecmax(v($node)) gt vdd_nominal + 0.5
      let outside = 1
    end
  end
  if vecmax(abs(v(vcm) - vcm_nominal)) gt 0.1
    let outside = 1
  end
  if outside = 0
    break
  end
  echo "mod: the run with steps up to $cap left the physical range"
end
if outside ne 0
  echo "error: the run left the physical range on both step caps"
  quit 1
end

* power drawn from every supply
let psupply = -(v(vdd) * i(vdd) + v(vref) * i(vref) + v(vcm) * i(vcm))
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let x1abs = abs(x1)
let x2abs = abs(x2)
meas tran x1_peak max x1abs from=1u
meas tran x2_peak max x2abs from=1u
let x1_peak_mv = 1000 * x1_peak
let x2_peak_mv = 1000 * x2_peak
echo "x1_peak_mv = $&x1_peak_mv"
echo "x2_peak_mv = $&x2_peak_mv"

* take full scale from the mean vref at the pin over both measured windows
let vref_neg = -1
let vref_pos = -1
let vcm_neg = -1
let vcm_pos = -1
meas tran vref_neg avg v(vref) from=4.93164u to=24.46289u
meas tran vref_pos avg v(vref) from=29.34570u to=48.87695u
meas tran vcm_neg avg v(vcm) from=4.93164u to=24.46289u
meas tran vcm_pos avg v(vcm) from=29.34570u to=48.87695u
if vref_neg lt 0 or vref_pos lt 0 or vcm_neg lt 0 or vcm_pos lt 0
  echo "error: reference levels at the pins not measured"
  quit 1
end
* the mean current that the IP draws from vref over both windows, for the
* reference's buffer (vref's ammeter reads negative while the IP draws)
let iref_neg = 1
let iref_pos = 1
meas tran iref_neg avg i(vref) from=4.93164u to=24.46289u
meas tran iref_pos avg i(vref) from=29.34570u to=48.87695u
if iref_neg ge 0 or iref_pos ge 0
  echo "error: vref's current not measured, or the IP does not draw from vref"
  quit 1
end
let vref_current_ua = -1e6 * (iref_neg + iref_pos) / 2
let vref_pin_v = (vref_neg + vref_pos) / 2
let vcm_offset_mv = 1000 * ((vcm_neg + vcm_pos) / 2 - vref_pin_v / 2)
let vref_step_uv = 1e6 * (vref_pos - vref_neg)
let ifs = vref_pin_v / (2 * $rdac1_text * 1000)
let ifs_ua = ifs * 1e6
echo "$&ifs" > mod.ifs
echo "vref_pin_v = $&vref_pin_v"
echo "vref_step_uv = $&vref_step_uv"
echo "vref_current_ua = $&vref_current_ua"
echo "vcm_offset_mv = $&vcm_offset_mv"
echo "ifs_ua = $&ifs_ua"
echo "rdac1_kohm = $rdac1_text"

* hand the waveforms to the post script
wrdata mod.dat v(clk) v(dout) i(vrs) psupply x1 x2
.endc
