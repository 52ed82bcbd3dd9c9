# Hold-off ended 1.2 us early in d_cosim

The first co-simulation of as_logic released MODE_HI 12.65 us after reset instead of
13.85 us (128 clocks). The adc_bridge had in_low = 0.8 V and in_high = 1.0 V, so every
clock edge passed through the unknown state, and Verilog counts both 0 to x and x to 1
as a rising edge. Some edges counted twice.

Fix: every adc_bridge in the benches has one threshold, in_low = in_high = vdd/2. The
same run then gave 13.85 us, as Icarus alone does.
