Design review
=============

Before design work began, the architecture was read against the requirements by reviewers who had no part in writing it and saw only those two documents.
They worked concrete cases through it with small ngspice decks of one to four PDK devices, a small-signal model of the first-cut op-amp and hand calculation, and reported only faults that they could show with a failing case.
No op-amp was simulated as a whole.
The architecture was changed for every finding, and no limit of the specification was eased.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - coverage
   * - R1
     - M11 driven from the M8/M9 mirror gate is a second signal path of opposite sign. With a 20 nA tail, Cc of 2 pF and 10 pF load the phase margin was 14 to 46 degrees, against 41 to 81 degrees with a quiet bias node. With the input overdriven the output rests 130 to 498 mV from VSS, and at ff and 70 C a buffer that starts at VDD stays there. On the M6/M7 gate the 1.4 pF of M11 puts a pole near 30 kHz.
     - high
     - M11 mirrors its own NMOS diode M14, fed by a DTMOS leg M13 on the gate of M12, so its current is a fixed multiple of IBIAS and carries no signal.
     - The hand analysis keeps the fix. With the paper's inverter output stage on the sized first stage the output current spreads from 6 to 86 nA at ss_cold to 1.0 to 11.3 uA at ff_hot, no width holds 50 degrees at ss_cold, and from 8 fingers of M11 up the supply current at ff_hot exceeds 2 uA; with M13 and M14 the output current stays at 756 to 848 nA (doc/analysis.md, tests/test_analysis_sizing.py). ngspice on the schematic gives 6 to 22 degrees at ss_cold and 1.4 to 5.1 uA at ff_hot for 4 to 64 fingers (doc/opamp.md). After extraction (``signoff run -j 4 -v signoff/opamp.toml`` at commit cd8c6f5) the loop bench meets its rows at six corners with 58.1 degrees at worst, the swing bench with 0.25 V of overdrive keeps both margins under 5 mV, and the startup bench (row startup_settle, binding) settles the buffer released from VDD at ff_hot to 0.024 mV of its input (doc/opamp.md).
   * - R2
     - With the inputs at analog ground the tail and the pair share 0.25 V. At ss and 0 C the tail kept 33 to 82 mV and 10 to 15 nA of a 20 nA bias, and 4 to 11 nA at +50 mV common mode. The unity-gain frequency then lands at 15 to 23 kHz against the 20 kHz row.
     - high
     - The sizing script predicts the tail current from the real tail voltage and the junction currents at ss and 0 C. Tail and diode are long, the pair runs at a source-gate voltage of at most 0.15 V there, the budget is 35 kHz at tt, and dummies in a DTMOS well sit on the well net.
     - The sizing script predicts the tail current at ss_cold from the bias diode, the tail's real voltage and the junction current of its well (17.8 nA of 20 nA with 11.4 pA of junction current), and sizes the pair for 0.19 V of source-gate voltage there (raised from 0.15 V by T2 below). tests/test_analysis_sizing.py holds the predicted tail current within 15 percent of ngspice at ss_cold. The rows dc_gain_cm50, ugf_cm50 and phase_margin_cm50 hold the loop bench at +50 mV and -50 mV common mode at all six corners. After extraction the worst is 20.3 kHz at ss_cold with +50 mV and 52.6 dB at ff_hot with -50 mV, where the tail and the pair are short of headroom (``signoff run -j 4 -v signoff/opamp.toml`` at commit cd8c6f5, doc/opamp.md). The bias leg carries the 20 nA of M12 into M14, and M11 sinks 1.2 uA from it at every corner (IDD 1.20 to 1.38 uA).
   * - R3
     - The layout check asked for one closed ring that encloses the well and connects to the gate, but a DTMOS PMOS has an inner n-tap ring on the gate and an outer substrate ring on VSS. Coded literally it fails every correct cell. Coded for the strapped ring only, a cell with the VSS ring around the well of M10 removed passes LVS, DRC, every row and the check.
     - medium
     - The check requires both rings.
     - The check ``python3 -m northresh_cells.checks.dtmos`` requires, for every device whose gate and body share a net, a closed inner ring on the gate's net and closed outer rings on VSS (and on VDD over the deep n-well), each with contacts on every side. tests/test_dtmos_check.py passes every DTMOS catalogue cell and fails 18 planted cases in tests/cases/dtmos (strap cut, inner, substrate and deep n-well rings removed or opened, ring sides without contacts), and a substrate ring 3 um out does not stand in for a removed one. ``make check-dtmos`` runs the check on the op-amp's GDS and schematic as well (93 DTMOS devices pass), and the faults tap_ring_missing and guard_ring_missing below are caught by it. The check matches devices to channels by position and net, so a plain device of the same size no longer hides a cut strap.
   * - R4
     - At the drive's zero crossing the tile current is set by the lag and offset of the voltage path. The first-cut op-amp lags 3.9 degrees at 2 kHz (pinch ratio 0.068) and 15 to 20 degrees at 8 kHz (0.26 to 0.34) against 0.05. An offset of 15 mV alone gives 0.3.
     - high
     - The tile's requirements are derived from the pinch rows before it is sized. The buffer feeding the last multiplier gets a larger IBIAS and at most 1 mV of systematic offset. Its bandwidth was first set at 160 kHz at ss and 70 C and is raised by S1 below. Mismatch rows with 30 samples were added as stretch rows.
     - open: memristor tile and its pinch benches, from the requirements in doc/memristor.md
   * - R5
     - The PDK moves a 10 um cap_mim_m3_1 unit by +13.6 and -12.6 percent between its high and low settings. Against a nominal unit value a perfect array misses the 10 percent row at four corners.
     - medium
     - The bench compares the array with its unit count times one PDK unit placed in the same deck at the same corner.
     - The mim bench compares each catalogue array with its unit count times one PDK unit in the same deck at every corner and reads 1.54 to 2.63 percent (``signoff run signoff/primitives.toml``). tests/test_mim.py holds ideal stand-in arrays at 10.5 and 9.5 percent on both sides of the row, and the bench against plate area and perimeter from the model file.
   * - R6
     - The PDK's transistor subcircuits default as, ad, ps and pd to zero. A pfet_01v8_lvt at 0.5 V of forward bias then passed 58 nA at 0 C and 2.4 nA at 70 C for any width. With the areas of a 400 um device it passed 6.0 nA and 1.19 uA.
     - medium
     - Generators and analysis decks write as, ad, ps and pd from the drawn diffusion. The junction check runs at ff and 70 C, where M10 can see the full 0.5 V.
     - The DTMOS generators and every analysis deck write as, ad, ps and pd from the drawn diffusion, and tests/test_junctions.py holds the subcircuits within 1 percent of the netlist that signoff extracts. The junction check names M10 (0.5 V of forward bias in use) and ss_hot as the worst case: 85 nA of body current at 70 C against 42 uA of drain current at 0.5 V (doc/analysis.md). Found on the way: the 1.19 uA of this finding holds for a single 400 um stripe, while 80 fingers of 5 um pass 0.21 uA, and the body current is the same at tt, ss and ff within 1 percent.
   * - R7
     - In the buffer Vout minus Vin is +Vos, while open loop the output crosses where V(INP) minus V(INN) is -Vos. A sample of +3 mV reads -3 mV on a sweep of INP and the comparison fails by 6 mV. Taking absolute values would hide a swapped sense.
     - low
     - The sweep reports V(INN) minus V(INP), and the test compares signed values.
     - The offset_sweep bench reports V(INN) - V(INP) where OUT crosses analog ground, and tests/test_offset_crosscheck.py compares it signed with the offset bench on the first three seeds; a copy of the sweep patched to swap the sign fails the comparison.
   * - R8
     - Each ngspice process spends about 3.2 s loading the PDK library. The locked rows call for about 600 runs (op-amp 210, comparator 216, primitives 144), which is 33 minutes one at a time before DRC, LVS, extraction, fault copies and pytest, against 60 minutes for CI.
     - medium
     - CI time is counted in runs. Configurations run concurrently within the cores, each fault build remakes only what its patch touches, and pytest sweeps many points in one ngspice process.
     - doc/run_counts.md: 510 runs over all configurations with mismatch rows at one corner unless they list more, and 0.35 to 0.39 s a run measured on the DTMOS benches as signoff writes them
   * - R9
     - The reference biases the multiplier with VB1 = -0.15 V on an 8/2 um DTMOS device. In this PDK that gives 74 nA at ss and 0 C and 3.4 uA at ff and 70 C, so the two M7 branches alone take 6.8 uA of the tile's 8.6 uA, and the squaring constant behind lobe_2k moves by a factor of 29.
     - medium
     - The multiplier's bias is mirrored from a bias input, one tile bias input feeds every op-amp and multiplier, and a current table of every branch is held against 8.6 uA.
     - open: multiplier bias table (six corners)

