# Comparators

## ct_comparator

ct_comparator is the first stage of ulv_opamp at its sizes, without the Miller capacitor and the output stage, followed by two DTMOS inverters. The first stage is the same five catalogue cells on the same nets: the bias mirror XBIAS on IBIAS, the DTMOS pair XPAIR with its tail, the NMOS loads XLOADA and XLOADB and the fold mirror XFOLD, with o1 as its output. o1 falls as the pair's A side rises and the two inverters keep that sense, so INP drives the pair's B side and INN its A side, which puts OUT high for INP above INN. The bias leg M13 of XBIAS fed the op-amp's sink diode M14, which the comparator does not have, so its drain is tied to VDD and it carries no current. With a few millivolts of input o1 swings by most of the supply, so the trip point of the first inverter, which moves with process, moves the threshold referred to the input by its shift over the first stage's gain only.

| port | direction | description |
|---|---|---|
| INP, INN | input | inputs about analog ground |
| OUT | output | high (VDD) for INP above INN, low (VSS) below |
| IBIAS | input | 20 nA sunk from the pin to VSS by the user |
| VDD, VSS | supply | +0.25 V and -0.25 V; VSS is also the substrate |

| instance | catalogue cell | nets |
|---|---|---|
| XBIAS | current_mirror_dp_w10_l4_f2_r1_o2 | REF on IBIAS, OUT1 on tail, OUT2 on VDD |
| XPAIR | diff_pair_dp_w80_l0p5_f16 | GA on INN, GB on INP, drains d4 and d5 |
| XLOADA | current_mirror_n_w80_l0p5_f8_r1_o1 | d4 to d2 |
| XLOADB | current_mirror_n_w80_l0p5_f8_r1_o1 | d5 to o1 |
| XFOLD | current_mirror_dp_w10_l8_f2_r1_o1 | d2 to o1 |
| XINV1 | inverter_wp0p42_wn0p42_l3 | o1 to n1 |
| XINV2 | inverter_wp1_wn1_l1 | n1 to OUT |

The first inverter sits on o1, which the first stage drives with a few nanoamperes, and conducts crowbar current while o1 is near its trip point, so its devices are as narrow as the rules allow (0.42 um) and 3 um long, which holds the crowbar current to 15 nA at ff_hot. The second one drives OUT. doc/primitives.md gives both inverters and their trip points. Every DTMOS input forward-biases its device's body junction by the input's distance from that device's source, so an inverter input near a rail draws junction current (about 100 nA for the first inverter and 195 nA for the second with 0.5 V across the junction at 70 C). On o1 this current is drawn from the first stage and limits the swing of o1 at the hot corners, and it appears in the supply current whenever n1 or OUT sits at a rail.

`python3 cells/ct_comparator/schematic.py` types out cells/ct_comparator/ct_comparator.sch from the op-amp's sizing table through the op-amp's own `instances`, so a change of the op-amp's first stage reaches the comparator. `make comparator` writes the schematic again into build/comparator (signoff's rebuilt check compares the two), its netlist with xschem, and the layout.

## Layout

`make comparator` lays ct_comparator out whole. cells/ct_comparator/layout.py places the catalogue cells of the schematic as subcells and routes them, and Magic writes build/comparator/ct_comparator.mag and its GDS, which signoff/comparator.toml reads with `parasitics = "rc"`. The first stage is placed and routed by the same code as the op-amp's (northresh_cells/floorplan.py: the loads, the pair, the bias and fold mirrors, IBIAS, the inputs, tail, d4, d5, d2, the start of o1, the VDD strap and the substrate ring), so the two blocks share the pair's matched drain runs and its channel of routing. The two inverters stand above the fold mirror, one a row, so that every supply run to the left edge passes no other cell. o1 climbs a metal3 column at the right of the first stage to a metal4 trunk under the first inverter, n1 crosses between the inverter rows on metal4, and OUT leaves the second inverter on metal4 for a metal3 pin at the right edge. Each inverter's VDD pad lies between its two devices under the metal2 of its input, so a metal1 run takes it down out of the cell and metal4 across to the strap. INP, INN and IBIAS are metal4 pins at the left edge, VDD a metal3 pin on the strap and VSS the ring's metal1.

