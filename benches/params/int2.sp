Second integrator resistors and capacitance for the model
.option num_threads=1

* The run folder holds these two, which include the corner's header and cells
.include params_header.inc
.include params_cells.inc

* Power the cell from the bias, with an input diode standing in for int1 on ib1
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
xbias ib1 ib2 ib3 vdd vss rudel_bias
xload1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
* Stand-in for the counter-electrode driver on ib3, an NMOS diode of two 4/1 units
xload3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* Drive x1, the DAC ports, both C2 and x2, and hold the resonator's ends
* Every node around the resistors is held, so each source below measures
* one network at a time.
vxp xp 0 dc {vcm}
vxn xn 0 dc {vcm}
vdac dac 0 dc {vcm}
vdacb dacb 0 dc {vcm}
vhold_fbp fbp 0 dc {vcm}
vhold_fbn fbn 0 dc {vcm} ac 0
vhold_op op 0 dc {vcm}
vhold_on on 0 dc {vcm}
vhold_res_iin res_iin 0 dc {vcm}
vhold_res_idum res_idum 0 dc {vcm}

xdut xp xn dac dacb vcm op on fbp fbn cmc cmc ib2 res_iin res_idum vdd vss rudel_int2

* Hold the summing nodes at vcm
vsum_p xdut.vgp 0 dc {vcm} ac 0
vsum_n xdut.vgn 0 {vcm}

* DAC2's network again, its res_xhigh_po units lengthened by their silicon
* temperature factor, which ngspice drops on their bodies
.include params_silicon.inc

* Seed the T-networks and the resonator arms near vcm
.nodeset v(xdut.tp1)={vcm} v(xdut.tpm)={vcm} v(xdut.tp2)={vcm} v(xdut.tn1)={vcm}
+ v(xdut.tnm)={vcm} v(xdut.tn2)={vcm} v(xdut.r2p)={vcm} v(xdut.r2n)={vcm}
+ v(xdut.snm)={vcm} v(xdut.spm)={vcm}

.csparam vcm_level={vcm}
.csparam vref_level={vref}

.control
set num_threads=1
save i(vsum_p) i(vhold_res_iin) i(vsilicon_sum)
let vplus = vcm_level + 0.1
let vminus = vcm_level - 0.1
set vplus = "$&vplus"
set vminus = "$&vminus"
set vrest = "$&vcm_level"
set vtop = "$&vref_level"

* Measure R2 from x1p to the summing node, 0.1 V either way
alter vxp dc = $vplus
op
set iplus = "$&i(vsum_p)"
alter vxp dc = $vminus
op
let r2_ohm = 0.2 / (($iplus) - i(vsum_p))
echo "r2_ohm = $&r2_ohm"
set r2_value = "$&r2_ohm"
alter vxp dc = $vrest

* Measure DAC2 between dac's two levels, 0 and vref
alter vdac dc = $vtop
op
set iplus = "$&i(vsum_p)"
alter vdac dc = 0
op
let rdac2_ohm = $vtop / (($iplus) - i(vsum_p))
echo "rdac2_ohm = $&rdac2_ohm"
alter vdac dc = $vrest

* Measure DAC2's output resistance from the summing node, less R2
alter vsum_p dc = $vplus
op
set iplus = "$&i(vsum_p)"
alter vsum_p dc = $vminus
op
let gsum = (i(vsum_p) - ($iplus)) / 0.2
let rdac2_output_ohm = 1 / (gsum - 1 / $r2_value)
echo "rdac2_output_ohm = $&rdac2_output_ohm"
alter vsum_p dc = $vrest

* The same two figures with the silicon factor
alter vsilicon_dac dc = $vtop
op
set iplus = "$&i(vsilicon_sum)"
alter vsilicon_dac dc = 0
op
let rdac2_silicon_ohm = $vtop / (($iplus) - i(vsilicon_sum))
echo "rdac2_silicon_ohm = $&rdac2_silicon_ohm"
alter vsilicon_dac dc = $vrest
alter vsilicon_sum dc = $vplus
op
set iplus = "$&i(vsilicon_sum)"
alter vsilicon_sum dc = $vminus
op
let rdac2_output_silicon_ohm = 0.2 / (i(vsilicon_sum) - ($iplus))
echo "rdac2_output_silicon_ohm = $&rdac2_output_silicon_ohm"
alter vsilicon_sum dc = $vrest

* Measure the resonator from x2n to iin, 0.1 V either way
alter vhold_on dc = $vplus
op
set iplus = "$&i(vhold_res_iin)"
alter vhold_on dc = $vminus
op
let rres_ohm = 0.2 / (($iplus) - i(vhold_res_iin))
echo "rres_ohm = $&rres_ohm"
alter vhold_on dc = $vrest

* Drive fbn, the current into the summing node is C2's
alter @vhold_fbn[acmag] = 1
ac dec 10 100k 10meg
let f = real(frequency)
let c2 = imag(i(vsum_p)) / (2*pi*f)
let k = 0
while f[$&k] < 1meg
  let k = k + 1
end
let c2_f = c2[$&k]
echo "c2_f = $&c2_f"

* Drive the summing node, less C2, for the rest of its capacitance
alter @vhold_fbn[acmag] = 0
alter @vsum_p[acmag] = 1
ac dec 10 100k 10meg
let f = real(frequency)
let csum = imag(-i(vsum_p)) / (2*pi*f)
let k = 0
while f[$&k] < 1meg
  let k = k + 1
end
let csum_f = csum[$&k]
echo "csum_f = $&csum_f"
.endc
.end
