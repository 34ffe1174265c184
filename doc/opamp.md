# ulv_opamp

ulv_opamp is the 11-transistor DTMOS op-amp of "An Ultra Low-Voltage Ultra Low-Power Memristor" (section 4.1) with its fixed bias voltage replaced by a mirrored bias current and its inverter output stage replaced by a mirrored sink. A DTMOS pfet pair (M4, M5) with its tail M1 feeds two NMOS mirrors (M6 to M7, M9 to M8). A DTMOS pfet mirror (M2, M3) folds the M4 side onto the first-stage output o1, where it meets the M5 side. The output stage is the DTMOS pfet M10, driven from o1, against the NMOS sink M11, compensated by a Miller capacitor from o1 to OUT. The tail M1 and the leg M13 mirror the diode M12, which carries the current sunk at IBIAS, and M11 mirrors the diode M14 fed by M13, so the output current is a fixed multiple of IBIAS and no signal reaches the gate of M11.

| port | direction | description |
|---|---|---|
| INP, INN | input | inputs, common mode at analog ground |
| OUT | output | drives 10 pF |
| IBIAS | input | 20 nA sunk from the pin to VSS by the user |
| VDD, VSS | supply | +0.25 V and -0.25 V; VSS is also the substrate |

## Sizes

The sizes come from `python3 -m northresh_cells.analysis size`, which writes cells/ulv_opamp/sizing.toml (doc/analysis.md gives the method). IBIAS is 20 nA.

| device | role | type | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| M12 | bias diode | DTMOS pfet | 10 | 4 | 2 |
| M1 | tail | DTMOS pfet | 10 | 4 | 2 |
| M13 | bias leg | DTMOS pfet | 10 | 4 | 2 |
| M4, M5 | input pair | DTMOS pfet | 80 | 0.5 | 16 |
| M6, M9 | mirror diodes | nfet | 80 | 0.5 | 8 |
| M7, M8 | mirrors | nfet | 80 | 0.5 | 8 |
| M2, M3 | fold mirror | DTMOS pfet | 10 | 8 | 2 |
| M10 | output | DTMOS pfet | 205 | 2 | 41 |
| M14 | sink diode | nfet | 20 | 1 | 2 |
| M11 | output sink | nfet | 1200 | 1 | 120 |
| Miller capacitor | | cap_mim_m3_1 | 1.05 pF | | 6 units |

## Schematic

The schematic cells/ulv_opamp/ulv_opamp.sch is typed out by `python3 cells/ulv_opamp/schematic.py` from the sizing table cells/ulv_opamp/sizing.toml (doc/analysis.md), and every device in it is an instance of a catalogue primitive, so the layout can be built from the same cells.

| instance | catalogue cell | devices | nets |
|---|---|---|---|
| XBIAS | current_mirror_dp_w10_l4_f2_r1_o2 | M12, M1, M13 | REF on IBIAS, outputs on tail and b14 |
| XPAIR | diff_pair_dp_w80_l0p5_f16 | M4, M5 | gates on INP and INN, drains d4 and d5 |
| XLOADA | current_mirror_n_w80_l0p5_f8_r1_o1 | M6, M7 | d4 to d2 |
| XLOADB | current_mirror_n_w80_l0p5_f8_r1_o1 | M9, M8 | d5 to o1 |
| XFOLD | current_mirror_dp_w10_l8_f2_r1_o1 | M2, M3 | d2 to o1 |
| XOUT | dtmos_pfet_w205_l2_f41 | M10 | gate on o1, drain on OUT |
| XSINK | current_mirror_n_w20_l1_f2_r60_o1_y2 | M14, M11, in two rows | b14 to OUT |
| XMILLER | mim_array_w9p2_l9p2_r2_c3 | Miller capacitor, 1.05 pF | top plate on o1, bottom plate on OUT |

The bottom plate of the MIM array carries most of its parasitic capacitance to the substrate, so it sits on OUT, the low-impedance node. `make opamp` writes the netlist with `xschem -n -s -q -x` into build/opamp/xschem and appends the primitives' subcircuits to make build/opamp/ulv_opamp.spice, which signoff/opamp.toml reads as the schematic of ulv_opamp. The committed schematic is compared with a fresh copy from the script by signoff's rebuilt check. A mirror is taken from the catalogue in one row or folded into rows (a trailing _yN), whichever the catalogue lists.

## Benches

Every bench is a plain ngspice deck in benches/opamp that instantiates ulv_opamp, builds the rails from `{vdd}`, sinks 20 nA at IBIAS with an ideal source and loads OUT with 10 pF.