Second review
-------------

The architecture as changed above was read a second time against the specification.
That reading simulated nothing, and its cases are arithmetic taken from the two documents.
The study recorded with S2 was run afterwards to show that case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - coverage
   * - S1
     - Pinch ratio budget. At 8 kHz a buffer with a unity-gain frequency of 160 kHz lags atan(8/160) = 2.86 degrees, and sin(2.86 degrees) = 0.050 takes the whole 0.05 of pinch_8k. The allowed 1 mV of offset adds 1/50 = 0.020. The lag term changes sign between the rising and the falling zero crossing while the offset does not, so the two add fully at one crossing and give 0.070. With 1 mV of offset the lag term may be only 0.030, which needs 8 kHz / tan(asin(0.030)) = 267 kHz before any margin.
     - high
     - Lag and offset are budgeted together. The tile's buffer needs at least 270 kHz plus margin at every corner with 1 mV of offset, and IBIAS, headroom and the current table are derived from that figure. The figure is a floor, because the cubic term raises the ratio above this sum (doc/memristor.md).
     - holds (arithmetic above). The tile is not built, and the case stands on the pending list under unbuilt:memristor:requirements.
   * - S2
     - Flux operating point. With memductance W = alpha + 3 beta phi^2 and a settled drive v = V sin(wt), the flux is phi = phi0 - (V/w) cos(wt). For phi0 = 0, phi^2 = (V/w)^2 (1 - (v/V)^2), so the current is a single-valued function of v and the lobe area is zero against lobe_2k of at least 0.05. In an integrator without DC feedback phi0 is set by the op-amp's offset, and 1 mV times 45 dB is 178 mV of the 250 mV half rail. A transient started at phi = 0 has phi0 = V/w and shows lobes in its first periods, so a short bench can pass while the settled loop closes or saturates.
     - high
     - A controlled flux offset (or flux-path phase) with defined DC feedback around the integrator, sized from lobe_2k at every corner. Loops are measured only after the flux mean has settled.
     - holds, shown by the flux offset study: ``ngspice -b benches/studies/flux_offset.sp`` printed lobe_ratio_start_zero = 0.461152 and lobe_ratio_mean_zero = 5.97546E-07. The tile is not built, and the case stands on the pending list under unbuilt:memristor:requirements.

