# Hand analysis and sizing of ulv_opamp

The op-amp is sized from a fitted device model, not from the tables of "An Ultra Low-Voltage Ultra Low-Power Memristor". The package `northresh_cells.analysis` fits equations (10) and (11) of that paper (sections 3 and 4.1) to ngspice sweeps of single pfet_01v8_lvt and nfet_01v8_lvt devices at the six corners, checks the forward-biased junctions of the DTMOS devices, and searches a small set of sizes for the design with the fewest predicted misses. Every figure below names the command that printed it, run from the repository root.

## Device model

The drain current in weak inversion is equation (11) with the threshold of equation (10).

    I_D = I_S (W/L) exp((V_GS - V_TH(V_SB)) / (n V_t)) (1 - exp(-V_DS / V_t)) exp(V_DS / V_D)
    V_TH(V_SB) = V_T0 + gamma (sqrt(2 Phi_F + V_SB) - sqrt(2 Phi_F))

The last factor is drain-induced barrier lowering. It replaces the paper's ideal saturation, because the op-amp's gain is set by the output conductance. V_TH is the model's own vth at |V_GS| = 0.15 V and |V_DS| = 0.25 V, since I_S and V_TH cannot be told apart from currents alone. I_S and n are fitted over |V_GS| from -0.15 V to 0.30 V, stopping 50 mV under V_TH and leaving out currents under 1 pA a square (junction leakage at the cold corners). The short pfets of the input pair run at negative V_GS at the hot corners, which is why the range reaches below zero. V_D comes from the V_DS sweeps in weak inversion over 0.15 V to 0.5 V. Gamma and 2 Phi_F come from the threshold shift, taken as -n V_t ln(I(V_SB)/I(0)) over V_SB from -0.5 V (forward) to +0.5 V.

The grid holds two-finger devices of 1, 2, 5 and 10 um fingers and lengths of 0.35 (pfet) or 0.25 (nfet), 0.5, 1, 2, 4 and 8 um, with as, ad, ps and pd written as the layout generators write them. The sweep data is committed in tests/cases/analysis and remade by `python3 -m northresh_cells.analysis sweep` (one ngspice process a corner, 4 to 6 s each). Every fit must stay within 60 percent of the simulated current and 25 mV of the simulated threshold shift over its range. The largest errors printed by `python3 -m northresh_cells.analysis fits` are 0.442 and 21.0 mV for the pfet (ff_cold, 1 um fingers, L = 0.35 um) and 0.390 and 10.6 mV for the nfet.

Fitted parameters of the sizes the op-amp uses, from `python3 -m northresh_cells.analysis fits`:

