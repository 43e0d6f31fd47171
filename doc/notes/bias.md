# Bias generator: faults met while sizing

The master loop forces VREFN across six res_high_po units (W 0.69 um, L 104.5 um, about 300 kΩ) with a PMOS-input amplifier whose output drives the gates of every 0.1 uA PMOS unit. Three faults showed up in the corner runs and were fixed in the schematic.

- **Loop out of regulation at ff_hot.** With the input-pair bodies tied to their sources and 0.5/4 um units, the amplifier tail sat near 1.0 V at ff_hot while the unit gates needed about 0.93 V, so the output device left saturation and x settled 70 mV above VREFN. The pair bodies now go to VDD, which lifts the tail by about 0.1 V, and the units are 0.42/8 um, which lowers the gate by about 0.1 V. x is now within 4 mV of VREFN at every corner, and the unit tail keeps 0.14 V above saturation at ss_cold.
- **Trim compression at ss_cold.** Standard nfet switches in the DAC, with their sources near 0.8 V, could not pass the upper bits at 1.7 V and -20 C, so codes above 8 gained half a step each. The switches are nfet_01v8_lvt (W 2 um), and the steps are now even within 0.5% at every corner.
- **Narrow replicas.** At 1.25 um the cascode replicas read up to 50 mV away from the OTA's 30 um devices because of the narrow-width threshold shift. The replicas are 2.5 um wide, and the two triode devices that set the cascode headroom were sized against the OTA's own widths.