Third review
------------

Before the op-amp's layout, faults and views were planned, the architecture, the landed schematic and the next work items were read once more.
Findings T2 and T3 were then run on the schematic of the first sizing with the project's loop bench at extra corners, and the figures below are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - coverage
   * - T1
     - A size edited in cells/ulv_opamp/sizing.toml differs from what ``python3 -m northresh_cells.analysis size`` writes, so signoff's rebuilt check fails on every landing that resizes.
     - high
     - Sizes change only through the sizing script's committed inputs (targets, constraints, fixed choices).
     - The rebuilt check of ``signoff run signoff/opamp.toml`` compares the committed sizing with a fresh run in every CI build. The resizing for T2 changed only the script's inputs: the pair and mirror lengths, the pair's source-gate budget at ss_cold, the searched pair and mirror widths, the common modes of the loop rows, the headroom target and the model's unity-gain excess at tt_cold (doc/analysis.md).
   * - T2
     - The input pair of the first sizing kept about 12 mV of source-drain voltage at ff and 70 C in the model (27 mV in ngspice), so -50 mV of common mode starved it. The loop bench gave 11.1 kHz and 44.0 dB at ff_hot with -50 mV, and 16.2 kHz at 0.45 V. The common-mode rows ran at ss_cold only.
     - high
     - Common-mode rows of gain, UGF and phase margin at all six corners. The pair's headroom at the worst of ff_hot, 0.45 V and -50 mV is scored by the sizing script against 3 V_t.
     - The pair and mirrors moved to 0.5 um, the pair to 80 um and the mirrors to 80 um. On the schematic every common-mode row is met at six corners, the worst being 53.0 dB at ff_hot with -50 mV and 21.9 kHz at ss_cold with +50 mV (doc/opamp.md). The 3 V_t target is met at ss_cold only, because the tail and the pair share the half rail (doc/analysis.md, three attempts). At ff_hot with 0.45 V and -50 mV the pair keeps 16.3 mV on the schematic, 10.5 mV predicted. tests/test_opamp_headroom.py holds the printed figure within 10 mV of the schematic at tt_cold and ff_hot.
   * - T3
     - The MIM's own spread moves Cc by 1.30 times against the locked corners. On the first sizing ff at 70 C with the MIM high gave 18.4 kHz, and ss at 70 C with the MIM low gave 48.8 degrees.
     - high
     - The crossings run on the schematic while the design is closed, and again after extraction.
     - ``make crossings`` on the schematic of the present sizing: 27.0 kHz at ff_hot with the MIM high, 54.9 degrees at ss_hot with the MIM low, and every binding row met at the two low-supply crossings (doc/opamp.md). Three cases that add +-50 mV common mode to a crossing miss the unity-gain frequency and are listed there with their figures. Open: the same after extraction.
   * - T4
     - The offset rows judge mean plus 3 sigma from 30 samples, an estimate that spreads by about 14 percent. offset_neg at ff_hot was 14.79 mV, so a landing that changes nothing that matters fails about one time in fifteen.
     - medium
     - Design target of 11 mV for both signs from 300 fixed-seed samples at every corner, outside CI. The limit stays 15 mV.
     - ``signoff sim -j 3 --out build/mc300/run60 signoff/opamp.toml offset --schematic --samples 300 --seed 1`` at six corners: 8.94 mV (offset, ff_hot) and 9.03 mV (offset_neg, ss_hot) at worst. On the extracted netlist at a33e783 (``signoff sim -j 4 --out build/mc300/ext300 signoff/opamp.toml offset --samples 300 --seed 1``, six corners): 8.64 mV (offset, ff_hot) and 8.79 mV (offset_neg, ss_hot) at worst. The offset budget (``python3 -m northresh_cells.analysis offset`` at 0b55f7a) predicts the sigma 5.0 to 6.4 percent under signoff's 30 samples at every corner, with the input pair's share the largest (table in doc/opamp.md, section Offset budget).

