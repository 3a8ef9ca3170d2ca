* RUDEL time-step markers for the comparator's decision
* Each breakpoint cuts the next step to a tenth of the spacing, so these hold
* the step to 0.04 ns or less from 0.1 to 0.5 ns after each rising clock edge,
* while the StrongARM regenerates, and to 0.08 ns or less up to 1.1 ns, while
* the latch and the DAC switch. A trapezoidal step longer than about twice the
* regeneration time constant reverses the latch's growth, and 1 ns steps there
* settled it the wrong way at ff_hot for inputs up to 0.2 V. A step across the
* regeneration also moves many nodes at once, and Newton's first iterates then
* swung DAC1's array into res_xhigh_po's false state. The markers drive
* nothing of the modulator; the first rising edge is at tclk/2.
vstep_decide nstep_decide 0 pulse(0 1 {tclk/2+0.1n} 0.1n 0.1n 0.1n {tclk})
rstep_decide nstep_decide 0 1k
vstep_latch nstep_latch 0 pulse(0 1 {tclk/2+0.5n} 0.2n 0.2n 0.2n {tclk})
rstep_latch nstep_latch 0 1k
