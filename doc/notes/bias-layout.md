# Bias generator layout: faults met

- **Resistor ends on one net.** The first draft read each resistor through the same helper as the transistors, which returns the gate first and the finger count after the length. The count (1) was taken as the resistor's upper end, so every upper end of both strings went to one track, and LVS found 10 resistors where the schematic has two strings. Resistors now return their two ends as capacitors do, and LVS matches.