Fourth review
-------------

Before the comparators and the multiplier were begun, one reader went through the architecture's sections on them and on the tile, with short ngspice runs of PDK devices and one sign-off run on a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - coverage
   * - U1
     - A body-driven pfet_01v8_lvt multiplier core (200/2 um, 20 nA tail) reads k_ratio 0.61 to 0.71 at the six corners against the 0.75 row, because its gmb V_t / I is 0.21 to 0.24 where equation (12) assumes 1 - kappa (0.31 to 0.33). An nfet_01v8_lvt core reads 1.01 to 1.04.
     - high
     - Core devices are nfet_01v8_lvt in isolated p-wells over deep n-well. The slope is fitted over a few millivolts, and gm/I and gmb/I of the core device are kappa's second simulation.
     - The core is four bulk_nfet_w460_l2_f46 cells. ``signoff run -v signoff/multiplier.toml`` on the tree that added the schematic reads k_ratio 0.907 to 1.044 on the schematic at six corners, and ``python3 -m northresh_cells.analysis multiplier --simulate`` compares kappa and kappa_b with gm/I and gmb/I of ngspice, where kappa_b misses its 10 percent at the three 70 C corners, a listed miss (doc/multiplier.md). Open: the same rows on the layout.
   * - U2
     - The pfet core's common source needs +216 to +253 mV at ss and 0 C, which leaves its tail 34 mV against 3 V_t (71 mV), so the tail passes about 76 percent of its current. k_ratio divides by the measured current and cannot see it.
     - high
     - nfet core with its tail from VSS. The sizing holds the tail's drain-source voltage to at least 3 V_t at ss and 0 C and at 0.45 V, and the bench prints the tail voltage and current ratio, held by a row of the project's own.
     - The analysis sizes the core for a tail VDS of 76.1 mV at ss and 0 C with 0.45 V against 70.6 mV, and the mult bench reads 102 to 223 mV and a tail ratio of 0.905 to 1.013 on the schematic at six corners (doc/multiplier.md). At ss and 0 C with 0.45 V the bench reads 77.5 mV on the schematic. Open: the row on tail_ratio, which comes with the layout.
   * - U3
     - At the tile's zero crossing the last multiplier's output at zero input becomes tile current. One output mirror at 1 percent error on I_b/2 gives 0.5 percent of I_b against a full scale of 9 to 14 percent of I_b, so the pinch ratio reads 0.053 before lag and offset.
     - high
     - The zero-input output over full scale is printed at six corners and held by a row of the project's own from the tile's pinch budget. Lag, offset and this output share the 0.05.
     - The mult bench prints zero_ratio at six corners, and it reads 0.028 to 0.313 on the schematic, far over any share of the 0.05 (doc/multiplier.md, section Open items). Open: an output stage that holds the mirrors' drains at their diodes' level, and the row.
   * - U4
     - A row of the project's own listed in signoff/pending fails the lock, and without the pending row a row whose bench is missing fails spec, so rows written for all three comparators at once fail CI until all three are built.
     - high
     - Each comparator's own rows come in the landing that builds it whole. comparator:spec:run leaves the pending list with the first of them, and the ``unbuilt:`` rows of the latches stay until their benches print.
     - signoff/comparator.toml holds the rows ct_resolve, latch_resolve and latch_nvt_resolve, each added in the landing that built its comparator whole, and no comparator row stands in signoff/pending (doc/comparator.md).
   * - U5
     - A first-cut double-tail latch put both outputs within 23 mV of opposite rails at every corner for +-5 mV, yet decided +5 mV one way at five corners and the other way at ss and 0 C. With an nvt pair the decision split three and three.
     - high
     - The resolve figure counts right decisions (the output named for the sign at its rail, the other at the other rail) for each sign, 2 at every corner, for every comparator.
     - The ct_resolve bench counts right decisions through ``python3 -m northresh_cells.decisions``, and tests/test_decisions.py gives 0 for a swapped sense and does not count an output 51 mV from its rail, on parsed levels and on the deck run with ideal comparators. The row asks for 2 at six corners on the extracted ct_comparator (doc/comparator.md). latch_resolve and latch_nvt_resolve count the same way, and both read 2 at the six corners on the extracted latches in ``signoff run -v signoff/comparator.toml`` on the tree that landed them, and at ss and 0 C and ff and 70 C with 0.45 V in ``make crossings-extracted`` (doc/comparator.md, section Latch comparators). The latches clock their preamplifier one inverter after their latch tail, which is the fix of the first cut's wrong decisions.