| bench | configuration | figures |
|---|---|---|
| loop | unity-gain buffer at analog ground, loop gain by Middlebrook's two injections in the feedback wire; the common mode is the deck parameter vcm | dc_gain_db, ugf_khz, phase_margin_deg |
| headroom | buffer, operating point; the common mode is the deck parameter vcm | vsd4_mv, the source-drain voltage of M4, and tail_vsd_mv, that of M1 |
| supply | buffer at analog ground | idd_ua, the whole current out of VDD |
| offset | buffer at analog ground, one run a mismatch sample | vos_mv = V(OUT) - V(INP), vos_neg_mv = its negation |
| offset_sweep | open loop, DC sweep of INN (2 mV steps, then 20 uV steps about the crossing) | vos_mv = V(INN) - V(INP) where OUT crosses analog ground |
| swing | open loop, differential input of 0.25 V each way about analog ground | high_margin_mv, low_margin_mv |
| cmrr, psrr | small-signal at DC | cmrr_db, psrr_db |
| startup | buffer at analog ground, OUT started at VDD, 200 us transient | settle_error_mv = \|V(OUT) - V(INP)\| at the end |

The project adds rows of its own to signoff/opamp.toml. dc_gain_cm50, ugf_cm50 and phase_margin_cm50 hold the loop bench at +50 mV and -50 mV common mode at all six corners to the limits of the locked rows, because the memristor tile drives its buffers with 50 mV. The tail has the least headroom at ss_cold with +50 mV, and the pair at ff_hot with -50 mV (design review R2 and T2). startup_settle holds the buffer released from VDD at ff_hot to 1 mV of its input (design review R1). The headroom bench is read by tests/test_opamp_headroom.py, not by a row.

## Layout

`make opamp` lays the op-amp out whole. cells/ulv_opamp/layout.py reads the same sizing table and catalogue as the schematic script, places the eight catalogue cells as subcells and routes them, and writes a Magic Tcl script (build/opamp/ulv_opamp.tcl). Magic writes build/opamp/ulv_opamp.mag and its GDS, which signoff/opamp.toml reads with the primitives' folder as mag_path and `parasitics = "rc"`. doc/ulv_opamp_layout.png is written from the GDS by `$PYTHON_EXE cells/ulv_opamp/picture.py build/opamp/ulv_opamp.gds doc/ulv_opamp_layout.png`.

![ulv_opamp layout](ulv_opamp_layout.png)

| row, bottom to top | cells |
|---|---|
| 1 | XSINK, M14 and M11 folded into two rows of 102 um |
| 2 | XLOADA and XLOADB side by side, their diodes symmetric about the pair's axis |
| 3 | XPAIR, the cross-quad ABBA pair |
| 4 | XBIAS, tail, bias diode and bias leg in one well |
| 5 | XFOLD |
| 6 | XOUT, M10 |
| beside rows 2 to 5 | XMILLER, clear of the pair by 5.5 um |

Every cell keeps its own rings, and a substrate tap ring on VSS with metal1 over its contacts surrounds the block. Metal1 and metal2 stay inside the cells, metal3 runs up and down and metal4 across, so no route crosses a cell's own wiring. No signal crosses the input pair but its own nets (d4, d5, tail, INP and INN). d4 and d5 leave the pair 5.2 um either side of its axis and run 5.1 um down, 6.0 um across on metal4 and 9.3 um down to the diodes. DA's metal2 bus runs over DB inside the pair, so d5 leaves DB on 3.1 um of metal1 where d4 takes metal3. The first-stage node d2 and the bias leg b14 go round the left of the pair on metal3 columns, o1 round its right, and OUT on a column beyond the Miller array. The supply straps are 1 um of metal3 (VDD, 1.4 uA at most) and the metal1 ring (VSS). Their width is set by the drawing rules, not by current. The pins lie on metal at the block's edge in the top cell: INP, INN and IBIAS on metal4 at the left, OUT and VDD on metal3, VSS on the ring's metal1. The script checks its own wires for two nets that meet and stops with the pair named.

The block measures 16,053 um2, over the 10,000 um2 aimed at and under the stretch row's 30,000 um2. The gaps of 6 um between rows and the two routing columns take most of the difference.

## Figures on the schematic and after extraction

