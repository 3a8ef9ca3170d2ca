* RUDEL modulator top level

.subckt rudel_modulator iin idum clk vcm vref dout doutb ib3 vdd vss

* first integrator, loop and CMFB closed here
xint1 iin idum dac vcm x1p x1n x1p x1n cm1 cm1 ib1 vdd vss rudel_int1

* second integrator with DAC2, and the resonator from x2 back into iin and idum
xint2 x1p x1n dac dacb vcm x2p x2n x2p x2n cm2 cm2 ib2 iin idum vdd vss rudel_int2

* quantizer and DAC drive
xcomp x2p x2n clk q qb dout doutb vdd vss rudel_comparator
xdrv q qb dac dacb vref vss rudel_dac_driver

* bias
xbias ib1 ib2 ib3 vdd vss rudel_bias

* estimated wire loads between the blocks
* x1 and x2 run about 60 um each, dac and dacb about 150 um to both integrators
cw_x1p x1p vss 8f
cw_x1n x1n vss 8f
cw_x2p x2p vss 8f
cw_x2n x2n vss 8f
cw_dac dac vss 20f
cw_dacb dacb vss 20f
* q and qb run about 30 um to the DAC driver, dout and doutb about 60 um to the macro's edge
cw_q q vss 5f
cw_qb qb vss 5f
cw_dout dout vss 10f
cw_doutb doutb vss 10f
cw_ib1 ib1 vss 15f
cw_ib2 ib2 vss 15f

.ends rudel_modulator
