v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDACP
L=0.35
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=dac}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vref}
T {MDACP: lvt, only 1.2 V of gate drive, 15 um for a pull-up near 500 ohm} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MDACN
L=0.15
W=2.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=dac}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {MDACN: 2.1 um gives the same 450 to 500 ohm as MDACP with vdd of gate drive} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MDACBP
L=0.35
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=vref}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=dacb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vref}
T {MDACBP: matches MDACP} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MDACBN
L=0.15
W=2.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l13 lab=dacb}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l16 lab=vss}
T {MDACBN: matches MDACN} 1260 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p21 lab=q}
C {devices/ipin.sym} -400 40 0 0 {name=p22 lab=qb}
C {devices/opin.sym} -400 80 0 0 {name=p23 lab=dac}
C {devices/opin.sym} -400 120 0 0 {name=p24 lab=dacb}
C {devices/iopin.sym} -400 160 0 0 {name=p25 lab=vref}
C {devices/iopin.sym} -400 200 0 0 {name=p26 lab=vss}