From `signoff run -j 4 -v signoff/opamp.toml`, the schematic's figures (`spec/values.csv`, netlist schematic) and the extracted layout's (netlist extracted, Magic's R and C) at commit cd8c6f5, schematic / extracted:

| corner | gain (dB) | UGF (kHz) | PM (deg) | IDD (uA) | high margin (mV) | low margin (mV) | CMRR (dB) | PSRR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_cold | 61.3 / 61.3 | 35.3 / 32.7 | 62.4 / 59.3 | 1.234 / 1.234 | 2.01 / 2.08 | 0.001 / 0.001 | 69.9 / 69.9 | 55.8 / 55.8 |
| tt_hot | 59.0 / 59.0 | 32.2 / 29.9 | 62.4 / 59.6 | 1.323 / 1.323 | 2.62 / 2.70 | 0.137 / 0.138 | 68.4 / 68.3 | 57.9 / 57.9 |
| ss_cold | 59.6 / 59.6 | 28.3 / 26.5 | 65.2 / 62.2 | 1.203 / 1.203 | 3.41 / 3.48 | 0.001 / 0.001 | 51.3 / 51.3 | 44.4 / 44.4 |
| ss_hot | 55.2 / 55.2 | 28.5 / 26.6 | 63.5 / 60.7 | 1.285 / 1.285 | 4.40 / 4.47 | 0.019 / 0.019 | 66.6 / 66.6 | 52.4 / 52.4 |
| ff_cold | 61.2 / 61.2 | 40.1 / 36.8 | 61.2 / 58.1 | 1.264 / 1.264 | 1.44 / 1.51 | 0.009 / 0.009 | 86.7 / 87.0 | 59.6 / 59.6 |
| ff_hot | 56.3 / 56.3 | 33.2 / 30.6 | 64.8 / 62.3 | 1.380 / 1.380 | 1.91 / 1.98 | 0.951 / 0.952 | 71.0 / 71.2 | 56.5 / 56.5 |

At +50 mV and -50 mV common mode, gain (dB) / UGF (kHz) / PM (deg), schematic and extracted:

| corner | +50 mV, schematic | +50 mV, extracted | -50 mV, schematic | -50 mV, extracted |
|---|---|---|---|---|
| tt_cold | 60.6 / 34.6 / 62.2 | 60.6 / 32.0 / 59.2 | 60.9 / 34.0 / 63.9 | 60.9 / 31.5 / 60.9 |
| tt_hot | 58.2 / 33.5 / 60.9 | 58.2 / 31.0 / 58.2 | 57.9 / 28.1 / 66.7 | 57.9 / 26.1 / 64.1 |
| ss_cold | 58.4 / 21.6 / 67.0 | 58.4 / 20.3 / 64.3 | 59.6 / 29.6 / 65.2 | 59.6 / 27.7 / 62.2 |
| ss_hot | 53.6 / 28.6 / 63.2 | 53.6 / 26.7 / 60.4 | 55.3 / 27.3 / 64.9 | 55.3 / 25.5 / 62.3 |
| ff_cold | 61.0 / 41.8 / 59.5 | 61.0 / 38.2 / 56.4 | 59.6 / 34.1 / 66.4 | 59.6 / 31.3 / 63.5 |
| ff_hot | 56.6 / 38.0 / 60.2 | 56.6 / 34.8 / 57.5 | 52.6 / 22.4 / 73.6 | 52.6 / 20.9 / 71.5 |

startup_settle reads 0.026 mV on the schematic and 0.024 mV extracted at ff_hot. Offset under mismatch, 30 fixed-seed samples at each corner, mean plus 3 sigma, schematic / extracted:

| corner | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| vos_mv | 8.04 / 5.59 | 8.23 / 5.58 | 7.62 / 5.24 | 6.97 / 4.50 | 8.48 / 5.85 | 9.45 / 6.30 |
| vos_neg_mv | 7.86 / 7.16 | 8.35 / 7.43 | 7.91 / 7.24 | 8.95 / 8.13 | 8.08 / 7.28 | 8.92 / 7.65 |

The extracted netlist numbers its devices otherwise, so its mismatch draws differ from the schematic's, and the two offset rows are not a comparison of the same samples.

Every binding row and every row of the project's own is met after extraction at every corner, so the op-amp's rows leave signoff/pending. The extraction takes 1.5 to 2.6 kHz from the unity-gain frequency and 2.5 to 3.1 degrees from the phase margin and leaves the DC figures as they were. Both come from the capacitance of o1, which the extracted netlist gives as 228 fF: 141 fF to VSS, 52 fF to OUT (in parallel with the Miller capacitor) and 26 fF to VDD. Most of the part to VSS is the n-well of M10, which is the gate's own net in a DTMOS device and is not in the PDK's device model. The thinnest row after extraction is ugf_cm50 at ss_cold with +50 mV, 20.3 kHz against 20 kHz, where the tail is short of headroom (next section).

The op-amp is signed off. In CI's run of commit a33e783 (`.ci/run` on a fresh clone with an empty HOME, which runs `signoff run -v signoff/opamp.toml` through `make signoff`), the verdict was SIGNOFF PASS: rebuilt, lef, lvs, drc and pex passed, all 13 spec items passed on the extracted netlist at the six locked corners, and the seven faults were caught. The clone has no ../shared beside it, so that run did not compare the lock; `signoff lock` in the working checkout at the same commit gave LOCK PASS.

| net | wiring and well capacitance, extracted (fF) | to VSS (fF) |
|---|---|---|
| o1 | 227.6 | 141.5 |
| OUT | 264.2 | 135.6 |
| d4 | 39.5 | 20.4 |
| d5 | 36.5 | 19.1 |

The figures are read from build/signoff/opamp/netlists/ulv_opamp.spice by `northresh_cells.netlist.net_capacitance`. signoff itself prints only the whole block's wiring, ulv_opamp.wiring_fF = 872 fF. For o1 a hand estimate from the drawn wires (`wiring_estimate` in cells/ulv_opamp/layout.py: area and perimeter of every routed wire, the cell buses on o1 and the n-well of M10, with the substrate capacitances of Magic's sky130A tech file) gives 134.3 fF against 141.5 fF extracted to VSS. tests/test_opamp_layout.py holds the two within a factor of 1.5 and fails a doubled estimate.

