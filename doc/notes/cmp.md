# Comparator notes

## Memory through the SR latch load

In the first cut the StrongARM outputs OP and OM drove the NAND SR latch directly. Each NAND input then loads its node with a capacitance that depends on the state the latch holds, so the previous decision tilts the next one. With schematic mismatch at tt this gave a hysteresis of -0.2 to -1.2 mV. The value is small against the 10 mV limit, but because it is negative the decisions alternate while the input sits between the two trip points. A slow ramp then toggles D near the trip, which voided 8 of 30 samples in an early version of the cmp bench.

We placed two kit inverters (sky130_fd_sc_hd__inv_1) between each output node and the latch. Both first inverters are in the same state at every rising edge of CLKC, so OP and OM see equal loads whatever the latch holds. The measured hysteresis is now within one 0.08 mV ramp step at all four corners.