| corner | device | I_S (A) | V_TH (V) | n | V_D (V) | gamma | 2 Phi_F (V) | current error |
|---|---|---|---|---|---|---|---|---|
| tt_cold | pfet 5/0.5 | 2.98e-7 | 0.465 | 1.54 | 0.64 | 0.83 | 2.7 | 0.24 |
| tt_cold | pfet 5/4 | 2.46e-7 | 0.491 | 1.52 | 5.4 | 1.23 | 4.3 | 0.10 |
| tt_cold | nfet 10/0.5 | 7.72e-7 | 0.539 | 1.36 | 1.8 | 0.42 | 0.96 | 0.01 |
| tt_hot | pfet 5/0.5 | 1.02e-7 | 0.318 | 1.59 | 0.77 | 1.30 | 9.4 | 0.25 |
| tt_hot | pfet 5/4 | 8.45e-8 | 0.355 | 1.56 | 6.9 | 1.41 | 7.3 | 0.22 |
| tt_hot | nfet 10/0.5 | 3.60e-7 | 0.478 | 1.38 | 2.1 | 0.52 | 1.5 | 0.03 |
| ss_cold | pfet 5/0.5 | 5.80e-7 | 0.565 | 1.46 | 0.64 | 0.75 | 1.8 | 0.05 |
| ss_cold | pfet 5/4 | 4.39e-7 | 0.582 | 1.46 | 5.4 | 1.07 | 2.8 | 0.02 |
| ss_cold | nfet 10/0.5 | 7.80e-7 | 0.562 | 1.36 | 1.8 | 0.39 | 0.83 | 0.01 |
| ss_hot | pfet 5/0.5 | 1.47e-7 | 0.418 | 1.52 | 0.74 | 1.00 | 4.1 | 0.16 |
| ss_hot | pfet 5/4 | 1.30e-7 | 0.445 | 1.50 | 6.7 | 1.14 | 3.9 | 0.11 |
| ss_hot | nfet 10/0.5 | 3.64e-7 | 0.501 | 1.37 | 2.2 | 0.51 | 1.3 | 0.03 |
| ff_cold | pfet 5/0.5 | 1.38e-7 | 0.365 | 1.65 | 0.65 | 1.25 | 8.2 | 0.39 |
| ff_cold | pfet 5/4 | 1.21e-7 | 0.401 | 1.61 | 5.5 | 1.34 | 6.2 | 0.25 |
| ff_cold | nfet 10/0.5 | 7.56e-7 | 0.515 | 1.37 | 1.8 | 0.43 | 1.0 | 0.01 |
| ff_hot | pfet 5/0.5 | 8.34e-8 | 0.217 | 1.65 | 0.76 | 1.07 | 10.0 | 0.18 |
| ff_hot | pfet 5/4 | 6.95e-8 | 0.264 | 1.60 | 6.9 | 1.39 | 10.0 | 0.16 |
| ff_hot | nfet 10/0.5 | 3.54e-7 | 0.454 | 1.39 | 2.1 | 0.47 | 1.3 | 0.04 |

The pfet threshold shift is nearly linear over +-0.5 V, so 2 Phi_F often ends on its ceiling of 10 V. The predicted DTMOS current gain at |V_GS| = 0.2 V and |V_DS| = 0.25 V lies within 5.5 percent of the figures that signoff printed for the four DTMOS catalogue cells (doc/primitives.md).

Capacitances per um of width come from one ngspice operating point of every grid length at tt and 0 C (`python3 -m northresh_cells.analysis capacitance`), with the pfets as DTMOS devices and the nfets with the body at the source. They are scaled by width and enter the small-signal model as the full intrinsic charge matrix plus the two junctions.

## Junction check

`python3 -m northresh_cells.analysis junction` simulates every DTMOS device of the sized op-amp with its gate and body on one node, at 0.25 V and 0.5 V of source-body forward bias and 0.25 V from drain to source, at the six corners (one ngspice process for each of tt, ss and ff, holding both temperatures). The body current of M10 (27 fingers of 5/2 um, in the sizing before M11 went to 60 times) printed by that command is shown below.

| forward bias | 0 C, every process | 70 C, every process | body over drain current, ss 70 C |
|---|---|---|---|
| 0.25 V | 6.9 pA | 0.16 nA | 2.8e-4 |
| 0.5 V | 0.40 nA | 75 nA | 1.6e-3 |

M10 sees the largest forward bias in use (0.5 V, when the first-stage output is pulled to VSS), and the command names it with ss_hot as the worst corner. The junction current is the same at tt, ss and ff within 1 percent and rises about 190 times from 0 C to 70 C, so both hot corners carry the largest body current, and ss_hot has the largest ratio because its drain current is the least. At 70 C the 75 nA flow into the first-stage output, which M8 can sink only up to the tail current, so during a high output swing that node cannot reach VSS. It settles where M8 sinks the junction current, a few tens of millivolts above VSS, and M10 keeps most of its forward bias, so the high swing margin on the schematic stays under 5 mV at every corner (doc/opamp.md).

