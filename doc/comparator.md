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

## Latch comparators

latch_comparator and latch_comparator_nvt are double-tail latches: a clocked preamplifier whose input pair discharges two precharged nodes, dip and din, feeds a separate clocked cross-coupled stage that drives OUTP and OUTN. The two cells differ in their input pair alone, nfet_01v8_lvt in latch_comparator and the native nfet_03v3_nvt in latch_comparator_nvt. At 0.5 V a StrongARM latch stacks four devices under the rail (clock tail, input pair, cross-coupled nfet, cross-coupled pfet). The double-tail latch stacks two in its preamplifier and three in its latch (latch tail, cross-coupled pfet, cross-coupled nfet or output switch), and the trial below shows what the fourth device costs.

### Operation

While CLK is low the latch is reset. CLKD is low, so the preamplifier's tail XTAIL is off and the pfets XRESETP and XRESETN charge dip and din to VDD. The output switches XSWP and XSWN, whose gates are dip and din, hold OUTP and OUTN at VSS, and CLKB is high, so the latch tail XLTAIL is off and no current flows. When CLK rises, the first clock inverter pulls CLKB low and turns the latch tail on while the switches still hold the outputs. The second inverter then raises CLKD and turns the preamplifier's tail on. The pair discharges dip and din, the side of the higher input faster, and as they fall the switches let go of the outputs, OUTP first for INP above INN. The cross-coupled pfets XLPP and XLPN regenerate the difference and the cross-coupled nfets XLNP and XLNN pull the losing output back to VSS. When the decision is complete dip and din are at VSS, the switches are off and no current flows.

The preamplifier is clocked from CLKD, one inverter after the latch tail, on purpose. In trials with the preamplifier clocked from CLK, the native pair emptied dip and din within about 15 ns at tt_cold, before the clock inverter had turned the latch tail on. The faster fall of dip then reached OUTP only through the gate-drain capacitance of XSWP, as a step down, and the latch regenerated that step: the comparator decided the wrong way at some or all corners, with both outputs at their rails. With the latch tail on first, the outputs rise as soon as the switches begin to let go, and the current difference of the switches outweighs the coupled step.

### Sizes

The lvt pair at analog ground has VGS = 0.25 V, so its current is set by the pair itself: the 16 um a side of latch_comparator passes 1.07 nA at ss_cold and 85.6 nA at ff_hot. The preamplifier's tail passes 124 nA at ss_cold and 1.5 uA at ff_hot, so for the lvt pair it is a switch. The native pair conducts microamperes at VGS = 0, so its current is the tail's, and at that current its common source sits well above VSS. With 50 nA a device, a native device of the catalogue's pair (4 um, 0.5 um long, four fingers) has its source 0.16 V above its gate at ss_cold and 0.25 V at ff_hot, within 90 mV of the precharged drains, so the pair would work in triode with no gain. At 0.9 um, the longest length the kit models, and eight 1 um fingers, the source sits 0.02 V above the gate at ss_cold and 0.15 V at ff_hot. latch_comparator_nvt therefore uses pair cells 0.9 um long. The precharge pfets are off during the evaluation with VGS = 0, and their leakage works against the lvt pair's current. At ff_hot a 2/0.75 um pfet leaks 6.1 nA against the pair's 85.6 nA, while at L = 0.35 um it would leak 137 nA and dip and din would not fall, so every pfet is 0.75 um long. These device figures are from `python3 cells/latch_comparator/crosscheck.py bench benches/studies/latch_devices.sp --corner ss_cold tt_cold ff_hot` on the working tree of d86fc38, whose deck gives every finger a line of its own.

No bias pin is needed. The native preamplifier's current is set by one plain nfet cell with its gate on CLKD, which the corners move from 124 nA to 1.5 uA. A mirrored tail would hold it constant but needs an IBIAS pin and a clocked switch in series, and both latches decide at every corner without it.

The switches, four cells a side, against the latch tail and the cross-coupled pfets set how far dip and din fall before the outputs are let go, and so the preamplifier's gain ahead of the latch. Sensitivity trials, with a 10 mV gate offset placed on one device group at a time, chose four switch cells and 2 um pfet cells as the sizes that lowered the native latch's offset most without slowing the lvt latch past its evaluation at ss_cold with 0.45 V. The size sweeps and the sensitivity trials ran from scratch decks under /tmp/latch, which are not kept.