## Margins

The design aims at 20 percent margin on every binding row at its worst locked corner on the schematic, with the offset rows at 11 mV from 300 samples. The common-mode rows and the crossings must still be met. The only lever that moved the worst phase margin (58.1 degrees at ff_cold with M11 at 40 times M14) without breaking a common-mode row was the output stage's current, because the d5 mirror pole, the largest loss, is tied to the pair's headroom at ff_hot (doc/analysis.md). Trade on flat netlists of kit fingers, with ngspice over the six corners and +-50 mV (`/tmp` study decks, not kept):

| M11 over M14 | worst locked PM (deg) | worst common-mode UGF (kHz) | IDD, ff_hot (uA) |
|---|---|---|---|
| 20 | 50.5 | 22.2 | 0.53 |
| 30 | 55.3 | 22.0 | 0.75 |
| 40 | 58.2 | 21.8 | 0.97 |
| 60 | 61.7 | 21.3 | 1.40 |
| 60, Cc 1.2 pF | 63.4 | 19.8 | 1.40 |
| 40, NMOS mirrors 60 um | 62.0 | 19.5 | 0.97 |

The product takes 60 times (`SINK_RATIOS` of the sizing script), with M10 at 41 fingers and Cc at 1.05 pF from the search. UGF times 10 pF over IDD at the corner of the least UGF (ss_cold) fell from 346 kHz pF/uA (28.6 kHz, 0.826 uA, M11 at 40 times) to 235 kHz pF/uA (28.3 kHz, 1.203 uA).

| row | target | worst, schematic | corner | margin | worst, extracted | margin |
|---|---|---|---|---|---|---|
| dc_gain | 54 dB | 55.2 dB | ss_hot | 22.7 % | 55.2 dB | 22.7 % |
| ugf | 24 kHz | 28.3 kHz | ss_cold | 41.5 % | 26.5 kHz | 32.5 % |
| phase_margin | 60 deg | 61.2 deg | ff_cold | 22.4 % | 58.1 deg | 16.3 % |
| supply_current | 1.6 uA | 1.380 uA | ff_hot | 31.0 % | 1.380 uA | 31.0 % |
| offset, 300 samples | 11 mV | 8.94 mV | ff_hot | 40.4 % | 8.64 mV | 42.4 % |
| offset_neg, 300 samples | 11 mV | 9.03 mV | ss_hot | 39.8 % | 8.79 mV | 41.4 % |
| swing_high | 80 mV | 4.40 mV | ss_hot | 95.6 % | 4.47 mV | 95.5 % |
| swing_low | 80 mV | 0.95 mV | ff_hot | 99.0 % | 0.95 mV | 99.0 % |

Margins are against the limits (45 dB, 20 kHz, 50 degrees, 2 uA, 15 mV, 100 mV). Every target is met on the schematic. After extraction the phase margin at ff_cold falls to 58.1 degrees, 16 percent over the limit, and the target of 60 degrees is missed there by 1.9 degrees.

## Offset at 300 samples

`signoff sim -j 3 --out build/mc300/run60 signoff/opamp.toml offset --schematic --samples 300 --seed 1 --corner tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot` (6 minutes) gives mean plus 3 sigma of:

| corner | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| vos_mv | 7.80 | 7.94 | 7.40 | 6.77 | 8.16 | 8.94 |
| vos_neg_mv | 7.98 | 8.39 | 8.05 | 9.03 | 8.15 | 8.79 |

Both stay under the 11 mV target at every corner.

On the extracted netlist, `signoff sim -j 4 --out build/mc300/ext300 signoff/opamp.toml offset --samples 300 --seed 1 --corner tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot` at a33e783 (54 minutes on four cores, beside a CI run) gives mean plus 3 sigma of:

| corner | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| vos_mv | 7.36 | 7.57 | 6.97 | 6.37 | 7.74 | 8.64 |
| vos_neg_mv | 7.70 | 8.15 | 7.77 | 8.79 | 7.87 | 8.58 |

Both stay under the 11 mV target at every corner, with sigma 2.46 to 2.87 mV. The extracted netlist numbers its devices otherwise, so these are other draws than the schematic's, and the difference between the two tables (0.2 to 0.5 mV) is of the order of the spread of a 300-sample estimate of sigma, about 4 percent or 0.3 mV.

## Offset budget

The offset budget (`northresh_cells.analysis.offset_budget`, method in doc/analysis.md) shifts the threshold of each device of the buffer at analog ground by 1 mV each way to get its slope to the input-referred offset, takes the device's threshold sigma from 100 mismatch copies held at its operating point, and adds the products in quadrature. The table is from `python3 -m northresh_cells.analysis offset` at 0b55f7a on the schematic netlist (7 minutes on two cores), which also ran signoff's offset bench with 30 samples a corner (`signoff sim -j 2 ... offset --schematic --samples 30`) for the Monte Carlo sigma.

