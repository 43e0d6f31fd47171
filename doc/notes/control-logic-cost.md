# Cost of the control logic in the long runs

We timed a 20-cycle run of the whole modulator from the supply ramp at ss_cold and ff_hot, one thread each, three ways: with no logic (the earlier top with a buffer on D), with the RTL run by Icarus through d_cosim behind bridges and the kit's output buffers, and with the routed netlist of 39 kit cells as transistors.

| corner | no logic | RTL through d_cosim | routed gates |
|---|---|---|---|
| ss_cold | 12.1 s | 22.9 s | 24.5 s |
| ff_hot | 11.9 s | 23.3 s | 32.4 s |

The bridges cost nearly as much as the gates, because each logic event breaks the analog time step just as the gates' own edges do. The RTL saved too little to justify an ideal stand-in between the pins and the analog blocks, so every whole-modulator run (convert, power, the model's agreement run and the overload runs) holds the routed gates as transistors. convert grows from about 150 s to 320 to 410 s of CPU, close to the 6 minutes that the plan allows it, and CI stays within its 30 minutes. The d_cosim wrapper was not kept.