The sizes above were found on flat study netlists, one line a finger, which are not kept, with two pair cells of four fingers a side and the pfets and switches in cells of two fingers. cells/latch_comparator/schematic.py draws every device as one catalogue cell of the whole size, so the devices keep their W, L and finger count and only the junctions at the cells' ends change. Its one argument, lvt or nvt, picks the pair cell, and it types out cells/latch_comparator/latch_comparator.sch and latch_comparator_nvt.sch. W is the width of one device, the sum of its fingers, and the pair cell holds one device of each side.

After extraction the lvt latch at ss_cold with 0.45 V did not decide within its 10 us evaluation, because the wiring adds about 20 fF to dip and din, as much as the switches' gates, and the lvt pair discharges them with a fraction of a nanoampere. Its pair was therefore doubled to 16 um a side. On the schematic at that crossing the latch_step deck read 5172 ns with 8 um a side, 3661 ns with 16 um, 3196 ns with 24 um, and 4552 ns with 16 um at L = 0.35 um, whose threshold is higher. 16 um brings the extracted latch to 7.3 us and lowers the pair's own mismatch by a factor of 1.4, while 24 um would add another 20 um to the lower row. These runs took the signoff deck of the crossing and swapped the pair cell in the schematic netlist, on the working tree of 97d5e9e with the latch files not yet committed.

| role | devices | cell | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| clock inverter, CLK to CLKB | XCLKBP | plain_pfet_w2_l0p75_f2 | 2 | 0.75 | 2 |
| | XCLKBN | plain_nfet_w1_l0p5_f2 | 1 | 0.5 | 2 |
| clock inverter, CLKB to CLKD | XCLKDP | plain_pfet_w2_l0p75_f2 | 2 | 0.75 | 2 |
| | XCLKDN | plain_nfet_w1_l0p5_f2 | 1 | 0.5 | 2 |
| preamplifier tail, gate CLKD | XTAIL | plain_nfet_w1_l0p5_f2 | 1 | 0.5 | 2 |
| input pair, latch_comparator | XPAIR | plain_pair_lvt_w16_l0p5_f16 | 16 a side | 0.5 | 16 a side |
| input pair, latch_comparator_nvt | XPAIR | plain_pair_nvt_w8_l0p9_f8 | 8 a side | 0.9 | 8 a side |
| precharge of dip and din, gate CLKD | XRESETP, XRESETN | plain_pfet_w2_l0p75_f2 | 2 | 0.75 | 2 |
| latch tail, gate CLKB | XLTAIL | plain_pfet_w4_l0p75_f4 | 4 | 0.75 | 4 |
| cross-coupled pfets | XLPP, XLPN | plain_pfet_w8_l0p75_f8 | 8 | 0.75 | 8 |
| cross-coupled nfets | XLNP, XLNN | plain_nfet_w1_l0p5_f2 | 1 | 0.5 | 2 |
| output switches, gates dip and din | XSWP, XSWN | plain_nfet_w4_l0p5_f8 | 4 | 0.5 | 8 |

| port | direction | description |
|---|---|---|
| INP, INN | input | inputs about analog ground |
| CLK | input | clock from VSS to VDD, reset while low, evaluation while high |
| OUTP, OUTN | output | both at VSS in reset; in evaluation OUTP at VDD and OUTN at VSS for INP above INN, the other way below |
| VDD, VSS | supply | +0.25 V and -0.25 V; VSS is also the substrate |

The clock runs at 20 us, reset for the first 10 us and evaluation for the next 10 us.

### Layout

