# ulv_multiplier

ulv_multiplier is the sub-threshold four-quadrant multiplier of "An Ultra Low-Voltage Ultra Low-Power Memristor" (section 4.2), after the multiplier of Coue and Wilson on which the paper builds. Four nfet_01v8_lvt core devices M1 to M4 share one common source (cs), which the tail M7 draws to VSS. Each core device sits in an isolated p-well over deep n-well, so its body is a terminal of its own. The Y input drives the gates (VYP and VYN, ±v_y/2 about analog ground) and the X input the bodies (VXP and VXN, ±v_x/2 about analog ground). M1 and M4 join on the drain node da, M2 and M3 on db. DTMOS pfet diodes M5 and M6 load da and db from VDD, and the mirrors M8 to M11 take the difference of the two drain currents to IOUT. The tail is mirrored from the IBIAS pin, from which the user sinks a current to VSS, as for the op-amp.

The difference of the drain currents is

    i_da - i_db = I_b tanh(kappa v_y / 2 V_t) tanh(kappa_b v_x / 2 V_t) ≈ I_b kappa kappa_b v_x v_y / (4 V_t^2)

where kappa = 1/n is the gate's coupling and kappa_b = gmb V_t / I the body's. Equation (12) of the paper takes kappa_b as 1 - kappa.

| device | role | type | W (um) | L (um) | fingers | nets (d g s b) |
|---|---|---|---|---|---|---|
| M1 to M4 | core | nfet, own p-well | 460 | 2 | 46 | da or db, VYP or VYN, cs, VXP or VXN |
| M7 | tail | nfet | 10 | 4 | 2 | cs, nb, VSS, VSS |
| M12 | tail reference diode | nfet | 10 | 4 | 2 | nb, nb, VSS, VSS |
| M5, M6 | loads | DTMOS pfet | 10 | 1 | 2 | da or db, diode-connected to VDD |
| M8, M10 | copies of M5 and M6 | DTMOS pfet | 10 | 1 | 2 | IOUT or nm, gate on da or db |

I_b is 20 nA. The output mirror M9 and M11 takes the tail's 10/4 um mirror cell for now, and its sizing for the output at zero input is open (section Open items). The sizes are written to cells/ulv_multiplier/sizing.toml, and the fitted kappa of each corner to cells/ulv_multiplier/kappa.toml, by `python3 -m northresh_cells.analysis multiplier`.

## Hand analysis

`python3 -m northresh_cells.analysis multiplier` solves the operating point of the core, tail and loads from the fits of equations (10) and (11) described in "Hand analysis and sizing of ulv_opamp" (section Device model). The tail's gate comes from a reference diode of the tail's size carrying I_b, and the tail current then follows from the tail's real drain-source voltage. The common source is found where the four core currents equal the tail current, and each drain where its DTMOS load carries the current of its two core devices. kappa is gm V_t / I of the fitted model, which is 1/n, and kappa_b is the slope of ln I against the source-body voltage at the core's own forward body bias. With `--simulate` it runs one ngspice process a corner (two at a time, one thread each) on M1 with its terminals held at the hand's bias and rewrites tests/cases/multiplier/op.csv, which no rebuilt check compares with a fresh run. The command exits 1 while any coupling misses its 10 percent or the tail misses its headroom.

Every figure in this section was printed by `python3 -m northresh_cells.analysis multiplier --simulate` on the working tree of commit 3415b02 with the multiplier files not yet committed.

### Bias, couplings and constants

The gates and bodies sit at analog ground, because the tile's signals are referred to it. The body's height above the common source therefore forward-biases the core's p-well to source junctions, which lowers the core's threshold. The ideal k_ratio is kappa_b / (1 - kappa), the figure that the bench's k_ratio row reads for an ideal core over small inputs. k is equation (12) with the tail current of the same corner, and k_b the same with kappa_b in place of 1 - kappa. The last three columns give the largest input over which tanh of the input stays within 10 percent of the input: v_y with v_x small, v_x with v_y small, and equal v_x and v_y.