![ct_comparator layout](ct_comparator_layout.png)

## Benches

Every bench is a plain ngspice deck in benches/comparator that instantiates ct_comparator, builds the rails from `{vdd}`, sinks 20 nA at IBIAS and loads OUT with 100 fF, about the input of a few logic gates. INN sits at analog ground.

| bench | configuration | figures |
|---|---|---|
| ct_resolve | INP at +5 mV, -5 mV from 10 us and +5 mV again from 110 us, OUT read 95 us after each step | decisions, from `python3 -m northresh_cells.decisions` on the deck's output levels |
| ct_step | INP from -10 mV to +10 mV at 20 us and back at 120 us | delay_us, the slower of rise_us and fall_us, each to OUT at analog ground |
| ct_offset | one mismatch sample, DC sweep of INP from -25 mV to +25 mV in 1 mV steps and then in 20 uV steps over 2.2 mV about the crossing | vos_mv, V(INP) - V(INN) where OUT crosses analog ground, signed |
| ct_hyst | INP ramped from -8 mV to +8 mV and back, 2 ms each way (8 uV/us) | hysteresis_mv, the rising trip point minus the falling one, signed, with rise_mv and fall_mv |
| ct_supply | DC sweep of INP from -10 mV to +10 mV in 0.1 mV steps | idd_na, the largest current out of VDD, which lies at the threshold, and idd_decided_na at -10 mV |

The project's row ct_resolve asks for 2 decisions at every corner. A decision counts when OUT is within 50 mV of the rail that the sign of the input names, so a comparator that decides the wrong way reads 0, which a figure of the distance to the nearer rail would pass (design review U5). The stretch rows ct_delay, ct_offset and ct_hysteresis of the specification and the project's ct_supply are printed and gate nothing. A comparator without positive feedback has no designed hysteresis, so the hysteresis figure is the bench's resolution: at 8 uV/us a trip that lags the input by 10 us reads 0.08 mV.

## Figures after extraction

The figures are from CI's `signoff run -v signoff/comparator.toml` on a fresh clone of c174d6e (`.ci/run` with an empty HOME), and the run on a fresh clone of 5a6c348 gave the same figures. Both ended in SIGNOFF PASS for ct_comparator: drc, lvs (92 devices and 6 ports), pex, rebuilt and spec passed, and the row ct_resolve read 2 at all six corners on the extracted netlist (Magic's R and C, 4,006 resistors and 392 fF of wiring). The block measures 7,635 um2. doc/ct_comparator_datasheet.md is written by `make datasheet BLOCK=ct_comparator RUN=build/signoff/comparator` from the run of 5a6c348.

