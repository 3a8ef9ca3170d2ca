DAC driver alone, rise and fall skew of dac and dacb
.option num_threads=1

.param tclk=97.65625n
.param tedge=20n

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* Feed vref as the mod bench does
vref_source vref_buffer 0 {vref}
rref_source vref_buffer vref 100
cref_decoupling vref 0 100p

* StrongARM outputs: outp rises at decisions 1 and 3, outn at 2 and 4
* Each rises 0.5 ns after its clock edge with a 0.2 ns edge and returns low
* when the clock falls, as the comparator's regenerative nodes do.
voutp outp_source 0 pulse(0 {vdd} {tedge+0.5n} 0.2n 0.2n {tclk/2-0.7n} {2*tclk})
voutn outn_source 0 pulse(0 {vdd} {tedge+tclk+0.5n} 0.2n 0.2n {tclk/2-0.7n} {2*tclk})
routp outp_source outp 1k
routn outn_source outn 1k

* Copy of the comparator's output stage, the kit devices at its sizes
* set and reset chains, the latch with its keepers, and both output buffers
xset_up set_n outp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
xset_down set_n outp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xset2_up set set_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xset2_down set set_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xset3_up q_up_n set vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xset3_down q_up_n set vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xreset_up reset_n outn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
xreset_down reset_n outn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xreset2_up reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xreset2_down reset reset_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xreset3_up qb_up_n reset vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xreset3_down qb_up_n reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xq_up q q_up_n vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0.08788 nrs=0.08788 sa=0 sb=0 sd=0
xq_down q reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0
xqb_up qb qb_up_n vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0.08788 nrs=0.08788 sa=0 sb=0 sd=0
xqb_down qb set vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0
xkeep_up q qb vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xkeep_down q qb vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xkeepb_up qb q vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xkeepb_down qb q vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xbuffer_up dout_n q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
xbuffer_down dout_n q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xbufferb_up doutb_n qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
xbufferb_down doutb_n qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xbuffer2_up dout dout_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbuffer2_down dout dout_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xbufferb2_up doutb doutb_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbufferb2_down doutb doutb_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* Decimator route and input on dout and doutb
.include decimator_input.inc
xdecimator dout vdd vss decimator_input
xdecimatorb doutb vdd vss decimator_input

xdut q qb dac dacb vref vss rudel_dac_driver

* Add the top level's routes
cw_q q vss 5f
cw_qb qb vss 5f
cw_dac dac vss 20f
cw_dacb dacb vss 20f
cw_dout dout vss 10f
cw_doutb doutb vss 10f

* Load dac with DAC1 and a DAC2 arm and dacb with the other arm, far ends at vcm
xd1a dac d1a vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1b d1a d1b vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1c d1b d1c vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1d d1c d1d vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd1e d1d vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=12.9
xd2pa dac t2p vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3
xd2pc t2p vcm vss sky130_fd_pr__res_high_po_0p35 L=4
xd2pb t2p vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3
xd2na dacb t2n vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3
xd2nc t2n vcm vss sky130_fd_pr__res_high_po_0p35 L=4
xd2nb t2n vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=17.3

* Start with q low, dac high
.ic v(q)=0 v(qb)={vdd} v(dac)={vref} v(dacb)=0
.nodeset v(d1a)={vcm} v(d1b)={vcm} v(d1c)={vcm} v(d1d)={vcm} v(t2p)={vcm} v(t2n)={vcm}

.control
set num_threads=1
save v(outp) v(outn) v(q) v(qb) v(dac) v(dacb) v(vdd) v(vref)
tran 5p 410n 0 10p

let vhalf = mean(v(vdd)) / 2
let vrhalf = mean(v(vref)) / 2
compose dacdelay values 0 0 0 0
compose dacbdelay values 0 0 0 0

* Time dac and dacb behind each decision, 1 0 1 0
let k = 0
while k lt 4
  let tdecide = -1
  if k % 2 eq 0
    let rise = k / 2 + 1
    meas tran tdecide when v(outp)=$&vhalf rise=$&rise
  else
    let rise = (k + 1) / 2
    meas tran tdecide when v(outn)=$&vhalf rise=$&rise
  end
  if tdecide lt 0
    echo "error: decision $&k not found"
    quit 1
  end
  let tdac = -1
  let tdacb = -1
  meas tran tdac when v(dac)=$&vrhalf cross=1 td=$&tdecide
  meas tran tdacb when v(dacb)=$&vrhalf cross=1 td=$&tdecide
  if tdac lt tdecide or tdacb lt tdecide
    echo "error: no dac edge after decision $&k"
    quit 1
  end
  let tcheck = tdecide + 40n
  let vdac = -1
  meas tran vdac find v(dac) at=$&tcheck
  if (vdac lt vrhalf) ne (k % 2 eq 0)
    echo "error: dac has the wrong level after decision $&k"
    quit 1
  end
  let dacdelay[k] = tdac - tdecide
  let dacbdelay[k] = tdacb - tdecide
  let k = k + 1
end

* dac falls and dacb rises at the 1 decisions, the other way at the 0 decisions
let skew_dac_ps = max(abs(dacdelay[1] - dacdelay[0]), abs(dacdelay[3] - dacdelay[2])) * 1e12
let skew_dacb_ps = max(abs(dacbdelay[0] - dacbdelay[1]), abs(dacbdelay[2] - dacbdelay[3])) * 1e12
let skew_ps = max(skew_dac_ps, skew_dacb_ps)
let dac_fall_ns = dacdelay[2] * 1e9
let dac_rise_ns = dacdelay[3] * 1e9
let dacb_rise_ns = dacbdelay[2] * 1e9
let dacb_fall_ns = dacbdelay[3] * 1e9
echo "dac_fall_ns = $&dac_fall_ns"
echo "dac_rise_ns = $&dac_rise_ns"
echo "dacb_rise_ns = $&dacb_rise_ns"
echo "dacb_fall_ns = $&dacb_fall_ns"
echo "skew_dac_ps = $&skew_dac_ps"
echo "skew_dacb_ps = $&skew_dacb_ps"
echo "skew_ps = $&skew_ps"
.endc
.end
