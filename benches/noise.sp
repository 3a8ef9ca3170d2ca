Modulator input noise
.option num_threads=1

.include noise_fixture.inc

.include int1_nodesets.inc
.nodeset v(iin)={vcm} v(idum)={vcm} v(op)={vcm} v(on)={vcm} v(op2)={vcm} v(on2)={vcm}

.control
set num_threads=1
.include noise_standins.inc

* Take the spectra at x2, the comparator's input, with each stand-in's share
* Read there, the noise of every stage before the quantizer counts, the
* second integrator's included.
save all
noise v(op2,on2) ifar dec 50 0.1 80k 1
setplot previous
let f = real(frequency)
let ratio = inoise_spectrum/onoise_spectrum
let total = inoise_spectrum^2
let dac = (onoise_rstand_dac*ratio)^2
let dummy = (onoise_rstand_dum*ratio)^2
let resonator = (onoise_rstand_res_iin*ratio)^2 + (onoise_rstand_res_idum*ratio)^2
let dac2 = (onoise_rstand_dac2_1*ratio)^2 + (onoise_rstand_dac2_2*ratio)^2
let dac2 = dac2 + (onoise_rstand_dacb2_1*ratio)^2 + (onoise_rstand_dacb2_2*ratio)^2

* Integrate to 80 kHz, holding the last density
* ngspice's own integrated input noise scales each step's lower end by the
* gain at its upper end and reads about 4 % high on this integrator.
let hi = length(f) - 1
let lo = hi - 1
let df = f[1,$&hi] - f[0,$&lo]
let fend = 80k - f[$&hi]
let int_total = mean(df*(total[1,$&hi]+total[0,$&lo])/2)*length(df) + total[$&hi]*fend
let int_dac = mean(df*(dac[1,$&hi]+dac[0,$&lo])/2)*length(df) + dac[$&hi]*fend
let int_dummy = mean(df*(dummy[1,$&hi]+dummy[0,$&lo])/2)*length(df) + dummy[$&hi]*fend
let int_res = mean(df*(resonator[1,$&hi]+resonator[0,$&lo])/2)*length(df) + resonator[$&hi]*fend
let int_dac2 = mean(df*(dac2[1,$&hi]+dac2[0,$&lo])/2)*length(df) + dac2[$&hi]*fend

let in_rms_pa = sqrt(int_total)*1e12
let in_dac_pa = sqrt(int_dac)*1e12
let in_dummy_pa = sqrt(int_dummy)*1e12
let in_res_pa = sqrt(int_res)*1e12
let in_dac2_pa = sqrt(int_dac2)*1e12
let in_rest_pa = sqrt(int_total-int_dac-int_dummy-int_res-int_dac2)*1e12
let rdac_kohm = $rdac/1e3
let rdummy_kohm = $rdum/1e3
let rres_iin_mohm = $rres_iin/1e6
let rres_idum_mohm = $rres_idum/1e6
let rdac2_kohm = $rdac2/1e3

echo "in_rms_pa = $&in_rms_pa"
echo "in_rms_pa is a .noise estimate of the whole modulator, read at x2, and includes the 4kT/R of DAC1's and the dummy's arrays, of the resonator and of DAC2's res_xhigh_po arms through linear stand-ins of $&rdac_kohm kohm, $&rdummy_kohm kohm, $&rres_iin_mohm and $&rres_idum_mohm Mohm and 4 x $&rdac2_kohm kohm"
echo "in_dac_pa = $&in_dac_pa"
echo "in_dummy_pa = $&in_dummy_pa"
echo "in_res_pa = $&in_res_pa"
echo "in_dac2_pa = $&in_dac2_pa"
echo "in_rest_pa = $&in_rest_pa"

* Find the resonance that the resonator closes around both integrators
* M is the current that both T-networks return against the electrode current.
* Closed into iin and idum, the loop peaks as 1/(1 - M) at sqrt(g) fs/(2 pi),
* where M is in phase with the input. A feedback of the wrong sign gives no peak.
ac dec 50 1k 1meg
let returned = i(vmeter_res_iin) - i(vmeter_res_idum)
let closed = mag(1/(1 - returned))
let fa = real(frequency)
let count = length(closed)
let k = 1
let kpeak = 0
while k < count - 1
  if closed[k] > closed[k-1] and closed[k] >= closed[k+1]
    if kpeak = 0
      let kpeak = k
    end
    if closed[k] > closed[kpeak]
      let kpeak = k
    end
  end
  let k = k + 1
end
if kpeak = 0
  echo "error: no resonance in the loop that the resonator closes, so it is missing or of the wrong sign"
  quit 1
end

* Interpolate the peak on a parabola in log frequency
let ylo = ln(closed[kpeak-1])
let ymid = ln(closed[kpeak])
let yhi = ln(closed[kpeak+1])
let step = ln(fa[kpeak+1]/fa[kpeak])
let shift = 0.5*(ylo - yhi)/(ylo - 2*ymid + yhi)
let fz = fa[kpeak]*exp(shift*step)
let resonance_khz = fz/1e3
let resonator_g = (2*pi*fz/10.24e6)^2
let resonance_q = closed[kpeak]
echo "resonance_khz = $&resonance_khz"
echo "resonator_g = $&resonator_g"
echo "resonance_peak = $&resonance_q"
.endc
.end