cells/latch_comparator/layout.py places the cells in two rows, with the input flavour as its one argument, as for the schematic. The pfet cells stand in the upper row, and the nfet cells and the pair in the lower one. Each switch stands beside the pair on its own side, and each precharge pfet above it, so dip and din stay short. Every net but the supplies runs on one metal4 trunk in a channel between the rows, and each pin reaches its trunk on a metal3 column. A pad whose column would meet a column of another net is taken there by a metal2 jog of up to 2 um. VDD runs on a metal4 rail above the upper row, and VSS on one rail above it and one below the lower row, joined by a metal3 strap at the right edge. The trunks of dip and din, and of OUTP and OUTN, span the same length, and each of the four has the same kind of neighbour on both sides, a metal4 shield on VSS where no other net matches. In the first floorplan din ran beside OUTP, whose rise lifted din and held OUTN down a little longer, and dip and din differed by 1.55 fF of wiring. The extracted latch_comparator then had a threshold of -5.0 mV at ff_hot with 0.45 V and decided -5 mV the wrong way. INP, INN and CLK are metal4 pins at the left edge, OUTP and OUTN at the right edge, and VDD and VSS are labelled on their rails. Every cell keeps its own substrate ring, and the pfet cells their n-tap rings, so the block has no ring of its own. `make comparator` writes build/comparator/latch_comparator.mag and latch_comparator_nvt.mag and their GDS, which signoff/comparator.toml reads with `parasitics = "rc"`.

### Benches

Each bench is a plain ngspice deck in benches/comparator, as latch_NAME for latch_comparator and latch_nvt_NAME for latch_comparator_nvt, the two differing in the cell they instantiate. The rails come from `{vdd}`, each output carries 20 fF, INN sits at analog ground, and an ideal pulse source drives CLK at 20 us with 1 ns edges. No bench reads the first evaluation, because the first reset after the operating point starts the preamplifier's common source from its DC level and not from VSS.

| bench | configuration | figures |
|---|---|---|
| latch_resolve | INP at +5 mV for two periods and -5 mV for two, changed in the middle of a reset, the outputs read 0.1 us before the second evaluation of each sign ends | vdd_v, vss_v, pos_high_v, pos_low_v, neg_high_v, neg_low_v, counted by `python3 -m northresh_cells.decisions` |
| latch_step | the same with 10 mV | delay_ns, the slower of pos_ns and neg_ns, each from CLK at analog ground to the winning output at analog ground; energy_fj, the larger of pos_fj and neg_fj, each the energy that VDD and VSS deliver over the whole period of a decision; the waveform of CLK and OUTP in step.txt |
| latch_offset | one mismatch sample; each trial sets INP by alterparam, resets and runs two periods from the operating point, and the decision 0.1 us before the second evaluation ends halves the bracket, which starts at -50 mV to +50 mV after both ends are tried | vos_mv, V(INP) - V(INN) at the middle of the last bracket (11 halvings, 0.049 mV), signed; no number when the decision does not change between the ends |
| latch_kick | INP driven from +5 mV and INN from analog ground, each through 10 kOhm, the third period read | kickback_mv, the largest distance of either input from its source over the period, with inp_mv and inn_mv |

The energy leaves out the charge of the clock source, which drives the first clock inverter's gates.

Every latch deck sets `.options reltol=1e-4 abstol=1e-15 chgtol=1e-18`. The lvt pair works on nanoamperes, its current differs between the sides by tens of picoamperes at a millivolt of input, and dip and din hold about 10 fC. At ngspice's defaults (reltol 1e-3, abstol 1 pA, chgtol 10 fC) these are below the tolerances, and the decision near the threshold followed the time step. On the extracted latch_comparator of an earlier floorplan, seed 1 of latch_offset at tt_cold read the offsets below, from that sample's signoff deck run with `ngspice -b` under each setting. The setting that the benches use agrees with the finest one within one halving.

| tolerances | largest step | halvings | vos_mv |
|---|---|---|---|
| default | 10 ns | 16 | -0.796 |
| default | 200 ns | 16 | -1.295 |
| default | 1 us | 16 | +1.186 |
| reltol=1e-4 | 200 ns | 16 | +3.180 |
| reltol=1e-4 | 10 ns | 16 | +3.641 |
| reltol=1e-4 abstol=1e-15 chgtol=1e-18 | 10 ns | 16 | +3.680 |
| reltol=1e-4 abstol=1e-15 chgtol=1e-18 | 200 ns | 16 | +3.665 |
| reltol=1e-4 abstol=1e-15 chgtol=1e-18 | 200 ns | 11, from ±50 mV | +3.687 |

