# Clock generator built from standard cells

The first clock generator used the kit's standard cells (nor2, buf_8, inv_8, dlygate4sd3). With its switch loads it took 7 s of CPU for 800 ns, and ngspice stopped with a time step too small at the falling clock edge unless reltol was tightened, which took 53 s. At that rate the whole modulator would have needed far more than its 6 minutes.

Fix: clkgen is drawn from 64 transistors. The delays come from long-channel inverters (L 1 um) and the drivers are single inverters sized for the gate load. Four cycles now take 1.6 s, and the phase gaps are 1.8 ns or more at every corner.
