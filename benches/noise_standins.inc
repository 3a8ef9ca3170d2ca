* Operating point and stand-in values of the noise benches

save v(iin) v(idum) v(op) v(on) v(dac) v(vcm_dut) i(vdac) i(vmeter_vcm)
save i(vmeter_res_iin) i(vmeter_res_idum) i(vmeter_dac2) i(vmeter_dacb2)
save v(dac2_pin) v(dacb2_pin) v(xnext.tp1) v(xnext.tn1)

* Measure both arrays with 0.1 V across them, and step the ends of the
* resonator and of DAC2
alter @vcal_p[dc]=0.1
alter @vcal_n[dc]=0.1
alter @vmeter_res_iin[dc]=0.1
alter @vmeter_res_idum[dc]=0.1
alter @vstep_dac2[dc]=0.1
alter @vstep_dacb2[dc]=-0.1
op
let vdac2_cal = v(dac2_pin) - v(xnext.tp1)
let idac2_cal = i(vmeter_dac2)
let vdacb2_cal = v(dacb2_pin) - v(xnext.tn1)
let idacb2_cal = i(vmeter_dacb2)
set vdac2_cal = $&vdac2_cal
set idac2_cal = $&idac2_cal
set vdacb2_cal = $&vdacb2_cal
set idacb2_cal = $&idacb2_cal
let rdac_meas = (v(dac)-v(iin))/(-i(vdac))
let rdum_meas = (v(vcm_dut)-v(idum))/i(vmeter_vcm)
if rdac_meas < 100k or rdac_meas > 1meg or rdum_meas < 400k or rdum_meas > 4meg
  echo "error: array measurement out of range: $&rdac_meas and $&rdum_meas ohm"
  quit 1
end
set rdac = $&rdac_meas
set rdum = $&rdum_meas
alter rstand_dac = $rdac
alter rstand_dum = $rdum
let ires_iin_cal = i(vmeter_res_iin)
let ires_idum_cal = i(vmeter_res_idum)
set ires_iin_cal = $&ires_iin_cal
set ires_idum_cal = $&ires_idum_cal
alter @vcal_p[dc]=0
alter @vcal_n[dc]=0
alter @vmeter_res_iin[dc]=0
alter @vmeter_res_idum[dc]=0
alter @vstep_dac2[dc]=0
alter @vstep_dacb2[dc]=0

* Check the operating point
op
let vin_offset = abs(v(iin)-v(idum))
let vout_offset = abs(v(op)-v(on))
if vin_offset > 1m
  echo "error: V(iin)-V(idum) = $&vin_offset V at the operating point"
  quit 1
end
if vout_offset > 10m
  echo "error: V(op)-V(on) = $&vout_offset V at the operating point"
  quit 1
end

* Measure each resonator T-network from the 0.1 V step at its end
let rres_iin_meas = 0.1/(i(vmeter_res_iin) - $ires_iin_cal)
let rres_idum_meas = 0.1/(i(vmeter_res_idum) - $ires_idum_cal)
if rres_iin_meas < 3meg or rres_iin_meas > 40meg or rres_idum_meas < 3meg or rres_idum_meas > 40meg
  echo "error: resonator measurement out of range: $&rres_iin_meas and $&rres_idum_meas ohm"
  quit 1
end
set rres_iin = $&rres_iin_meas
set rres_idum = $&rres_idum_meas
alter rstand_res_iin = $rres_iin
alter rstand_res_idum = $rres_idum

* Measure DAC2's first arm on each side from the step at its port
let rdac2_meas = ($vdac2_cal - (v(dac2_pin) - v(xnext.tp1)))/($idac2_cal - i(vmeter_dac2))
let rdacb2_meas = ($vdacb2_cal - (v(dacb2_pin) - v(xnext.tn1)))/($idacb2_cal - i(vmeter_dacb2))
if rdac2_meas < 20k or rdac2_meas > 200k or rdacb2_meas < 20k or rdacb2_meas > 200k
  echo "error: DAC2 arm measurement out of range: $&rdac2_meas and $&rdacb2_meas ohm"
  quit 1
end
set rdac2 = $&rdac2_meas
set rdacb2 = $&rdacb2_meas
alter rstand_dac2_1 = $rdac2
alter rstand_dac2_2 = $rdac2
alter rstand_dacb2_1 = $rdacb2
alter rstand_dacb2_2 = $rdacb2