| group | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| M4/M5 | 47.8 % | 44.7 % | 48.1 % | 46.6 % | 46.0 % | 38.3 % |
| M6/M7 | 17.5 % | 16.7 % | 17.3 % | 16.1 % | 17.9 % | 17.8 % |
| M9/M8 | 19.7 % | 19.0 % | 19.8 % | 19.2 % | 20.0 % | 20.1 % |
| M2/M3 | 15.0 % | 19.6 % | 14.8 % | 17.8 % | 16.1 % | 23.7 % |
| M1/M12/M13 | 0.0 % | 0.0 % | 0.0 % | 0.1 % | 0.0 % | 0.1 % |
| M10 | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| M14/M11 | 0.0 % | 0.0 % | 0.0 % | 0.1 % | 0.0 % | 0.0 % |
| predicted sigma (mV) | 2.517 | 2.619 | 2.463 | 2.527 | 2.608 | 2.864 |
| Monte Carlo sigma (mV) | 2.650 | 2.764 | 2.588 | 2.654 | 2.760 | 3.061 |
| predicted over Monte Carlo | 0.950 | 0.948 | 0.952 | 0.952 | 0.945 | 0.936 |

The shares are of the offset variance. The input pair takes the largest share at every corner, and the two NMOS mirrors together take about as much as the pair, as weak inversion predicts, because every device there has nearly the same gm/I. The fold mirror's share grows at ff_hot, where its slope rises from 0.61 to 0.87 mV/mV. The bias mirror, M10 and the output sink add almost nothing, because a common shift of the tail current or of the second stage does not unbalance the first stage. The budget reads 5 to 6.4 percent under signoff's 30 samples at every corner, inside the 25 percent that `analysis offset` holds it to and inside the spread of a 30-sample estimate of sigma (about 13 percent). The same 30 samples give a mean plus 3 sigma of 9.45 mV at worst (offset at ff_hot), as in the schematic table above.

## Hand-over views

The LEF cells/ulv_opamp/ulv_opamp.lef is written by Magic (`lef write ulv_opamp -hide`) at the end of the layout script, so every shape but the pins is an obstruction. The ports carry their direction and use (INP, INN and IBIAS input, OUT output, VDD and VSS inout; IBIAS analog, VDD power, VSS ground, the rest signal). The committed copy is compared with the one just built by signoff's rebuilt check and judged by its lef check, which passed in `signoff run -j 4 signoff/opamp.toml --only lef,rebuilt,drc,lvs`.

## Faults

Each fault is a patch under tests/faults, planted by signoff in a copy of the project. Its `build` remakes what the patch touches, and the fault must turn the named item from pass to fail. The first lines of every patch say that it is a deliberate test bug. `signoff run -j 6 -v signoff/opamp.toml --only faults` caught 7 of 7 while the faults were written (the two ring faults were run in a scratch copy with `make check-dtmos` before they were listed). CI's `signoff run -v signoff/opamp.toml` on fresh clones of a33e783 and ce960c9 caught 7 of 7 as well, and the figures of the first seven rows below are from the run of ce960c9. The two ring faults of the section Deleted boxes were added later, and `signoff run -j 6 -v signoff/opamp.toml` on the working tree with them caught 9 of 9 (SIGNOFF PASS, the other figures unchanged).

| fault | patch | caught by | figure |
|---|---|---|---|
| tail_shrunk | M1 halved in the sizing table (one finger of 5/4 um), the bias mirror of that ratio listed in the catalogue | spec:ugf | 14.5 kHz at ss_hot |
| miller_reduced | Miller capacitor cut from 1.05 pF to 0.70 pF (2 x 2 units in place of 2 x 3) | spec:phase_margin | 49.1 degrees at ff_cold |
| strap_open | gate bar of the pair's left A well (M4) stopped short of its inner ring | lvs | gates and body of M4's left well on nets of their own |
| dummy_short | metal1 from the drain bus of M5 to the pad of its well's ring, the dummies' net | lvs | INN joined to d5 |
| well_spacing | fold mirror placed 0.5 um into the bias mirror's cell in place of 6 um above it | drc | nwell.2a, the 1.27 um spacing rule, at (21.4, 78.3) um |
| tap_ring_missing | inner ring of M4's left well removed, one tap contact kept under the strap | make check-dtmos | "ulv_opamp XPAIR/XMA1 FAIL: inner ring open" |
| guard_ring_missing | substrate ring of M10's well removed, one tap kept under its VSS pad | make check-dtmos | "ulv_opamp XOUT/XM1 FAIL: substrate ring open" |
| load_ring_unwired | the via2 from XLOADB's ring pad to the VSS run left out | make check-dtmos | "ulv_opamp substrate taps (10) FAIL: the tap at (37.635, 31.960)" |
| output_ring_unwired | the metal1 run from M10's substrate ring to the block ring left out | make check-dtmos | "ulv_opamp XOUT/XM1 FAIL: substrate ring is not on VSS" |

