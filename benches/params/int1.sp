First integrator capacitances and arrays for the model
.option num_threads=1

* The run folder holds these two, which include the corner's header and cells
.include params_header.inc
.include params_cells.inc

* Power the cell from the bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
xbias ib1 ib2 ib3 vdd vss rudel_bias
* Stand-in for the counter-electrode driver on ib3, an NMOS diode of two 4/1 units
xload3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* Model the electrode, its series branch metered
* The 5 pF at the input stays on iin and counts as part of Cp.
vmeter_cell iin ncell 0
cdl ncell ndl 20p
rct ncell ndl 1meg
rs ndl vcm 10k
cin iin 0 5p

* Hold both inputs, both Cint plates and the DAC1 end
* The OTA runs open with its inputs held, and only capacitance couples fbn
* to iin, so the current in vhold_iin measures Cint and the input's own load.
vhold_iin iin 0 dc {vcm} ac 0
vhold_idum idum 0 dc {vcm}
vhold_fbn fbn 0 dc {vcm} ac 0
vhold_fbp fbp 0 dc {vcm}
vhold_dac dac 0 dc {vcm}

xdut iin idum dac vcm op on fbp fbn cmc cmc ib1 vdd vss rudel_int1

* Load with the second integrator as in the first-integrator fixture
xnext op on dac2 dacb2 vcm op2 on2 op2 on2 cmc2 cmc2 ib2 vcm vcm vdd vss rudel_int2
rdac2 vcm dac2 2k
rdacb2 vcm dacb2 2k
lhold2_n on2 dac2 1e15
lhold2_p op2 dacb2 1e15

.include ../int1_nodesets.inc
.nodeset v(op)={vcm} v(on)={vcm} v(op2)={vcm} v(on2)={vcm}

.control
set num_threads=1
save v(iin) v(idum) v(dac) i(vhold_iin) i(vhold_idum) i(vmeter_cell)

* Measure DAC1 with dac low, vref/2 across it as in the mod bench
alter vhold_dac dc = 0
op
let rdac1_ohm = (v(iin) - v(dac)) / (-i(vhold_iin) - i(vmeter_cell))
echo "rdac1_ohm = $&rdac1_ohm"
let vplus = v(iin) + 0.1
let vminus = v(iin) - 0.1
set vplus = "$&vplus"
set vminus = "$&vminus"
set vrest = "$&v(iin)"
alter vhold_dac dc = $vrest

* Measure the dummy array with 0.1 V either way across it
alter vhold_idum dc = $vplus
op
let iplus = -i(vhold_idum)
set iplus = "$&iplus"
alter vhold_idum dc = $vminus
op
let iminus = -i(vhold_idum)
let rdummy_ohm = 0.2 / (($iplus) - iminus)
echo "rdummy_ohm = $&rdummy_ohm"
alter vhold_idum dc = $vrest

* Drive fbn, the current into iin is Cint's
alter @vhold_fbn[acmag] = 1
ac dec 10 100k 10meg
let f = real(frequency)
let cint = imag(i(vhold_iin)) / (2*pi*f)
let k = 0
while f[$&k] < 1meg
  let k = k + 1
end
let cint_f = cint[$&k]
let cint_100k_f = cint[0]
let cint_10meg_f = cint[length(f) - 1]
echo "cint_f = $&cint_f"
echo "cint_100k_f = $&cint_100k_f"
echo "cint_10meg_f = $&cint_10meg_f"

* Drive iin, less the electrode's series branch, less Cint
alter @vhold_fbn[acmag] = 0
alter @vhold_iin[acmag] = 1
ac dec 10 100k 10meg
let f = real(frequency)
let ctotal = imag(-i(vhold_iin) - i(vmeter_cell)) / (2*pi*f)
let k = 0
while f[$&k] < 1meg
  let k = k + 1
end
let ctotal_f = ctotal[$&k]
let ctotal_100k_f = ctotal[0]
let ctotal_10meg_f = ctotal[length(f) - 1]
echo "ctotal_f = $&ctotal_f"
echo "ctotal_100k_f = $&ctotal_100k_f"
echo "ctotal_10meg_f = $&ctotal_10meg_f"
.endc
.end
