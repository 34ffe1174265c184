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
| tt_cold | pfet 5/0.35 | 2.05e-7 | 0.391 | 1.62 | 0.45 | 0.98 | 6.1 | 0.35 |
| tt_cold | pfet 5/4 | 2.47e-7 | 0.491 | 1.52 | 5.4 | 1.23 | 4.3 | 0.10 |
| tt_cold | nfet 10/0.25 | 6.74e-7 | 0.590 | 1.40 | 1.3 | 0.40 | 0.77 | 0.02 |
| tt_hot | pfet 5/0.35 | 9.93e-8 | 0.248 | 1.64 | 0.51 | 1.00 | 10.0 | 0.19 |
| tt_hot | pfet 5/4 | 8.46e-8 | 0.355 | 1.56 | 6.9 | 1.41 | 7.3 | 0.22 |
| tt_hot | nfet 10/0.25 | 3.22e-7 | 0.527 | 1.41 | 1.5 | 0.40 | 0.86 | 0.03 |
| ss_cold | pfet 5/0.35 | 4.81e-7 | 0.502 | 1.50 | 0.46 | 1.00 | 4.3 | 0.10 |
| ss_cold | pfet 5/4 | 4.39e-7 | 0.582 | 1.46 | 5.4 | 1.07 | 2.8 | 0.02 |
| ss_cold | nfet 10/0.25 | 6.70e-7 | 0.616 | 1.39 | 1.4 | 0.40 | 0.80 | 0.02 |
| ss_hot | pfet 5/0.35 | 1.20e-7 | 0.358 | 1.58 | 0.52 | 1.10 | 7.5 | 0.27 |
| ss_hot | pfet 5/4 | 1.30e-7 | 0.445 | 1.50 | 6.7 | 1.14 | 3.9 | 0.11 |
| ss_hot | nfet 10/0.25 | 3.22e-7 | 0.553 | 1.40 | 1.6 | 0.42 | 0.88 | 0.01 |
| ff_cold | pfet 5/0.35 | 1.29e-7 | 0.280 | 1.71 | 0.44 | 0.93 | 9.4 | 0.43 |
| ff_cold | pfet 5/4 | 1.21e-7 | 0.401 | 1.62 | 5.5 | 1.34 | 6.2 | 0.25 |
| ff_cold | nfet 10/0.25 | 6.70e-7 | 0.566 | 1.40 | 1.2 | 0.39 | 0.77 | 0.02 |
| ff_hot | pfet 5/0.35 | 7.82e-8 | 0.137 | 1.74 | 0.49 | 0.75 | 10.0 | 0.10 |
| ff_hot | pfet 5/4 | 6.96e-8 | 0.264 | 1.60 | 6.9 | 1.39 | 10.0 | 0.16 |
| ff_hot | nfet 10/0.25 | 3.18e-7 | 0.502 | 1.42 | 1.4 | 0.39 | 0.86 | 0.03 |

The pfet threshold shift is nearly linear over +-0.5 V, so 2 Phi_F often ends on its ceiling of 10 V. The predicted DTMOS current gain at |V_GS| = 0.2 V and |V_DS| = 0.25 V lies within 5.5 percent of the figures that signoff printed for the four DTMOS catalogue cells (doc/primitives.md).

Capacitances per um of width come from one ngspice operating point of every grid length at tt and 0 C (`python3 -m northresh_cells.analysis capacitance`), with the pfets as DTMOS devices and the nfets with the body at the source. They are scaled by width and enter the small-signal model as the full intrinsic charge matrix plus the two junctions.

## Junction check

`python3 -m northresh_cells.analysis junction` simulates every DTMOS device of the sized op-amp with its gate and body on one node, at 0.25 V and 0.5 V of source-body forward bias and 0.25 V from drain to source, at the six corners (one ngspice process for each of tt, ss and ff, holding both temperatures). The body current of M10 (24 fingers of 5/2 um) printed by that command is shown below.

| forward bias | 0 C, every process | 70 C, every process | body over drain current, ss 70 C |
|---|---|---|---|
| 0.25 V | 6.2 pA | 0.18 nA | 3.5e-4 |
| 0.5 V | 0.44 nA | 85 nA | 2.0e-3 |

