# Stale bias diodes in the block benches

## Fault

The benches that hold one OTA stand a diode on the other OTA's bias line for the load that the other OTA puts there. The OTA1 block benches (benches/ota1_gain.sp, settle_step.sp, trim_sweep.sp, ota1_loop.sp, ota1_noise.sp) used a 5/2 diode for OTA2's IBP diode, and OTA2's loop bench (ota2_loop.sp) a 20/2 diode for OTA1's. Both sizes were from earlier OTAs. The cells now draw 10/2 (ota_fc_q M1) and 40/2 (ota_fc M1). It was found while integ2 was drawn, because integ2's own bias bench already used 10/2.

## Cause

The diodes were typed into each bench, and they were not updated when the OTAs were resized.

## Fix

Each bench's diode now has the cell's size, and a comment names the cell device that it stands for. In the clean-clone CI runs of 62a37a2 (old diodes) and 7bb5aff (new), SNDR moved from 80.61 to 80.15 dB at tt and from 79.39 to 79.64 dB at ff_hot, through the parameters that the model takes from these benches. The noise and every other row moved by less than 0.1 of their units.
