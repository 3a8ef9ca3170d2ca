v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=iin}
C {devices/ipin.sym} -400 -1160 0 0 {name=p2 lab=idum}
C {devices/ipin.sym} -400 -1120 0 0 {name=p3 lab=dac}
C {devices/ipin.sym} -400 -1080 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -400 -1040 0 0 {name=p5 lab=op}
C {devices/opin.sym} -400 -1000 0 0 {name=p6 lab=on}
C {devices/iopin.sym} -400 -960 0 0 {name=p7 lab=fbp}
C {devices/iopin.sym} -400 -920 0 0 {name=p8 lab=fbn}
C {devices/opin.sym} -400 -880 0 0 {name=p9 lab=cmc}
C {devices/ipin.sym} -400 -840 0 0 {name=p10 lab=cmg}
C {devices/ipin.sym} -400 -800 0 0 {name=p11 lab=ib1}
C {devices/iopin.sym} -400 -760 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 -720 0 0 {name=p13 lab=vss}
T {Bias from ib1} -40 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1320 0 0 {name=MB1C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -1320 0 0 {name=l14 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 -1350 0 1 {name=l15 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 20 -1290 0 1 {name=l16 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 20 -1320 0 1 {name=l17 sig_type=std_logic lab=vss}
T {cascode: MB1 drain at the sink drain voltage} 60 -1330 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=MB1 L=8 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l18 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l19 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {ib1 diode, one 10 uA sink unit} 60 -1210 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -1320 0 0 {name=MB2C L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1320 0 0 {name=l22 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 440 -1350 0 1 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 -1290 0 1 {name=l24 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 440 -1320 0 1 {name=l25 sig_type=std_logic lab=vss}
T {cascode: exact pmos reference} 480 -1330 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -1200 0 0 {name=MB2 L=8 W=26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1200 0 0 {name=l26 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 440 -1230 0 1 {name=l27 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 440 -1170 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -1200 0 1 {name=l29 sig_type=std_logic lab=vss}
T {20 uA for pb: two units halve the mirror gain of its noise} 480 -1210 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -1060 0 0 {name=MB3 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -1060 0 0 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 -1090 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -1030 0 1 {name=l32 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 -1060 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {pmos diode, two units} 480 -1070 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1060 0 0 {name=MB4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -1060 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -1090 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l36 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 -1060 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {5 uA into the ncas diode} 60 -1070 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -920 0 0 {name=MB5A L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -920 0 0 {name=l38 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l39 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 -890 0 1 {name=l40 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 20 -920 0 1 {name=l41 sig_type=std_logic lab=vss}
T {cascode replica at 5 uA} 60 -930 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -780 0 0 {name=MB5B L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l42 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l43 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l45 sig_type=std_logic lab=vss}
T {triode: sets the sink drain a little above its vdsat} 60 -790 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -640 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l46 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l47 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l48 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l49 sig_type=std_logic lab=vss}
T {start-up: conducts only while ncas is low, off by 0.2 V once biased} 60 -650 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -780 0 0 {name=MB6 L=8 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -780 0 0 {name=l50 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 440 -810 0 1 {name=l51 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 440 -750 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -780 0 1 {name=l53 sig_type=std_logic lab=vss}
T {5 uA from the pcas diode} 480 -790 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -920 0 0 {name=MB7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -920 0 0 {name=l54 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 440 -950 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -890 0 1 {name=l56 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 440 -920 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {weak diode: load headroom plus cascode vgs} 480 -930 0 0 0.16 0.16 {}
T {OTA1 folded cascode} 1000 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -1320 0 0 {name=MP0 L=2 W=168 nf=42 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1230 -1320 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1270 -1350 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 -1290 0 1 {name=l60 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1270 -1320 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {tail, 21 pmos units: 210 uA for 60 MHz into 3 pF} 1310 -1330 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -1200 0 0 {name=M1 L=0.5 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1200 0 0 {name=l62 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 1060 -1230 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 -1170 0 1 {name=l64 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1060 -1200 0 1 {name=l65 sig_type=std_logic lab=tail}
T {105 uA in weak inversion: gm 1.56 mS; 300 um2 against flicker} 1100 -1210 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -1200 0 0 {name=M2 L=0.5 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 -1200 0 0 {name=l66 sig_type=std_logic lab=idum}
C {devices/lab_pin.sym} 1480 -1230 0 1 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 -1170 0 1 {name=l68 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1480 -1200 0 1 {name=l69 sig_type=std_logic lab=tail}
T {matches M1, common centroid with it} 1520 -1210 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -1060 0 0 {name=MP1A L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1060 0 0 {name=l70 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1060 -1090 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l72 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1060 -1060 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {CMFB-driven load, 25 uA; L=1 keeps the cmc pole high} 1100 -1070 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -1060 0 0 {name=MP1B L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 -1060 0 0 {name=l74 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1480 -1090 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1030 0 1 {name=l76 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 1480 -1060 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {CMFB-driven load} 1520 -1070 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -920 0 0 {name=MPCA L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -920 0 0 {name=l78 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1060 -950 0 1 {name=l79 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1060 -890 0 1 {name=l80 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1060 -920 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {pmos cascode, wide for a low vdsat} 1100 -930 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -920 0 0 {name=MPCB L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 -920 0 0 {name=l82 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1480 -950 0 1 {name=l83 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l84 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1480 -920 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {pmos cascode} 1520 -930 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -780 0 0 {name=MNCA L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -780 0 0 {name=l86 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1060 -810 0 1 {name=l87 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1060 -750 0 1 {name=l88 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1060 -780 0 1 {name=l89 sig_type=std_logic lab=vss}
T {nmos cascode, wide: output swings to 0.35 V} 1100 -790 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -780 0 0 {name=MNCB L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -780 0 0 {name=l90 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1480 -810 0 1 {name=l91 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1480 -750 0 1 {name=l92 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1480 -780 0 1 {name=l93 sig_type=std_logic lab=vss}
T {nmos cascode} 1520 -790 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -640 0 0 {name=MN1A L=8 W=169 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -640 0 0 {name=l94 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1060 -670 0 1 {name=l95 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1060 -610 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -640 0 1 {name=l97 sig_type=std_logic lab=vss}
T {sink 130 uA, 13 units; L=8 against nfet flicker} 1100 -650 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -640 0 0 {name=MN1B L=8 W=169 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -640 0 0 {name=l98 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1480 -670 0 1 {name=l99 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1480 -610 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -640 0 1 {name=l101 sig_type=std_logic lab=vss}
T {sink 130 uA} 1520 -650 0 0 0.16 0.16 {}
T {CMFB difference pairs} 2040 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -1320 0 0 {name=MC0A L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -1320 0 0 {name=l102 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2100 -1350 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -1290 0 1 {name=l104 sig_type=std_logic lab=ct1}
C {devices/lab_pin.sym} 2100 -1320 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {pair tail, 10 uA} 2140 -1330 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -1320 0 0 {name=MC0B L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 -1320 0 0 {name=l106 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2520 -1350 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -1290 0 1 {name=l108 sig_type=std_logic lab=ct2}
C {devices/lab_pin.sym} 2520 -1320 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {pair tail, 10 uA} 2560 -1330 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -1200 0 0 {name=MC1 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -1200 0 0 {name=l110 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2100 -1230 0 1 {name=l111 sig_type=std_logic lab=ct1}
C {devices/lab_pin.sym} 2100 -1170 0 1 {name=l112 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 2100 -1200 0 1 {name=l113 sig_type=std_logic lab=ct1}
T {weak inversion for CMFB gain} 2140 -1210 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -1060 0 0 {name=MC2 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -1060 0 0 {name=l114 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2100 -1090 0 1 {name=l115 sig_type=std_logic lab=ct1}
C {devices/lab_pin.sym} 2100 -1030 0 1 {name=l116 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 2100 -1060 0 1 {name=l117 sig_type=std_logic lab=ct1}
T {reference side} 2140 -1070 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -1200 0 0 {name=MC3 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 -1200 0 0 {name=l118 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2520 -1230 0 1 {name=l119 sig_type=std_logic lab=ct2}
C {devices/lab_pin.sym} 2520 -1170 0 1 {name=l120 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 2520 -1200 0 1 {name=l121 sig_type=std_logic lab=ct2}
T {matches MC1} 2560 -1210 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -1060 0 0 {name=MC4 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 -1060 0 0 {name=l122 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2520 -1090 0 1 {name=l123 sig_type=std_logic lab=ct2}
C {devices/lab_pin.sym} 2520 -1030 0 1 {name=l124 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 2520 -1060 0 1 {name=l125 sig_type=std_logic lab=ct2}
T {reference side} 2560 -1070 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -920 0 0 {name=MC5 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -920 0 0 {name=l126 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 2100 -950 0 1 {name=l127 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 2100 -890 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 -920 0 1 {name=l129 sig_type=std_logic lab=vss}
T {sense diode, 10 uA; L=4 against flicker} 2140 -930 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -920 0 0 {name=MC6 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -920 0 0 {name=l130 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 2520 -950 0 1 {name=l131 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 2520 -890 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -920 0 1 {name=l133 sig_type=std_logic lab=vss}
T {balances MC5} 2560 -930 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -780 0 0 {name=MC7 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -780 0 0 {name=l134 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 2100 -810 0 1 {name=l135 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 2100 -750 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 -780 0 1 {name=l137 sig_type=std_logic lab=vss}
T {mirrors MC5 into MC8} 2140 -790 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -640 0 0 {name=MC8 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -640 0 0 {name=l138 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 2100 -670 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -610 0 1 {name=l140 sig_type=std_logic lab=cy8}
C {devices/lab_pin.sym} 2100 -640 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {load unit diode, 10 uA: loads are 2.5 units} 2140 -650 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -500 0 0 {name=MC9 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -500 0 0 {name=l142 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2100 -530 0 1 {name=l143 sig_type=std_logic lab=cy8}
C {devices/lab_pin.sym} 2100 -470 0 1 {name=l144 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 2100 -500 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {cascode: MC8 drain at the load drain voltage} 2140 -510 0 0 0.16 0.16 {}
T {Cint 4 x 1.25 pF a side, met3 plate on the output} -40 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CIN1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l146 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l147 sig_type=std_logic lab=fbn}
T {1.25 pF unit} 30 -210 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=CIP1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l148 sig_type=std_logic lab=idum}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l149 sig_type=std_logic lab=fbp}
T {1.25 pF unit} 30 -70 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -200 0 0 {name=CIN2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -230 0 1 {name=l150 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 160 -170 0 1 {name=l151 sig_type=std_logic lab=fbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -60 0 0 {name=CIP2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -90 0 1 {name=l152 sig_type=std_logic lab=idum}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l153 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -200 0 0 {name=CIN3 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l154 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l155 sig_type=std_logic lab=fbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -60 0 0 {name=CIP3 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l156 sig_type=std_logic lab=idum}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l157 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -200 0 0 {name=CIN4 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l158 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l159 sig_type=std_logic lab=fbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -60 0 0 {name=CIP4 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -90 0 1 {name=l160 sig_type=std_logic lab=idum}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l161 sig_type=std_logic lab=fbp}
T {DAC1 4 x 93.75 kOhm, dummy 4 x 375 kOhm} -40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 120 0 0 {name=RD1 L=29.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 90 0 1 {name=l162 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 0 150 0 1 {name=l163 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l164 sig_type=std_logic lab=vss}
T {0.69 um wide: RC/6 of DAC1 about 0.5 ns} 30 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 120 120 0 0 {name=RD2 L=29.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 90 0 1 {name=l165 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 150 0 1 {name=l166 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 100 120 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 120 0 0 {name=RD3 L=29.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 90 0 1 {name=l168 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 240 150 0 1 {name=l169 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 220 120 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 360 120 0 0 {name=RD4 L=29.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 90 0 1 {name=l171 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 360 150 0 1 {name=l172 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 340 120 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 260 0 0 {name=RU1 L=118.81 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l174 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 290 0 1 {name=l175 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l176 sig_type=std_logic lab=vss}
T {serpentine of four 29.56 um fingers, L as extracted: 1.5 MOhm in four units, a quarter of the evaluations} 30 250 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 120 260 0 0 {name=RU2 L=118.81 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 230 0 1 {name=l177 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 120 290 0 1 {name=l178 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 100 260 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 260 0 0 {name=RU3 L=118.81 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 230 0 1 {name=l180 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 240 290 0 1 {name=l181 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 220 260 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 360 260 0 0 {name=RU4 L=118.81 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 230 0 1 {name=l183 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 360 290 0 1 {name=l184 sig_type=std_logic lab=idum}
C {devices/lab_pin.sym} 340 260 0 0 {name=l185 sig_type=std_logic lab=vss}