The tail fault edits the sizing table, the input of the schematic and layout scripts, not the sizing script's own inputs. With M1 halved in the script (`TAIL_FINGERS = 1`) the search finds no design at all, because M10 would then need 89 fingers to match the fold diode, and a crash of the build is no catch. The build of tail_shrunk and miller_reduced types out the schematic again and makes the op-amp, and the layout faults make the op-amp. In a full `signoff run` the faults reuse the clean run's figures and took about 3 minutes. With `--only faults` signoff runs the clean spec check again on one core, which took 40 minutes here.

## Deleted boxes

A random draw deleted one painted box of the top cell at a time (the routing and rings that layout.py draws in build/opamp/ulv_opamp.tcl), redrew the block, and ran `signoff run signoff/opamp.toml --only drc,lvs` and the DTMOS check on it. 8 of 16 draws were caught by DRC or LVS. That draw was not run again. The table gives the eight that nothing caught (one box was drawn twice) and what each box was for. Each of the seven deletions was made again on a copy of the Tcl script of 0b55f7a, Magic wrote the GDS, and a KLayout XOR against the clean GDS gave the change.

| layer | box (um) | what it was | change in the GDS | verdict |
|---|---|---|---|---|
| via2 | 37.640 38.505 37.920 38.785 (drawn twice) | the only via from the ring pad of XLOADB (M9, M8) up to the metal3 column and the VSS run on metal4 under the loads | the 0.2 um cut | real: the ring reaches VSS through the substrate alone; fault load_ring_unwired |
| m1 | -11.295 105.905 0.310 106.205 | the only run from the substrate ring of M10 (XOUT) to the block ring | 3.3 um2 of metal1 | real: the ring that collects the current of M10's well reaches VSS through the substrate alone; fault output_ring_unwired |
| m3 | 21.770 59.660 22.270 60.160 | metal3 pad of the via2 that takes the tail column down to the pair's source bus | the pad outside the column | none: Magic's via2 carries its own metal3, and the 0.4 um column still lands on it |
| m4 | 1.785 73.195 2.285 73.695 | metal4 pad of the via3 at the bias mirror's REF | the pad outside the IBIAS run | none: the via3 and the metal4 run to the IBIAS pin cover the joint |
| m3 | 23.330 48.080 23.830 48.580 | metal3 pad of the via3 where d4 turns from its column onto metal4 below the pair | the pad outside the column | none: the column and the via3 cover the joint |
| m3 | 54.625 44.320 55.125 44.820 | metal3 pad of the via2 on XLOADB's source bus | the pad outside the column | none: the column and the via2 cover the joint, and the sources are tied on this column alone, which stays whole |
| m1 | 30.685 44.410 31.005 44.730 | metal1 pad of the via1 on XLOADA's source bus | none | none: the cell's own source bus covers the pad |

The two real faults pass LVS because Magic's extraction joins every substrate tap through the substrate, and they passed the DTMOS check because that check took the VSS label of a placed cell's own port as proof that the ring was on VSS. The check now takes the supply only from labels of the top cell, and it fails any substrate tap whose net carries no label of the top cell, or another name where the top cell has a VSS port (doc/primitives.md). Both faults are `[[fault]]` entries of signoff/opamp.toml, caught by `make check-dtmos`. A narrow route was not among the eight. The supply straps are set by the drawing rules with a large margin over their currents (section Layout), so no extracted-resistance figure was added.

## Headroom of the input pair

The pair's source-gate voltage at a fixed current falls by about 0.29 V from ss_cold to ff_hot, while the voltage of the NMOS mirror diodes below its drains falls by about 0.15 V (doc/analysis.md). With 0.5 V across the rails, the room that the tail needs at ss_cold with +50 mV and the room that the pair needs at ff_hot with -50 mV are taken from the same 0.25 V, so what one gains the other loses. The sizing script therefore prints the source-drain voltage of M4 in the buffer at 0.45 V and -50 mV at every corner, against a target of 3 V_t, and scores it with the rows (doc/analysis.md). The target is met at ss_cold only.

| corner | VSD of M4 at 0.45 V, -50 mV, predicted (mV) | on the schematic (mV) | target (mV) |
|---|---|---|---|
| tt_cold | 67.6 | 67.9 | 70.6 |
| tt_hot | 37.8 | | 88.7 |
| ss_cold | 109.7 | | 70.6 |
| ss_hot | 81.6 | | 88.7 |
| ff_cold | 29.3 | | 70.6 |
| ff_hot | 10.5 | 16.3 | 88.7 |

The predicted figures come from `python3 -m northresh_cells.analysis size`, the schematic's from `signoff sim signoff/opamp.toml headroom --corner tt_cold,ff_hot --schematic --at vdd=0.45 --at vcm=-0.05`. tests/test_opamp_headroom.py runs that command and holds both corners within 10 mV of the prediction.

## Crossings

