* RUDEL decimator input, the load on dout and doutb
* The route runs up to 400 um from the macro's edge to the decimator's first
* flip-flop, taken at 0.215 fF/um, the met3 figure of the OpenROAD flow's
* sky130hd platform and the highest of its signal layers. Its 63 ohm is left
* out. The flip-flop (sky130_fd_sc_hd__dfxtp_1, 1.68 fF on D in the typical
* Liberty) is represented by the inverter that its D input drives.
.subckt decimator_input d vdd vss
croute d vss 86f
xstage_p stage d vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xstage_n stage d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends decimator_input
