RUDEL modulator, density at -0.5 and +0.5 of full scale
* A level of 0 takes half of the full scale measured in the run.
.param ilevel=0
.include mod.inc
.end