The same reader found the native device far from sub-threshold and its models limited to L of 0.5 to 0.9 um, and a flat netlist of the op-amp's first stage with two DTMOS inverters resolved +-5 mV at all six corners. Neither is a fault of the plan.

Faults
------

Each fault of the requirements and the architecture is a patch in tests/faults and a ``[[fault]]`` of signoff/opamp.toml.
CI's ``signoff run -v signoff/opamp.toml`` on fresh clones of a33e783 and ce960c9 caught every one (doc/opamp.md gives the patches). The figures below are from the run of ce960c9.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - fault
     - patch
     - caught by
     - figure
   * - tail_shrunk
     - M1 halved in the sizing table
     - spec:ugf
     - 14.5 kHz at ss_hot
   * - miller_reduced
     - Miller capacitor cut to 0.70 pF
     - spec:phase_margin
     - 49.1 degrees at ff_cold
   * - strap_open
     - strap of M4's left well removed
     - lvs
     - M4's gates and body apart
   * - dummy_short
     - drain of M5 joined to its well's dummies
     - lvs
     - INN joined to d5
   * - well_spacing
     - fold mirror's well 1.1 um from the bias mirror's
     - drc
     - nwell.2a
   * - tap_ring_missing
     - inner ring of M4's left well removed, one contact kept
     - make check-dtmos
     - inner ring open
   * - guard_ring_missing
     - substrate ring of M10's well removed
     - make check-dtmos
     - substrate ring open
   * - load_ring_unwired
     - via2 from the second NMOS load's ring pad to VSS taken out
     - make check-dtmos
     - a substrate tap on no port of the top cell
   * - output_ring_unwired
     - metal1 from M10's substrate ring to the block ring left out
     - make check-dtmos
     - substrate ring is not on VSS
