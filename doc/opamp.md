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
| M10 | output | DTMOS pfet | 135 | 2 | 27 |
| M14 | sink diode | nfet | 20 | 1 | 2 |
| M11 | output sink | nfet | 800 | 1 | 80 |
| Miller capacitor | | cap_mim_m3_1 | 1.10 pF | | 6 units |

## Schematic

The schematic cells/ulv_opamp/ulv_opamp.sch is typed out by `python3 cells/ulv_opamp/schematic.py` from the sizing table cells/ulv_opamp/sizing.toml (doc/analysis.md), and every device in it is an instance of a catalogue primitive, so the layout can be built from the same cells.

| instance | catalogue cell | devices | nets |
|---|---|---|---|
| XBIAS | current_mirror_dp_w10_l4_f2_r1_o2 | M12, M1, M13 | REF on IBIAS, outputs on tail and b14 |
| XPAIR | diff_pair_dp_w80_l0p5_f16 | M4, M5 | gates on INP and INN, drains d4 and d5 |
| XLOADA | current_mirror_n_w80_l0p5_f8_r1_o1 | M6, M7 | d4 to d2 |
| XLOADB | current_mirror_n_w80_l0p5_f8_r1_o1 | M9, M8 | d5 to o1 |
| XFOLD | current_mirror_dp_w10_l8_f2_r1_o1 | M2, M3 | d2 to o1 |
| XOUT | dtmos_pfet_w135_l2_f27 | M10 | gate on o1, drain on OUT |
| XSINK | current_mirror_n_w20_l1_f2_r40_o1 | M14, M11 | b14 to OUT |
| XMILLER | mim_array_w9p4_l9p4_r2_c3 | Miller capacitor, 1.10 pF | top plate on o1, bottom plate on OUT |

The bottom plate of the MIM array carries most of its parasitic capacitance to the substrate, so it sits on OUT, the low-impedance node. `make opamp` writes the netlist with `xschem -n -s -q -x` into build/opamp/xschem and appends the primitives' subcircuits to make build/opamp/ulv_opamp.spice, which signoff/opamp.toml reads as the schematic of ulv_opamp. The committed schematic is compared with a fresh copy from the script by signoff's rebuilt check.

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

The project adds rows of its own to signoff/opamp.toml. dc_gain_cm50, ugf_cm50 and phase_margin_cm50 hold the loop bench at +50 mV and -50 mV common mode at all six corners to the limits of the locked rows, because the memristor tile drives its buffers with 50 mV. The tail has the least headroom at ss_cold with +50 mV, and the pair at ff_hot with -50 mV (design review R2 and T2). startup_settle holds the buffer released from VDD at ff_hot to 1 mV of its input (design review R1). All four fail for want of a layout and stand under the locked pending rows of dc_gain, ugf, phase_margin and startup_settle, while signoff holds the schematic to each of them. The headroom bench is read by tests/test_opamp_headroom.py, not by a row.

## Figures on the schematic

From `signoff run -j 4 -v signoff/opamp.toml` (build/signoff/opamp/spec/values.csv), on the schematic netlist of the sizing above:

| corner | gain (dB) | UGF (kHz) | PM (deg) | IDD (uA) | high margin (mV) | low margin (mV) | CMRR (dB) | PSRR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_cold | 61.8 | 35.7 | 59.7 | 0.848 | 2.03 | 0.001 | 70.0 | 56.0 |
| tt_hot | 59.9 | 32.6 | 59.8 | 0.910 | 2.42 | 0.135 | 71.0 | 58.5 |
| ss_cold | 60.1 | 28.6 | 63.1 | 0.826 | 3.43 | 0.001 | 51.6 | 44.5 |
| ss_hot | 56.9 | 28.8 | 61.1 | 0.884 | 3.87 | 0.019 | 70.5 | 53.7 |
| ff_cold | 61.7 | 40.6 | 58.1 | 0.870 | 1.46 | 0.009 | 87.2 | 59.9 |
| ff_hot | 56.7 | 33.6 | 62.2 | 0.949 | 1.80 | 0.939 | 72.3 | 56.9 |

The same run at +50 mV and -50 mV common mode, gain (dB) / UGF (kHz) / PM (deg):

| corner | +50 mV | -50 mV |
|---|---|---|
| tt_cold | 61.1 / 35.1 / 59.6 | 61.4 / 34.4 / 61.3 |
| tt_hot | 59.1 / 33.9 / 58.2 | 58.7 / 28.5 / 64.4 |
| ss_cold | 59.0 / 21.9 / 65.8 | 60.1 / 29.9 / 63.0 |
| ss_hot | 55.3 / 29.0 / 60.8 | 56.9 / 27.6 / 62.7 |
| ff_cold | 61.4 / 42.3 / 56.4 | 60.2 / 34.5 / 63.8 |
| ff_hot | 57.1 / 38.4 / 57.2 | 53.1 / 22.8 / 72.2 |