tests/test_analysis_junction.py compares the body current with the BSIM4 junction equation evaluated from the model card (`showmod`) at tt_hot, within 30 percent. Two of its cases stay as listed misses. A 400 um pfet drawn as 80 fingers of 5 um passes 0.21 uA at 0.5 V and 70 C, not the 1.2 uA quoted in design review R6, which holds for one 400 um stripe (that test reproduces 1.24 uA). With zero junction areas the current does not fall to a small fraction, because ngspice gives every zero-area finger a fixed saturation current.

## Sizing

`python3 -m northresh_cells.analysis size` computes the tail current at ss_cold from the bias diode, the tail's real source-drain voltage and the junction current that the sources of M12, M1 and M13 inject into their shared well (taken from the junction check at ss_cold). It takes the least pair width that carries half of that current within 0.19 V of source-gate voltage at ss_cold, recomputes the tail current with that pair, and repeats until the width settles (17.8 nA of the 20 nA bias, with 11.4 pA of junction current, and a least pair width of 75 um). It then searches pair, fold, mirror and output-sink sizes. M10 is first sized so that its source-gate voltage at its current equals that of the fold diode M2 at tt_cold, which puts the first-stage output at the diode's voltage and removes the systematic offset of the NMOS mirrors there. The match holds at one corner only, so the width is then moved by up to eight fingers to the one with the least predicted systematic offset over the six corners. The Miller capacitor follows from 35 kHz at tt_cold, with the model's unity-gain frequency taken down by its 14 percent excess over ngspice there, rounded to 0.05 pF. Each candidate is evaluated at the six corners (operating point by nested root finding, loop gain from the small-signal matrices, swing with the input overdriven by 0.25 V each way, and offset from the Pelgrom coefficients of the PDK's mismatch model). The loop rows are evaluated at +50 mV and -50 mV common mode as well, and the worst of the three counts. The search keeps the candidate with the fewest missed rows, then the least total shortfall, then the best worst margin. It asks 16 degrees more phase margin and 8 dB more gain than the specification, because that is how far the model ran ahead of ngspice on trial circuits. The bias devices M12, M1 and M13 have two fingers each, because the catalogue's 1:1:1 mirror of single fingers has no common centroid. The sizes are written to cells/ulv_opamp/sizing.toml, which signoff's rebuilt check compares with a fresh run in every CI build.

The pair's headroom is scored with the rows. It is the source-drain voltage of M4 in the buffer at 0.45 V and -50 mV common mode, against a target of 3 V_t at every corner, and the script prints it for each corner.

| device | role | type | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| M12 | bias diode | DTMOS pfet | 10 | 4 | 2 |
| M1 | tail | DTMOS pfet | 10 | 4 | 2 |
| M4, M5 | input pair | DTMOS pfet | 80 | 0.5 | 16 |
| M6, M9 | mirror diodes | nfet | 80 | 0.5 | 8 |
| M7, M8 | mirrors | nfet | 80 | 0.5 | 8 |
| M2, M3 | fold mirror | DTMOS pfet | 10 | 8 | 2 |
| M10 | output | DTMOS pfet | 205 | 2 | 41 |
| M13 | bias leg | DTMOS pfet | 10 | 4 | 2 |
| M14 | sink diode | nfet | 20 | 1 | 2 |
| M11 | output sink | nfet | 1200 | 1 | 120 |

IBIAS is 20 nA and the Miller capacitor 1.05 pF. M11 is 60 times M14 (`SINK_RATIOS`), set from the output pole below. Predicted figures from `python3 -m northresh_cells.analysis size`:

