# DTMOS primitives

A DTMOS device has its body tied to its gate, so the source-body junction is forward biased by the gate-source voltage and the threshold falls as the gate moves. The generators `dtmos_pfet` and `dtmos_nfet` draw such devices as pfet_01v8_lvt and nfet_01v8_lvt fingers with two rings around each well.

| ring | pfet | nfet |
|---|---|---|
| inner, the body contact | n-tap ring in the device's own n-well | p-tap ring in the device's own p-well over deep n-well |
| strap | poly gate bar joined to the inner ring on local interconnect at both ends | the same |
| outer | p-tap ring on VSS around the n-well | n-tap ring on VDD in the n-well ring of the deep n-well, then a p-tap ring on VSS |

The fingers share one diffusion strip, with sources at both ends, so a cell of f fingers has f + 1 source and drain regions. Sources join on a metal1 bus above the fingers and drains on a metal1 bus below the gate bar. Every port is labelled on metal1 in the top cell (G on the inner ring, VDD on the deep n-well ring, VSS on the substrate ring). The substrate ring is the only tap on VSS, so a cell placed beside others does not short two grounds in extraction.

The SPICE subcircuit writes one kit device per finger with as, ad, ps and pd from the drawn diffusion. A region shared by two fingers is split between them, and perimeters include the edge along the gate, because the kit's models run with permod = 1. These are the values that Magic extracts (tests/test_junctions.py holds them within 1 percent).

## Catalogue

| cell | W/L (um) | fingers | area (um2) |
|---|---|---|---|
| dtmos_pfet_w4_l2_f2 | 4/2 | 2 | 71.2 |
| dtmos_pfet_w20_l1_f4 | 20/1 | 4 | 111.1 |
| dtmos_nfet_w4_l2_f2 | 4/2 | 2 | 155.1 |
| dtmos_nfet_w20_l1_f4 | 20/1 | 4 | 211.4 |
| guard_ring_p_w5_h5 | 5 x 5 box | | 34.0 |

The deep n-well and its ring make up most of an nfet cell's area. A lone guard ring has no device, so signoff's LVS refuses it and a Magic extraction in tests/test_guard_ring.py stands in (see signoff/pending).

## Current gain

The benches dtmos_p and dtmos_n set |VGS| = 0.2 V and |VDS| = 0.25 V on each catalogue cell, extracted, and on the same kit fingers with the body at the source, and print the ratio of the drain currents as current_gain. The decks are typed out from the catalogue by `python3 -m northresh_cells benches`. The figures below come from `signoff run signoff/primitives.toml` (build/signoff/primitives/spec/values.csv), and the limit is at least 1.5.

| cell | tt, 0 C | tt, 70 C | ss, 0 C | ss, 70 C | ff, 0 C | ff, 70 C |
|---|---|---|---|---|---|---|
| dtmos_pfet_w4_l2_f2 | 5.09 | 3.03 | 6.49 | 3.60 | 3.78 | 2.56 |
| dtmos_pfet_w20_l1_f4 | 5.43 | 3.04 | 6.81 | 3.66 | 3.99 | 2.58 |
| dtmos_nfet_w4_l2_f2 | 4.93 | 3.38 | 5.06 | 3.49 | 4.77 | 3.27 |
| dtmos_nfet_w20_l1_f4 | 4.56 | 3.18 | 4.70 | 3.28 | 4.40 | 3.07 |

The gain falls with temperature, because the same threshold shift is worth fewer thermal voltages when hot.
