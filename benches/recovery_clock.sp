RUDEL modulator, recovery after the clock stops for 100 periods at +0.5 of full scale
.include recovery.inc

* clock gated off while low, from clock 150 to clock 250
vphase phase 0 pulse(0 1 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
vgate gate 0 pwl(0 1 {150.1*tclk} 1 {150.1*tclk+0.1n} 0 {250.1*tclk} 0 {250.1*tclk+0.1n} 1)
bclk clks 0 v = {vdd} * v(phase) * v(gate)
rclk clks clk 200

* electrode: a steady faradaic current of half of full scale
ifar ndl iin pwl(0 {0.5*ifs} 1 {0.5*ifs})
.include recovery_run.inc
.end
