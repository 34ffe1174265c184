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
| M4, M5 | input pair | DTMOS pfet | 60 | 0.35 | 12 |
| M6, M9 | mirror diodes | nfet | 200 | 0.25 | 20 |
| M7, M8 | mirrors | nfet | 200 | 0.25 | 20 |
| M2, M3 | fold mirror | DTMOS pfet | 10 | 8 | 2 |
| M10 | output | DTMOS pfet | 120 | 2 | 24 |
| M14 | sink diode | nfet | 20 | 1 | 2 |
| M11 | output sink | nfet | 800 | 1 | 80 |
| Miller capacitor | | cap_mim_m3_1 | 1.10 pF | | 6 units |

## Schematic

The schematic cells/ulv_opamp/ulv_opamp.sch is typed out by `python3 cells/ulv_opamp/schematic.py` from the sizing table cells/ulv_opamp/sizing.toml (doc/analysis.md), and every device in it is an instance of a catalogue primitive, so the layout can be built from the same cells.

| instance | catalogue cell | devices | nets |
|---|---|---|---|
| XBIAS | current_mirror_dp_w10_l4_f2_r1_o2 | M12, M1, M13 | REF on IBIAS, outputs on tail and b14 |
| XPAIR | diff_pair_dp_w60_l0p35_f12 | M4, M5 | gates on INP and INN, drains d4 and d5 |
| XLOADA | current_mirror_n_w200_l0p25_f20_r1_o1 | M6, M7 | d4 to d2 |
| XLOADB | current_mirror_n_w200_l0p25_f20_r1_o1 | M9, M8 | d5 to o1 |
| XFOLD | current_mirror_dp_w10_l8_f2_r1_o1 | M2, M3 | d2 to o1 |
| XOUT | dtmos_pfet_w120_l2_f24 | M10 | gate on o1, drain on OUT |
| XSINK | current_mirror_n_w20_l1_f2_r40_o1 | M14, M11 | b14 to OUT |
| XMILLER | mim_array_w9p4_l9p4_r2_c3 | Miller capacitor, 1.10 pF | top plate on o1, bottom plate on OUT |

The bottom plate of the MIM array carries most of its parasitic capacitance to the substrate, so it sits on OUT, the low-impedance node. `make opamp` writes the netlist with `xschem -n -s -q -x` into build/opamp/xschem and appends the primitives' subcircuits to make build/opamp/ulv_opamp.spice, which signoff/opamp.toml reads as the schematic of ulv_opamp. The committed schematic is compared with a fresh copy from the script by signoff's rebuilt check.

## Benches

Every bench is a plain ngspice deck in benches/opamp that instantiates ulv_opamp, builds the rails from `{vdd}`, sinks 20 nA at IBIAS with an ideal source and loads OUT with 10 pF.

| bench | configuration | figures |
|---|---|---|
| loop | unity-gain buffer at analog ground, loop gain by Middlebrook's two injections in the feedback wire; the common mode is the deck parameter vcm | dc_gain_db, ugf_khz, phase_margin_deg |
| supply | buffer at analog ground | idd_ua, the whole current out of VDD |
| offset | buffer at analog ground, one run a mismatch sample | vos_mv = V(OUT) - V(INP), vos_neg_mv = its negation |
| offset_sweep | open loop, DC sweep of INN (2 mV steps, then 20 uV steps about the crossing) | vos_mv = V(INN) - V(INP) where OUT crosses analog ground |
| swing | open loop, differential input of 0.25 V each way about analog ground | high_margin_mv, low_margin_mv |
| cmrr, psrr | small-signal at DC | cmrr_db, psrr_db |
| startup | buffer at analog ground, OUT started at VDD, 200 us transient | settle_error_mv = \|V(OUT) - V(INP)\| at the end |

The project adds three rows of its own to signoff/opamp.toml. ugf_cm50 and phase_margin_cm50 hold the loop bench at +50 mV and -50 mV common mode at ss_cold to the limits of the locked rows, because the tail has the least headroom there (design review R2) and the memristor tile drives its buffer with 50 mV. startup_settle holds the buffer released from VDD at ff_hot to 1 mV of its input (design review R1). signoff fails every row for want of a layout, and the project's pending list may hold only the locked rows, so startup_settle is marked stretch until the layout exists and tests/test_opamp_startup.py holds the schematic to its limit meanwhile. The two common-mode rows fall under the locked pending rows of ugf and phase margin.

## Figures on the schematic

From `signoff run -j 4 signoff/opamp.toml` (build/signoff/opamp/spec/values.csv), on the schematic netlist:

| corner | gain (dB) | UGF (kHz) | PM (deg) | IDD (uA) | high margin (mV) | low margin (mV) | CMRR (dB) | PSRR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_cold | 58.0 | 30.6 | 56.3 | 0.849 | 2.28 | 0.001 | 64.1 | 50.8 |
| tt_hot | 56.1 | 27.9 | 57.6 | 0.912 | 2.67 | 0.124 | 55.7 | 52.8 |
| ss_cold | 56.9 | 26.7 | 57.6 | 0.828 | 3.87 | 0.000 | 66.6 | 43.5 |
| ss_hot | 54.0 | 26.2 | 55.8 | 0.885 | 4.25 | 0.017 | 55.3 | 49.1 |
| ff_cold | 55.7 | 29.3 | 61.9 | 0.870 | 1.64 | 0.008 | 53.6 | 51.4 |
| ff_hot | 50.7 | 23.1 | 68.1 | 0.952 | 2.03 | 0.892 | 68.0 | 48.8 |