M10 sees the largest forward bias in use (0.5 V, when the first-stage output is pulled to VSS), and the command names it with ss_hot as the worst corner. The junction current is the same at tt, ss and ff within 1 percent and rises about 190 times from 0 C to 70 C, so both hot corners carry the largest body current, and ss_hot has the largest ratio because its drain current is the least. At 70 C the 85 nA flow into the first-stage output, which M8 can sink only up to the tail current, so during a high output swing that node cannot reach VSS. It settles where M8 sinks the junction current, a few tens of millivolts above VSS, and M10 keeps most of its forward bias, so the high swing margin on the schematic stays under 5 mV at every corner (doc/opamp.md).

tests/test_analysis_junction.py compares the body current with the BSIM4 junction equation evaluated from the model card (`showmod`) at tt_hot, within 30 percent. Two of its cases stay as listed misses. A 400 um pfet drawn as 80 fingers of 5 um passes 0.21 uA at 0.5 V and 70 C, not the 1.2 uA quoted in design review R6, which holds for one 400 um stripe (that test reproduces 1.24 uA). With zero junction areas the current does not fall to a small fraction, because ngspice gives every zero-area finger a fixed saturation current.

## Sizing

`python3 -m northresh_cells.analysis size` computes the tail current at ss_cold from the bias diode, the tail's real source-drain voltage and the junction current that the sources of M12, M1 and M13 inject into their shared well (taken from the junction check at ss_cold). It takes the least pair width that carries half of that current within 0.15 V of source-gate voltage at ss_cold, recomputes the tail current with that pair, and repeats until the width settles (18.9 nA of the 20 nA bias, with 11.4 pA of junction current, and a least pair width of 45 um). It then searches pair, fold, mirror and output-sink sizes. M10 is first sized so that its source-gate voltage at its current equals that of the fold diode M2 at tt_cold, which puts the first-stage output at the diode's voltage and removes the systematic offset of the short NMOS mirrors there. The match holds at one corner only, so the width is then moved by up to eight fingers to the one with the least predicted systematic offset over the six corners (24 fingers instead of 31, which took the simulated offset at ff_hot from 1.11 mV to 0.08 mV). The Miller capacitor follows from 35 kHz at tt_cold, rounded to 0.05 pF. Each candidate is evaluated at the six corners (operating point by nested root finding, loop gain from the small-signal matrices, swing with the input overdriven by 0.25 V each way, and offset from the Pelgrom coefficients of the PDK's mismatch model), and the search keeps the candidate with the fewest missed rows. The search asks 16 degrees more phase margin and 8 dB more gain than the specification, because that is how far the model ran ahead of ngspice on trial circuits. The bias devices M12, M1 and M13 have two fingers each, because the catalogue's 1:1:1 mirror of single fingers has no common centroid. The sizes are written to cells/ulv_opamp/sizing.toml, which signoff's rebuilt check compares with a fresh run in every CI build.

| device | role | type | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| M12 | bias diode | DTMOS pfet | 10 | 4 | 2 |
| M1 | tail | DTMOS pfet | 10 | 4 | 2 |
| M4, M5 | input pair | DTMOS pfet | 60 | 0.35 | 12 |
| M6, M9 | mirror diodes | nfet | 200 | 0.25 | 20 |
| M7, M8 | mirrors | nfet | 200 | 0.25 | 20 |
| M2, M3 | fold mirror | DTMOS pfet | 10 | 8 | 2 |
| M10 | output | DTMOS pfet | 120 | 2 | 24 |
| M13 | bias leg | DTMOS pfet | 10 | 4 | 2 |
| M14 | sink diode | nfet | 20 | 1 | 2 |
| M11 | output sink | nfet | 800 | 1 | 80 |

IBIAS is 20 nA and the Miller capacitor 1.10 pF. Predicted figures from `python3 -m northresh_cells.analysis size`:

| corner | tail (nA) | M10 (nA) | VSG of M4 (mV) | VSD of M4 (mV) | gain (dB) | UGF (kHz) | PM (deg) | IDD (uA) | Vos (mV) | 3 sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 19.7 | 773 | 61 | 86 | 62.9 | 34.8 | 69.0 | 0.852 | -0.18 | 10.6 |
| tt_hot | 20.5 | 823 | -93 | 53 | 58.8 | 25.7 | 73.4 | 0.907 | -0.23 | 11.5 |
| ss_cold | 19.0 | 756 | 138 | 137 | 64.7 | 36.9 | 67.4 | 0.832 | -0.20 | 9.9 |
| ss_hot | 20.0 | 807 | -7 | 114 | 62.2 | 31.1 | 67.5 | 0.889 | -0.24 | 10.8 |
| ff_cold | 20.1 | 790 | -17 | 32 | 58.0 | 25.0 | 77.1 | 0.871 | -0.21 | 11.3 |
| ff_hot | 21.1 | 848 | -157 | 12 | 46.0 | 9.5 | 86.0 | 0.937 | 0.19 | 12.6 |

The predicted swing margins are under 2 mV at every corner. The one predicted miss is the unity-gain frequency at ff_hot (9.5 kHz against 20 kHz). Its cause is headroom. The DTMOS pair's source-gate voltage at a fixed current moves by about 0.3 V from ss_cold to ff_hot, while the NMOS diodes move by about 0.17 V, so at ff_hot the pair keeps only 12 mV of source-drain voltage and works in triode. The rule of the architecture that the pair keeps 3 V_t at ff_hot and 0.45 V is not met, and wider NMOS diodes that would meet it put their pole near the unity-gain frequency. The model is pessimistic there (see below), and ngspice gives 20.5 kHz with an ideal load on the loop and 23.1 kHz on the loop bench of the schematic (doc/opamp.md).

`python3 -m northresh_cells.analysis size --simulate` runs the same devices in ngspice, as plain PDK fingers with an ideal Miller capacitor, as a buffer at analog ground with the loop broken by 1 GH and 1 F:

| corner | tail (nA) | gain (dB) | UGF (kHz) | PM (deg) | IDD (uA) | Vout - Vin (mV) |
|---|---|---|---|---|---|---|
| tt_cold | 19.6 | 58.0 | 30.5 | 56.3 | 0.849 | -0.38 |
| tt_hot | 20.4 | 56.1 | 27.7 | 57.7 | 0.911 | -0.27 |
| ss_cold | 18.8 | 56.9 | 29.4 | 54.4 | 0.828 | -0.62 |
| ss_hot | 19.8 | 53.9 | 28.5 | 52.8 | 0.879 | -0.71 |
| ff_cold | 20.1 | 55.7 | 26.0 | 64.8 | 0.870 | -0.28 |
| ff_hot | 21.2 | 50.7 | 20.5 | 70.5 | 0.952 | 0.08 |

On these devices ngspice meets the gain, unity-gain frequency, phase margin and supply rows at every corner, with thin margins on the phase margin at ss_hot (2.8 degrees) and the unity-gain frequency at ff_hot (0.5 kHz). The hand model runs 2 to 8 dB high in gain (4.7 dB low at ff_hot), 12 to 16 degrees high in phase margin and within 26 percent in unity-gain frequency except at ff_hot, where it predicts less than half. The offset under mismatch, the swing and the extracted layout are not simulated here.

tests/test_analysis_sizing.py holds the comparison at tt_cold and ss_cold. The tail current at ss_cold and the supply current agree within 15 percent, and the unity-gain frequency and phase margin within 25 percent. The DC gain (62.9 dB predicted, 58.0 dB simulated) misses its 3.5 dB tolerance and stays as a listed miss, because the drain term under-predicts the output conductance of the short devices (the pfet gds case of tests/test_analysis_fits.py is a listed miss for the same reason).

## Inverter output stage

The reference paper drives M10 and M11 together from the first-stage output. `python3 -m northresh_cells.analysis size --inverter` keeps the sized first stage, M10 and the Miller capacitor, removes M13 and M14, puts M11 (fingers of 10/1 um) on the first-stage output and widens it step by step:

| M11 fingers | M10 current ss_cold (nA) | M10 current ff_hot (nA) | PM ss_cold (deg) | UGF ss_cold (kHz) | IDD ff_hot (uA) |
|---|---|---|---|---|---|
| 2 | 6.2 | 990 | 4.5 | 14.7 | 1.06 |
| 8 | 13.2 | 1984 | 14.3 | 19.5 | 2.05 |
| 32 | 27.9 | 3975 | 22.3 | 23.2 | 4.04 |
| 128 | 59.2 | 7966 | 24.9 | 23.0 | 8.03 |
| product (M11 on M14) | 756 | 848 | 67.4 | 36.9 | 0.94 |

The inverter's quiescent current is set by the process alone and spreads about 150 times from ss_cold to ff_hot. No width keeps the phase margin at ss_cold, and from 8 fingers up the supply current at ff_hot breaks 2 uA. With M11 mirrored from its own leg M13 and M14, the output current is a fixed multiple of IBIAS (756 to 848 nA over the corners). ngspice on the schematic agrees (doc/opamp.md).
