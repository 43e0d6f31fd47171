# Output common mode after the 1.5 times OTA1

When OTA1 was widened by 1.5 for the sampled noise, `ota1_loop`'s transient left the output common mode at 1.33 V at tt and 0.51 V at ss_hot, where it should be near 0.85 V. Its AC and transient gains then disagreed by more than 1 dB, so the bench gave no phase margin.

The bench starts from zero and clocks the CMFB for a fixed number of periods before it holds phase 2. Two things had slowed the common mode down:

- VCMB carried 1.5 times the sink gate area. Its replica (5 uA) slewed the line at about 0.1 V/us from zero, so VCMB reached its level only about 7 us after start-up.
- CMC carried 1.5 times the gate load against the same 100 fF refresh halves, so each refresh moved it less.

Moving the added sink width onto the VCMB half alone (CMC half kept at 70/8) still left 1.13 V at tt, because it doubled VCMB's load.

Fix: the VCMB replica runs at 10 uA (its two sources at 10/2 and its diode at 28/8, the same densities), which costs about 9 uW. integ1 holds two CMFB cells in parallel, which doubles the refresh against CMC. With both, the common mode came to 0.886 to 0.908 V at tt, ss_hot and ff_hot in 40 periods. At ss_cold it was still at 0.22 V, because there the bias itself takes about 4 us to start from zero. `ota1_loop` now clocks 60 periods (11.7 us) before the hold, and the common mode is 0.885 to 0.888 V at every corner. `convert` releases the loop only after 73 periods (14 us), so the whole modulator was not affected.
