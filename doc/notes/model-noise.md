# Model noise lost under Verilator's optimisation

The first cut of the model drew its Gaussian samples from package functions that took the generator's state as an `inout` argument. Built as the benches build it (`verilator --binary -O2`), the state never advanced, so every sample was the same number. The noise became a constant offset, which the spectrum drops with DC, and the model gave 85.0 dB at tt where the noise budget allows about 80.5 dB. An unoptimised build of the same source gave 80.5 dB, and the noise testbench, built without `-O2`, passed.

A second fault hid the first for a while. Verilator's `$sscanf` returns -1, not the number of conversions, when a line ends before the format does, so the model skipped every parameter line of two fields and ran as the ideal loop.

Fix: each noise source is an object of the class `gauss::source`, which keeps its own state. Parameter lines are read with a one-field scan first, then the full one. Every test builds the model through `model::build`, with the benches' options, and `tests/model.test` checks the noise through the loop itself: 1 mV a sample at the input must read 177 uV in band at the output.