The step and kick benches allow steps of up to 20 ns, and the resolve and offset benches up to 200 ns, because the tolerances then shorten the steps at every edge. On the extracted netlists of the present floorplan, assembled as signoff assembles them and run with `ngspice -b`, latch_step at tt_cold read delay_ns = 1789.04 against 1790.24 with the earlier 1 ns limit at default tolerances, and latch_nvt_kick at ff_hot read kickback_mv = 12.4323 against 12.4337 with the earlier 0.5 ns limit and 12.4341 with that limit and the new tolerances, in a tenth to a twentieth of the time. The offset search stops at 11 halvings, 0.049 mV, which is small beside the offsets' spread of several millivolts and saves a third of the runs.

### Figures

Both latches are signed off: `signoff run -v signoff/comparator.toml` ended with SIGNOFF PASS on the working tree of 97d5e9e with the latch files not yet committed, in the floorplan described above, with latch_resolve and latch_nvt_resolve met at the six locked corners on the extracted netlists (227 fF and 3,860 resistors of wiring in latch_comparator, 210 fF and 2,935 resistors in latch_comparator_nvt). Every figure in this section is from that run, read from the run logs of its benches. Delays are delay_ns with pos_ns and neg_ns in parentheses, and the energy is energy_fj of latch_step.

| corner | decisions, lvt | delay, lvt (ns) | kickback, lvt (mV) | decisions, native | delay, native (ns) | kickback, native (mV) |
|---|---|---|---|---|---|---|
| tt_cold | 2 | 1195 (937.5, 1195) | 0.98 | 2 | 187.0 (185.8, 187.0) | 2.16 |
| tt_hot | 2 | 162.3 (142.8, 162.3) | 3.13 | 2 | 63.33 (62.54, 63.33) | 6.54 |
| ss_cold | 2 | 4152 (3233, 4152) | 0.50 | 2 | 690.1 (690.1, 680.0) | 0.53 |
| ss_hot | 2 | 339.6 (297.8, 339.6) | 1.40 | 2 | 135.5 (134.0, 135.5) | 2.94 |
| ff_cold | 2 | 433.8 (343.5, 433.8) | 2.71 | 2 | 74.72 (73.79, 74.72) | 5.87 |
| ff_hot | 2 | 91.35 (80.55, 91.35) | 5.50 | 2 | 34.77 (34.42, 34.77) | 11.57 |

The lvt latch is slower at -10 mV than at +10 mV by 13 to 28 percent. Its pair works in weak inversion, and the input's common mode is 5 mV lower at -10 mV. The native latch is 2.5 to 6.4 times faster, because its preamplifier runs on the tail's current. The largest kick comes about 10 ns after CLK falls, when CLKD turns the tail off and the precharge pfets lift dip and din by the whole supply, which the pair's gate-drain capacitance couples into both inputs. It is about twice as large with the native pair, except at ss_cold where both are about 0.5 mV, and grows with the speed of the precharge from ss_cold to ff_hot.

The offsets of the 30 mismatch samples at tt_cold are:

| cell | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | samples from, to (mV) | samples beyond ±5 mV |
|---|---|---|---|---|---|---|
| latch_comparator | -0.82 | 5.41 | -17.05 | 15.40 | -10.72, 9.94 | 12 |
| latch_comparator_nvt | 1.60 | 9.65 | -27.34 | 30.54 | -14.23, 26.78 | 17 |

The native latch's sigma is nearly twice the lvt one's. Its pair works close to triode, so the preamplifier's gain ahead of the latch is lower and the latch's own mismatch weighs more. The decisions at ±5 mV hold for the nominal netlists, but 12 of the lvt latch's 30 samples and 17 of the native latch's have an offset beyond 5 mV and would decide one sign of latch_resolve the wrong way. A user who needs ±5 mV under mismatch must trim or calibrate the latch, or take the continuous-time comparator, whose mean plus 3 sigma is 7.9 mV. The offset rows are stretch rows without a limit.

The extracted latches also have a threshold of their own without mismatch, from what remains of the asymmetry of their wiring. `signoff sim signoff/comparator.toml latch_offset --samples 0` and the same for latch_nvt_offset, on the same tree, read:

