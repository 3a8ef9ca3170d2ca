* RUDEL modulator recovery benches, the conversion
.include mod_loop.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* measure RDAC1 at DC as the mod bench does, and scale the input to its full scale
op
let rdac1 = (v(iin) - v(xdut.dac)) / (-i(vforce))
if rdac1 < 100k or rdac1 > 2meg
  echo "error: DAC1 resistance $&rdac1 out of range"
  quit 1
end
let full_scale = v(vref) / (2 * rdac1)
let ifs_ua = full_scale * 1e6
echo "ifs_ua = $&ifs_ua"
echo "$&full_scale" > recovery.ifs
alterparam ifs = $&full_scale
alterparam rforce = 1e15
reset

* convert from the defined state, 500 clocks
save v(clk) v(dout) i(vrs) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 1n 48.9u 0 0.2n
let vcm_drift = vecmax(abs(v(vcm) - vcm_nominal))
if vcm_drift gt 0.1
  echo "error: vcm left its buffer by $&vcm_drift V, a non-physical state"
  quit 1
end
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
wrdata recovery.dat v(clk) v(dout) i(vrs) x1 x2
.endc