| corner | tail (nA) | M10 (nA) | VSG of M4 (mV) | VSD of M4 (mV) | gain (dB) | UGF (kHz) | PM (deg) | IDD (uA) | Vos (mV) | 3 sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 19.4 | 1159 | 119 | 138 | 66.7 | 41.0 | 71.8 | 1.238 | -0.05 | 8.5 |
| tt_hot | 20.3 | 1234 | -27 | 98 | 63.9 | 33.2 | 72.6 | 1.317 | -0.07 | 9.3 |
| ss_cold | 17.9 | 1134 | 184 | 182 | 67.7 | 39.8 | 71.7 | 1.208 | -0.10 | 8.0 |
| ss_hot | 19.8 | 1210 | 48 | 151 | 65.7 | 35.1 | 71.2 | 1.291 | -0.10 | 8.7 |
| ff_cold | 19.9 | 1185 | 49 | 91 | 65.0 | 38.7 | 72.8 | 1.265 | -0.03 | 9.1 |
| ff_hot | 20.9 | 1272 | -104 | 44 | 57.3 | 25.4 | 78.4 | 1.358 | 0.09 | 10.0 |

At +50 mV and -50 mV common mode, and the pair's headroom at 0.45 V and -50 mV, from the same command:

| corner | +50 mV, gain/UGF/PM | -50 mV, gain/UGF/PM | VSD of M4, 0.45 V, -50 mV (mV) | 3 V_t (mV) |
|---|---|---|---|---|
| tt_cold | 66.7 / 39.8 / 72.0 | 66.5 / 40.6 / 72.2 | 67.6 | 70.6 |
| tt_hot | 63.9 / 34.1 / 71.8 | 62.2 / 28.7 / 76.1 | 37.8 | 88.7 |
| ss_cold | 67.6 / 28.9 / 73.2 | 67.6 / 42.2 / 71.3 | 109.7 | 70.6 |
| ss_hot | 65.5 / 34.9 / 71.2 | 65.1 / 34.4 / 71.9 | 81.6 | 88.7 |
| ff_cold | 65.1 / 39.2 / 72.3 | 63.6 / 33.6 / 76.1 | 29.3 | 70.6 |
| ff_hot | 59.1 / 31.6 / 74.0 | 51.6 / 14.0 / 85.0 | 10.5 | 88.7 |

The one predicted miss is the unity-gain frequency at ff_hot with -50 mV (14.0 kHz). The model is pessimistic there, as it was for the first sizing, and the schematic gives 22.4 kHz (doc/opamp.md). The headroom target is met at ss_cold only.

`python3 -m northresh_cells.analysis size --simulate` runs the same devices in ngspice, as plain PDK fingers with an ideal Miller capacitor, as a buffer at analog ground with the loop broken by 1 GH and 1 F:

| corner | tail (nA) | gain (dB) | UGF (kHz) | PM (deg) | IDD (uA) | Vout - Vin (mV) |
|---|---|---|---|---|---|---|
| tt_cold | 19.2 | 61.3 | 35.3 | 62.3 | 1.233 | -0.16 |
| tt_hot | 20.3 | 59.0 | 32.1 | 62.4 | 1.321 | -0.15 |
| ss_cold | 17.3 | 59.6 | 31.3 | 62.7 | 1.202 | -0.38 |
| ss_hot | 19.6 | 55.2 | 31.1 | 61.1 | 1.277 | -0.62 |
| ff_cold | 19.9 | 61.2 | 36.0 | 63.8 | 1.264 | -0.06 |
| ff_hot | 21.1 | 56.3 | 29.7 | 67.1 | 1.380 | 0.06 |

The hand model runs 1.0 to 10.5 dB high in gain, 9 to 11 degrees high in phase margin, and 16 percent high in unity-gain frequency at tt_cold, falling to 15 percent low at ff_hot. tests/test_analysis_sizing.py holds the comparison at tt_cold and ss_cold. The tail current at ss_cold and the supply current agree within 15 percent, and the unity-gain frequency and phase margin within 25 percent. The DC gain (66.7 dB predicted, 61.3 dB simulated) misses its 3.5 dB tolerance and stays as a listed miss, because the drain term under-predicts the output conductance of the short devices (the pfet gds case of tests/test_analysis_fits.py is a listed miss for the same reason).

## Poles