The loop, supply, swing and startup benches also run outside CI at four crossings. Two put a 0.45 V supply at the slow cold and the fast hot corner. The other two set the MIM's own spread against the transistors' at 70 C, because the kit moves cap_mim_m3_1 by about 13 percent each way between its low and high settings (design review T3). cells/ulv_opamp/crossings.toml includes signoff/opamp.toml and adds the four corners, so the locked rows and the project's own rows are judged at each crossing. `make crossings` runs `signoff sim --corner CROSSING --schematic` for each crossing that cells/ulv_opamp/views.toml lists and writes build/crossings/ulv_opamp/table.md with signoff's values and verdicts.

| crossing | process | temp (C) | VDD (V) | res and cap |
|---|---|---|---|---|
| ss_cold_low_supply | ss | 0 | 0.45 | high |
| ff_hot_low_supply | ff | 70 | 0.45 | low |
| ss_hot_mim_low | ss | 70 | 0.5 | low |
| ff_hot_mim_high | ff | 70 | 0.5 | high |

Figures from `make crossings` on the schematic of the sizing above:

| row | unit | ss_cold_low_supply | ff_hot_low_supply | ss_hot_mim_low | ff_hot_mim_high |
|---|---|---|---|---|---|
| dc_gain | dB | 54.2 | 53.7 | 55.3 | 56.3 |
| ugf | kHz | 23.8 | 27.6 | 35.0 | 26.8 |
| phase_margin | deg | 67.2 | 69.3 | 58.1 | 69.2 |
| supply_current | uA | 1.163 | 1.357 | 1.285 | 1.380 |
| swing_high | mV | 6.90 | 1.93 | 4.40 | 1.91 |
| swing_low | mV | 0.000 | 0.953 | 0.019 | 0.951 |
| startup_settle | mV | 0.85 | 0.011 | 1.20 | 0.026 |

The four crossings meet every binding row at analog ground. startup_settle, a row of ff_hot alone, reads 1.20 mV at ss_hot with the MIM low when the crossing runs it too. With the common mode moved to +50 mV or -50 mV on top of a crossing, three cases miss the unity-gain frequency:

| crossing and common mode | UGF (kHz) | cause |
|---|---|---|
| ss_cold_low_supply, +50 mV | 13.9 | the tail keeps about 15 mV of its supply and runs near 8 nA |
| ff_hot_low_supply, -50 mV | 15.3 | the pair keeps 16 mV of source-drain voltage and works in triode |
| ff_hot_mim_high, -50 mV | 18.0 | the pair's headroom at ff_hot with 13 percent more Miller capacitance |

These stack two extremes beyond the crossings that the specification's ranges ask for, and the headroom section above shows why no pair size holds both ends at once. They stay listed here with their best figures. The first sizing of the op-amp (pair 60/0.35 um, mirrors 200/0.25 um) missed three of the crossings themselves at analog ground: 16.2 kHz at ff_hot_low_supply, 18.4 kHz at ff_hot_mim_high and 48.8 degrees at ss_hot_mim_low. The figures above are from `make crossings` on the schematic of the present sizing. After extraction the same four crossings were run by `make crossings-extracted` at a33e783 with this section's edits to the table script and the Makefile (8 minutes beside the 300-sample study). It calls `signoff sim -j 2 --out build/crossings_ext/CROSSING cells/ulv_opamp/crossings.toml loop supply swing startup --corner CROSSING`, which takes the extracted netlist once a layout exists, and `python3 -m northresh_cells.crossings ... --netlist layout` writes the table below from signoff's values and words:

| Row | Unit | ss_cold_low_supply | ff_hot_low_supply | ss_hot_mim_low | ff_hot_mim_high |
|---|---|---|---|---|---|
| dc_gain | dB | 54.23, met | 53.71, met | 55.24, met | 56.25, met |
| ugf | kHz | 22.25, met | 25.48, met | 32.14, met | 25.04, met |
| phase_margin | deg | 64.43, met | 66.97, met | 55.31, met | 66.76, met |
| supply_current | uA | 1.163, met | 1.357, met | 1.285, met | 1.38, met |
| swing_high | mV | 6.97, met | 2.008, met | 4.469, met | 1.985, met |
| swing_low | mV | 0.000196, met | 0.9541, met | 0.01909, met | 0.9524, met |
| dc_gain_cm50 | dB | 52.33 at vcm=0.05 / 54.35 at vcm=-0.05, met | 54.45 at vcm=0.05 / 48.34 at vcm=-0.05, met | 53.56 at vcm=0.05 / 55.27 at vcm=-0.05, met | 56.63 at vcm=0.05 / 52.59 at vcm=-0.05, met |
| ugf_cm50 | kHz | 13.09 at vcm=0.05 / 24.69 at vcm=-0.05, missed | 31.86 at vcm=0.05 / 14.32 at vcm=-0.05, missed | 32.18 at vcm=0.05 / 30.87 at vcm=-0.05, met | 28.7 at vcm=0.05 / 17.01 at vcm=-0.05, missed |
| phase_margin_cm50 | deg | 67.85 at vcm=0.05 / 64.16 at vcm=-0.05, met | 60.23 at vcm=0.05 / 76.88 at vcm=-0.05, met | 54.99 at vcm=0.05 / 57.04 at vcm=-0.05, met | 62.67 at vcm=0.05 / 74.6 at vcm=-0.05, met |
| startup_settle | mV | 0.8532, met | 0.01226, met | 1.198, missed | 0.02448, met |

