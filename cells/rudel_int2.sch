v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rudel_int2: second integrator} 40 -60 0 0 0.8 0.8 {}
T {Bias from ib2} 40 40 0 0 0.5 0.5 {}
T {ib2 diode, 2 units of 8/8 at 5 uA, as long as the sinks it mirrors into} 170 110 0 0 0.2 0.2 {}
T {cascode of the diode, as the OTA cascodes} 970 110 0 0 0.2 0.2 {}
T {22.5k: ib2 sits 0.22 V above vbn and biases the NMOS cascodes, so the folding nodes clear the long sinks' 0.15 V Vdsat at ss and 0 C} 1770 110 0 0 0.2 0.2 {}
T {10 uA for the PMOS bias, 2 units} 2570 110 0 0 0.2 0.2 {}
T {cascode, as M2} 3370 110 0 0 0.2 0.2 {}
T {25k: vcp sits 0.25 V below vbp for the PMOS cascodes} 170 330 0 0 0.2 0.2 {}
T {cascode of the PMOS diode, as M17/M19} 970 330 0 0 0.2 0.2 {}
T {PMOS diode, 2 units of 8/1 at 5 uA} 1770 330 0 0 0.2 0.2 {}
T {Folded-cascode OTA} 40 480 0 0 0.5 0.5 {}
T {tail 43 uA, 8 units, Vdsat 0.15 V fits 1.62 V: the pair's gm divides down the sinks' noise} 170 550 0 0 0.2 0.2 {}
T {input, 21 uA, 32/1 in 8 fingers: four times the gate area of 16/0.5 halves its flicker noise voltage, and weak inversion keeps Vsg low at ss and 0 C} 970 550 0 0 0.2 0.2 {}
T {input, as M8} 1770 550 0 0 0.2 0.2 {}
T {fixed sink 20 uA, 4 units of 8/8: flicker noise current falls as 1/L^2 at a given current, and 0.15 to 0.26 V of Vdsat keeps its gm, so its thermal noise, below the pair's} 2570 550 0 0 0.2 0.2 {}
T {CMFB sink 10 uA, 2 units of 8/8, as long as M10 for the same reason} 3370 550 0 0 0.2 0.2 {}
T {fixed sink, as M10} 170 770 0 0 0.2 0.2 {}
T {CMFB sink, as M11} 970 770 0 0 0.2 0.2 {}
T {cascode 10 uA, short for a high folding pole} 1770 770 0 0 0.2 0.2 {}
T {cascode, as M14} 2570 770 0 0 0.2 0.2 {}
T {top source 10 uA, 2 units} 3370 770 0 0 0.2 0.2 {}
T {top cascode} 170 990 0 0 0.2 0.2 {}
T {top source, as M16} 970 990 0 0 0.2 0.2 {}
T {top cascode, as M17} 1770 990 0 0 0.2 0.2 {}
T {Common-mode feedback} 40 1140 0 0 0.5 0.5 {}
T {5 uA nominal, 1 unit} 170 1210 0 0 0.2 0.2 {}
T {5 uA nominal, 1 unit} 970 1210 0 0 0.2 0.2 {}
T {senses op} 1770 1210 0 0 0.2 0.2 {}
T {reference side into cmc} 2570 1210 0 0 0.2 0.2 {}
T {degeneration 50k, linear over +-0.25 V: a res_high_po unit as R2's, since a short res_xhigh_po unit costs ngspice about five transistors and turns negative at only 125 V} 3370 1210 0 0 0.2 0.2 {}
T {5 uA nominal, 1 unit} 170 1430 0 0 0.2 0.2 {}
T {5 uA nominal, 1 unit} 970 1430 0 0 0.2 0.2 {}
T {senses on} 1770 1430 0 0 0.2 0.2 {}
T {reference side into cmc} 2570 1430 0 0 0.2 0.2 {}
T {degeneration, as R3} 3370 1430 0 0 0.2 0.2 {}
T {CMFB load, mirrors 1:1 into M11 and M13, so 8/8 units as they are} 170 1650 0 0 0.2 0.2 {}
T {dummy load, matches the sense-side drains to cmc} 970 1650 0 0 0.2 0.2 {}
T {Integrator and DAC2} 40 1800 0 0 0.5 0.5 {}
T {R2 = 2 units of 50k, res_high_po: its model has no voltage term, whose negative region gave res_xhigh_po a false state here} 170 1870 0 0 0.2 0.2 {}
T {second unit} 970 1870 0 0 0.2 0.2 {}
T {R2 = 2 units of 50k} 1770 1870 0 0 0.2 0.2 {}
T {second unit} 2570 1870 0 0 0.2 0.2 {}
T {C2 0.75 pF, bottom plate on the driven side: x2 peak about 0.3 V at ff_hot and half scale} 3370 1870 0 0 0.2 0.2 {}
T {C2 0.75 pF, as C1} 170 2090 0 0 0.2 0.2 {}
T {T arm Ra = 2 units of 50k res_xhigh_po: its corner and temperature coefficient follow RDAC1, so a2/(a1 c1) spans about 1.4 : 1 in silicon, not 2.2 : 1} 970 2090 0 0 0.2 0.2 {}
T {second unit, xhigh as R9} 1770 2090 0 0 0.2 0.2 {}
T {second shunt 18k, res_high_po: Reff = 2.01 MOhm, a2/(a1 c1) = 1.89, centred on the model's SNDR at ss_cold and ff_hot in silicon} 2570 2090 0 0 0.2 0.2 {}
T {T arm Rb = 2 units} 3370 2090 0 0 0.2 0.2 {}
T {second unit} 170 2310 0 0 0.2 0.2 {}
T {T arm Ra = 2 units, as R9} 970 2310 0 0 0.2 0.2 {}
T {second unit, as R10} 1770 2310 0 0 0.2 0.2 {}
T {T shunt, as R11} 2570 2310 0 0 0.2 0.2 {}
T {T arm Rb = 2 units} 3370 2310 0 0 0.2 0.2 {}
T {second unit} 170 2530 0 0 0.2 0.2 {}
T {Resonator into the first integrator} 40 3820 0 0 0.5 0.5 {}
T {on feeds iin and op feeds idum, so x2 > 0 draws charge from x1: a resonator, not positive feedback} 40 3880 0 0 0.3 0.3 {}
T {one 0p35 serpentine unit a branch, 64.38 um fingers, each at tt the resistance of the chain of 271.2 um units that it replaces: 26 units cost most of a mod run's evaluations, 6 do not} 40 3920 0 0 0.3 0.3 {}
T {x2 arm from on, 10M in 21 fingers (five 271.2 um units within 0.01 %), so the T loads OTA2 with only 11.7 MOhm} 170 3990 0 0 0.2 0.2 {}
T {shunt 4.76M to vcm in 10 fingers (510 um and two 271.2 um units in parallel within 0.1 %): Reff = 10M + 10M + 10M x 10M/4.76M = 41 MOhm, g = 6.2e-4} 170 4210 0 0 0.2 0.2 {}
T {arm into iin, 10M as R19: 4kT/R of 11.7 MOhm, 11 pA a side} 970 4210 0 0 0.2 0.2 {}
T {x2 arm from op, as R19} 970 4430 0 0 0.2 0.2 {}
T {shunt, as R24} 970 4650 0 0 0.2 0.2 {}
T {arm into idum, as R25} 1770 4650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M1 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 0 {name=l1 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 80 150 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 180 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 150 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 150 0 1 {name=l6 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 920 180 0 0 {name=l7 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 920 150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 150 0 0 {name=R1 L=45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l9 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1700 180 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=M3 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 120 0 0 {name=l12 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 2480 150 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 150 0 0 {name=M4 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 120 0 0 {name=l16 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 3280 150 0 1 {name=l17 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 3320 180 0 0 {name=l18 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 3320 150 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 370 0 0 {name=R2 L=50 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 340 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 100 400 0 0 {name=l21 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 80 370 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 370 0 0 {name=M5 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 400 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 880 370 0 1 {name=l24 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 920 340 0 0 {name=l25 sig_type=std_logic lab=pb1}
C {devices/lab_pin.sym} 920 370 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 370 0 0 {name=M6 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l27 sig_type=std_logic lab=pb1}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 590 0 0 {name=M7 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 620 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 590 0 1 {name=l32 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 560 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 590 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 590 0 0 {name=M8 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 620 0 0 {name=l35 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 880 590 0 1 {name=l36 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 920 560 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 590 0 0 {name=l38 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 590 0 0 {name=M9 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 620 0 0 {name=l39 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1680 590 0 1 {name=l40 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1720 560 0 0 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1720 590 0 0 {name=l42 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2500 590 0 0 {name=M10 L=8 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 560 0 0 {name=l43 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2480 590 0 1 {name=l44 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2520 620 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 590 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 590 0 0 {name=M11 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 560 0 0 {name=l47 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 3280 590 0 1 {name=l48 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 3320 620 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 590 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 810 0 0 {name=M12 L=8 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 780 0 0 {name=l51 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 80 810 0 1 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 840 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 810 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 810 0 0 {name=M13 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 780 0 0 {name=l55 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 880 810 0 1 {name=l56 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 920 840 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 810 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 810 0 0 {name=M14 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l59 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l60 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1720 840 0 0 {name=l61 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 810 0 0 {name=M15 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 780 0 0 {name=l63 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2480 810 0 1 {name=l64 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 2520 840 0 0 {name=l65 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2520 810 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 810 0 0 {name=M16 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 840 0 0 {name=l67 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 3280 810 0 1 {name=l68 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3320 780 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 810 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1030 0 0 {name=M17 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1060 0 0 {name=l71 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l72 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l73 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1030 0 0 {name=M18 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1060 0 0 {name=l75 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 880 1030 0 1 {name=l76 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1030 0 0 {name=M19 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1060 0 0 {name=l79 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1680 1030 0 1 {name=l80 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l81 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1250 0 0 {name=M20 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1280 0 0 {name=l83 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 80 1250 0 1 {name=l84 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 1220 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1250 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1250 0 0 {name=M21 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l87 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 880 1250 0 1 {name=l88 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1250 0 0 {name=M22 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1280 0 0 {name=l91 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 1680 1250 0 1 {name=l92 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1720 1220 0 0 {name=l93 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 1720 1250 0 0 {name=l94 sig_type=std_logic lab=sa1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1250 0 0 {name=M23 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1280 0 0 {name=l95 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 2480 1250 0 1 {name=l96 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2520 1220 0 0 {name=l97 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 2520 1250 0 0 {name=l98 sig_type=std_logic lab=sa2}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 1250 0 0 {name=R3 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 1220 0 0 {name=l99 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 3300 1280 0 0 {name=l100 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 3280 1250 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1470 0 0 {name=M24 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l102 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 80 1470 0 1 {name=l103 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 1440 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1470 0 0 {name=M25 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l106 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 880 1470 0 1 {name=l107 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 1440 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1470 0 0 {name=M26 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l110 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 1680 1470 0 1 {name=l111 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l112 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l113 sig_type=std_logic lab=sb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1470 0 0 {name=M27 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1500 0 0 {name=l114 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 2480 1470 0 1 {name=l115 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2520 1440 0 0 {name=l116 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l117 sig_type=std_logic lab=sb2}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 1470 0 0 {name=R4 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 1440 0 0 {name=l118 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 3300 1500 0 0 {name=l119 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 3280 1470 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1690 0 0 {name=M28 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1660 0 0 {name=l121 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 80 1690 0 1 {name=l122 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 120 1720 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1690 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1690 0 0 {name=M29 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1660 0 0 {name=l125 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 880 1690 0 1 {name=l126 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1690 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1910 0 0 {name=R5 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1880 0 0 {name=l129 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 100 1940 0 0 {name=l130 sig_type=std_logic lab=r2p}
C {devices/lab_pin.sym} 80 1910 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1910 0 0 {name=R6 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1880 0 0 {name=l132 sig_type=std_logic lab=r2p}
C {devices/lab_pin.sym} 900 1940 0 0 {name=l133 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 880 1910 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1910 0 0 {name=R7 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1880 0 0 {name=l135 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1700 1940 0 0 {name=l136 sig_type=std_logic lab=r2n}
C {devices/lab_pin.sym} 1680 1910 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1910 0 0 {name=R8 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1880 0 0 {name=l138 sig_type=std_logic lab=r2n}
C {devices/lab_pin.sym} 2500 1940 0 0 {name=l139 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2480 1910 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 1910 0 0 {name=C1 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 1880 0 0 {name=l141 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 3300 1940 0 0 {name=l142 sig_type=std_logic lab=fbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2130 0 0 {name=C2 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2100 0 0 {name=l143 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 100 2160 0 0 {name=l144 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 2130 0 0 {name=R9 L=33.8 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 2100 0 0 {name=l145 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 900 2160 0 0 {name=l146 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 880 2130 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1700 2130 0 0 {name=R10 L=33.8 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 2100 0 0 {name=l148 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 1700 2160 0 0 {name=l149 sig_type=std_logic lab=tpm}
C {devices/lab_pin.sym} 1680 2130 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 2130 0 0 {name=R11 L=76.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 2100 0 0 {name=l151 sig_type=std_logic lab=tpm}
C {devices/lab_pin.sym} 2500 2160 0 0 {name=l152 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2480 2130 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 2130 0 0 {name=R12 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 2100 0 0 {name=l154 sig_type=std_logic lab=tpm}
C {devices/lab_pin.sym} 3300 2160 0 0 {name=l155 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 3280 2130 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2350 0 0 {name=R13 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2320 0 0 {name=l157 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 100 2380 0 0 {name=l158 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 80 2350 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 2350 0 0 {name=R14 L=33.8 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 2320 0 0 {name=l160 sig_type=std_logic lab=dacb}
C {devices/lab_pin.sym} 900 2380 0 0 {name=l161 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 880 2350 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1700 2350 0 0 {name=R15 L=33.8 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 2320 0 0 {name=l163 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 1700 2380 0 0 {name=l164 sig_type=std_logic lab=tnm}
C {devices/lab_pin.sym} 1680 2350 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 2350 0 0 {name=R16 L=76.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 2320 0 0 {name=l166 sig_type=std_logic lab=tnm}
C {devices/lab_pin.sym} 2500 2380 0 0 {name=l167 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2480 2350 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 2350 0 0 {name=R17 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 2320 0 0 {name=l169 sig_type=std_logic lab=tnm}
C {devices/lab_pin.sym} 3300 2380 0 0 {name=l170 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 3280 2350 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2570 0 0 {name=R18 L=49.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2540 0 0 {name=l172 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 100 2600 0 0 {name=l173 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 80 2570 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 100 3230 0 0 {name=p191 lab=xp}
C {devices/ipin.sym} 900 3230 0 0 {name=p192 lab=xn}
C {devices/ipin.sym} 1700 3230 0 0 {name=p193 lab=dac}
C {devices/ipin.sym} 2500 3230 0 0 {name=p194 lab=dacb}
C {devices/ipin.sym} 3300 3230 0 0 {name=p195 lab=vcm}
C {devices/opin.sym} 100 3450 0 0 {name=p196 lab=op}
C {devices/opin.sym} 900 3450 0 0 {name=p197 lab=on}
C {devices/ipin.sym} 1700 3450 0 0 {name=p198 lab=fbp}
C {devices/ipin.sym} 2500 3450 0 0 {name=p199 lab=fbn}
C {devices/opin.sym} 3300 3450 0 0 {name=p200 lab=cmc}
C {devices/ipin.sym} 100 3670 0 0 {name=p201 lab=cmg}
C {devices/ipin.sym} 900 3670 0 0 {name=p202 lab=ib2}
C {devices/iopin.sym} 1700 3670 0 0 {name=p203 lab=vdd}
C {devices/iopin.sym} 2500 3670 0 0 {name=p204 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 4030 0 0 {name=R19 L=1355.78 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 4000 0 0 {name=l205 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 100 4060 0 0 {name=l206 sig_type=std_logic lab=snm}
C {devices/lab_pin.sym} 80 4030 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 4250 0 0 {name=R24 L=646.17 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 4220 0 0 {name=l220 sig_type=std_logic lab=snm}
C {devices/lab_pin.sym} 100 4280 0 0 {name=l221 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 80 4250 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 4250 0 0 {name=R25 L=1355.78 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 4220 0 0 {name=l223 sig_type=std_logic lab=snm}
C {devices/lab_pin.sym} 900 4280 0 0 {name=l224 sig_type=std_logic lab=res_iin}
C {devices/lab_pin.sym} 880 4250 0 1 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 4470 0 0 {name=R30 L=1355.78 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 4440 0 0 {name=l238 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 900 4500 0 0 {name=l239 sig_type=std_logic lab=spm}
C {devices/lab_pin.sym} 880 4470 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 4690 0 0 {name=R35 L=646.17 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 4660 0 0 {name=l253 sig_type=std_logic lab=spm}
C {devices/lab_pin.sym} 900 4720 0 0 {name=l254 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 880 4690 0 1 {name=l255 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 4690 0 0 {name=R36 L=1355.78 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 4660 0 0 {name=l256 sig_type=std_logic lab=spm}
C {devices/lab_pin.sym} 1700 4720 0 0 {name=l257 sig_type=std_logic lab=res_idum}
C {devices/lab_pin.sym} 1680 4690 0 1 {name=l258 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 3300 4910 0 0 {name=p275 lab=res_iin}
C {devices/iopin.sym} 100 5130 0 0 {name=p276 lab=res_idum}
T {first shunt of the dac T, 17k res_high_po at tp1: DAC2 becomes a double T whose value goes as the xhigh arms to about the power 1.45} 170 5530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 5570 0 0 {name=R45 L=72.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 5540 0 0 {name=l289 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 100 5600 0 0 {name=l290 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 80 5570 0 1 {name=l291 sig_type=std_logic lab=vss}
T {first shunt of the dacb T, as R45} 970 5530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 5570 0 0 {name=R46 L=72.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 5540 0 0 {name=l292 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 900 5600 0 0 {name=l293 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 880 5570 0 1 {name=l294 sig_type=std_logic lab=vss}
T {output load 0.39 pF to vss, bottom plate on vss: moves the loop's crossover from about 90 MHz to 31 to 47 MHz as drawn, below the folding poles that the long sinks lowered} 970 2530 0 0 0.2 0.2 {}
T {output load, as C3} 1770 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2570 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2540 0 0 {name=l301 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 900 2600 0 0 {name=l302 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2570 0 0 {name=C4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2540 0 0 {name=l303 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1700 2600 0 0 {name=l304 sig_type=std_logic lab=vss}
