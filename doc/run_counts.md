# ngspice run counts

CI time is planned in ngspice runs, because every run pays for loading the PDK's models. signoff runs each bench once per corner, and the rows that read the same bench share those runs. A mismatch row runs its samples at the corners it lists, or at the first typical corner (tt_cold) when it lists none. Stretch rows run like binding ones.

| configuration | benches at six corners | mismatch samples | runs |
|---|---|---|---|
| primitives | dtmos_p, dtmos_n, mirror, mim, six mirror ratio benches and two inverter trip benches: 12 x 6 = 72 | mirror_mc and pair_mc, 30 each at tt_cold: 60 | 132 |
| opamp | loop, supply, swing, cmrr, psrr: 5 x 6 = 30, and the own rows' 13 (loop at six corners with +50 mV and -50 mV common mode, startup at ff_hot) | offset, 30 at each of six corners, shared by offset and offset_neg: 180 | 223 |
| comparator, ct_comparator only | ct_resolve, ct_step, ct_hyst, ct_supply: 4 x 6 = 24 | ct_offset, 30 at tt_cold: 30 | 54 |
| comparator, the latches | latch_resolve, latch_step, latch_kick and their latch_nvt_ twins: 6 x 6 = 36 | latch_offset, latch_nvt_offset, 30 each at tt_cold: 60 | 96 |
| multiplier | mult: 1 x 6 = 6 | none | 6 |
| memristor | loop_2k, loop_8k, loops, supply: 4 x 6 = 24 | pinch rows on loop_2k and loop_8k, 30 each at tt_cold: 60 | 84 |
| all | | | 595 |

The offset cross-check, tests/test_offset_crosscheck.py, runs the offset bench, the offset_sweep bench and a copy of the sweep with a planted sign swap on the first three seeds at tt_cold, which adds 9 runs outside signoff. tests/test_opamp_hand.py adds 3 more and tests/test_opamp_headroom.py 2, and `make crossings` (outside CI) runs the loop, supply, swing and startup benches at four crossing corners. Faults add the runs of the rows that they name.

## Time per run

The time was measured on the DTMOS benches, whose deck is one operating point, so it is almost all model loading.

| what | command | wall time |
|---|---|---|
| one signoff deck of dtmos_p or dtmos_n at tt_cold | `ngspice -b build/signoff/primitives/spec/dtmos_p/tt_cold/run.sp` (and dtmos_n), three times each | 0.35 to 0.39 s |
| the same bench through signoff | `signoff sim signoff/primitives.toml dtmos_p --corner tt_cold`, twice | 3.2 to 3.7 s |
| an empty deck with `.lib libs.tech/combined/sky130.lib.spice tt` | `ngspice -b load.sp`, with `set ngbehavior=hsa` and one thread in .spiceinit, three times | 5.3 to 7.2 s |
| `signoff run signoff/primitives.toml` with 12 bench runs, DRC, LVS and extraction of five cells | `time signoff run signoff/primitives.toml` | 5.2 s |

signoff's decks include the model files of one corner directly and load ten to twenty times faster than a deck that reads the combined library with `.lib`.

At 0.4 s a run, the 595 runs take about 4 minutes one after another before the longer transient and AC analyses are counted. The configurations run at once under `make -j` (one signoff run each, on a machine with 8 cores here), so the op-amp's runs set the wall time.

One run of each op-amp bench at tt_cold, timed with `ngspice -b run.sp` in signoff's run folder three times on the schematic netlist, takes 0.50 to 0.77 s for loop, supply, offset, cmrr and psrr, 1.5 to 1.6 s for swing and startup and 3.1 to 3.3 s for offset_sweep. The op-amp's 223 runs on the present sizing took 30 s under `signoff run -j 4 -v signoff/opamp.toml`.

## The extracted op-amp and its faults

Since the layout exists, every op-amp row runs on the extracted netlist with R and C (13,405 resistors and 196 capacitors of wiring). `signoff run -j 6 -v signoff/opamp.toml`, in a run made while the layout was written whose commit was not recorded, took 368 s in all, of which the spec check took 367 s for its 223 runs, about 10 s a run on one core against 0.4 to 3 s on the schematic. The offset bench's 180 samples are the largest share. The seven faults ran in parallel, one core each, and their builds and checks took about 3 minutes from the first build to the last verdict. In a full run the faults reuse the clean run's figures. With `--only faults` signoff repeats the whole clean spec check on one core first, which took 40 minutes here, so that option is for single faults only. The configurations still run at once under `make -j`, and the op-amp sets CI's wall time.

One run of each op-amp bench on the extracted netlist, timed with `ngspice -b run.sp` three times in the run folders that CI's `signoff run -v signoff/opamp.toml` left in a clean clone of a33e783, while four other cores ran the 300-sample offset study:

| bench | corner | wall time (s) |
|---|---|---|
| loop | tt_cold | 19.7 to 20.8 |
| supply | tt_cold | 6.0 to 7.3 |
| offset, one sample | tt_cold | 6.3 to 8.2 |
| swing | tt_cold | 11.1 to 12.4 |
| cmrr | tt_cold | 11.3 to 14.4 |
| psrr | tt_cold | 12.1 to 13.4 |
| startup | ff_hot | 54.8 to 56.1 |

The offset bench is the cost: its 180 samples take about 1,260 s of one core, against about 360 s for the 18 loop runs of the locked and common-mode rows. The other 25 runs together take about 310 s.

In that CI run (`.ci/run` on a fresh clone of a33e783 with an empty HOME, 19.5 minutes from start to end, with the 300-sample study running beside it), the op-amp's sign-off as `make signoff` runs it took 570 s for the spec check and 136 s for the seven faults, and about 40 s for drc, lvs, pex, lef and rebuilt. pytest took 492 s before it. In CI's run of ce960c9 on a fresh clone, with nothing beside it, the spec check took 372 s, the faults 151 s, pytest 511 s and the whole of `.ci/run` 18.5 minutes. CI stays well within its 60 minutes.

## The comparator

`signoff run -j 4 -v signoff/comparator.toml` on the extracted ct_comparator (4,006 resistors and 392 fF of wiring), in the working tree that became the landing of the comparator, took 376 s for the spec check's 54 runs with 4 jobs, about 24 minutes of one core, while other simulations ran beside it. ct_offset was the largest share: one sample took 22 s with its first sweep (0.5 mV and then 5 uV steps), and 10 s after the sweep was cut to 1 mV and then 20 uV steps, which moved that sample's offset by 3.4 uV. The 4 ms ramp of ct_hyst and the 220 us step of ct_step are the other long runs. The comparator runs beside the op-amp under `make -j`, so CI's wall time is still set by the op-amp.

The latches made the comparator's configuration the longest of CI's. Their decks run with tight tolerances (doc/comparator.md, section Latch comparators), and each latch_offset sample is 13 transient runs of 40 us. `signoff run -v signoff/comparator.toml` with both latches, on the working tree that landed them, took 12.7 minutes in all and 84 minutes of one core, while a helper's simulations ran beside it. In CI's run of 3415b02 (`.ci/run` on a fresh clone with an empty HOME), the whole job took 28 minutes, of which pytest took 513 s, and the comparator's SIGNOFF PASS came last, after the op-amp's. In an earlier run of the same benches at ngspice's default tolerances, with 16 halvings and steps limited to 1 ns and 0.5 ns in the step and kick benches, one latch_offset sample took about 3.8 minutes on the extracted netlist and the run was stopped after 35 minutes.

