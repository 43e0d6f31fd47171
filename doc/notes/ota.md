# OTA notes

OTA1 (ota_fc) and OTA2 (ota_fc_q) are one folded cascode with a pfet_01v8_lvt input pair, NMOS folding sinks and PMOS cascode loads. OTA2 is the same schematic at a quarter of the widths. Both use cmfb_sc, whose sense capacitors (100 fF) sit on the outputs and whose four 100 fF refresh halves connect to the outputs on P1 and charge between VREFP or VREFN and VCMB on P2, so the integrating phase sees only the sense capacitors.

The OTA and the bias block meet at current densities, so the replicas in bias give the right gate voltages.

| role | device | L (um) | density | OTA1 |
|---|---|---|---|---|
| IBP diode, tail, output sources | pfet_01v8 | 2 | 4 um/uA | diode 40, tail 4 x 40, sources 3 x 40 a side |
| PMOS cascode (VBPC) | pfet_01v8 | 0.5 | 2 um/uA | 60 |
| NMOS cascode (VBNC) | nfet_01v8 | 0.5 | 1 um/uA | 30 |
| folding sink, half on VCMB and half on CMC | nfet_01v8 | 8 | 2.8 um/uA | 70 + 70 |
| input pair | pfet_01v8_lvt | 0.5 | 4 um/uA | 80 |

## Gain at the ends of the swing

The first cut ran the sinks at 1 um/uA and the PMOS mirror at 2 um/uA. Its gain was 60 to 65 dB at the centre, but at +-0.85 V differential it fell to 43 dB at tt and 35 dB at ss_hot. At the low output (0.425 V) the sink needed 0.25 to 0.27 V of saturation voltage, and the bias block's VBNC, about 0.1 V too high, put the NMOS cascode in triode. At the high output the PMOS cascode went into triode at ss_hot.

Fix: the sinks run at 2.8 um/uA, the PMOS mirror at 4 um/uA and the PMOS cascodes at 2 um/uA, and the replicas in bias were moved to the same densities, with the two triode devices that set the cascode headroom widened to 1.6 um. ota1_gain now gives 56.0 dB at ff_hot and up to 59.9 dB at ss_cold over the whole swing.

## Gate load on CMC

With the wider sinks all on CMC, the node carried about 13 pF of gate capacitance against 200 fF of sense capacitance, so the refresh needed many tens of cycles. A first attempt steered only a tenth of each sink from CMC. That failed: a switched-capacitor CMFB moves CMC only as far as the output common mode moves, so with a tenth of the gm the common mode ran up to 1.5 V at ss_hot to make up a few percent of current.

Fix: half of each sink is on VCMB and half on CMC, and the refresh halves are 100 fF. The output common mode is 0.84 to 0.85 V in ota1_gain at every corner.

## Noise

ota1_noise is a .noise estimate. The first cut gave 13.4 to 14.0 uV in band at the input, nearly all flicker from the input pair, the sinks and the PMOS sources, against a budget of 10 uV. The wider input pair halves its own flicker power. The figure for the present design is recorded in doc/design_review.rst.
