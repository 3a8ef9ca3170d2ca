* RUDEL modulator recovery benches, shared wiring and run
.option num_threads=1
* the same integration as the mod bench
.option method=trap xmu=0.49
.include ../spice/rudel_modulator.spice

.param tclk=97.65625n
* no input while DAC1 is measured at the operating point
.param ifs=0
.csparam vcm_nominal={vcm}
.param rforce=1

.include mod_supplies.inc
