# DTMOS primitives

A DTMOS device has its body tied to its gate, so the source-body junction is forward biased by the gate-source voltage and the threshold falls as the gate moves. The generators `dtmos_pfet` and `dtmos_nfet` draw such devices as pfet_01v8_lvt and nfet_01v8_lvt fingers with two rings around each well.

| ring | pfet | nfet |
|---|---|---|
| inner, the body contact | n-tap ring in the device's own n-well | p-tap ring in the device's own p-well over deep n-well |
| strap | poly gate bar joined to the inner ring on local interconnect at both ends | the same |
| outer | p-tap ring on VSS around the n-well | n-tap ring on VDD in the n-well ring of the deep n-well, then a p-tap ring on VSS |

The fingers share one diffusion strip, with sources at both ends, so a cell of f fingers has f + 1 source and drain regions. Sources join on a metal1 bus above the fingers and drains on a metal1 bus below the gate bar. Every port is labelled on metal1 in the top cell (G on the inner ring, VDD on the deep n-well ring, VSS on the substrate ring). The substrate ring is the only tap on VSS, so a cell placed beside others does not short two grounds in extraction.

The SPICE subcircuit writes one kit device per finger with as, ad, ps and pd from the drawn diffusion. A region shared by two fingers is split between them, and perimeters include the edge along the gate, because the kit's models run with permod = 1. These are the values that Magic extracts (tests/test_junctions.py holds them within 1 percent).

## Layout check

LVS sees a cut strap only as a changed net and does not see a missing guard ring at all, because the substrate stays tied through other taps and the vertical PNP is not in the PDK's models. The check `python3 -m northresh_cells.checks.dtmos CELL.gds CELL.spice` reads the GDS that Magic writes and the schematic subcircuit (flattened through the subcircuits that the file defines). Every device whose gate and body share a net, other than a body on VSS, is a DTMOS device and needs the following.

| item | pfet | nfet |
|---|---|---|
| well | inside an n-well | inside a p-well over deep n-well (deep n-well not covered by n-well) |
| inner ring | closed n-tap ring inside the well around the channel | closed p-tap ring inside the p-well around the channel |
| strap | inner ring on the gate's net, through contacts, local interconnect and metal | the same |
| deep n-well ring | | closed n-tap ring over the deep n-well around the p-well, on VDD |
| substrate ring | closed p-tap ring outside every well around the n-well, at most 2 um from it, on VSS | the same around the deep n-well |

Each ring side must carry tap contacts over at least half the length of the ring's inner edge on that side. Cuts less than 1 um apart count as one run, so an ordinary contact array counts in full, while a side with a stretch of more than a micron without cuts leaves that stretch to the tap's sheet resistance. A substrate ring farther than 2 um from its well does not count as that well's ring, so a block-wide ring cannot stand in for a missing one. Rings must be rectangles, and a ring of another shape stops the check with an error. Supplies are found by the labels VSS and VDD in the layout.

Schematic devices are found in the layout by type, W and L within 1 percent, taking channels from the lower left. A plain device of the same type and size placed before a DTMOS device can therefore be judged in its place, which tests/test_dtmos_check.py keeps as a listed miss. The check prints one line a device and a count, and exits 1 on a miss and 2 on input that it cannot read (a missing file, a cell not in the GDS, a schematic line that it cannot parse, a schematic without DTMOS devices, or none of them found in the layout). `make check-dtmos` runs it on every DTMOS catalogue cell, and CI fails on a miss.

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
