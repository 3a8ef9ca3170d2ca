RUDEL modulator, density at -1 uA and +1 uA at the slow corner
* 1.069 uA has the share of the simulated full scale that 1 uA has in silicon
* at 0 C, where res_xhigh_po is 6.9 % above its 27 C value.
.param ilevel=1.069u
.include mod.inc
.end