| corner | threshold, lvt (mV) | threshold, native (mV) |
|---|---|---|
| tt_cold | -0.71 | -0.22 |
| tt_hot | -1.64 | -0.56 |
| ss_cold | -0.46 | +0.32 |
| ss_hot | -1.29 | -0.37 |
| ff_cold | -1.00 | -0.61 |
| ff_hot | -1.68 | -0.56 |

The schematic of latch_comparator reads +0.02 mV at ff_hot. The lvt latch is the more sensitive because its preamplifier's time to let the switches go follows the ratio of the capacitance to the current on each side, and n V_t times a 1 percent difference of capacitance is 0.35 mV. Inside the pair cell DB carries 0.58 fF more than DA (9.63 against 9.05 fF, `signoff extract signoff/primitives.toml plain_pair_lvt_w16_l0p5_f16`), because its metal2 bus runs next to the ring, and the extracted block has din 0.65 fF above dip (27.91 against 27.26 fF), so the cell's own asymmetry is the largest part of what remains.

The two flavours side by side, with the offset of the 30 samples at tt_cold and the areas that signoff measured:

| corner | delay, lvt (ns) | delay, native (ns) | kickback, lvt (mV) | kickback, native (mV) | energy a decision, lvt (fJ) | energy a decision, native (fJ) |
|---|---|---|---|---|---|---|
| tt_cold | 1195 | 187.0 | 0.98 | 2.16 | 676 | 99 |
| tt_hot | 162.3 | 63.33 | 3.13 | 6.54 | 348 | 162 |
| ss_cold | 4152 | 690.1 | 0.50 | 0.53 | 450 | 89 |
| ss_hot | 339.6 | 135.5 | 1.40 | 2.94 | 267 | 111 |
| ff_cold | 433.8 | 74.72 | 2.71 | 5.87 | 775 | 115 |
| ff_hot | 91.35 | 34.77 | 5.50 | 11.57 | 692 | 496 |
| offset, mean ± 3 sigma at tt_cold (mV) | -17.05, +15.40 | -27.34, +30.54 | | | | |
| area (um2) | 3348 | 3017 | | | | |

The lvt latch takes 1.4 to 7 times the native latch's energy. While its pair slowly lets the switches go, the latch tail is on, and the cross-coupled pfets drive current into the switches that still hold the outputs down. At tt_cold its 676 fJ at 0.5 V is 1.35 pC, or 1.1 uA over the 1.2 us of the decision. The native latch lets go within tens of nanoseconds. At ff_hot the native latch's energy rises to 496 fJ, 50 nA over the 20 us period, which points to leakage, though the run does not separate it. The native latch is the faster, the more frugal and the smaller, at about twice the offset and kickback.

### Crossings

The crossings ran once outside CI on the extracted netlists, by `make crossings-extracted BLOCK=latch_comparator` and `make crossings-extracted BLOCK=latch_comparator_nvt` on the working tree of 97d5e9e with the latch files not yet committed, in the floorplan that was signed off. Delays are delay_ns with pos_ns and neg_ns in parentheses, and the levels are those of the latch_resolve decks, 0.1 us before each evaluation ends.

| crossing | cell | decisions | delay (ns) | kickback (mV) | high outputs (V) | low outputs (V) |
|---|---|---|---|---|---|---|
| ss_cold, 0.45 V | latch_comparator | 2 | 7327 (5871, 7327) | 0.45 | +0.2078, +0.1938 | -0.2249, -0.2248 |
| ff_hot, 0.45 V | latch_comparator | 2 | 118.3 (106.1, 118.3) | 3.00 | +0.2243, +0.2243 | -0.2227, -0.2227 |
| ss_cold, 0.45 V | latch_comparator_nvt | 2 | 1718 (1718, 1703) | 0.48 | +0.2250, +0.2250 | -0.2250, -0.2250 |
| ff_hot, 0.45 V | latch_comparator_nvt | 2 | 57.2 (56.4, 57.2) | 6.48 | +0.2243, +0.2243 | -0.2227, -0.2227 |