Offset under mismatch, 30 fixed-seed samples at each corner, mean plus 3 sigma of vos_mv and of vos_neg_mv:

| corner | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| vos_mv | 9.35 | 10.07 | 8.61 | 8.19 | 11.02 | 14.06 |
| vos_neg_mv | 10.88 | 11.71 | 10.67 | 11.72 | 12.33 | 14.79 |

Every binding row is met on the schematic at every corner. The worst margins are:

| row | limit | worst | corner | margin |
|---|---|---|---|---|
| dc_gain | at least 45 dB | 50.7 dB | ff_hot | 5.7 dB |
| ugf | at least 20 kHz | 23.1 kHz | ff_hot | 3.1 kHz |
| phase_margin | at least 50 deg | 55.8 deg | ss_hot | 5.8 deg |
| supply_current | at most 2 uA | 0.952 uA | ff_hot | 1.05 uA |
| offset | at most 15 mV | 14.06 mV | ff_hot | 0.94 mV |
| offset_neg | at most 15 mV | 14.79 mV | ff_hot | 0.21 mV |
| swing_high | at most 100 mV | 4.25 mV | ss_hot | 95.7 mV |
| swing_low | at most 100 mV | 0.89 mV | ff_hot | 99.1 mV |
| ugf_cm50 | at least 20 kHz | 25.7 kHz | ss_cold, +50 mV | 5.7 kHz |
| phase_margin_cm50 | at least 50 deg | 57.4 deg | ss_cold, +50 mV | 7.4 deg |
| startup_settle | at most 1 mV | 0.021 mV | ff_hot | 0.98 mV |

The offset at ff_hot has the least margin. There the DTMOS pair keeps only about 12 mV of source-drain voltage and works in triode, so its transconductance falls and the mismatch of the mirrors, referred to the input, grows (3 sigma of about 13 mV against about 10 mV at the other corners, doc/analysis.md). The extracted layout will add capacitance at o1, d4 and d5, which takes from the unity-gain frequency at ff_hot and the phase margin at ss_hot, the two next-thinnest rows.

## Offset cross-check

The offset and offset_sweep benches read the same offset in the two senses of design review R7. tests/test_offset_crosscheck.py runs both on the first three seeds at tt_cold with `signoff sim --samples 3 --schematic`, reads the seed of every run from its run.sp, and compares each signed sample within 0.5 mV or 5 percent, whichever is larger. A copy of the sweep deck patched to report V(INP) - V(INN) (tests/cases/opamp) must fail that comparison, and so must a missing or garbled sweep output.

## Hand comparison

tests/test_opamp_hand.py compares the benches at tt_cold with the sizing script's prediction for the committed sizes (`python3 -m northresh_cells.analysis size`), and holds each figure within a factor of 1.5.

| figure | predicted | bench | verdict |
|---|---|---|---|
| DC gain | 62.9 dB | 58.0 dB | listed miss, factor 1.76 |
| unity-gain frequency | 34.8 kHz | 30.6 kHz | within 1.5 |
| phase margin | 69.0 deg | 56.3 deg | within 1.5 |
| supply current | 0.852 uA | 0.849 uA | within 1.5 |
| high swing margin | 0.00 mV | 2.28 mV | listed miss |
| low swing margin | 0.000 mV | 0.001 mV | both under 0.1 mV |

The gain runs high because the fitted drain term under-predicts the output conductance of the short devices (L = 0.25 um nfet mirrors, L = 0.35 um pair), which the pfet gds case of tests/test_analysis_fits.py also shows. The high swing margin is zero in the model because M10, with 0.5 V on its gate, is far into strong inversion, where the weak-inversion law of equation (11) overstates its current many times, and the model leaves out the junction current of M10 that holds the first-stage output above VSS.

## Inverter output stage

The reference paper drives M10 and M11 together from the first-stage output. The study keeps every primitive of the schematic, leaves the bias leg's output M13 without current (its drain on VDD) and puts M11 as plain PDK fingers of 10/1 um on the first-stage output in place of the sink mirror. It is a netlist variant typed out by `python3 cells/ulv_opamp/inverter.py build/opamp/ulv_opamp.spice FINGERS build/opamp/ulv_opamp_inverter.spice`, because the library holds no single plain nfet cell, and it was run outside CI with `signoff sim cells/ulv_opamp/inverter_study.toml loop --schematic` and the same for supply.

| M11 | PM tt_cold (deg) | PM ss_cold (deg) | UGF ss_cold (kHz) | IDD ss_cold (uA) | IDD ff_hot (uA) |
|---|---|---|---|---|---|
| 4 fingers | 24.5 | 6.4 | 14.2 | 0.065 | 1.44 |
| 16 fingers | 33.8 | 14.9 | 17.3 | 0.075 | 2.74 |
| 64 fingers | 40.9 | 22.0 | 17.7 | 0.093 | 5.06 |
| product, M11 mirrored from M14 | 56.3 | 57.6 | 26.7 | 0.828 | 0.952 |

The inverter's quiescent current is set by the trip point of M10 and M11 and so by the process alone. No width holds the phase margin at the cold corners, and from 16 fingers up the supply current at ff_hot breaks 2 uA. With M11 on its own bias leg the output current is a fixed multiple of IBIAS, and every row is met.
