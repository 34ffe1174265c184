# latch_comparator_nvt datasheet

latch_comparator_nvt is a clocked double-tail latch comparator for a 0.5 V supply split as +0.25 V and -0.25 V, with a native nfet_03v3_nvt pair, 8 um a side and 0.9 um long. A preamplifier discharges two precharged nodes at a rate set by the inputs, and a cross-coupled latch on its own clocked tail turns the difference into full-swing outputs. It draws no static current beyond leakage and needs no bias.

Every figure below comes from the signoff run in build/signoff/comparator on the layout netlist, whose verdict was PASS. The datasheet was written by `python3 -m northresh_cells.datasheet --block latch_comparator_nvt` at commit 97d5e9e with uncommitted changes.

## Pins

| pin | direction | description |
|---|---|---|
| INP | input | non-inverting input, about analog ground |
| INN | input | inverting input, about analog ground |
| CLK | input | clock from VSS to VDD, reset while low and evaluation while high |
| OUTP | output | at VSS in reset, at VDD in evaluation when INP is above INN |
| OUTN | output | at VSS in reset, at VDD in evaluation when INP is below INN |
| VDD | supply | +0.25 V |
| VSS | supply | -0.25 V, also the substrate |

## Figures by corner

The margin is the distance of the worst value from its limit. The signoff column gives the verdict of the run for the row.

| row | point | unit | limit | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | worst | margin | signoff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| latch_nvt_delay |  | ns | none (stretch) | 187 | 63.33 | 690.1 | 135.5 | 74.72 | 34.77 |  |  | stretch |
| latch_nvt_offset | 3sigma of 30 samples | mV | none (stretch) | -27.34 / 30.54 |  |  |  |  |  |  |  | stretch |
| latch_nvt_kickback |  | mV | none (stretch) | 2.158 | 6.541 | 0.5346 | 2.941 | 5.874 | 11.57 |  |  | stretch |
| latch_nvt_resolve |  |  | at least 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 0 | pass |

## Offset

The histogram holds every mismatch sample of the latch_nvt_offset bench in the run, at each corner of the latch_nvt_offset row.

![offset samples](latch_comparator_nvt_offset.png)

## Step response

INP sits 10 mV above INN for two clock periods and 10 mV below it for two more. The delay is the later of the two decisions' times from the rising clock edge to the winning output at analog ground.

The curves are those that the run's latch_nvt_step bench wrote, at the corners of the least and the greatest delay and at tt_cold.

| corner | delay (ns) |
|---|---|
| ff_hot | 34.77 |
| ss_cold | 690.1 |
| tt_cold | 187 |

![step response](latch_comparator_nvt_step.png)

## Layout

![layout](latch_comparator_nvt_layout.png)

The area of the layout is 3017 um2, the bounding box that signoff's layout checks measured.

## Open items

The run passed every row of the specification.

signoff/pending holds no row of latch_comparator_nvt.
