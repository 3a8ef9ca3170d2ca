RUDEL modulator, recovery after an overload of +1.2 and of -1.2 of full scale
* +0.5 for 100 clocks, +1.2 for 50, +0.5 for 150, -1.2 for 50, -0.5 for 150
.include recovery.inc

* clock through a 200 ohm source with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clks clk 200

* electrode: faradaic current across the double layer, levels change between clock edges
ifar ndl iin pwl(0 {0.5*ifs}
+ {100.5*tclk} {0.5*ifs} {100.5*tclk+1n} {1.2*ifs}
+ {150.5*tclk} {1.2*ifs} {150.5*tclk+1n} {0.5*ifs}
+ {300.5*tclk} {0.5*ifs} {300.5*tclk+1n} {-1.2*ifs}
+ {350.5*tclk} {-1.2*ifs} {350.5*tclk+1n} {-0.5*ifs})
.include recovery_run.inc
.end