Both latches decide both signs right at both crossings. The lvt latch at ss_cold with 0.45 V is the slowest case: its decision takes 73 percent of the evaluation, and its high outputs are still 17 and 31 mV below VDD when they are read, because the switches have not fully let go. Before its pair was doubled and its trunks balanced, the same crossing did not decide within the evaluation, and ff_hot with 0.45 V decided -5 mV the wrong way (sections Sizes and Layout).

### Topology trial

The double-tail latch and a StrongARM latch were simulated side by side at ss_cold, both from the catalogue cells of latch_comparator: the pair plain_pair_lvt_w16_l0p5_f16, a tail of one plain_nfet_w1_l0p5_f2, a cross-coupled nfet of one plain_nfet_w1_l0p5_f2 and a cross-coupled pfet of one plain_pfet_w8_l0p75_f8 a side, and a plain_pfet_w2_l0p75_f2 precharging each of OUTP, OUTN and the pair's drains, the tail and the precharge pfets on CLK. The StrongARM netlist is benches/studies/latch_strongarm.sp, which takes the cells' subcircuits from the schematic netlist of latch_comparator and must name the same pair cell, and the deck is benches/studies/latch_topology.sp. The figures are from `python3 cells/latch_comparator/crosscheck.py bench benches/studies/latch_topology.sp --corner ss_cold --netlist benches/studies/latch_strongarm.sp` on the working tree of commit 97d5e9e with the latch files not yet committed and the lvt pair at 16 um a side, so the double-tail side is build/comparator/latch_comparator.spice as `make comparator` wrote it. The deck's clock is 200 us with 100 us evaluations, so that the StrongARM latch decides at all, and the deck sets the tolerances of the latch benches. The outputs are read 9.9 us after the rising edge, where the benches read, and 0.1 us before the evaluation ends.

| input | double-tail at 9.9 us, OUTP / OUTN (V) | StrongARM at 9.9 us, OUTP / OUTN (V) | StrongARM at 99.9 us, OUTP / OUTN (V) |
|---|---|---|---|
| +5 mV | +0.2500 / -0.2500 | +0.1834 / +0.1349 | +0.2500 / -0.2498 |
| -5 mV | -0.2500 / +0.2500 | +0.1624 / +0.2019 | -0.2498 / +0.2500 |
| +10 mV | +0.2500 / -0.2500 | +0.1992 / +0.0910 | +0.2500 / -0.2498 |
| -10 mV | -0.2500 / +0.2500 | +0.1558 / +0.2258 | -0.2498 / +0.2500 |

The double-tail latch decides all four inputs right, with both outputs at their rails, and takes 1.74 us at +10 mV and 2.22 us at -10 mV from the clock edge to its rising output at analog ground. The StrongARM latch leans the right way but has decided nothing when the benches read: its falling output is still 0.34 V or more above VSS, where a decision needs it within 50 mV. It decides all four right within the long evaluation, and its falling output reaches analog ground 13.0 us after the edge at +10 mV and 17.3 us at -10 mV, 7.5 and 7.8 times later. In the StrongARM latch the pair's few nanoamperes must first discharge its own drains and then the 20 fF outputs through the cross-coupled nfets stacked on them. In the double-tail latch they discharge dip and din alone, and the latch's own tail charges the outputs. The double-tail form is kept.

### Second calculations

signoff simulates the delay and the offset of the latches in one form only, so each is compared at tt_cold with a calculation of its own. `python3 cells/latch_comparator/crosscheck.py delay` runs latch_nvt_step and its own decks on the extracted netlist that `signoff run` leaves in build/signoff/comparator/netlists, or in the folder that `--extracted` names. `python3 cells/latch_comparator/crosscheck.py offset` runs latch_offset, latch_nvt_offset and its own ramps on the schematic netlists in build/comparator. Both exit with 1 on a miss and with 2 when a run or a comparison cannot be made. tests/test_latch_crosscheck.py runs both. The tests run before signoff, so they extract the two latches themselves, from the layouts that `make comparator` wrote, with `signoff extract signoff/comparator.toml latch_comparator latch_comparator_nvt` into a temporary folder (`--out` and `--to`). The whole test file took 99 to 106 s with three workers in its last two runs (`python3 -m pytest tests/test_latch_crosscheck.py`). The figures below are from the two commands on the working tree of commit 97d5e9e with the latch files not yet committed.