Offset under mismatch, 30 fixed-seed samples at each corner, mean plus 3 sigma of vos_mv and of vos_neg_mv:

| corner | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| vos_mv | 8.03 | 8.26 | 7.61 | 7.25 | 8.46 | 9.40 |
| vos_neg_mv | 7.82 | 8.26 | 7.85 | 8.58 | 8.05 | 8.87 |

Every binding row and every common-mode row is met on the schematic at every corner. The worst margins are:

| row | limit | worst | corner | margin |
|---|---|---|---|---|
| dc_gain | at least 45 dB | 56.7 dB | ff_hot | 11.7 dB |
| ugf | at least 20 kHz | 28.6 kHz | ss_cold | 8.6 kHz |
| phase_margin | at least 50 deg | 58.1 deg | ff_cold | 8.1 deg |
| supply_current | at most 2 uA | 0.949 uA | ff_hot | 1.05 uA |
| offset | at most 15 mV | 9.40 mV | ff_hot | 5.60 mV |
| offset_neg | at most 15 mV | 8.87 mV | ff_hot | 6.13 mV |
| swing_high | at most 100 mV | 3.87 mV | ss_hot | 96.1 mV |
| swing_low | at most 100 mV | 0.94 mV | ff_hot | 99.1 mV |
| dc_gain_cm50 | at least 45 dB | 53.0 dB | ff_hot, -50 mV | 8.0 dB |
| ugf_cm50 | at least 20 kHz | 21.9 kHz | ss_cold, +50 mV | 1.9 kHz |
| phase_margin_cm50 | at least 50 deg | 56.4 deg | ff_cold, +50 mV | 6.4 deg |
| startup_settle | at most 1 mV | 0.018 mV | ff_hot | 0.98 mV |

At ss_hot with the MIM at its low setting the phase margin of the broken loop is 55.0 degrees at 35.6 kHz. The NMOS mirror pole at d5 (135 kHz) takes the most phase, 14.7 degrees, the output pole (244 kHz) 8.3 degrees and the fold mirror pole at d2 (276 kHz) 7.3 degrees (`python3 -m northresh_cells.analysis poles --simulate --mim low --corner ss_hot`, doc/analysis.md).

The thinnest row is the unity-gain frequency at ss_cold with +50 mV common mode. There the tail keeps about 29 mV of source-drain voltage and 12.6 nA of its 19.2 nA, because the pair's source sits 0.2 V above its gates (sizing figures in doc/analysis.md). At ff_hot with -50 mV the pair itself is short of headroom, which the next section treats.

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

The loop, supply, swing and startup benches also run outside CI at four crossings. Two put a 0.45 V supply at the slow cold and the fast hot corner. The other two set the MIM's own spread against the transistors' at 70 C, because the kit moves cap_mim_m3_1 by about 13 percent each way between its low and high settings (design review T3). cells/ulv_opamp/crossings.toml includes signoff/opamp.toml and adds the four corners, so the locked rows and the project's own rows are judged at each crossing. `make crossings` runs `signoff sim --corner CROSSING --schematic` for each one and writes build/crossings/table.md with signoff's values and verdicts.

| crossing | process | temp (C) | VDD (V) | res and cap |
|---|---|---|---|---|
| ss_cold_low_supply | ss | 0 | 0.45 | high |
| ff_hot_low_supply | ff | 70 | 0.45 | low |
| ss_hot_mim_low | ss | 70 | 0.5 | low |
| ff_hot_mim_high | ff | 70 | 0.5 | high |

Figures from `make crossings` on the schematic of the sizing above:

| row | unit | ss_cold_low_supply | ff_hot_low_supply | ss_hot_mim_low | ff_hot_mim_high |
|---|---|---|---|---|---|
| dc_gain | dB | 54.5 | 54.1 | 56.9 | 56.7 |
| ugf | kHz | 24.0 | 28.0 | 35.6 | 27.0 |
| phase_margin | deg | 65.6 | 67.2 | 54.9 | 67.3 |
| supply_current | uA | 0.798 | 0.934 | 0.884 | 0.949 |
| swing_high | mV | 6.98 | 1.85 | 3.87 | 1.80 |
| swing_low | mV | 0.000 | 0.940 | 0.019 | 0.939 |
| startup_settle | mV | 0.83 | 0.018 | 0.89 | 0.018 |

