# northresh_cells

northresh_cells is a Python library of SKY130 layout primitives for circuits that run from a 0.5 V rail split as +0.25 V and -0.25 V. Each generator writes a Magic Tcl script, an xschem symbol and a SPICE subcircuit for a cell whose name carries its sizes (`dtmos_pfet_w4_l2_f2` is a DTMOS pfet_01v8_lvt of 4 um total width and 2 um length in two fingers). Magic runs the script in batch and writes the layout into build/.

## Cells

| generator | cell | ports |
|---|---|---|
| dtmos_pfet | pfet_01v8_lvt fingers in an own n-well, an n-tap ring strapped to the gates, a substrate tap ring | D G S VSS |
| dtmos_nfet | nfet_01v8_lvt fingers in a p-well over deep n-well, a p-tap ring strapped to the gates, an n-tap ring on the deep n-well, a substrate tap ring | D G S VDD VSS |
| guard_ring | closed p-tap ring around a box | RING |
| diff_pair | two DTMOS pfet_01v8_lvt devices in an ABBA row, one n-well a group with both rings, end dummies | DA DB GA GB S VSS |
| current_mirror | 1:r mirror with o outputs, interdigitated about the reference, end dummies, plain nfet or DTMOS pfet | REF OUT1 ... S VSS |
| mim_array | cap_mim_m3_1 units with a ring of dummy units, top plates on metal4 | TOP BOT |
| inverter | a DTMOS pfet_01v8_lvt and a DTMOS nfet_01v8_lvt, each with the rings of its DTMOS cell, gates and bodies on A, drains on Y | A Y VDD VSS |
| plain_nfet | nfet_01v8_lvt fingers in the substrate inside a substrate tap ring, body on VSS | D G S VSS |
| plain_pfet | pfet_01v8_lvt fingers in an own n-well inside an n-tap ring on VDD, a substrate tap ring | D G S VDD VSS |
| plain_pair | two nfet_01v8_lvt (lvt) or nfet_03v3_nvt (nvt) devices in the substrate in an ABBA row, end dummies on S, one substrate tap ring | DA DB GA GB S VSS |

The layout check `python3 -m northresh_cells.checks.dtmos CELL.gds CELL.spice` fails any DTMOS device whose strapped inner tap ring or outer rings are missing, open or short of contacts on a side (doc/primitives.md). `make check-dtmos` runs it on every DTMOS catalogue cell.

## Hand analysis

`python3 -m northresh_cells.analysis` fits equations (10) and (11) of "An Ultra Low-Voltage Ultra Low-Power Memristor" to ngspice sweeps of the lvt devices and sizes the op-amp from them. Its subcommands are `sweep` and `capacitance` (remake the fixtures in tests/cases/analysis), `fits` (print the fitted parameters), `junction` (forward-bias junction check of the op-amp's DTMOS devices) `size` (write cells/ulv_opamp/sizing.toml and print the predicted figures; `--simulate` and `--inverter` add the ngspice check and the inverter output study) and `multiplier` (the multiplier's couplings, constants, headroom and sizes, written to cells/ulv_multiplier/sizing.toml and kappa.toml). doc/analysis.md holds the op-amp's results and doc/multiplier.md the multiplier's.

## ulv_opamp

The op-amp is typed out from its sizing table as a schematic (cells/ulv_opamp/schematic.py) and laid out whole from the catalogue cells (cells/ulv_opamp/layout.py), both by `make opamp`. Its LEF (cells/ulv_opamp/ulv_opamp.lef), Verilog-A model (cells/ulv_opamp/ulv_opamp.va, `make veriloga`) and datasheet (doc/ulv_opamp_datasheet.md, `make datasheet`) are committed beside their generators. doc/opamp.md gives the design, the figures after extraction, the crossings and the nine faults of signoff/opamp.toml. `make crossings` and `make crossings-extracted` run the crossing corners outside CI, on the schematic and on the extracted layout. These two, `make veriloga` and `make datasheet` take the block as BLOCK (ulv_opamp by default, `make datasheet BLOCK=ct_comparator` for the comparator), and the datasheet and the crossing table read the block's pins, benches and crossings from cells/BLOCK/views.toml. The model check (cells/ulv_opamp/model_check.py) and the offset cross-check (cells/ulv_opamp/opamp_crosscheck.py) sit beside the op-amp's generators.