#### Delay

The delay is estimated for latch_comparator_nvt on the positive edge of latch_nvt_step, on the extracted netlist. The step bench runs as committed, with the waveforms of INP, INN, CLK, OUTP, OUTN, dip and din written out. The deck is assembled as signoff assembles it, and on an earlier state of the same tree its pos_ns and signoff's both read 184.34 ns. The estimate is the time at which OUTP - OUTN reaches 20 mV, read from the waveform, plus the regeneration time from there to OUTP's crossing of analog ground, where the bench reads the delay. The regeneration time is the integral of τ = C/g over ln(OUTP - OUTN). τ is found at nine points spaced evenly in ln(OUTP - OUTN) from 20 mV to the crossing and taken as linear between them.

At each point the cell is held at the levels that the bench's waveform has when the difference is reached. The extracted netlist is flat, splits every net into Magic's pieces (OUTP__label3xt5 and so on) and has lost the schematic's device names. A copy of it therefore holds dip and din by two voltage sources added inside the subcircuit on its nodes dip and din, and the deck holds INP, INN, CLK, OUTP and OUTN by sources on the ports, with the bench's rails, loads and options. The fingers of the latch stage are found by their nets. A pfet whose gate is a piece of OUTN and whose channel runs from a piece of OUTP to one of lt is a finger of XLPP, and so on for XLPN, XLNP, XLNN, XSWP and XSWN, and the check fails when a group is missing or the two sides differ in fingers. An operating point of the whole cell gives gm and gds of every finger. The differential conductance g is the hand sum over each side, gm of the cross-coupled pfet and nfet less the gds of both and of the switch, averaged over the two sides. The output capacitance C comes from an AC run at 1 kHz at the same point, as the imaginary part of the holding sources' current over 2πf with OUTP and OUTN driven in opposition. It holds the devices, Magic's wiring (32.7 fF on OUTP and 32.5 fF on OUTN to other nets) and the 20 fF load.

The figures are from `python3 cells/latch_comparator/crosscheck.py delay --extracted DIR` on the two latches as `signoff extract signoff/comparator.toml` wrote them into DIR from the layout of that tree, the way the tests extract them.

| OUTP - OUTN (mV) | OUTP (V) | OUTN (V) | dip (V) | din (V) | g (nS) | C (fF) | τ (ns) |
|---|---|---|---|---|---|---|---|
| 20.0 | -0.1928 | -0.2128 | +0.1552 | +0.1792 | 4468 | 89.0 | 19.92 |
| 25.8 | -0.1815 | -0.2073 | +0.1426 | +0.1690 | 4656 | 88.3 | 18.97 |
| 33.2 | -0.1676 | -0.2008 | +0.1283 | +0.1574 | 4623 | 87.6 | 18.95 |
| 42.8 | -0.1506 | -0.1934 | +0.1116 | +0.1435 | 4419 | 86.9 | 19.67 |
| 55.2 | -0.1300 | -0.1852 | +0.0920 | +0.1267 | 4091 | 86.2 | 21.08 |
| 71.1 | -0.1053 | -0.1764 | +0.0692 | +0.1060 | 3687 | 85.6 | 23.22 |
| 91.6 | -0.0761 | -0.1678 | +0.0444 | +0.0802 | 3261 | 85.1 | 26.10 |
| 118.1 | -0.0416 | -0.1597 | +0.0203 | +0.0464 | 2852 | 84.7 | 29.71 |
| 152.2 | 0.0000 | -0.1522 | -0.0041 | +0.0038 | 2472 | 84.6 | 34.23 |

| figure | value |
|---|---|
| OUTP - OUTN reaches 20 mV, after the clock edge | 138.4 ns |
| OUTP - OUTN where OUTP crosses analog ground | 152.2 mV |
| regeneration, integral of τ over ln(OUTP - OUTN) | 46.9 ns |
| estimate, 138.4 ns + 46.9 ns | 185.2 ns |
| latch_nvt_step pos_ns | 185.8 ns |