| corner | decisions | OUT at +5 mV (V) | OUT at -5 mV (V) | rise (us) | fall (us) | rising trip (mV) | falling trip (mV) | hysteresis (mV) | IDD at the threshold (nA) | IDD decided low (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 2 | 0.24999 | -0.24998 | 16.26 | 13.67 | 1.73 | 0.79 | 0.94 | 60.8 | 56.2 |
| tt_hot | 2 | 0.24960 | -0.24868 | 11.05 | 7.91 | -0.02 | -0.40 | 0.38 | 105.0 | 105.0 |
| ss_cold | 2 | 0.24999 | -0.24997 | 23.69 | 19.00 | 2.84 | 1.15 | 1.69 | 52.5 | 50.7 |
| ss_hot | 2 | 0.24956 | -0.24856 | 12.87 | 10.52 | 0.65 | 0.12 | 0.52 | 86.3 | 86.3 |
| ff_cold | 2 | 0.25000 | -0.24998 | 12.91 | 10.89 | 0.76 | 0.12 | 0.64 | 63.0 | 58.9 |
| ff_hot | 2 | 0.24966 | -0.24850 | 9.07 | 6.57 | -1.19 | -1.48 | 0.29 | 167.8 | 121.4 |

Every decision leaves OUT within 1.6 mV of its rail, against the row's 50 mV. The rising edge is the slower at every corner, so ct_delay reads rise_us, 9.1 to 23.7 us. The threshold moves with process and temperature by the first inverter's trip point over the first stage's gain (1.7 mV at tt_cold, -1.2 to -1.5 mV at ff_hot). The hysteresis figure is the bench's resolution, as expected of a comparator without positive feedback: near the threshold the first stage drives o1 with a fraction of a nanoampere, so the trip lags the ramp by up to about 200 us at ss_cold. At the hot corners the supply current rises where OUT or n1 sits at a rail, because the DTMOS inputs of the second inverter draw junction current.

The 30 mismatch samples of ct_offset at tt_cold have a mean of 1.74 mV and a sigma of 2.05 mV, so mean plus 3 sigma reads 7.88 mV and mean minus 3 sigma -4.41 mV. On the schematic the same seeds give a sigma of 2.64 mV (section Second calculations). The extracted netlist numbers its devices otherwise, so its draws are others. The two sigmas differ by 22 percent, where two independent 30-sample estimates of one sigma differ by about 18 percent (one standard deviation), so the difference is not taken as a change of the circuit.

Extraction slows both edges by about 60 percent against the schematic (16.26 us against 10.23 us for the rise at tt_cold). The extracted netlist holds 44 fF of wiring and well capacitance on o1, 26 fF of it to VSS, most of it the DTMOS wells of the first inverter, which are on its gate net and not in the device models, and 88 fF on the fold node d2.

## Crossings

The resolve, step and hysteresis benches also ran once outside CI on the extracted netlist at the two crossings of the specification's ranges that cells/ct_comparator/crossings.toml adds: ss at 0 C and ff at 70 C, both with 0.45 V. The block holds no passive device, so the MIM crossings of the op-amp do not apply. The table is from `make crossings-extracted BLOCK=ct_comparator` in the CI clone of c174d6e (one minute), which runs `signoff sim` at each crossing and writes build/crossings_ext/ct_comparator/table.md.

| row | unit | ss_cold_low_supply | ff_hot_low_supply |
|---|---|---|---|
| ct_resolve | | 2, met | 2, met |
| ct_delay | us | 31.95 (rise; fall 21.08) | 9.78 (rise; fall 7.61) |
| ct_hysteresis | mV | 2.42 (trips at 4.18 and 1.76) | 0.33 (trips at -0.90 and -1.23) |

Both crossings decide right, with OUT within 1.2 mV of its rail. At ss_cold with 0.45 V the first stage is slowest, so the rising trip on the ramp lags to 4.18 mV. The static threshold lies between the two trips, about 2 to 3 mV, and leaves the +5 mV case of ct_resolve about 2 mV of room there.

## Second calculations

signoff simulates the delay and the offset of ct_comparator in one form only, so each is compared at tt_cold with a calculation of its own. `python3 cells/ct_comparator/crosscheck.py delay` and `python3 cells/ct_comparator/crosscheck.py offset` run their own decks on the schematic netlist that signoff/comparator.toml names, then signoff's bench on the same netlist, and exit with 1 on a miss. tests/test_comparator_crosscheck.py runs both, and the environment variable NORTHRESH_COMPARATOR_CONFIG can name a trial configuration in place of the project's. The figures below are from these two commands on the working tree of commit dc727d9 with the comparator's files not yet committed, on build/comparator/ct_comparator.spice as `make comparator` wrote it.

### Delay

Each edge is estimated as three delays in series, each from its own short run at the step's final input.

1. Lag of the first stage. After the input step the output current takes over a microsecond to build, because the mirror nodes d2, d4 and d5 carry large gates at a few nanoamperes. With o1 held at its starting level by a voltage source, the shortfall of the current against its settled value is integrated over 80 us and divided by the change of current.
2. Slew of o1. o1 is held by a source at 21 levels from its starting level to the trip point, and an operating point gives the first stage's current into o1 at each. The slew time is the integral of C/I over that path.
3. Delay of the inverters. The two inverters alone, with 100 fF on OUT, are driven by a ramp from o1's starting level to its final level at the slew that the first stage gives at the trip point (I/C there). The delay runs from o1 passing the trip point to OUT at analog ground.

The capacitance of o1 is measured rather than summed from the netlist. An AC run at 1 kHz at each held level reads it as the imaginary part of the holding source's current over 2πf. That figure holds the drain junctions and overlaps of XLOADB and XFOLD at their bias, the gate of XINV1 and its gate-drain capacitance multiplied by its own gain, which a sum over the netlist's devices would have to model one term at a time. The starting levels are operating points of the whole comparator at -10 mV and +10 mV. The trip point is the level of o1 that puts OUT at analog ground in a DC sweep of the two inverters alone, which is where the bench reads the delay.

| edge | o1 start (V) | trip point (V) | current at start, at trip (nA) | capacitance at start, at trip (fF) | lag (us) | slew (us) | inverters (us) | estimate (us) | ct_step (us) |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.212 | +0.007 | 5.19, 2.64 | 114, 101 | 1.57 | 6.16 | 2.46 | 10.18 | 10.23 |
| fall | +0.200 | +0.007 | 5.93, 3.43 | 101, 101 | 1.46 | 4.36 | 2.61 | 8.43 | 8.49 |

The bench figures are those of `signoff sim signoff/comparator.toml ct_step --corner tt_cold --schematic`. The estimate lies 0.5 and 0.7 percent under them, and the comparison allows 10 percent. Both approximations make the estimate short, because the current sags a little during the lag as o1 starts to move, and past the trip point the first stage's slew keeps falling while the ramp holds it constant. The allowance is therefore kept at several times the agreement. The two edges differ by 1.74 us, 17 percent of the rise, so the rise estimate set against the fall figure reads 20 percent high and the fall estimate set against the rise figure 18 percent low, and both fail. A factor of 2 in the capacitance, the current or the load fails by far.

The first-order form C dV / I, with the current and capacitance at the starting level alone, plus the inverters gives 7.29 us and 5.90 us, 29 and 30 percent short. The starting level lies where the first stage's output conductance is steep, so the held current falls to between half and 60 percent of its starting value on the way to the trip point, and that form leaves the lag out. It is printed beside the estimate and not compared.

The tests also fail an estimate just past 10 percent either way on each edge, a missing, garbled or non-finite figure, a garbled step bench and a netlist without the inverters.

### Offset

The comparator has the op-amp's first stage at the op-amp's sizes, so the sigma of its offset is predicted as the op-amp's offset budget at tt_cold added in quadrature to the trip-point spread of the inverters referred to the input. The budget is read through northresh_cells.analysis.offset_budget from its recorded run in tests/cases/offset_budget, 2.517 mV as in the section Offset budget of ulv_opamp. The trip-point spread is the sigma of the level of o1 that puts OUT at analog ground over 100 mismatch copies of the two inverters (seed 1), so it holds the share of XINV2 divided by the gain of XINV1. It is referred to the input by the slope of o1 against INP where OUT crosses analog ground, on the comparator without mismatch.

| figure | tt_cold |
|---|---|
| offset budget of the first stage | 2.517 mV |
| trip-point spread of the inverters, at o1 | 3.80 mV |
| gain of the first stage at the threshold | 45.2 |
| inverters referred to the input | 0.084 mV |
| predicted sigma | 2.519 mV |
| ct_offset sigma of 30 samples | 2.635 mV |
| predicted over samples | 0.956 |

The samples are those of `signoff sim signoff/comparator.toml ct_offset --corner tt_cold --schematic --samples 30`, whose mean is 1.551 mV. The inverters add 0.1 percent to the sigma, so the comparator's offset is that of its first stage. The comparison allows the budget's own 25 percent. Samples whose spread about their mean is doubled or halved fail, and so do a missing or extra seed, a garbled vos_mv line and a sample that is not a finite number.