Every binding row holds at the four crossings after extraction. The three cases that stack a common mode of 50 mV on a crossing lose 0.8 to 1.0 kHz more: 13.1 kHz at ss_cold_low_supply with +50 mV, 14.3 kHz at ff_hot_low_supply with -50 mV and 17.0 kHz at ff_hot_mim_high with -50 mV, against 13.9, 15.3 and 18.0 kHz on the schematic. They stay listed with the causes of the table above. startup_settle is judged at ff_hot only, and at ss_hot with the MIM low it reads 1.20 mV, as on the schematic.

The startup error at the ss crossings is the buffer's systematic offset, not a slow release. On the first sizing a copy of the startup deck run to 600 us gave the same error (-1.36 mV at ss_hot) at 200 us and at 400 us. On the extracted netlist of a33e783, two copies of signoff's startup deck at ss_hot_mim_low (scratch decks in /tmp, not kept) gave an output of -1.2088 mV at 200 us and at 400 us after release from VDD, and -1.2088 mV from an operating point of the same buffer, so the whole 1.20 mV is the buffer's systematic offset at ss and 70 C and none of it is slow settling. At ss_cold_low_supply an operating point of the same kind gives -0.866 mV against the 0.853 mV that the startup bench reads at 200 us.

## Offset cross-check

The offset and offset_sweep benches read the same offset in the two senses of design review R7. tests/test_offset_crosscheck.py runs both on the first three seeds at tt_cold with `signoff sim --samples 3 --schematic`, reads the seed of every run from its run.sp, and compares each signed sample within 0.5 mV or 5 percent, whichever is larger (cells/ulv_opamp/opamp_crosscheck.py). A copy of the sweep deck patched to report V(INP) - V(INN) (tests/cases/opamp) must fail that comparison, and so must a missing or garbled sweep output.

## Hand comparison

tests/test_opamp_hand.py compares the benches at tt_cold with the sizing script's prediction for the committed sizes (`python3 -m northresh_cells.analysis size`), and holds each figure within a factor of 1.5.

| figure | predicted | bench | verdict |
|---|---|---|---|
| DC gain | 66.7 dB | 61.3 dB | listed miss, factor 1.86 |
| unity-gain frequency | 41.0 kHz | 35.3 kHz | within 1.5 |
| phase margin | 71.8 deg | 62.4 deg | within 1.5 |
| supply current | 1.238 uA | 1.234 uA | within 1.5 |
| high swing margin | 0.00 mV | 2.01 mV | listed miss |
| low swing margin | 0.000 mV | 0.001 mV | both under 0.1 mV |

The gain runs high because the fitted drain term under-predicts the output conductance of the short devices (L = 0.5 um pair and mirrors), which the pfet gds case of tests/test_analysis_fits.py also shows. The high swing margin is zero in the model because M10, with 0.5 V on its gate, is far into strong inversion, where the weak-inversion law of equation (11) overstates its current many times, and the model leaves out the junction current of M10 that holds the first-stage output above VSS.

## Inverter output stage

The reference paper drives M10 and M11 together from the first-stage output. The study keeps every primitive of the schematic, leaves the bias leg's output M13 without current (its drain on VDD) and puts M11 as plain PDK fingers of 10/1 um on the first-stage output in place of the sink mirror. It is a netlist variant typed out by `python3 cells/ulv_opamp/inverter.py build/opamp/ulv_opamp.spice FINGERS build/opamp/ulv_opamp_inverter.spice`, because the library holds no single plain nfet cell, and it was run outside CI with `signoff sim cells/ulv_opamp/inverter_study.toml loop supply --corner tt_cold,ss_cold,ff_hot --schematic` for 4, 16 and 64 fingers (one copy of the configuration a finger count, pointing at its own netlist).

| M11 | PM tt_cold (deg) | PM ss_cold (deg) | UGF ss_cold (kHz) | IDD ss_cold (uA) | IDD ff_hot (uA) |
|---|---|---|---|---|---|
| 4 fingers | 29.8 | 11.9 | 16.6 | 0.065 | 1.86 |
| 16 fingers | 39.6 | 21.7 | 19.9 | 0.077 | 3.60 |
| 64 fingers | 46.6 | 29.3 | 20.2 | 0.102 | 6.80 |
| product, M11 mirrored from M14 | 62.4 | 65.2 | 28.3 | 1.203 | 1.380 |

The inverter's quiescent current is set by the trip point of M10 and M11 and so by the process alone. No width holds the phase margin at the cold corners, and from 16 fingers up the supply current at ff_hot breaks 2 uA. With M11 on its own bias leg the output current is a fixed multiple of IBIAS, and every row is met.