The estimate lies 0.3 percent under the bench, and the comparison allows 10 percent. The regeneration alone is 46.9 ns against the bench's 47.4 ns from the 20 mV instant to the crossing. A time constant doubled reads 25 percent high and one halved 13 percent low, and both fail, as does the bench's delay taken from the falling clock edge. g stays between 4400 and 4700 nS up to 43 mV and then falls to 2472 nS at the crossing as both outputs rise from VSS, so τ at 20 mV alone (19.92 ns) gives 40.4 ns of regeneration and an estimate of 178.8 ns, 3.8 percent short. That first-order figure is printed and not compared.

The tests also check the integral against hand values for a constant and a rising τ. They fail an estimate just past 10 percent either way, a figure that is not a positive number, a garbled, missing or misaligned waveform, a waveform in which OUTN wins the positive step or OUTP never reaches analog ground, an extracted netlist without XSWN or with one finger of XLPN removed, the hierarchical schematic netlist where the flat one is needed, a netlist without the node dip, a missing netlist, and a netlist or bench of the wrong cell or ports.

The same estimate does not hold for latch_comparator, and tests/test_latch_crosscheck.py lists it as a strict expected failure. When its outputs differ by 20 mV on the extracted netlist, its switches still hold them (the net conductance is -3246 nS), so its delay (pos_ns 937 ns) is set by the slow fall of dip and din to the level where the switches let go, which this estimate leaves out. The lvt latch's delay therefore has no second calculation yet.

#### Offset

The second method ramps INP slowly over many clock periods and reads each period's decision 0.1 us before its evaluation ends, the input being taken at the period's rising clock edge. A coarse ramp runs from -30 mV to +30 mV over 60 periods (1 mV a period) and a fine ramp over ±1.5 mV about the coarse crossing over 60 periods (0.05 mV a period). Each ramp deck takes the offset bench's rails, clock, loads, options, time step and largest step. The band is the last input decided low and the first decided high. Near the offset the decisions may alternate over a few periods, up to 8, which the band then spans. The search of latch_offset must fall within the band widened by one fine step, which also covers the search's own resolution of ±0.024 mV. Both methods run on the same schematic netlist with the same seed, so they see the same mismatch sample. Seeds 8, 13 and 16 are used because on both latches their offsets are several millivolts and of both signs. The figures are from `python3 cells/latch_comparator/crosscheck.py offset` on the tree named above, with the lvt pair at 16 um a side.

| cell | seed | latch_offset search (mV) | ramp band (mV) |
|---|---|---|---|
| latch_comparator | 8 | -4.614 | -4.675 to -4.625 |
| latch_comparator | 13 | +10.913 | +10.875 to +10.925 |
| latch_comparator | 16 | -5.835 | -5.875 to -5.825 |
| latch_comparator_nvt | 8 | +2.808 | +2.775 to +2.825 |
| latch_comparator_nvt | 13 | +6.860 | +6.875 to +6.925 |
| latch_comparator_nvt | 16 | -6.860 | -6.875 to -6.825 |

The decisions change once on every sample, so every band is one fine step wide. The search of the lvt latch's seed 8 lies 0.011 mV above its band and that of the native latch's seed 13 0.015 mV below its band, inside the one-step widening. A search whose sign is swapped, or whose offset is doubled or halved, falls outside the band for every sample, and the tests fail a search just past the widened band on either side, a ramp that does not cross, decisions that alternate over more than 8 periods, a ramp waveform that ends early and a band or offset that is not a finite number.

The offsets are compared on the schematic netlists because one sample on the extracted netlist took 7 to 9 minutes of one core (60 to 80 s for the search and 360 to 460 s for the two ramps, on a machine shared with other runs), against about 30 s on the schematic netlist. Seed 13 of the lvt latch and seed 16 of the native latch were run once on the extracted netlists of the delay's run, from a scratch script that called the same functions and is not kept. The searches read +2.417 mV and +2.563 mV, inside bands of +2.375 to +2.425 mV and +2.525 to +2.575 mV. The extracted netlist numbers its devices otherwise, so its draws differ from the schematic's.

An earlier form of latch_offset read the first evaluation after the operating point, and on one sample of an earlier study netlist it then differed from the ramp by 0.21 mV. In the first period the preamplifier's common source starts the reset from its DC level, while in every later period it starts from VSS, so the bench now reads the second evaluation.
