# ulv_opamp behavioural model

cells/ulv_opamp/ulv_opamp.va is a Verilog-A model of ulv_opamp for system simulation, with the ports of the subcircuit in its order (inp, inn, out, ibias, vdd, vss). It is written by `python3 cells/ulv_opamp/veriloga.py RUN` from the figures at tt_cold in the spec/values.csv of a signoff run, and from the bias current, Miller capacitor and sink mirror of the sizing table. The first line of the file names the script and the run, and the second names the netlist that the run measured. `make veriloga OPAMP_RUN=RUN` writes the model and compiles it with OpenVAF into build/views/ulv_opamp.osdi. The committed model comes from the run that CI's `signoff run -v signoff/opamp.toml` left in build/signoff/opamp on a fresh clone of a33e783, on the layout netlist. Its parameters are the same as those of the earlier run at cd8c6f5 that first wrote it; only the first line changed.

## Structure

The differential input, plus the offset, drives a transconductor whose current is limited by a tanh into a 1 Mohm integrator, which sets the DC gain and the dominant pole. The current limit gives the model a slew rate of IBIAS over the Miller capacitor (20 nA and 1.05 pF, 19 V/ms). The transistor netlist slews more slowly, so the model settles a large step sooner than the circuit and is no guide to large-signal timing. Two coincident poles follow, placed so that the loop gain of the unity-gain buffer crosses 0 dB at the measured UGF with the measured phase margin. A single second pole placed the same way overshoots a 10 mV step by 6.8 percent where the schematic overshoots by 5.4 percent, because the transistor loop collects its excess phase from several poles above the UGF.

The output follows the last pole within VDD minus the high swing margin and VSS plus the low swing margin, both as measured by the swing bench, so the open-loop output reaches each limit exactly. The output current is limited to the current of M11 (60 times IBIAS, 1.2 uA) when sinking and to source_current when sourcing, and it is drawn from VDD or returned to VSS. The quiescent current flows from VDD to VSS, and the IBIAS pin is a diode to VDD, so the supply current with 20 nA sunk at IBIAS equals the supply bench's figure. The model has no temperature dependence other than that of the bias diode, and it is fitted for a 10 pF load and 20 nA of bias.

| parameter | unit | source |
|---|---|---|
| gain_db | dB | dc_gain |
| dominant_pole, second_pole | Hz | dc_gain, ugf and phase_margin |
| high_margin, low_margin | V | swing_high, swing_low |
| supply_current | A | supply_current |
| bias_current | A | sizing table |
| slew_rate | V/s | sizing table, IBIAS over the Miller capacitor |
| sink_current | A | sizing table, IBIAS times the width ratio of M11 to M14 |
| source_current | A | fixed at 50 uA |
| bias_voltage | V | fixed at 0.3 V, VDD to IBIAS at the bias current |
| offset | V | 0, to be set for a mismatch sample |
| input_bias | A | 0, into each input, to be set for a corner |

No row measures source_current, bias_voltage or the input current. The input current is the body junction current of the DTMOS input gates, a few pA, and it changes sign between tt_cold and ff_hot.

## Use in ngspice

The compiled model is loaded before the circuit is parsed, with `pre_osdi build/views/ulv_opamp.osdi` in the control block or `osdi` in .spiceinit, and an instance takes the N prefix:

```
nopamp inp inn out ibias vdd vss ulv_opamp_model
.model ulv_opamp_model ulv_opamp offset=1m
```

## Comparison with the transistor netlist

`python3 cells/ulv_opamp/model_check.py` compiles the model, runs the loop, supply, swing and step benches with it in plain ngspice at tt_cold, and runs the same benches on the netlist that signoff measures with `signoff sim` at tt_cold, adding `--schematic` only while signoff/opamp.toml names no layout. The configuration of that run is written into the check's output folder from cells/ulv_opamp/views.toml: it includes signoff/opamp.toml and adds the step bench (benches/opamp/step.sp, a 10 mV step on the buffer), which no row of the specification uses. The DC gain must agree within 1 dB and every other figure within 10 percent.

| figure | unit | layout netlist | model | allowed |
|---|---|---|---|---|
| DC gain | dB | 61.28 | 61.28 | 1 dB |
| unity-gain frequency | kHz | 32.73 | 32.76 | 10 % |
| phase margin | deg | 59.3 | 59.16 | 10 % |
| supply current | uA | 1.234 | 1.234 | 10 % |
| high swing margin | mV | 2.079 | 2.079 | 10 % |
| low swing margin | mV | 0.001076 | 0.001076 | 10 % |
| overshoot of a 10 mV step | % | 8.296 | 8.581 | 10 % |

The first six figures are the model's own parameters read back, so they check the model's equations. The overshoot is not fitted and checks the pole structure. The slew rate, the output current limits and the input current are not compared.

tests/test_veriloga.py runs this comparison on the committed model and on patched copies with dominant_pole, second_pole, supply_current or high_margin doubled, each of which must fail. Doubling gain_db in decibels puts the UGF far beyond the pole pair, and that buffer has no operating point, so it is not among the cases. The same file holds the generator to a missing, garbled or short values.csv.
