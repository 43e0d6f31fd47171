# sucdelta datasheet

sucdelta is a second-order switched-capacitor sigma-delta modulator in SKY130 on one 1.8 V supply. It samples at 5.12 MHz, with an oversampling ratio of 128 for a 20 kHz band, and delivers a one-bit stream whose mean is the differential input over the reference span. Full scale is 1.0 Vppd (VREFP 1.10 V, VREFN 0.60 V). A 4-bit trim sets the first OTA's tail current in production.

All figures are from the `signoff run` of CI named in the README. Rows whose bench holds the first integrator are simulated on its extracted layout, with the other blocks as schematics, and the rest on the schematics, at the corners tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C).

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -20 to 85 C |
| clock | 5.12 MHz, high half is phase 1 |
| input common mode | 0.85 V |
| stable input range | -2 dBFS (0.8 of full scale) |
| reset | RST high for at least 10 us after the supply and 16 clock cycles |

## Electrical characteristics

| parameter | worst over corners | limit |
|---|---|---|
| bitstream mean at a DC input of 0.25 FS | 0.2422 (ss_cold, extracted integ1) | 0.22 to 0.28 |
| OTA1 DC gain, lowest over +-0.85 V of output | 57.3 dB (ff_hot, extracted integ1) | 54 dB min |
| first-integrator settling to 0.1%, trimmed | 64.5 ns (ss_hot, extracted integ1) | 80 ns max |
| OTA1 phase margin, differential and common mode | 74.6 deg and 91.8 deg (schematic) | 60 and 45 deg min |
| comparator offset sigma, 30 mismatch samples | 3.9 mV (ss_hot, schematic) | 10 mV max |
| comparator hysteresis | 0.08 mV (schematic) | 10 mV max |
| trimmed tail current error | 1.93% (ff_hot, extracted integ1) | 8% max |
| supply power after trim, tt | 296.4 uW (extracted integ1) | 450 uW max |
| OTA1 in-band noise, .noise estimate, ss_hot | 8.4 uV (schematic) | 10 uV budget |

The SNDR row is judged by the behavioural model, which is not built yet.

## Curves

The plots are drawn by `make plots` (scripts/plot.tcl and ImageMagick) from the logs of the same run.

![OTA1 incremental DC gain against differential output, at the four corners](plots/ota1_gain.png)

![First-OTA tail current against trim code, at the four corners](plots/trim.png)

## Layout

The first integrator's core (OTA1, its CMFB, the capacitor array and the switches) is drawn by layout/integ1.tcl from the kit's device cells. It is 91,682 um2 and carries 3,444 fF of extracted wiring capacitance. The capacitor array holds Cs1p and Cs1n (4 units each) and Ci1p and Ci1n (8 units each) in a common-centroid pattern inside a ring of dummies on VSS. Each summing node carries about 25 fF of wiring to VSS. The plot is drawn by `make layout-plot`.

![integ1 core layout](plots/integ1_layout.png)

## Trim procedure

`make trim` sweeps the code from 0 to 15 on the bias bench and keeps the code whose first-OTA tail current is closest to 40 uA, the lower of two equally close codes. With 10 mismatch samples at every corner on the schematics (`make mismatch`) the trimmed tail stays within 1.9% and every step of the sweep lies between 0.89 and 1.11 of the average step. Untrimmed (code 8) the tail lies between 0.88 and 1.16 of target over the corners, so a code within half a 4% step always exists. A missing or garbled sweep stops the procedure with an error and no code.
