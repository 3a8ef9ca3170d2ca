v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rudel_bias: constant-gm reference} 40 -60 0 0 0.8 0.8 {}
T {Beta multiplier core} 40 40 0 0 0.5 0.5 {}
T {mirror, L=2 for output resistance, W=16 for 0.2 V overdrive} 170 110 0 0 0.2 0.2 {}
T {cascode, L=1 and wide for low Vsg} 970 110 0 0 0.2 0.2 {}
T {unit diode, W/L=2 sets gm = 1/R} 1770 110 0 0 0.2 0.2 {}
T {K=4 device 1 of 4, repeated unit} 2570 110 0 0 0.2 0.2 {}
T {K=4 device 2 of 4, repeated unit} 170 330 0 0 0.2 0.2 {}
T {K=4 device 3 of 4, repeated unit} 970 330 0 0 0.2 0.2 {}
T {K=4 device 4 of 4, repeated unit} 1770 330 0 0 0.2 0.2 {}
T {mirror, as M1} 2570 330 0 0 0.2 0.2 {}
T {cascode, as M2} 170 550 0 0 0.2 0.2 {}
T {Output mirrors} 40 700 0 0 0.5 0.5 {}
T {ib1 source, as M1} 170 770 0 0 0.2 0.2 {}
T {ib1 cascode, as M2} 970 770 0 0 0.2 0.2 {}
T {ib2 source, as M1} 1770 770 0 0 0.2 0.2 {}
T {ib2 cascode, as M2} 2570 770 0 0 0.2 0.2 {}
T {ib3 source for the counter-electrode driver, as M1} 3370 770 0 0 0.2 0.2 {}
T {ib3 cascode, as M2} 4170 770 0 0 0.2 0.2 {}
T {Start-up} 40 920 0 0 0.5 0.5 {}
T {weak pull-up, 4 x L=15 in series keeps it near 0.3 uA} 170 990 0 0 0.2 0.2 {}
T {weak pull-up, 2 of 4} 970 990 0 0 0.2 0.2 {}
T {weak pull-up, 3 of 4} 1770 990 0 0 0.2 0.2 {}
T {weak pull-up, 4 of 4} 2570 990 0 0 0.2 0.2 {}
T {releases kick once vbn is up, far stronger than the pull-up} 170 1210 0 0 0.2 0.2 {}
T {pulls vbp low from the zero-current state} 970 1210 0 0 0.2 0.2 {}
T {Resistor array, units of L = 5.09 in one row with end dummies} 40 1360 0 0 0.5 0.5 {}
T {R1, 3 units, 8.8k: Iref = 10 uA with gm(M3) = 1/R} 170 1430 0 0 0.2 0.2 {}
T {R1 unit 2 of 3} 970 1430 0 0 0.2 0.2 {}
T {R1 unit 3 of 3} 1770 1430 0 0 0.2 0.2 {}
T {R2, 10 units, 29k: vcp 0.3 V below vbp leaves the mirrors 0.3 V of Vsd} 2570 1430 0 0 0.2 0.2 {}
T {R2 unit 2 of 10} 170 1650 0 0 0.2 0.2 {}
T {R2 unit 3 of 10} 970 1650 0 0 0.2 0.2 {}
T {R2 unit 4 of 10} 1770 1650 0 0 0.2 0.2 {}
T {R2 unit 5 of 10} 2570 1650 0 0 0.2 0.2 {}
T {R2 unit 6 of 10} 170 1870 0 0 0.2 0.2 {}
T {R2 unit 7 of 10} 970 1870 0 0 0.2 0.2 {}
T {R2 unit 8 of 10} 1770 1870 0 0 0.2 0.2 {}
T {R2 unit 9 of 10} 2570 1870 0 0 0.2 0.2 {}
T {R2 unit 10 of 10} 170 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 150 0 0 {name=M1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 180 0 0 {name=l1 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 80 150 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 120 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 150 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=M2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 180 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 150 0 1 {name=l6 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 920 120 0 0 {name=l7 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 920 150 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 120 0 0 {name=l13 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2480 150 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l15 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 2520 150 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 370 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 340 0 0 {name=l17 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 80 370 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 400 0 0 {name=l19 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 120 370 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 370 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 340 0 0 {name=l21 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 880 370 0 1 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 400 0 0 {name=l23 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 920 370 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 370 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l25 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l27 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 370 0 0 {name=M8 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l29 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2480 370 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2520 340 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 590 0 0 {name=M9 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 620 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 80 590 0 1 {name=l34 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 560 0 0 {name=l35 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 120 590 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 810 0 0 {name=M10 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 840 0 0 {name=l43 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 80 810 0 1 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 780 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 810 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 810 0 0 {name=M11 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 840 0 0 {name=l47 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 880 810 0 1 {name=l48 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 920 780 0 0 {name=l49 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 920 810 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 810 0 0 {name=M12 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 840 0 0 {name=l51 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 810 0 0 {name=M13 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 840 0 0 {name=l55 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 2480 810 0 1 {name=l56 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2520 780 0 0 {name=l57 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 2520 810 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 810 0 0 {name=M20 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 840 0 0 {name=l93 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 3280 810 0 1 {name=l94 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3320 780 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 810 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 810 0 0 {name=M21 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 840 0 0 {name=l97 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 4080 810 0 1 {name=l98 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4120 780 0 0 {name=l99 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 4120 810 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1030 0 0 {name=M14 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1060 0 0 {name=l59 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1030 0 0 {name=M15 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1060 0 0 {name=l63 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 880 1030 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l65 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1030 0 0 {name=M16 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1060 0 0 {name=l67 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1680 1030 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l69 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1030 0 0 {name=M17 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1060 0 0 {name=l71 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2480 1030 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l73 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1250 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1220 0 0 {name=l75 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 80 1250 0 1 {name=l76 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 1280 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1250 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=M19 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 880 1250 0 1 {name=l80 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 1470 0 0 {name=R1A L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1440 0 0 {name=l200 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l201 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 80 1470 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1470 0 0 {name=R1B L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1440 0 0 {name=l203 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 900 1500 0 0 {name=l204 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 880 1470 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 1470 0 0 {name=R1C L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1440 0 0 {name=l206 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1470 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 1470 0 0 {name=R2A L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1440 0 0 {name=l209 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2500 1500 0 0 {name=l210 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 2480 1470 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 1690 0 0 {name=R2B L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1660 0 0 {name=l212 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 100 1720 0 0 {name=l213 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 80 1690 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1690 0 0 {name=R2C L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1660 0 0 {name=l215 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 900 1720 0 0 {name=l216 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 880 1690 0 1 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 1690 0 0 {name=R2D L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1660 0 0 {name=l218 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 1700 1720 0 0 {name=l219 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 1680 1690 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 1690 0 0 {name=R2E L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1660 0 0 {name=l221 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 2500 1720 0 0 {name=l222 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 2480 1690 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 1910 0 0 {name=R2F L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1880 0 0 {name=l224 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 100 1940 0 0 {name=l225 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 80 1910 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1910 0 0 {name=R2G L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1880 0 0 {name=l227 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 900 1940 0 0 {name=l228 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 880 1910 0 1 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 1910 0 0 {name=R2H L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1880 0 0 {name=l230 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 1700 1940 0 0 {name=l231 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 1680 1910 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 1910 0 0 {name=R2I L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1880 0 0 {name=l233 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 2500 1940 0 0 {name=l234 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 2480 1910 0 1 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 2130 0 0 {name=R2J L=5.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2100 0 0 {name=l236 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 100 2160 0 0 {name=l237 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 80 2130 0 1 {name=l238 sig_type=std_logic lab=vss}
C {devices/opin.sym} 100 2390 0 0 {name=p89 lab=ib1}
C {devices/opin.sym} 900 2390 0 0 {name=p90 lab=ib2}
C {devices/opin.sym} 1700 2390 0 0 {name=p101 lab=ib3}
C {devices/iopin.sym} 2500 2390 0 0 {name=p91 lab=vdd}
C {devices/iopin.sym} 3300 2390 0 0 {name=p92 lab=vss}
