* RUDEL modulator bench, supplies and references
* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* references from on-chip buffers, each with its decoupling at the pin
* vref: 100 ohm of closed-loop output resistance and 100 pF, which holds a
* DAC edge's charge to about 1 mV and recovers in 10 ns. vcm: a lighter
* buffer of 1 kOhm and 100 pF, since vcm carries almost no current.
* The IP's pins are the nodes vref and vcm, behind the ammeters.
vref_source vref_buffer 0 {vref}
rref_source vref_buffer vref_decoupled 100
cref_decoupling vref_decoupled 0 100p
vref vref vref_decoupled 0
vcm_source vcm_buffer 0 {vcm}
rcm_source vcm_buffer vcm_decoupled 1k
ccm_decoupling vcm_decoupled 0 100p
vcm vcm vcm_decoupled 0