ulv_opamp is signed off: `signoff run -v signoff/opamp.toml` ended with SIGNOFF PASS in CI's run of commit a33e783 on a fresh clone, with every row met on the extracted netlist at the six locked corners and all seven faults caught.

The catalogue of built sizes is the cell list in signoff/primitives.toml. The subcircuits give as, ad, ps and pd from the drawn diffusion, split the way Magic's extraction splits shared regions, with perimeters that include the gate edge because the kit's models run with permod = 1. Symbols are generated into northresh_cells/xschem/ and committed.

## ct_comparator

The continuous-time comparator is the op-amp's first stage at the op-amp's sizes followed by two DTMOS inverters. `make comparator` types out its schematic (cells/ct_comparator/schematic.py), writes its netlist and lays it out from the catalogue cells (cells/ct_comparator/layout.py), whose first stage is placed and routed by the same code as the op-amp's (northresh_cells/floorplan.py). doc/comparator.md gives the design, the benches and the figures. Its configuration is signoff/comparator.toml, which also holds the two latches. ct_comparator is signed off: `signoff run -v signoff/comparator.toml` ended with SIGNOFF PASS in CI's run of commit 5a6c348 on a fresh clone, with ct_resolve met at the six locked corners on the extracted netlist. Its datasheet is doc/ct_comparator_datasheet.md.

## Latch comparators

latch_comparator and latch_comparator_nvt are double-tail latches that differ in their input pair alone, nfet_01v8_lvt in the first and the native nfet_03v3_nvt in the second. One schematic script (cells/latch_comparator/schematic.py) and one layout script (cells/latch_comparator/layout.py) write both, with the flavour, lvt or nvt, as their one argument, and `make comparator` builds them with ct_comparator. doc/comparator.md gives their design, topology trial, figures and second calculations. Their views files, cells/latch_comparator/latch_comparator.views.toml and latch_comparator_nvt.views.toml, are read by `make datasheet BLOCK=latch_comparator` and the crossing tables as cells/BLOCK/views.toml is for the other blocks.

## ulv_multiplier

The four-quadrant multiplier is typed out by cells/ulv_multiplier/schematic.py from the catalogue cells that cells/ulv_multiplier/cells.toml names, and `make multiplier` writes its netlist. benches/multiplier/mult.sp and its post script `python3 -m northresh_cells.mult` print k_ratio, quadrants and the other figures of doc/multiplier.md. The schematic meets k_ratio_low, k_ratio_high and quadrants at the six corners. The layout is not built, and the output at zero input is still far too large (doc/multiplier.md, section Open items), so the multiplier's rows stay in signoff/pending.

## Tools

The flow needs Magic, netgen, ngspice, KLayout, xschem, GNU make, Python 3.11 with the packages in pyproject.toml, and the sky130A kit under PDK_ROOT (default /opt/pdk). It also needs `signoff`, the sign-off command installed on the machine, which judges DRC, LVS, extraction and every specification row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Commands

On a fresh machine, from the checkout:

| job | command |
|---|---|
| build and sign off the library | `python3 -m pip install -e . && make -j$(nproc) signoff` |
| run the tests | `bash .ci/run` |

`.ci/run` installs what the tests use, checks for every tool, then runs `make test`, which builds every layout, netlist and analysis fixture, runs pytest and the DTMOS layout check, runs `signoff run` on every configuration at once and prints signoff/pending. It fails when a test fails or a sign-off ends in FAIL or ERROR.

## Layout of the repository

| path | contents |
|---|---|
| northresh_cells/ | the package: layout writer, generators, catalogue, testbench writer, symbols, layout check, hand analysis |
| cells/ | per block: the op-amp's sizing table, the scripts that type out its schematic and layout, its LEF, Verilog-A model and model check, offset cross-check, crossing configuration, views file and the inverter study |
| benches/ | ngspice testbenches; the primitives' decks are typed out from the catalogue |
| signoff/ | configurations, copies of the specification's limits, pending list |
| tests/ | pytest; tests/cases holds inputs that the project writes (planted layout cases, sweep fixtures) |
| doc/ | design review, run counts, block descriptions, hand analysis, the op-amp, its datasheet and layout picture |
