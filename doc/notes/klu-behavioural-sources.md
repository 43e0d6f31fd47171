# KLU with behavioural bench sources

KLU made the long transients about a fifth faster with the same results (convert at tt went from 316 s to 236 s of CPU, with the same mean). In the benches that switch the decision with behavioural sources (ota1_gain and settle_step), it stopped with a time step too small at the first edge of those sources at some corners, and one run at ff with high passives did not finish in ten minutes.

Fix: KLU is used only in the decks without behavioural sources (convert, power_run, trim_sweep). ota1_gain and settle_step use ngspice's default solver, and `.noise` never uses KLU.
