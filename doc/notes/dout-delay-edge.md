# The DOUT delay: which edge convert times

## Fault

The datasheet's DOUT row gave convert's delay as a falling DOUT's, and said that a rising DOUT comes later than 2.2 ns at ss_cold. Read on the waveforms, convert's timed edge is a rising one.

## Cause

convert times the first crossing of DOUT at half the supply one cycle after the release. DOUT is low through the reset, and at 0.25 of full scale the first valid bit is a 1, so that crossing is DOUT rising. In `signoff sim signoff/sucdelta.toml convert` runs of this revision, with integ1, integ2, bias and cmp from their extractions and the control logic as routed kit cells, the delay was 1.27 ns at ff_hot, 1.49 ns at tt and 2.23 ns at ss_cold. The first 16 us of each corner's deck were rerun with DOUT and CLK written out, and at all three DOUT rose from 0 at the crossing. ss_hot was not read. The falling edge is not timed by any bench.

## Fix

The row now gives 1.3 to 2.2 ns for a rising DOUT and says that the falling edge is not timed. Reading DOUT at 0.9 of the period, as the datasheet advises, does not depend on either edge's delay.
