* Test netlist of the double-T DAC2 for the block parameter reader, written for tests/test_params.py
.subckt rudel_int2 xp xn dac dacb vcm op on fbp fbn cmc cmg ib2 res_iin res_idum vdd vss
*.PININFO xp:I xn:I dac:I dacb:I vcm:I op:O on:O fbp:I fbn:I cmc:O cmg:I ib2:I vdd:B vss:B res_iin:B res_idum:B
XM1 nb1 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 vbn ib2 nb1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1 vbn ib2 vss sky130_fd_pr__res_high_po_0p69 L=40 mult=1 m=1
XM3 nb2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 vcp ib2 nb2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR2 vcp vbp vss sky130_fd_pr__res_high_po_0p69 L=50 mult=1 m=1
XM5 vbp vcp pb1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM6 pb1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM8 fn vgp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM9 fp vgn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM10 fn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM11 fn cmg vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM12 fp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM13 fp cmg vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM14 on ib2 fn vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM15 op ib2 fp vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM16 tn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM17 on vcp tn vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM18 tp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM19 op vcp tp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM20 sa1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM21 sa2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM22 cmx op sa1 sa1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM23 cmc vcm sa2 sa2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR3 sa2 sa1 vss sky130_fd_pr__res_xhigh_po_0p69 L=15.85 mult=1 m=1
XM24 sb1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM25 sb2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM26 cmx on sb1 sb1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM27 cmc vcm sb2 sb2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR4 sb2 sb1 vss sky130_fd_pr__res_xhigh_po_0p69 L=15.85 mult=1 m=1
XM28 cmc cmc vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM29 cmx cmx vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR5 r2p xp vss sky130_fd_pr__res_high_po_0p35 L=49.27 mult=1 m=1
XR6 vgp r2p vss sky130_fd_pr__res_high_po_0p35 L=49.27 mult=1 m=1
XR7 r2n xn vss sky130_fd_pr__res_high_po_0p35 L=49.27 mult=1 m=1
XR8 vgn r2n vss sky130_fd_pr__res_high_po_0p35 L=49.27 mult=1 m=1
XC1 vgp fbn sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XC2 vgn fbp sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XR9 tp1 dac vss sky130_fd_pr__res_xhigh_po_1p41 L=33.8 mult=1 m=1
XR10 tpm tp1 vss sky130_fd_pr__res_xhigh_po_1p41 L=33.8 mult=1 m=1
XR11 vcm tpm vss sky130_fd_pr__res_high_po_1p41 L=76.9 mult=1 m=1
XR12 tp2 tpm vss sky130_fd_pr__res_high_po_0p35 L=49.27 mult=1 m=1
XR13 vgp tp2 vss sky130_fd_pr__res_high_po_0p35 L=49.27 mult=1 m=1
XR14 tn1 dacb vss sky130_fd_pr__res_xhigh_po_1p41 L=33.8 mult=1 m=1
XR15 tnm tn1 vss sky130_fd_pr__res_xhigh_po_1p41 L=33.8 mult=1 m=1
XR16 vcm tnm vss sky130_fd_pr__res_high_po_1p41 L=76.9 mult=1 m=1
XR17 tn2 tnm vss sky130_fd_pr__res_high_po_0p35 L=49.27 mult=1 m=1
XR18 vgn tn2 vss sky130_fd_pr__res_high_po_0p35 L=49.27 mult=1 m=1
C_wop op vss 20f m=1
C_won on vss 20f m=1
C_wxp xp vss 20f m=1
C_wxn xn vss 20f m=1
C_wdac dac vss 20f m=1
C_wdacb dacb vss 20f m=1
C_wvgp vgp vss 5f m=1
C_wvgn vgn vss 5f m=1
XR19 sn1 on vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR20 sn2 sn1 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR21 sn3 sn2 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR22 sn4 sn3 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR23 snm sn4 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR24 snv snm vss sky130_fd_pr__res_xhigh_po_0p35 L=510 mult=1 m=1
XR25 sn5 snm vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR26 sn6 sn5 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR27 sn7 sn6 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR28 sn8 sn7 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR29 res_iin sn8 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR30 sp1 op vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR31 sp2 sp1 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR32 sp3 sp2 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR33 sp4 sp3 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR34 spm sp4 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR35 spv spm vss sky130_fd_pr__res_xhigh_po_0p35 L=510 mult=1 m=1
XR36 sp5 spm vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR37 sp6 sp5 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR38 sp7 sp6 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR39 sp8 sp7 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR40 res_idum sp8 vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
C_wrin res_iin vss 10f m=1
C_wrdum res_idum vss 10f m=1
XR41 vcm snv vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR42 vcm spv vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR43 vcm snv vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR44 vcm spv vss sky130_fd_pr__res_xhigh_po_0p35 L=271.2 mult=1 m=1
XR45 vcm tp1 vss sky130_fd_pr__res_high_po_1p41 L=72.6 mult=1 m=1
XR46 vcm tn1 vss sky130_fd_pr__res_high_po_1p41 L=72.6 mult=1 m=1
.ends
