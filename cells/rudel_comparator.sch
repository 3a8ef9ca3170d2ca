v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MTAILP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 lab=ck_tail}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 lab=vdd}
T {MTAILP: tail clock driver, 1/0.5 um inverter for a 2 um tail gate} 60 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -680 0 0 {name=MTAILN
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l5 lab=ck_tail}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l8 lab=vss}
T {MTAILN: pulls the tail gate low to start evaluation} 60 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MRSTP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l11 lab=ck_reset}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l12 lab=vdd}
T {MRSTP: reset clock driver, own inverter so reset and tail timing are set apart} 1260 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=MRSTN
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -710 0 1 {name=l13 lab=ck_reset}
C {devices/lab_pin.sym} 1180 -680 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l16 lab=vss}
T {MRSTN: releases the four reset switches with the tail} 1260 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MTAIL
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l18 lab=ck_tail}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l20 lab=vdd}
T {MTAIL: tail switch with full vdd of gate drive, 2 um so it does not limit the pair} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=MINP
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l23 lab=da}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l24 lab=tail}
T {MINP: lvt pair for a 0.6 V input, 4 x 0.35 um for a few mV offset and 10 fF input} 60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -360 0 0 {name=MINN
L=0.35
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=l26 lab=inn}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l27 lab=db}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l28 lab=tail}
T {MINN: matches MINP, own well at the tail removes body effect at 1.62 V} 1260 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MXPN
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l29 lab=da}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l32 lab=vdd}
T {MXPN: cross PMOS, lvt so it turns on from a low source node} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MXPP
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l33 lab=db}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l36 lab=vdd}
T {MXPP: cross PMOS, the inn side drives outp} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MXNN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l38 lab=outp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l40 lab=vss}
T {MXNN: cross NMOS, 1 um regenerates the output nodes in about 0.1 ns} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MXNP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l44 lab=vss}
T {MXNP: matches MXNN} 1260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MRST1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l45 lab=da}
C {devices/lab_pin.sym} -20 100 0 0 {name=l46 lab=ck_reset}
C {devices/lab_pin.sym} 20 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l48 lab=vss}
T {MRST1: minimum reset switch, clears the node in well under 1 ns} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MRST2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l49 lab=db}
C {devices/lab_pin.sym} 580 100 0 0 {name=l50 lab=ck_reset}
C {devices/lab_pin.sym} 620 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l52 lab=vss}
T {MRST2: minimum reset switch, clears the node in well under 1 ns} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MRST3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l54 lab=ck_reset}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l56 lab=vss}
T {MRST3: minimum reset switch, clears the node in well under 1 ns} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MRST4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l58 lab=ck_reset}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l60 lab=vss}
T {MRST4: minimum reset switch, clears the node in well under 1 ns} 1860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MSETP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l62 lab=outp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l63 lab=set_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=l64 lab=vdd}
T {MSETP: set inverter, the only latch load on outp, with set_n at vdd at every decision whatever q holds} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSETN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l65 lab=set_n}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=outp}
C {devices/lab_pin.sym} 20 550 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {MSETN: minimum pull-down} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MRESP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l70 lab=outn}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l71 lab=reset_n}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l72 lab=vdd}
T {MRESP: reset inverter, matches MSETP} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MRESN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l73 lab=reset_n}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l74 lab=outn}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l76 lab=vss}
T {MRESN: matches MSETN} 1260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MQUP
L=0.35
W=3.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l78 lab=q_up_n}
C {devices/lab_pin.sym} 20 730 0 1 {name=l79 lab=q}
C {devices/lab_pin.sym} 20 700 0 1 {name=l80 lab=vdd}
T {MQUP: sets q from q_up_n, lvt like the DAC driver so the skew holds at ss and 0 C, 3.3 um for 70 fF of load centres the dac skew between ff at 1.62 V and ss at 0 C} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MQDN
L=0.15
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 790 0 1 {name=l81 lab=q}
C {devices/lab_pin.sym} -20 820 0 0 {name=l82 lab=reset}
C {devices/lab_pin.sym} 20 850 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 820 0 1 {name=l84 lab=vss}
T {MQDN: clears q from reset, a stage ahead of MQUP, 0.8 um tunes the lead of q fall that offsets the driver's low switching point} 60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=MQBUP
L=0.35
W=3.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l86 lab=qb_up_n}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l87 lab=qb}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l88 lab=vdd}
T {MQBUP: matches MQUP} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 820 0 0 {name=MQBDN
L=0.15
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l90 lab=set}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l92 lab=vss}
T {MQBDN: matches MQDN} 1260 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 980 0 0 {name=MKP
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 950 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} -20 980 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l95 lab=q}
C {devices/lab_pin.sym} 20 980 0 1 {name=l96 lab=vdd}
T {MKP: weak keeper, holds q through reset, 2 um long so MQDN wins at once} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MKN
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l97 lab=q}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l100 lab=vss}
T {MKN: weak keeper, MQUP wins at once} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 980 0 0 {name=MKBP
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 950 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1180 980 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l103 lab=qb}
C {devices/lab_pin.sym} 1220 980 0 1 {name=l104 lab=vdd}
T {MKBP: matches MKP} 1260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MKBN
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l105 lab=qb}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l108 lab=vss}
T {MKBN: matches MKN} 1260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MSET2P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l121 lab=set_n}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l122 lab=set}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l123 lab=vdd}
T {MSET2P: second buffer stage, so MQBDN and its held drain never load outp} 3060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 520 0 0 {name=MSET2N
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l124 lab=set}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l125 lab=set_n}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l127 lab=vss}
T {MSET2N: matches the first stage ratio} 3060 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MRES2P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l129 lab=reset_n}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l130 lab=reset}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l131 lab=vdd}
T {MRES2P: matches MSET2P} 3660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 520 0 0 {name=MRES2N
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 490 0 1 {name=l132 lab=reset}
C {devices/lab_pin.sym} 3580 520 0 0 {name=l133 lab=reset_n}
C {devices/lab_pin.sym} 3620 550 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 3620 520 0 1 {name=l135 lab=vss}
T {MRES2N: matches MSET2N} 3660 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=MSET3P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l137 lab=set}
C {devices/lab_pin.sym} 3020 730 0 1 {name=l138 lab=q_up_n}
C {devices/lab_pin.sym} 3020 700 0 1 {name=l139 lab=vdd}
T {MSET3P: third stage for MQUP, 2 um returns q_up_n to vdd well inside the reset phase} 3060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 820 0 0 {name=MSET3N
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 790 0 1 {name=l140 lab=q_up_n}
C {devices/lab_pin.sym} 2980 820 0 0 {name=l141 lab=set}
C {devices/lab_pin.sym} 3020 850 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 3020 820 0 1 {name=l143 lab=vss}
T {MSET3N: pull-down of the third stage} 3060 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=MRES3P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l145 lab=reset}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l146 lab=qb_up_n}
C {devices/lab_pin.sym} 3620 700 0 1 {name=l147 lab=vdd}
T {MRES3P: matches MSET3P} 3660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 820 0 0 {name=MRES3N
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 790 0 1 {name=l148 lab=qb_up_n}
C {devices/lab_pin.sym} 3580 820 0 0 {name=l149 lab=reset}
C {devices/lab_pin.sym} 3620 850 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 3620 820 0 1 {name=l151 lab=vss}
T {MRES3N: matches MSET3N} 3660 800 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -800 0 0 {name=p113 lab=inp}
C {devices/ipin.sym} -400 -760 0 0 {name=p114 lab=inn}
C {devices/ipin.sym} -400 -720 0 0 {name=p115 lab=clk}
C {devices/opin.sym} -400 -680 0 0 {name=p116 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1000 0 0 {name=MBUF1P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 970 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 4180 1000 0 0 {name=l161 lab=q}
C {devices/lab_pin.sym} 4220 1030 0 1 {name=l162 lab=dout_n}
C {devices/lab_pin.sym} 4220 1000 0 1 {name=l163 lab=vdd}
T {MBUF1P: first buffer stage, the set inverter's size, so q carries under 3 fF whatever dout drives} 4260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1120 0 0 {name=MBUF1N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1090 0 1 {name=l164 lab=dout_n}
C {devices/lab_pin.sym} 4180 1120 0 0 {name=l165 lab=q}
C {devices/lab_pin.sym} 4220 1150 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 4220 1120 0 1 {name=l167 lab=vss}
T {MBUF1N: minimum pull-down} 4260 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1000 0 0 {name=MBUF2P
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 970 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 4780 1000 0 0 {name=l169 lab=dout_n}
C {devices/lab_pin.sym} 4820 1030 0 1 {name=l170 lab=dout}
C {devices/lab_pin.sym} 4820 1000 0 1 {name=l171 lab=vdd}
T {MBUF2P: drives the decimator's route and input with the macro's own route, about 100 fF, rising in under 0.5 ns at ss and 0 C} 4860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1120 0 0 {name=MBUF2N
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 1090 0 1 {name=l172 lab=dout}
C {devices/lab_pin.sym} 4780 1120 0 0 {name=l173 lab=dout_n}
C {devices/lab_pin.sym} 4820 1150 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 4820 1120 0 1 {name=l175 lab=vss}
T {MBUF2N: half of MBUF2P, falling in under 0.3 ns at ss and 0 C} 4860 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1000 0 0 {name=MBUFB1P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 970 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 5380 1000 0 0 {name=l177 lab=qb}
C {devices/lab_pin.sym} 5420 1030 0 1 {name=l178 lab=doutb_n}
C {devices/lab_pin.sym} 5420 1000 0 1 {name=l179 lab=vdd}
T {MBUFB1P: matches MBUF1P, so qb carries the same load as q} 5460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1120 0 0 {name=MBUFB1N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 1090 0 1 {name=l180 lab=doutb_n}
C {devices/lab_pin.sym} 5380 1120 0 0 {name=l181 lab=qb}
C {devices/lab_pin.sym} 5420 1150 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 5420 1120 0 1 {name=l183 lab=vss}
T {MBUFB1N: matches MBUF1N} 5460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 1000 0 0 {name=MBUFB2P
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 970 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 5980 1000 0 0 {name=l185 lab=doutb_n}
C {devices/lab_pin.sym} 6020 1030 0 1 {name=l186 lab=doutb}
C {devices/lab_pin.sym} 6020 1000 0 1 {name=l187 lab=vdd}
T {MBUFB2P: matches MBUF2P} 6060 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1120 0 0 {name=MBUFB2N
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 1090 0 1 {name=l188 lab=doutb}
C {devices/lab_pin.sym} 5980 1120 0 0 {name=l189 lab=doutb_n}
C {devices/lab_pin.sym} 6020 1150 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 6020 1120 0 1 {name=l191 lab=vss}
T {MBUFB2N: matches MBUF2N} 6060 1100 0 0 0.2 0.2 {}
C {devices/opin.sym} -400 -640 0 0 {name=p117 lab=qb}
C {devices/opin.sym} -400 -600 0 0 {name=p120 lab=dout}
C {devices/opin.sym} -400 -560 0 0 {name=p121 lab=doutb}
C {devices/iopin.sym} -400 -520 0 0 {name=p118 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p119 lab=vss}