| corner | I_tail (nA) | cs (mV) | drains (mV) | core VDS (mV) | kappa | kappa_b | sum | ideal k_ratio | k (nA/V²) | k_b (nA/V²) | v_y (mV) | v_x (mV) | both (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 18.77 | -133.6 | 30.8 | 164.5 | 0.807 | 0.188 | 0.995 | 0.976 | 1319 | 1288 | 34.1 | 145.8 | 33.0 |
| tt_hot | 19.76 | -43.4 | 136.5 | 179.9 | 0.792 | 0.176 | 0.968 | 0.847 | 929 | 787 | 43.6 | 196.4 | 42.4 |
| ss_cold | 18.46 | -149.3 | -24.3 | 125.0 | 0.811 | 0.195 | 1.006 | 1.031 | 1278 | 1317 | 33.9 | 140.9 | 32.8 |
| ss_hot | 19.59 | -60.6 | 77.4 | 138.0 | 0.797 | 0.178 | 0.974 | 0.873 | 907 | 793 | 43.3 | 194.4 | 42.1 |
| ff_cold | 19.02 | -117.5 | 86.5 | 204.0 | 0.802 | 0.183 | 0.986 | 0.927 | 1361 | 1262 | 34.3 | 149.9 | 33.3 |
| ff_hot | 19.92 | -26.6 | 198.1 | 224.7 | 0.788 | 0.168 | 0.956 | 0.792 | 952 | 753 | 43.8 | 205.7 | 42.7 |

The gate input sets the range, because kappa is four times kappa_b. At 50 mV on both inputs the product is compressed by more than 10 percent at every corner, which is why the k_ratio row fits its slope over a few millivolts.

### Second simulation of kappa

ngspice's gm V_t / I and gmbs V_t / I of M1 (46 kit fingers with the drawn junction areas) at the hand's bias, against the fitted couplings. The zero point has both inputs at zero. The input point has v_x = 50 mV, so M1's body sits 25 mV above analog ground. The hand's drain current of M1 is given beside ngspice's at the same terminal voltages, as a check on the common-source level.

| corner | point | hand I (nA) | ngspice I (nA) | kappa fit | kappa ngspice | kappa_b fit | kappa_b ngspice |
|---|---|---|---|---|---|---|---|
| tt_cold | zero | 4.69 | 4.92 | 0.807 | 0.804 | 0.188 | 0.200 |
| tt_cold | input | 5.62 | 5.96 | 0.807 | 0.801 | 0.190 | 0.203 |
| tt_hot | zero | 4.94 | 4.93 | 0.792 | 0.810 | 0.176 | 0.195 |
| tt_hot | input | 5.67 | 5.75 | 0.792 | 0.808 | 0.177 | 0.198 |
| ss_cold | zero | 4.61 | 4.73 | 0.811 | 0.803 | 0.195 | 0.202 |
| ss_cold | input | 5.56 | 5.75 | 0.811 | 0.799 | 0.197 | 0.206 |
| ss_hot | zero | 4.90 | 4.97 | 0.797 | 0.810 | 0.178 | 0.198 |
| ss_hot | input | 5.63 | 5.81 | 0.797 | 0.808 | 0.179 | 0.201 |
| ff_cold | zero | 4.75 | 5.02 | 0.802 | 0.806 | 0.183 | 0.197 |
| ff_cold | input | 5.67 | 6.07 | 0.802 | 0.802 | 0.185 | 0.200 |
| ff_hot | zero | 4.98 | 4.93 | 0.788 | 0.812 | 0.168 | 0.193 |
| ff_hot | input | 5.68 | 5.75 | 0.788 | 0.810 | 0.169 | 0.196 |

kappa agrees within 3 percent and the drain current within 7 percent at every corner. kappa_b agrees within 8 percent at 0 C but is 10 to 13 percent low at 70 C, because the body-effect fit minimises the largest threshold error over ±0.5 V rather than matching the slope near the core's bias. tests/test_analysis_multiplier.py holds the three hot corners as listed misses. With ngspice's kappa_b and the fitted kappa the ideal k_ratio at 70 C is 0.91 to 0.98 rather than 0.79 to 0.87, so the fitted figure is the pessimistic one.

### Tail headroom

The tail's drain-source voltage is the common source's height above VSS. The common source hardly moves with the supply, so the 0.45 V crossing at ss_cold takes 25 mV off the tail and is the binding point. The core width is the least whole number of 10 um fingers that keeps the tail 3 V_t plus 5 mV above VSS at every point below, the 5 mV being held against the fit's threshold error.

| corner | supply (V) | tail VDS (mV) | 3 V_t (mV) |
|---|---|---|---|
| ss_cold | 0.5 | 100.7 | 70.6 |
| ss_cold | 0.45 | 76.1 | 70.6 |
| ff_hot | 0.45 | 198.4 | 88.7 |

At 45 fingers the ss_cold point at 0.45 V reads 75.6 mV, just under 3 V_t plus the margin. The core drains stay at least 125 mV above the common source at 0.5 V, because the short DTMOS loads drop little.

### Junctions

The body input forward-biases the p-well to source junction of M1 by the body's height above the common source. The body current is the current into M1's body terminal in the same ngspice runs, from the kit's junction model with the drawn source and drain areas. It is the forward source junction less the reverse drain junction, so it is small where the forward bias is small at 70 C.

| corner | forward bias, zero (mV) | body current, zero (pA) | forward bias, 50 mV (mV) | body current, 50 mV (pA) | tail (nA) |
|---|---|---|---|---|---|
| tt_cold | 133.6 | 0.55 | 158.1 | 1.25 | 18.77 |
| tt_hot | 43.4 | 36.2 | 68.1 | 121 | 19.76 |
| ss_cold | 149.3 | 0.94 | 173.8 | 2.11 | 18.46 |
| ss_hot | 60.6 | 91.6 | 85.2 | 227 | 19.59 |
| ff_cold | 117.5 | 0.32 | 142.1 | 0.73 | 19.02 |
| ff_hot | 26.6 | 2.40 | 51.3 | 56.8 | 19.92 |

The largest body current, 0.23 nA at ss_hot with 50 mV of input, is 1.2 percent of the tail current. It is drawn from the X input's driver, not from the tail, so it does not enter the product. The junction current has not been compared with a second calculation.

### Core flavour

A pfet_01v8_lvt core of the same size, with its tail from VDD and DTMOS nfet loads, at ss_cold with zero input:

| core | common source (mV) | tail VDS (mV) | kappa | kappa_b | 1 - kappa | ideal k_ratio |
|---|---|---|---|---|---|---|
| nfet | -149.3 | 100.7 | 0.811 | 0.195 | 0.189 | 1.031 |
| pfet | 195.0 | 55.0 | 0.693 | 0.225 | 0.307 | 0.732 |

The pfet's couplings add to 0.92, so its ideal k_ratio falls under the 0.75 row, and its common source leaves the tail 55 mV, under 3 V_t. The nfet's couplings add to 0.96 to 1.01, which is why the core is built from nfet devices in isolated p-wells.

### Choice of sizes

The core length of 2 um centres the ideal k_ratio. At 1 um the fitted figure falls to 0.64, under the 0.75 row, and at 4 um it reaches 1.24 against the 1.25 row. The paper's 200/2 um core is too narrow in this process. With the gates at analog ground its common source sits at -168 mV at ss_cold, which leaves the tail 82 mV at 0.5 V but only 58 mV at 0.45 V. The tail current is the least of the tile's range, 20 nA. The headroom at ss_cold fixes the current density of the core, so a larger tail needs a proportionally wider core and buys no bandwidth at the drain nodes, only area and supply current. With 1:1 mirrors each multiplier then draws about 80 nA from VDD (four times I_b), well within what the tile's 8.6 uA leaves after its four op-amps. The tail and its reference diode are 10/4 um in two fingers, whose gate sits 140 mV under the fitted threshold at every corner. The core sits 315 mV or more under its own. The loads are 10/1 um DTMOS pfets, short enough that the core keeps 100 mV of drain-source voltage at ss_cold and 0.45 V.

The wide core loads both inputs. Each gate input sees two 460/2 um gates, and each body input two p-wells with their deep n-well junctions. The drain-node pole and the input capacitance have not been analysed here.

## Schematic

cells/ulv_multiplier/schematic.py types out cells/ulv_multiplier/ulv_multiplier.sch from catalogue cells, one cell a role, as cells/ulv_multiplier/cells.toml names them. `make multiplier` writes the schematic again beside the committed one and its netlist, build/multiplier/ulv_multiplier.spice.

| instances | role | cell |
|---|---|---|
| XM1 to XM4 | core M1 to M4 | bulk_nfet_w460_l2_f46 |
| XTAIL | tail M7 with its reference diode M12 on nb | current_mirror_n_w10_l4_f2_r1_o1 |
| XBIAS | pfet diode on IBIAS, copied into nb | current_mirror_dp_w10_l8_f2_r1_o1 |
| XLOADA | M5 on da and its copy M8 into IOUT | current_mirror_dp_w10_l1_f2_r1_o1 |
| XLOADB | M6 on db and its copy M10 into nm | current_mirror_dp_w10_l1_f2_r1_o1 |
| XOUTN | M9 on nm and M11, which takes nm's current from IOUT | current_mirror_n_w10_l4_f2_r1_o1 |

| port | direction | description |
|---|---|---|
| VXP, VXN | input | X input, differential, to the core's bodies |
| VYP, VYN | input | Y input, differential, to the core's gates |
| IOUT | output | output current, positive out of the pin when v_x v_y is positive, into a node held at analog ground |
| IBIAS | input | 20 nA sunk from the pin to VSS by the user |
| VDD, VSS | supply | +0.25 V and -0.25 V; VSS is also the substrate, and every deep n-well ring is on VDD |

`bulk_nfet` is a new generator of the catalogue. It draws the DTMOS nfet cell's device, p-well, deep n-well and rings, without the strap from the gate bar to the p-well ring, so that the ring is the body port B and the gate has a metal1 pad of its own.

## Bench

benches/multiplier/mult.sp drives v_x and v_y as ±v/2 about analog ground through ideal controlled sources, over a grid of 21 by 21 points from -50 mV to +50 mV in 5 mV steps, with IOUT held at analog ground by a 0 V source and 20 nA sunk from IBIAS. The bodies are fed through 0 V sources that read their junction current. The deck writes the grid into mult.txt, and `python3 -m northresh_cells.mult` prints the figures from it. I_b is the current of the tail mirror's output fingers, read by their names in the schematic netlist, so the deck reads I_b on the schematic only. The extracted netlist renames the devices, and the layout of the next issue needs another way to read I_b. kappa comes from cells/ulv_multiplier/kappa.toml, which the analysis command writes beside the sizing table.

| figure | meaning |
|---|---|
| k_ratio | slope of a least-squares fit of io against v_x v_y over the points within 5 mV, over equation (12) with kappa of the corner and I_b of the same run |
| quadrants | signs of v_x v_y at 50 mV whose output, less the output at zero input, has that sign |
| linearity_pct | largest deviation over the grid from the best-fit product, in percent of the full-scale output |
| zero_ratio | output at zero input over the full-scale output at 50 mV and 50 mV |
| tail_vds_mv, tail_ratio | the tail's drain-source voltage, and its current over the 20 nA target, at zero input |
| junction_mv, junction_na | the largest forward bias of a body over the common source, and the largest body current, over the grid |
| ib_na, idd_na | tail current and supply current at zero input |

The deck sets `.options reltol=1e-4 abstol=1e-15 chgtol=1e-18`, because the outputs at 5 mV are tenths of a nanoampere. tests/test_mult.py holds the arithmetic: a swapped sign of one input gives 0 quadrants, a doubled I_b halves k_ratio, a zero-input output just past 0.01 of full scale is caught, an ideal equation (12) table reads 1, a tanh multiplier reads 0.998 over 5 mV and 0.821 at 50 mV, and missing or garbled tables and lines fail. One test runs the deck's wrdata on a behavioural multiplier in ngspice.

## Figures on the schematic

From `signoff run -v signoff/multiplier.toml` on the working tree of commit 3415b02 with the multiplier files not yet committed, which met k_ratio_low, k_ratio_high and quadrants on the schematic at the six corners. The rows stay in signoff/pending because the layout is not built.

| corner | k_ratio | quadrants | linearity (%) | zero_ratio | tail VDS (mV) | tail ratio | junction (mV) | junction (nA) | I_b (nA) | supply (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 0.940 | 4 | 7.84 | 0.235 | 118.0 | 0.925 | 156.5 | 0.021 | 18.50 | 76.5 |
| tt_hot | 0.999 | 4 | 5.30 | 0.052 | 206.8 | 0.990 | 67.7 | 0.199 | 19.81 | 83.3 |
| ss_cold | 0.907 | 4 | 7.93 | 0.313 | 101.8 | 0.905 | 172.6 | 0.038 | 18.09 | 74.4 |
| ss_hot | 0.949 | 4 | 5.34 | 0.028 | 190.8 | 0.972 | 83.6 | 0.457 | 19.45 | 79.4 |
| ff_cold | 0.977 | 4 | 7.81 | 0.164 | 134.1 | 0.944 | 140.4 | 0.005 | 18.88 | 79.1 |
| ff_hot | 1.044 | 4 | 5.28 | 0.119 | 222.7 | 1.013 | 51.8 | 0.056 | 20.25 | 93.4 |

The analysis's ideal ratio kappa_b / (1 - kappa) reads 0.79 to 1.03 over the same corners. At the three hot corners the bench reads 9 to 32 percent above it, in the direction of the fitted kappa_b, which reads 10 to 13 percent under ngspice there (section Second simulation of kappa). At ss_cold it reads 12 percent under it, which is not explained yet. The supply current is the multiplier's entry in the tile's current table, 74 to 93 nA against 8.6 uA for the whole tile.

## Open items

The output at zero input is far from any pinch budget. It reaches 0.31 of the full-scale output at ss_cold and 0.24 at tt_cold, against the 0.05 that the tile's lag, offset and this output must share. Its cause is the mirrors' drain-induced barrier lowering. At zero input da sits at -31 mV at ss_cold and +200 mV at ff_hot, and nm at +70 mV and -16 mV, while IOUT is held at 0 V, so M8, M10 and M11 copy their diodes at drain voltages 30 to 200 mV apart, and each sub-threshold copy moves by several percent. The full scale at 50 mV is only about 13 percent of I_b, which turns a percent of mirror error into a tenth of full scale. Longer mirrors help only in part. With the mult deck run by `ngspice -b` in signoff's run folders of the six corners, on copies of the schematic netlist with the cells swapped by a scratch script that is not kept, the zero-input ratio read:

| loads (DTMOS pfet) | output mirror (nfet) | zero_ratio, least to greatest | k_ratio, least to greatest |
|---|---|---|---|
| 10/1 um | 10/4 um (the schematic) | 0.027 to 0.311 | 0.907 to 1.045 |
| 10/1 um | 10/1 um | 0.097 to 0.354 | 0.903 to 1.057 |
| 10/4 um | 10/4 um | 0.005 to 0.137 | 0.901 to 0.951 |
| 10/8 um | 10/8 um | 0.009 to 0.175 | 0.805 to 0.936 |
| 20/4 um | 20/4 um | 0.015 to 0.133 | 0.926 to 0.965 |
| 40/8 um | 40/8 um | 0.005 to 0.110 | 0.915 to 0.971 |
| 40/8 um | 20/8 um | 0.016 to 0.072 | 0.912 to 0.967 |
| 40/8 um | 80/8 um | 0.002 to 0.152 | 0.918 to 0.974 |
| 80/8 um | 80/8 um | 0.002 to 0.160 | 0.902 to 0.989 |
| 10/1 um, copied into db, with IOUT on db | none | 0.144 to 3.19 | 0.960 to 0.996 |
| 10/4 um, copied into db, with IOUT on db | none | 0.051 to 1.37 | 0.928 to 0.991 |

Longer loads lower da, which squeezes the core's drain-source voltage, so k_ratio falls at ss_cold unless the loads are widened with them. Wide, long loads with a 20/8 um output mirror bring the worst zero-input ratio from 0.31 to 0.072. The output mirror's width trades the cold corners against the hot ones, because nm follows the nfet's VGS, which falls with temperature, so no simple mirror found here reaches a few hundredths at every corner. They were not adopted in the schematic, because the hand analysis with 40/8 um loads (four 10 um fingers in the fits) puts the core's drain-source voltage at 63 mV at ss_cold with 0.45 V, under 3 V_t, against 100.5 mV with the 10/1 um loads. These two figures come from the analysis's operating point run with its load size changed in a scratch session, on the same tree. The last two rows take the output from db itself, as an active load, so that one mirror stands between the core and IOUT. The core devices on db then see IOUT's voltage and the others da's, and the output at zero input grows to several times the full scale at the hot corners. With da and db equal at zero input, the copies M8 and M10 see drains at 0 V and at nm against the same diode level, so their errors differ only by nm's height above IOUT, and M11 adds an error of the same sign. To first order the output at zero input is (I_b/2) nm (1/V_Dp + 1/V_Dn), where V_D is each mirror's drain-induced barrier lowering voltage, and only nm sets it. nm is VSS plus the nfet diode's VGS at I_b/2, which moves by about 90 mV over the corners, so with V_D of a few volts no simple mirror holds the output under a few percent of I_b/2. The output stage needs nm held at IOUT's level, for instance by a regulated mirror, before the project's own rows can be written. Neither of the project's own rows, on tail_ratio and zero_ratio, stands in signoff/multiplier.toml yet. A row of the project's own cannot stand on the pending list, and until the layout exists its item on the extracted netlist fails, so both rows must come with the layout, and the zero-input row needs the output stage first. For the tail, a tail at exactly 3 V_t passes 1 - e^-3 = 0.950 of its current, and its reference diode sits at VDS = VGS, about 0.35 V at ss_cold, against the tail's 71 mV, which costs exp(-0.28 V / 3.66 V) = 0.93 with the fitted V_D of the 10/4 um nfet. A limit of 0.88 would follow at 0.5 V, but the bench reads 0.868 at ss_cold with 0.45 V while the tail still holds 77.5 mV, so the limit must also take the reference's VGS at the crossing into account.

## Crossings

`signoff sim cells/ulv_multiplier/crossings.toml mult --corner CROSSING --schematic` on the tree of the figures above read:

| crossing | k_ratio | quadrants | linearity (%) | zero_ratio | tail VDS (mV) | tail ratio | junction (mV) | I_b (nA) | supply (nA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold, 0.45 V | 0.854 | 4 | 8.32 | 0.495 | 77.5 | 0.868 | 172.0 | 17.35 | 71.8 |
| ff_hot, 0.45 V | 1.011 | 4 | 5.31 | 0.053 | 197.8 | 1.001 | 51.7 | 20.02 | 91.9 |

Both crossings meet k_ratio_low, k_ratio_high and quadrants on the schematic, and the tail keeps 3 V_t (70.6 mV at 0 C) at ss_cold with 0.45 V, as the analysis predicts (76.1 mV). The zero-input output reaches half the full scale there.