`python3 -m northresh_cells.analysis poles` takes the poles of the op-amp as the generalized eigenvalues of the hand model's conductance and capacitance matrices, and names each pole by the node whose added capacitance (10 fF) moves it most. With `--simulate` the same matrices are fitted to ngspice on the schematic netlist: the loop is broken by 1 GH and 1 F, 1 A of AC current is put into each node in turn, the admittance matrix is fitted as G + jwC from 1 kHz to 1 MHz, and the 10 fF is added in the netlist to name the simulated poles the same way. ngspice's pz analysis did not converge on this circuit (iteration limit on kit fingers, no result in 15 minutes on the schematic). The fitted poles and zeros give the simulated phase margin within 0.1 degree. `--mim low` scales the Miller capacitor by 0.872, the ratio of one kit unit at the low and nominal MIM settings (159.13 fF against 182.41 fF for 9.4 um).

Poles from `python3 -m northresh_cells.analysis poles --simulate` on the sizing with M11 at 40 times M14 and 1.10 pF (commit d455256), hand / ngspice. The dominant pole is in Hz, gm10/Cc in MHz and the rest in kHz. The last row adds `--mim low --corner ss_hot`.

| corner | dominant o1 | b14 | d4 | d5 | output | tail | d2 | ibias | gm10/Cc | UGF (kHz) | PM (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 18.9 / 32.0 | 60.6 / 31.7 | 217 / 141 | 233 / 165 | 381 / 286 | 798 / 1449 | 915 / 354 | 3086 / 844 | 3.84 / 2.64 | 40.3 / 35.7 | 70.2 / 59.8 |
| tt_hot | 21.1 / 36.5 | 49.0 / 27.0 | 179 / 123 | 205 / 148 | 305 / 261 | 660 / 1285 | 799 / 306 | 2326 / 679 | 3.07 / 2.47 | 32.6 / 32.6 | 71.0 / 59.8 |
| ss_cold | 16.4 / 34.3 | 60.1 / 31.6 | 202 / 126 | 215 / 147 | 400 / 274 | 846 / 1311 | 868 / 305 | 3299 / 771 | 4.04 / 2.61 | 39.1 / 31.8 | 70.2 / 60.4 |
| ss_hot | 18.2 / 50.7 | 48.7 / 26.8 | 177 / 116 | 192 / 136 | 319 / 249 | 660 / 1112 | 793 / 277 | 2468 / 634 | 3.21 / 2.42 | 34.5 / 32.0 | 69.6 / 58.3 |
| ff_cold | 21.7 / 32.8 | 61.1 / 31.8 | 219 / 150 | 243 / 181 | 359 / 297 | 767 / 1674 | 898 / 394 | 2835 / 909 | 3.61 / 2.67 | 38.0 / 36.4 | 71.2 / 61.2 |
| ff_hot | 34.0 / 47.4 | 49.9 / 27.7 | 279 / 131 | 173 / 179 | 298 / 281 | 907 / 1676 | 829 / 343 | 2244 / 732 | 2.98 / 2.56 | 25.0 / 30.0 | 77.1 / 65.0 |
| ss_hot, MIM low | 20.7 / 57.4 | 48.7 / 26.7 | 177 / 116 | 192 / 135 | 313 / 244 | 660 / 1112 | 793 / 276 | 2468 / 634 | 3.65 / 2.72 | 38.9 / 35.6 | 67.0 / 55.0 |

The UGF and phase margin in this table are those of the broken loop with an ideal INN, which is what the hand model computes. The hand model places the dominant pole 1.5 to 2.8 times too low, because its drain term under-predicts the output conductance at o1 (5.9 nS against 12.1 nS at ss_hot). It places the mirror poles 1.4 to 2.9 times too high, because the capacitance fixture holds almost no gate overlap (about 1e-18 F/um against about 0.25 fF/um of gate-drain coupling in ngspice) and its values come from one bias point, which leaves out the forward-biased DTMOS junctions (63 fF at d2 against 175 fF). The two mirror poles at d4 and d5 are nearly equal in the hand model and share both nodes, while ngspice keeps them apart. tests/test_analysis_poles.py compares every named pole and gm10/Cc at ss_hot and ff_hot within 30 percent. It catches a doubled pole, the d4 pole reported as d5's and capacitance moved from one node to another, and seven figures stay as listed misses (the dominant pole, d4, d5, d2 and gm10/Cc at ss_hot, and d4 and d2 at ff_hot).

At ss_hot with the MIM low the pole that sets the phase margin is the NMOS mirror pole at d5 (135 kHz in ngspice), which takes 14.7 degrees at 35.6 kHz. The output pole takes 8.3 degrees, the fold mirror pole at d2 7.3 degrees, and the bias and sink diodes about 3 degrees each. The d4 pole is nearly cancelled by a zero at 121 kHz, and the pole of the sink mirror's gate at 26.7 kHz by a zero at 29.8 kHz.

## Output stage

M11's current sets the output pole, gm10 over the 10 pF load, and nothing else in the loop needs it. The slew of a 10 mV step does not: the buffer's time constant is 1/(2 pi UGF), about 5 us at 32 kHz, so a 10 mV step asks at most 2 mV/us. The first stage slews at no more than its 20 nA tail over the 1.05 pF Miller capacitor, 19 mV/us, and M11 its 1.2 uA into 10 pF at 120 mV/us, so neither limits. The ratio is set from the phase budget at ff_cold, the corner of the highest unity-gain frequency and the least margin. With M11 at 40 times M14 the poles of `python3 -m northresh_cells.analysis poles --simulate --corner ff_cold` took, at 36.4 kHz, 11.0 degrees at d5, 5.4 at d2, 3.2 at b14, 2.3 at ibias and 1.0 at d4 and the zero, 22.9 degrees in all, and the output pole at 297 kHz took 7.0 degrees, for 61.2 degrees in the fitted loop and 58.1 on the loop bench. For 60 degrees on the bench with about 1.5 degrees to spare, the output pole may take no more than 5 degrees, so it must lie above 36.4 kHz / tan(5 deg) = 416 kHz. gm10 follows M10's current, so the ratio must rise by 416 / 297 = 1.40, from 40 to 56, and the search takes 60. The same command on the product gives the output pole at 405 kHz and 5.1 degrees at ff_cold, and the loop bench 61.2 degrees. The cost is 0.4 uA of supply current (1.38 uA at ff_hot against 0.95 uA).

Poles of the product (M11 at 60 times, 1.05 pF) from the same command, ngspice side only, in kHz:

| corner | d5 | output | d2 | b14 | UGF | PM (deg) | phase at d5 (deg) |
|---|---|---|---|---|---|---|---|
| tt_cold | 168 | 387 | 347 | 21.3 | 35.3 | 62.4 | 11.9 |
| tt_hot | 150 | 347 | 302 | 18.1 | 32.2 | 62.5 | 12.1 |
| ss_cold | 148 | 373 | 297 | 21.2 | 31.4 | 62.8 | 11.9 |
| ss_hot | 138 | 333 | 270 | 18.0 | 31.5 | 61.0 | 12.9 |
| ff_cold | 185 | 405 | 383 | 21.3 | 36.0 | 63.9 | 11.0 |
| ff_hot | 184 | 362 | 345 | 18.6 | 29.7 | 67.2 | 9.2 |

The b14 pole lies below the unity-gain frequency but a zero 12 percent above it leaves only about 3 degrees of it.

## Headroom against common mode and supply

The first sizing (pair 60/0.35 um, NMOS mirrors 200/0.25 um, 0.15 V of pair source-gate voltage at ss_cold) met every row at analog ground, but at ff_hot the pair kept 12 mV of source-drain voltage in the model and about 27 mV in ngspice. With -50 mV common mode or a 0.45 V supply it went into deep triode, where its own output conductance loads the mirror diodes, and the loop bench gave 11.1 kHz and 44.0 dB at ff_hot with -50 mV. The source-drain voltage of M4 in the buffer is

    V_SD4 = V_CM + V_SG4 + VDD/2 - V_GS6

and the tail keeps VDD/2 - V_CM - V_SG4. Both share V_SG4, which falls by about 0.29 V from ss_cold to ff_hot at the pair's current, while V_GS6 falls by about 0.15 V (predicted figures above). With 0.5 V of supply the tail at ss_cold with +50 mV and the pair at ff_hot with -50 mV together held 55 to 80 mV in ngspice on every sizing tried (29 mV and 27 mV on the present one), so the 3 V_t rule of the architecture (71 mV at 0 C and 89 mV at 70 C, 160 mV in all) cannot be met at both ends by sizing the pair alone. Three changes were tried with ngspice on flat netlists of kit fingers (ideal Miller capacitor scaled by the MIM's corner setting), over the six corners at analog ground and at +-50 mV and the four crossings:

| attempt | worst UGF (kHz) | worst PM (deg) | finding |
|---|---|---|---|
| first sizing | 9.8 at ff_hot, -50 mV | 49.1 at ss_hot, MIM low | pair in triode at ff_hot |
| DTMOS NMOS mirrors (body on the gate), first sizing otherwise | 15.0 at ff_hot, -50 mV | 42.5 at ss_hot, MIM low | V_GS6 falls only 15 mV at ff_hot, and the mirror nodes slow down |
| pair 120/1 um | 14.8 at ss_cold, +50 mV | 39.6 at ss_hot, MIM low | the pair's higher threshold starves the tail at ss_cold |
| pair 80/0.5 um, mirrors 80/0.5 um, 1.10 pF (the sizing above) | 21.8 at ss_cold, +50 mV | 55.2 at ss_hot, MIM low | both ends met; the pair at ff_hot with 0.45 V and -50 mV keeps 16 mV |

The pair at 0.5 um sits about 50 mV higher than at 0.35 um for the same current, which moves the window of its source-gate voltage up. That takes room from the tail at ss_cold (its budget in the sizing rose from 0.15 V to 0.19 V) and gives it to the pair at ff_hot. Narrower NMOS mirrors at 0.5 um keep their pole clear of the unity-gain frequency. A 100 um mirror took 3.5 degrees more phase margin than an 80 um one at ss_hot with the MIM low, which the fitted capacitances do not show, so the search holds the mirror to 60 or 80 um. The worst case of all, ff_hot with 0.45 V and -50 mV, keeps 16 mV on the schematic and misses the 3 V_t target. It is listed with that figure in doc/opamp.md.

