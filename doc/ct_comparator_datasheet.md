# ct_comparator datasheet

ct_comparator is a continuous-time comparator for a 0.5 V supply split as +0.25 V and -0.25 V. It is the first stage of ulv_opamp at its sizes, biased by 20 nA sunk at IBIAS, followed by two inverters that drive OUT from rail to rail.

Every figure below comes from the signoff run in build/signoff/comparator on the layout netlist, whose verdict was PASS. The datasheet was written by `python3 -m northresh_cells.datasheet --block ct_comparator build/signoff/comparator` at commit 5a6c348.

## Pins

| pin | direction | description |
|---|---|---|
| INP | input | non-inverting input, about analog ground |
| INN | input | inverting input, about analog ground |
| OUT | output | rail-to-rail logic output |
| IBIAS | input | 20 nA sunk from the pin to VSS by the user |
| VDD | supply | +0.25 V |
| VSS | supply | -0.25 V, also the substrate |

## Figures by corner

The margin is the distance of the worst value from its limit. The signoff column gives the verdict of the run for the row.

| row | point | unit | limit | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | worst | margin | signoff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ct_delay |  | us | none (stretch) | 16.26 | 11.05 | 23.69 | 12.87 | 12.91 | 9.07 |  |  | stretch |
| ct_offset | 3sigma of 30 samples | mV | none (stretch) | -4.406 / 7.881 |  |  |  |  |  |  |  | stretch |
| ct_hysteresis |  | mV | none (stretch) | 0.9358 | 0.3843 | 1.689 | 0.5207 | 0.643 | 0.2891 |  |  | stretch |
| ct_resolve |  |  | at least 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 0 | pass |
| ct_supply |  | nA | none (stretch) | 60.79 | 105 | 52.46 | 86.28 | 63.03 | 167.8 |  |  | stretch |

## Offset

The histogram holds every mismatch sample of the ct_offset bench in the run, at each corner of the ct_offset row.

![offset samples](ct_comparator_offset.png)

## Step response

INP steps from 10 mV below INN to 10 mV above it, and back. The delay is the later of the two edges' times to mid-swing.

The curves are those that the run's ct_step bench wrote, at the corners of the least and the greatest delay and at tt_cold.

| corner | delay (us) |
|---|---|
| ff_hot | 9.07 |
| ss_cold | 23.69 |
| tt_cold | 16.26 |

![step response](ct_comparator_step.png)

## Layout

![layout](ct_comparator_layout.png)

The area of the layout is 7635 um2, the bounding box that signoff's layout checks measured.

## Open items

The run passed every row of the specification.

signoff/pending holds no row of ct_comparator.