The four crossings meet every binding row and startup_settle at analog ground. With the common mode moved to +50 mV or -50 mV on top of a crossing, three cases miss the unity-gain frequency:

| crossing and common mode | UGF (kHz) | cause |
|---|---|---|
| ss_cold_low_supply, +50 mV | 13.9 | the tail keeps about 15 mV of its supply and runs near 8 nA |
| ff_hot_low_supply, -50 mV | 15.6 | the pair keeps 16 mV of source-drain voltage and works in triode |
| ff_hot_mim_high, -50 mV | 18.1 | the pair's headroom at ff_hot with 13 percent more Miller capacitance |

These stack two extremes beyond the crossings that the specification's ranges ask for, and the headroom section above shows why no pair size holds both ends at once. They stay listed here with their best figures. The first sizing of the op-amp (pair 60/0.35 um, mirrors 200/0.25 um) missed three of the crossings themselves at analog ground: 16.2 kHz at ff_hot_low_supply, 18.4 kHz at ff_hot_mim_high and 48.8 degrees at ss_hot_mim_low.

The startup error at the ss crossings is mostly the buffer's systematic offset, not a slow release. On the first sizing a copy of the startup deck run to 600 us gave the same error (-1.36 mV at ss_hot) at 200 us and at 400 us. That run was not repeated on the present sizing.

## Offset cross-check

The offset and offset_sweep benches read the same offset in the two senses of design review R7. tests/test_offset_crosscheck.py runs both on the first three seeds at tt_cold with `signoff sim --samples 3 --schematic`, reads the seed of every run from its run.sp, and compares each signed sample within 0.5 mV or 5 percent, whichever is larger. A copy of the sweep deck patched to report V(INP) - V(INN) (tests/cases/opamp) must fail that comparison, and so must a missing or garbled sweep output.

## Hand comparison

tests/test_opamp_hand.py compares the benches at tt_cold with the sizing script's prediction for the committed sizes (`python3 -m northresh_cells.analysis size`), and holds each figure within a factor of 1.5.

| figure | predicted | bench | verdict |
|---|---|---|---|
| DC gain | 66.7 dB | 61.8 dB | listed miss, factor 1.76 |
| unity-gain frequency | 40.3 kHz | 35.7 kHz | within 1.5 |
| phase margin | 70.2 deg | 59.7 deg | within 1.5 |
| supply current | 0.851 uA | 0.848 uA | within 1.5 |
| high swing margin | 0.00 mV | 2.03 mV | listed miss |
| low swing margin | 0.000 mV | 0.001 mV | both under 0.1 mV |

The gain runs high because the fitted drain term under-predicts the output conductance of the short devices (L = 0.5 um pair and mirrors), which the pfet gds case of tests/test_analysis_fits.py also shows. The high swing margin is zero in the model because M10, with 0.5 V on its gate, is far into strong inversion, where the weak-inversion law of equation (11) overstates its current many times, and the model leaves out the junction current of M10 that holds the first-stage output above VSS.

## Inverter output stage

The reference paper drives M10 and M11 together from the first-stage output. The study keeps every primitive of the schematic, leaves the bias leg's output M13 without current (its drain on VDD) and puts M11 as plain PDK fingers of 10/1 um on the first-stage output in place of the sink mirror. It is a netlist variant typed out by `python3 cells/ulv_opamp/inverter.py build/opamp/ulv_opamp.spice FINGERS build/opamp/ulv_opamp_inverter.spice`, because the library holds no single plain nfet cell, and it was run outside CI with `signoff sim cells/ulv_opamp/inverter_study.toml loop supply --corner tt_cold,ss_cold,ff_hot --schematic` for 4, 16 and 64 fingers.

| M11 | PM tt_cold (deg) | PM ss_cold (deg) | UGF ss_cold (kHz) | IDD ss_cold (uA) | IDD ff_hot (uA) |
|---|---|---|---|---|---|
| 4 fingers | 26.9 | 9.3 | 15.3 | 0.063 | 1.52 |
| 16 fingers | 36.6 | 18.9 | 18.5 | 0.073 | 2.91 |
| 64 fingers | 43.4 | 26.3 | 18.8 | 0.093 | 5.40 |
| product, M11 mirrored from M14 | 59.7 | 63.1 | 28.6 | 0.826 | 0.949 |

The inverter's quiescent current is set by the trip point of M10 and M11 and so by the process alone. No width holds the phase margin at the cold corners, and from 16 fingers up the supply current at ff_hot breaks 2 uA. With M11 on its own bias leg the output current is a fixed multiple of IBIAS, and every row is met.
