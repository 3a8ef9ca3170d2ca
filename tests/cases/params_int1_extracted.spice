* Test netlist for the block parameter reader, written for tests/test_params.py
* rudel_int1, extracted
.subckt rudel_int1 iin idum dac vcm op on fbp fbn cmc cmg ib1 vdd vss
XM3 tail iin fn tail sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=60 ad=23.2 as=116 pd=164.6
X79 iin fbn sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
X159 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=29.7
X162 a_10_20# dac vss sky130_fd_pr__res_xhigh_po_0p69 l=29.7
X170 a_10_20# d2 vss sky130_fd_pr__res_xhigh_po_0p69 l=29.7
X173 d2 iin vss sky130_fd_pr__res_xhigh_po_0p69 l=29.7
X154 u1 vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=29.7
X163 u1 idum vss sky130_fd_pr__res_xhigh_po_0p69 l=29.7
C51 iin dac 0.00623f
C55 dac d2 0.31418f
C97 u1 d2 0.29626f
C302 d2 vss 0.56049f
C8 iin fn 24.82392f
.ends
