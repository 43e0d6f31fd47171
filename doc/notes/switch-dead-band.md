# Bottom-plate switch resistance at ss_cold

The first transmission gate (nfet_01v8_lvt 4 um, pfet_01v8_lvt 8 um, both L 0.35 um) measured 1.49 kohm at 0.85 V and 1.71 kohm at 0.91 V at ss_cold (1.7 V, -20 C), against 500 ohm. Near mid-supply both devices have only about 0.85 V of gate drive, which at that corner leaves them close to threshold even with low-threshold devices.

Fix: the gate is widened to 16 um and 32 um. `make switches` now gives 173, 377, 441 and 306 ohm at 0.42, 0.85, 0.91 and 1.28 V, and an open gate at ff_hot moves a held 1 pF plate by less than 1 uV over a period. The extra gate charge is signal-independent on the bottom plates, because the top-plate switches open first.
