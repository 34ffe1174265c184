# ulv_opamp datasheet

ulv_opamp is a two-stage DTMOS op-amp for a 0.5 V supply split as +0.25 V and -0.25 V, biased by 20 nA sunk at IBIAS and compensated for a 10 pF load. The design is described in the document ulv_opamp.

Every figure below comes from the signoff run in build/signoff/opamp on the layout netlist, whose verdict was PASS. The datasheet was written by `python3 -m northresh_cells.datasheet build/signoff/opamp` at commit ec66bd7, and its step plot was simulated at the same tree by `signoff sim cells/ulv_opamp/views.toml step --corner ff_cold,ff_hot,tt_cold -j 2 --out build/views/datasheet`.

## Pins

| pin | direction | description |
|---|---|---|
| INP | input | non-inverting input, common mode at analog ground |
| INN | input | inverting input |
| OUT | output | drives 10 pF |
| IBIAS | input | 20 nA sunk from the pin to VSS by the user |
| VDD | supply | +0.25 V |
| VSS | supply | -0.25 V, also the substrate |

## Figures by corner

The margin is the distance of the worst value from its limit. The signoff column gives the verdict of the run for the row.

| row | point | unit | limit | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | worst | margin | signoff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain |  | dB | at least 45 | 61.28 | 58.99 | 59.58 | 55.24 | 61.23 | 56.25 | 55.24 | 10.24 | pass |
| ugf |  | kHz | at least 20 | 32.73 | 29.87 | 26.5 | 26.64 | 36.82 | 30.57 | 26.5 | 6.5 | pass |
| phase_margin |  | deg | at least 50 | 59.31 | 59.64 | 62.22 | 60.73 | 58.14 | 62.28 | 58.14 | 8.138 | pass |
| supply_current |  | uA | at most 2 | 1.234 | 1.323 | 1.203 | 1.285 | 1.264 | 1.38 | 1.38 | 0.62 | pass |
| offset | 3sigma of 30 samples | mV | at most 15 | -7.164 / 5.586 | -7.428 / 5.579 | -7.243 / 5.236 | -8.125 / 4.503 | -7.283 / 5.849 | -7.647 / 6.299 | 6.299 | 8.701 | pass |
| offset_neg | 3sigma of 30 samples | mV | at most 15 | -5.586 / 7.164 | -5.579 / 7.428 | -5.236 / 7.243 | -4.503 / 8.125 | -5.849 / 7.283 | -6.299 / 7.647 | 8.125 | 6.875 | pass |
| swing_high |  | mV | at most 100 | 2.079 | 2.698 | 3.477 | 4.469 | 1.515 | 1.985 | 4.469 | 95.53 | pass |
| swing_low |  | mV | at most 100 | 0.001076 | 0.1376 | -5.777e-04 | 0.01909 | 0.008771 | 0.9524 | 0.9524 | 99.05 | pass |
| cmrr |  | dB | none (stretch) | 69.91 | 68.33 | 51.31 | 66.58 | 86.96 | 71.18 |  |  | stretch |
| psrr |  | dB | none (stretch) | 55.76 | 57.86 | 44.41 | 52.37 | 59.6 | 56.52 |  |  | stretch |
| dc_gain_cm50 | vcm=0.05 | dB | at least 45 | 60.63 | 58.17 | 58.38 | 53.56 | 60.97 | 56.63 | 53.56 | 8.555 | pass |
| dc_gain_cm50 | vcm=-0.05 | dB | at least 45 | 60.87 | 57.86 | 59.61 | 55.27 | 59.64 | 52.59 | 52.59 | 7.594 | pass |
| ugf_cm50 | vcm=0.05 | kHz | at least 20 | 32.04 | 30.97 | 20.27 | 26.71 | 38.25 | 34.81 | 20.27 | 0.2723 | pass |
| ugf_cm50 | vcm=-0.05 | kHz | at least 20 | 31.47 | 26.14 | 27.67 | 25.5 | 31.34 | 20.88 | 20.88 | 0.8775 | pass |
| phase_margin_cm50 | vcm=0.05 | deg | at least 50 | 59.16 | 58.15 | 64.34 | 60.42 | 56.43 | 57.53 | 56.43 | 6.429 | pass |
| phase_margin_cm50 | vcm=-0.05 | deg | at least 50 | 60.92 | 64.08 | 62.22 | 62.26 | 63.53 | 71.53 | 60.92 | 10.92 | pass |
| startup_settle |  | mV | at most 1 |  |  |  |  |  | 0.02448 | 0.02448 | 0.9755 | pass |

## Offset

The histogram holds every mismatch sample of the offset bench in the run, at each corner of the offset row.

![offset samples](ulv_opamp_offset.png)

## Loop gain

The loop gain of the unity-gain buffer is plotted at the corners of the least and the greatest phase margin, ff_cold (58.14 deg in the run) and ff_hot (62.28 deg), from the curves that the run's loop bench wrote.

![loop gain](ulv_opamp_bode.png)

## Step response

The buffer's input steps by 10 mV at 20 us.

| corner | overshoot (%) |
|---|---|
| ff_cold | 9.76 |
| ff_hot | 6.473 |
| tt_cold | 8.296 |

![step response](ulv_opamp_step.png)

## Layout

![layout](ulv_opamp_layout.png)

The area of the layout is 16053 um2, measured by signoff on the bounding box of ulv_opamp.

## Open items

The run passed every row of the specification.

signoff/pending holds no row of the op-amp.
