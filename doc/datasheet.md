# sucdelta datasheet

sucdelta is a second-order switched-capacitor sigma-delta modulator in SKY130 on one 1.8 V supply. It samples at 5.12 MHz, with an oversampling ratio of 128 for a 20 kHz band, and delivers a one-bit stream whose mean is the differential input over the reference span. Full scale is 1.0 Vppd (VREFP 1.10 V, VREFN 0.60 V). A 4-bit trim sets the first OTA's tail current in production.

All figures are from the schematics (no layout is extracted yet), from the `signoff run` of CI named in the README, at the corners tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C).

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
| bitstream mean at a DC input of 0.25 FS | 0.2422 (ss_cold) | 0.22 to 0.28 |
| OTA1 DC gain, lowest over +-0.85 V of output | 56.0 dB (ff_hot) | 54 dB min |
| first-integrator settling to 0.1%, trimmed | 66.3 ns (ss_hot) | 80 ns max |
| OTA1 phase margin, differential and common mode | 82.2 deg and 91.1 deg | 60 and 45 deg min |
| comparator offset sigma, 30 mismatch samples | 3.9 mV (ss_hot) | 10 mV max |
| comparator hysteresis | 0.08 mV | 10 mV max |
| trimmed tail current error | 1.92 % (ff_hot) | 8% max |
| supply power after trim, tt | 293.4 uW | 450 uW max |
| OTA1 in-band noise, .noise estimate, ss_hot | 11.2 uV | 10 uV budget |

The SNDR row is judged by the behavioural model, which is not built yet.

## Curves

The plots are drawn by `make plots` (scripts/plot.tcl and ImageMagick) from the logs of the same run.

![OTA1 incremental DC gain against differential output, at the four corners](plots/ota1_gain.png)

![First-OTA tail current against trim code, at the four corners](plots/trim.png)

## Trim procedure

`make trim` sweeps the code from 0 to 15 on the bias bench and keeps the code whose first-OTA tail current is closest to 40 uA, the lower of two equally close codes. Untrimmed (code 8) the tail lies between 0.88 and 1.16 of target over the corners, so a code within half a 4% step always exists. A missing or garbled sweep stops the procedure with an error and no code.