## Inverter output stage

The reference paper drives M10 and M11 together from the first-stage output. `python3 -m northresh_cells.analysis size --inverter` keeps the sized first stage, M10 and the Miller capacitor, removes M13 and M14, puts M11 (fingers of 10/1 um) on the first-stage output and widens it step by step:

| M11 fingers | M10 current ss_cold (nA) | M10 current ff_hot (nA) | PM ss_cold (deg) | UGF ss_cold (kHz) | IDD ff_hot (uA) |
|---|---|---|---|---|---|
| 2 | 6.6 | 1050 | 5.0 | 15.6 | 1.12 |
| 8 | 13.9 | 2104 | 15.7 | 20.7 | 2.17 |
| 32 | 29.5 | 4217 | 24.4 | 24.5 | 4.28 |
| 128 | 62.5 | 8452 | 27.0 | 24.3 | 8.52 |
| product (M11 on M14) | 756 | 848 | 70.2 | 39.1 | 0.93 |

The inverter's quiescent current is set by the process alone and spreads about 150 times from ss_cold to ff_hot. No width keeps the phase margin at ss_cold, and from 8 fingers up the supply current at ff_hot breaks 2 uA. With M11 mirrored from its own leg M13 and M14, the output current is a fixed multiple of IBIAS (756 to 848 nA over the corners). ngspice on the schematic agrees (doc/opamp.md).
