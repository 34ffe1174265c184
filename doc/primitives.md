# Primitives

The generators draw single DTMOS and plain devices, DTMOS and substrate differential pairs, current mirrors, DTMOS inverters, guard rings and MIM arrays, each as a Magic script, an xschem symbol and a SPICE subcircuit whose name carries its sizes.

## DTMOS devices

A DTMOS device has its body tied to its gate, so the source-body junction is forward biased by the gate-source voltage and the threshold falls as the gate moves. The generators `dtmos_pfet` and `dtmos_nfet` draw such devices as pfet_01v8_lvt and nfet_01v8_lvt fingers with two rings around each well.

| ring | pfet | nfet |
|---|---|---|
| inner, the body contact | n-tap ring in the device's own n-well | p-tap ring in the device's own p-well over deep n-well |
| strap | poly gate bar joined to the inner ring on local interconnect at both ends | the same |
| outer | p-tap ring on VSS around the n-well | n-tap ring on VDD in the n-well ring of the deep n-well, then a p-tap ring on VSS |

The fingers share one diffusion strip, with sources at both ends, so a cell of f fingers has f + 1 source and drain regions. Sources join on a metal1 bus above the fingers and drains on a metal1 bus below the gate bar. Every port is labelled on metal1 in the top cell (G on the inner ring, VDD on the deep n-well ring, VSS on the substrate ring). The substrate ring is the only tap on VSS, so a cell placed beside others does not short two grounds in extraction.

The SPICE subcircuit writes one kit device per finger with as, ad, ps and pd from the drawn diffusion. A region shared by two fingers is split between them, and perimeters include the edge along the gate, because the kit's models run with permod = 1. These are the values that Magic extracts (tests/test_junctions.py holds them within 1 percent).

## Layout check

LVS sees a cut strap only as a changed net and does not see a missing guard ring at all, because the substrate stays tied through other taps and the vertical PNP is not in the PDK's models. The check `python3 -m northresh_cells.checks.dtmos CELL.gds CELL.spice` reads the GDS that Magic writes and the schematic subcircuit (flattened through the subcircuits that the file defines). Every device whose gate and body share a net, other than a body on VSS, is a DTMOS device and needs the following.

| item | pfet | nfet |
|---|---|---|
| well | inside an n-well | inside a p-well over deep n-well (deep n-well not covered by n-well) |
| inner ring | closed n-tap ring inside the well around the channel | closed p-tap ring inside the p-well around the channel |
| strap | inner ring on the gate's net, through contacts, local interconnect and metal | the same |
| deep n-well ring | | closed n-tap ring over the deep n-well around the p-well, on VDD |
| substrate ring | closed p-tap ring outside every well around the n-well, at most 2 um from it, on VSS | the same around the deep n-well |

Each ring side must carry tap contacts over at least half the length of the ring's inner edge on that side. Cuts less than 1 um apart count as one run, so an ordinary contact array counts in full, while a side with a stretch of more than a micron without cuts leaves that stretch to the tap's sheet resistance. A substrate ring farther than 2 um from its well does not count as that well's ring, so a block-wide ring cannot stand in for a missing one. Rings must be rectangles, and a ring of another shape stops the check with an error. Supplies are found by the labels VSS and VDD of the top cell. A placed cell's own port labels do not count, because they name the net inside that cell whether or not the top cell wires it. Every substrate tap (a p-tap outside every well) must also be on a net that a label of the top cell names, and on VSS where the top cell has a VSS port. Magic's extraction joins all substrate taps through the substrate, so LVS passes a ring whose only tie to VSS is the substrate.

The GDS may hold a hierarchy. Every cell named after a schematic subcircuit is taken as a placement of one of its instances, and the layout is read flattened after that. Where a subcircuit is placed more than once, the placements are matched to the instances by the nets that labels name. Inside each placement, schematic devices are matched to channels of the same type, W and L within 1 percent, by comparing the channel's gate net, its two diffusion nets and the tap nets of its well with the schematic's nets, and the best assignment over all devices is taken. A DTMOS device that the labelled nets cannot tell from a device on other nets stops the check. A DTMOS device also fails when its well holds a channel on another gate net, or when its gate is tied to the tap of another well (a strap on the wrong net). Every closed tap ring in the cell, DTMOS or not, must meet the side rule above, and with `--rings` the check judges the rings of a cell without DTMOS devices. The check prints a line for the substrate taps, one line a ring and a device, and the counts, and exits 1 on a miss and 2 on input that it cannot read (a missing file, a cell not in the GDS, a schematic line that it cannot parse, a schematic without DTMOS devices, or none of them found in the layout). `make check-dtmos` runs it on every catalogue cell (the plain ones with `--rings`) and on the op-amp's GDS and schematic, and CI fails on a miss.

## Differential pair

`diff_pair` draws two DTMOS pfet_01v8_lvt devices in an ABBA row. Device A is split into two halves at the ends of the row and device B sits in the middle, so the centroids coincide. The gates, and so the bodies, of the two devices differ, so every group sits in an n-well of its own with the two rings of dtmos_pfet: an inner n-tap ring strapped to the group's gate bar at both ends and a substrate ring on VSS 0.5 um outside the well. Neighbouring substrate rings keep the tap spacing (0.27 um) and are joined on metal1. S is one metal1 bus over the three wells, and the drains and gates of the two A halves are joined on metal2. Every well has a dummy finger at each end of its row on a diffusion island of its own, with its source and drain tied to the gate bar, so all four terminals are on the well's net and LVS drops it as shorted.

| port | net |
|---|---|
| DA, DB | drains of A and B |
| GA, GB | gates and bodies of A and B |
| S | common source |
| VSS | substrate rings |

Magic books the diffusion of a gate net's dummies unevenly (one dummy takes the net's whole dummy source area and every dummy its own drain again), so its extracted junction totals on GA and GB are 1.5 times the drawn ones. The dummies carry no current. tests/test_pair.py keeps these four comparisons as listed misses.

## Current mirrors

`current_mirror` draws a ratioed mirror as one row of equal fingers. `current_mirror_n_w4_l2_f2_r2_o1` has a reference REF of 4 um in 2 fingers of L = 2 um and one output OUT1 of twice the reference, and `o2` would add a second output OUT2 of the same ratio. Flavour `n` draws nfet_01v8_lvt fingers in the substrate inside a substrate ring on VSS, and flavour `dp` draws DTMOS pfet_01v8_lvt fingers in one n-well with the rings of dtmos_pfet, every gate and body on REF. The right half of the row mirrors the left, so every output's centroid lies on the reference's. Diffusion is broken by 0.3 um where neighbours cannot share a region, and the break is repeated at the mirrored place. At most one device may have an odd finger count, and other sizes are refused, because they have no common-centroid row. A dummy stands at each end, on S with its body on VSS in `n` and wholly on REF in `dp`.

| port | net |
|---|---|
| REF | reference drain and every gate, metal1 |
| OUT1 ... OUTo | output drains, a metal2 bus each |
| S | sources, metal1 bus |
| VSS | substrate ring, metal1 |

A trailing key y folds a mirror into rows, so `current_mirror_n_w20_l1_f2_r60_o1_y2` draws the 1:60 mirror in two rows stacked inside one substrate ring (in `dp`, one n-well with one inner n-tap ring). Every row holds the same share of the reference and of each output, is common-centroid on its own and has a dummy at each end. The rows' source buses are joined by a metal1 lane at the left and each output's metal2 buses by a metal1 lane of its own at the right, and every port keeps one net and one label, on the bottom row. A row count of zero, or one that does not divide every device's finger count, is refused. Where the outputs' ratios differ, r lists one ratio for each output joined by x, so `current_mirror_dp_w10_l4_f2_r1x0p5_o2` gives OUT1 two fingers and OUT2 one.

Every catalogue mirror has a bench of its own, ratio_CELL, at its design current (20 nA into REF, 10 nA for the op-amp's first-stage mirrors), with every output held at the reference's drain voltage by an ideal follower, and a ratio row of the project's own at 1 percent. In CI's `signoff run -v signoff/primitives.toml` on a fresh clone of ce960c9 the worst is 0.48 percent (ratio_dp_w10_l4_f2_r1_o2 at ss_hot). The multiplier's two mirrors read at most 0.0054 percent (ratio_n_w10_l4_f2_r1_o1) and 0.025 percent (ratio_dp_w10_l1_f2_r1_o1), both at ss_hot, in `signoff sim signoff/primitives.toml BENCH` on the working tree that adds them. The DTMOS mirrors read above the solver's resolution because the forward-biased source-body junctions of their fingers feed current into REF that the reference device does not conduct (0.011 percent of 20 nA, 2.2 pA, for ratio_dp_w10_l4_f2_r1_o2 at tt_cold in the same run).

## Inverter

`inverter` draws a DTMOS pfet_01v8_lvt and a DTMOS nfet_01v8_lvt of one finger each, side by side, each with both of the rings that dtmos_pfet and dtmos_nfet draw (the two generators share the code that paints a device and its rings). Both gates, and so both bodies and inner tap rings, are on A, and both drains are on Y. The pfet's source bus is taken on metal2 over the top of the cell to the deep n-well ring of the nfet, which is VDD, and the nfet's source on metal2 to the right side of its substrate ring. The two substrate rings are joined on metal1. The pfet's n-well must stay 4.5 um from the nfet's deep n-well (nwell.7), so the substrate rings stand 2.52 um apart rather than one tap spacing. The name carries the pfet's width, the nfet's width and their common length, so `inverter_wp1_wn1_l1` holds a 1/1 um pfet and a 1/1 um nfet. A length under 0.35 um (the pfet's least) and a width under 0.42 um are refused.

| port | net |
|---|---|
| A | input: both gates, bodies and inner tap rings, metal1 |
| Y | output: both drains, metal1 and metal2 |
| VDD | pfet source and deep n-well ring, metal1 |
| VSS | nfet source and both substrate rings, metal1 |

| cell | devices | use in ct_comparator |
|---|---|---|
| inverter_wp0p42_wn0p42_l3 | 0.42/3 um pfet and nfet | first inverter, on o1 |
| inverter_wp1_wn1_l1 | 1/1 um pfet and nfet | second inverter, drives OUT |

### Sizing

The sizes come from `python3 -m northresh_cells.primitives.inverter study` (about 40 s, three ngspice runs at a time), which sweeps A of each candidate at the six corners (tt, ss and ff at 0 and 70 C, 0.5 V, rails at +-0.25 V) and runs the chain of both inverters in a transient. Its devices are the generator's subcircuits, with junctions from the drawn diffusion. The decks hold no kit resistor or capacitor, so the corners' resistor and capacitor settings have nothing to act on. The figures below are from its run on the working tree that adds the inverter, on top of dc727d9.

The first inverter conducts crowbar current while o1 sits near its trip point, so its devices are kept at the least width and made long. The DTMOS pair of the trial (4/2 um pfet, 2/2 um nfet) draws 106 nA at the trip point at ff and 70 C.

| first inverter | crowbar current at ff, 70 C (nA) | gate area a device (um2) |
|---|---|---|
| 4/2 um and 2/2 um | 106 | 8 and 4 |
| 0.42/2 um | 23.9 | 0.84 |
| 0.42/3 um | 15.3 | 1.26 |
| 0.42/4 um | 11.3 | 1.68 |

L = 3 um meets the 20 nA aim with a quarter to spare, for three quarters of the gate of L = 4 um. The extraction adds 12.7 fF of well and wiring capacitance on A (6.26 fF to VDD, 4.75 fF to VSS and 1.71 fF to Y), from `signoff extract signoff/primitives.toml inverter_wp0p42_wn0p42_l3`. The wells cannot shrink further, because their rings are fixed by the DTMOS cells.

The chain drives o1 with 10 nA into 25 fF, an assumed capacitance of the first stage's drains and wiring, plus the first inverter, and loads OUT with 100 fF. o1 reaches mid-rail 0.49 to 0.90 us after the step, while the edge of OUT from 50 mV inside one rail to 50 mV inside the other takes 0.06 to 0.14 us with the 1/1 um pair, at every corner and in both directions. The output edge is therefore set by the first stage. A 1/0.5 um or a 2/1 um pair gives the same edge within 0.05 us. The 1/1 um pair is taken because its fingers and length lie on the grid of the fits (see the hand comparison below), and it draws less than half the crowbar current of the 1/0.5 um pair (92.6 nA against 222 nA at ff and 70 C), which flows only while n1 passes the trip point. The chain runs on the schematic subcircuits, so the first inverter's 12.7 fF of wells is not in it. Added to the 25 fF at o1, it would slow o1 by about a third, which leaves the output edge well under o1's.

### Trip point and crowbar current

The bench trip_CELL of each catalogue inverter is typed out by `python3 -m northresh_cells benches`. It sweeps A from VSS to VDD in 0.25 mV steps and prints trip_mv, the input voltage from analog ground where V(Y) = V(A), and crowbar_na, the current from VDD at that point. Two stretch rows of the project's own print both figures at every corner. The figures below are from `signoff run -v signoff/primitives.toml` on the extracted cells (build/signoff/primitives/spec/values.csv), on the same tree.

| cell | figure | tt, 0 C | tt, 70 C | ss, 0 C | ss, 70 C | ff, 0 C | ff, 70 C |
|---|---|---|---|---|---|---|---|
| inverter_wp0p42_wn0p42_l3 | trip_mv | 7.0 | 24.9 | -15.9 | 1.3 | 27.3 | 44.9 |
| inverter_wp0p42_wn0p42_l3 | crowbar_na | 0.43 | 4.44 | 0.069 | 1.08 | 2.14 | 15.3 |
| inverter_wp1_wn1_l1 | trip_mv | 32.7 | 50.5 | 13.0 | 31.1 | 50.9 | 68.1 |
| inverter_wp1_wn1_l1 | crowbar_na | 3.22 | 33.0 | 0.70 | 10.6 | 12.9 | 92.6 |

The trip point lies above mid-rail at most corners, because the DTMOS pfet_01v8_lvt conducts more than the nfet of the same size at these biases, and it moves by 55 to 61 mV over the corners. In the comparator this shift is divided by the first stage's gain.

### Hand comparison

The trip point is where the pfet's current at VSG = VSD = VDD - V(A) equals the nfet's at VGS = VDS = V(A) - VSS, each with its body on its gate, from the fits of equations (10) and (11). For the second inverter at ss and 0 C, `python3 -m northresh_cells.primitives.inverter hand` predicts 12.2 mV and 0.747 nA, against 12.97 mV and 0.699 nA from the bench on the extracted cell. tests/test_inverter.py holds the two within 4 mV and 25 percent. A factor of 2 in either device's current moves the prediction to 3.6 mV or 20.8 mV and swapped devices move it to -12.2 mV, all outside the 4 mV. ss and 0 C is chosen because the fits fall 2.8 to 5.0 mV under the bench at the other five corners, while a factor of 2 moves the trip point by only 8 to 9 mV. The first inverter's 0.42 um finger and 3 um length are off the grid of the fits, so it has no hand comparison of its own.

### Plain nfet

The study also draws both inverters with a plain nfet_01v8_lvt in the substrate, body on VSS (the `_plain` candidates).

| figure | 0.42/3 um, DTMOS nfet | 0.42/3 um, plain nfet | 1/1 um, DTMOS nfet | 1/1 um, plain nfet |
|---|---|---|---|---|
| trip point over the six corners (mV) | -15.9 to 44.9 | 11.6 to 81.5 | 13.0 to 68.1 | 42.1 to 102.9 |
| spread of the trip point (mV) | 60.8 | 69.9 | 55.1 | 60.8 |
| gain at the trip point | -70 to -97 | -52 to -83 | -27 to -47 | -20 to -42 |
| crowbar current at ff, 70 C (nA) | 15.3 | 7.5 | 92.6 | 45.4 |
| current drawn from A at VDD, 70 C (nA) | 100 to 105 | 0.0005 | 194 to 197 | 0.0005 |

On the three figures that the choice rests on, the DTMOS nfet keeps the trip point nearer mid-rail with less spread and gives 14 to 37 percent more gain, while the plain nfet halves the crowbar current. The DTMOS nfet is therefore kept. The study shows a cost of the DTMOS nfet beside them. With A at VDD its source and drain junctions to the p-well are forward biased by up to 0.5 V, and at 70 C they draw about 100 nA (0.42 um) and 195 nA (1 um) from A, against 0.76 nA and 1.35 nA at 0 C. In the chain at 70 C the first inverter's junctions hold o1 at 0.16 V, where they take the whole 10 nA of the stage, and the inverters draw 47 to 79 nA from VDD while o1 is low, because the first inverter's pfet feeds the second inverter's junctions on n1. With plain nfets o1 reaches 0.250 V and the inverters draw 7 to 9 nA in that state. Both inverters still switch fully at every corner, and the comparator's supply figures must be read with this current in them.

## Plain devices

`plain_nfet` and `plain_pfet` draw one device whose body is not on its gate. The fingers, the gate bar and the source and drain buses are painted by the same code as the DTMOS devices, and G is a metal1 pad on the gate bar's li at its left end, under the first source region, where no drain strip crosses the bar. The nfet_01v8_lvt fingers of `plain_nfet` sit in the substrate inside a substrate ring on VSS, which is also their body. The pfet_01v8_lvt fingers of `plain_pfet` sit in an n-well of their own inside an n-tap ring on VDD, which is their body, and a substrate ring on VSS stands 0.5 um outside the well. `plain_nfet_w1_l0p5_f2` is a 1 um wide nfet of 0.5 um length in two fingers. The size limits are those of the DTMOS devices (finger width at least 0.42 um, L at least 0.15 um for the nfet and 0.35 um for the pfet).

| port | plain_nfet | plain_pfet |
|---|---|---|
| D | drains, metal1 bus below the gate bar | the same |
| G | gate bar, metal1 pad at its left end | the same |
| S | sources, metal1 bus above the fingers | the same |
| VDD | | n-tap ring and body, metal1 |
| VSS | substrate ring and body, metal1 | substrate ring, metal1 |

## Body-driven nfet

`bulk_nfet` draws the device of `dtmos_nfet`, with its isolated p-well, deep n-well and three rings, but leaves out the li strap from the gate bar to the p-well ring. The p-well ring is then the body port B, and G is a metal1 pad on the gate bar's li at its left end, as in `plain_nfet`. It serves the multiplier's core, whose bodies carry one of the inputs. `bulk_nfet_w460_l2_f46` is a 460 um wide nfet_01v8_lvt of 2 um length in 46 fingers of 10 um.

| port | net |
|---|---|
| D, G, S | drain bus, gate pad, source bus, metal1 |
| B | p-well ring and body, metal1 |
| VDD | deep n-well's n-tap ring, metal1 |
| VSS | substrate ring, metal1 |

## Substrate pair

`plain_pair` draws the input pair of the clocked latches, two nfets with their bodies on the substrate, in one ABBA row inside one substrate ring on VSS. Flavour `lvt` draws nfet_01v8_lvt fingers and flavour `nvt` the native nfet_03v3_nvt, so the two latches can differ in this cell alone. `plain_pair_nvt_w4_l0p5_f4` holds two devices of 4 um and 0.5 um length, four fingers each. The latches do not use it. At the 50 nA a device that their tail gives, a native device 0.5 um long has its source within 90 mV of its drain and no gain, so latch_comparator_nvt takes `plain_pair_nvt_w8_l0p9_f8` at the longest length that the kit models (design in the comparators' manual, section Latch comparators). Half of A stands at each end of the row and B in the middle, with a dummy at each end whose gate, source and drain are on S. The finger count must be even. Where a half of A has an odd finger count the diffusion is broken by 0.3 um, and the break is repeated at the mirrored place, so both centroids stay on the middle of the row.

B's gates end on a poly bar just under the row. A's gates reach past it to a second bar under the whole row, which joins both halves on poly and li. Each drain's metal1 strip runs down across both bars to a metal2 bus, one for DA and one for DB, and the sources go up to a metal1 bus. The dummy gates are tied to the source bus through a poly contact above the row, as in the nfet mirror.

| port | net |
|---|---|
| DA, DB | drains of A and B, metal2 |
| GA | gates of A, metal1 pad on the lower bar at the left end |
| GB | gates of B, metal1 pad on the upper bar at a source region of B |
| S | common source and the dummies, metal1 |
| VSS | substrate ring and both bodies, metal1 |

The `nvt` flavour is painted in Magic's thick-oxide layers (mvndiff, mvndc, nnfet, and an mvpsd ring). The GDS that Magic writes then carries the thick-oxide marker around the row and around the ring, the native-implant marker over each gate and the matching implants, and the marker's edge crosses no device. The marker leaves a gap between the row and the top of the ring, which must be at least 0.7 um (hvi.2a), so the ring stands 0.4 um above the source bus in both flavours. The kit models nfet_03v3_nvt from L = 0.5 to 0.9 um only, so other lengths are refused, as is a finger narrower than 0.42 um.

Magic books the whole diffusion of a net on a dummy whose source and drain share it, as in the mirrors, so tests/test_latch_devices.py compares the junctions of the active devices with the extraction and the total over all devices with the drawn diffusion. It also checks the centroids with `northresh_cells.checks.centroid` and fails a copy of the generator with one finger of A moved by 50 nm.

### Native device

`python3 -m northresh_cells.analysis native` sweeps a 4/0.5 um nfet_03v3_nvt, drawn in two 2 um fingers with junctions from the drawn diffusion as the lvt fit grid is, with source and body on VSS and VDS = 0.25 V, from VGS = -0.25 V to 0.5 V in 10 mV steps, at the six corners. It writes tests/cases/analysis/native_CORNER.csv (about 15 s, three ngspice runs at a time). `make analysis` writes them again into build/analysis/fixtures, where the rebuilt check of signoff/opamp.toml compares them with the committed copies. The decks hold no kit resistor or capacitor, so the corners' resistor and capacitor settings have nothing to act on. The figures below are from that command on the working tree that adds the plain cells, on top of c174d6e. The last column is the nfet_01v8_lvt of the same size and drawing from sweep_CORNER.csv.

| corner | VGS = -0.25 V (uA) | 0 V (uA) | 0.25 V (uA) | 0.5 V (uA) | nfet_01v8_lvt at 0.25 V (nA) |
|---|---|---|---|---|---|
| tt, 0 C | 0.163 | 25.2 | 148.5 | 253.4 | 0.747 |
| tt, 70 C | 1.52 | 43.5 | 141.5 | 213.8 | 10.1 |
| ss, 0 C | 0.0456 | 13.1 | 117.5 | 219.3 | 0.324 |
| ss, 70 C | 0.592 | 26.9 | 115.7 | 186.9 | 5.28 |
| ff, 0 C | 0.541 | 44.3 | 183.5 | 291.1 | 1.70 |
| ff, 70 C | 3.64 | 66.0 | 170.7 | 243.7 | 19.3 |

The native device conducts 13 to 66 uA at VGS = 0 and still 0.05 to 3.6 uA with its gate at VSS, so within the rails its gate cannot turn it off and its current must be set by the tail. At VGS = 0.25 V, tt and 0 C, it passes 148.45 uA against 0.74704 nA for the nfet_01v8_lvt, a ratio of 1.99e5, which tests/test_latch_devices.py holds within 10 percent. As a second simulation, device A of `plain_pair_nvt_w4_l0p5_f4`, simulated from its subcircuit at the same bias, passes 144.4 uA (four 1 um fingers, 2.7 percent under the fixture's two 2 um fingers), held within 10 percent of the fixture.

## MIM arrays

`mim_array` places cap_mim_m3_1 units in rows and columns, 1.2 um apart, over one metal3 sheet that is the bottom plate BOT. The top plates of the active units are contacted by a 1.0 um strip down their middle and joined on metal4. Full contacts under a metal4 sheet would make Magic count the metal4 over every plate as overlap onto metal3 (182 fF against 53 fF on the 4 x 4 array). Units are 2 to 30 um on a side, the limits of the PDK's own Magic device generator.

Every array is surrounded by one ring of dummy units of the active unit's size, so that the edge units see the same surroundings as the inner ones. The top plate of each dummy is taken through via3 onto the metal3 bottom plate just outside the unit, so both plates of a dummy are on BOT. The subcircuit lists every dummy as a PDK device with both terminals on BOT (XCD1, XCD2 and so on), so the layout and the schematic hold the same shorted devices, which LVS drops on both sides. A dummy whose tie is missing leaves a floating top plate, which LVS reports as an unmatched net. A dummy on TOP would add to the array's capacitance.

## Common centroid

Every pair and mirror generator returns the centroid of each device's fingers, taken from the gate boxes that it paints, and the groups of devices whose centroids must coincide. `python3 -m northresh_cells.checks.centroid CELL ...` fails a cell whose matched centroids lie more than 5 nm apart. tests/test_centroid.py runs it on every catalogue pair and mirror and on copies of the generators patched to draw one finger off-centre (tests/cases/centroid), which it must fail.

## Catalogue

The areas are signoff's CELL.area_um2 figures from `signoff run signoff/primitives.toml` (the six latch cells from the run on the working tree that adds them, on top of 97d5e9e, and the three multiplier cells from the run on the working tree that adds them, on top of 3415b02), which passes DRC, LVS with device sizes and extraction for every cell but the lone guard ring (see signoff/pending).

| cell | size | use | area (um2) |
|---|---|---|---|
| dtmos_pfet_w4_l2_f2 | 4/2 um, 2 fingers | | 71.2 |
| dtmos_pfet_w20_l1_f4 | 20/1 um, 4 fingers | | 111.1 |
| dtmos_nfet_w4_l2_f2 | 4/2 um, 2 fingers | | 155.1 |
| dtmos_nfet_w20_l1_f4 | 20/1 um, 4 fingers | | 211.4 |
| dtmos_pfet_w205_l2_f41 | 205/2 um, 41 fingers | op-amp M10 | 1149.7 |
| guard_ring_p_w5_h5 | 5 x 5 um box | | 34.0 |
| diff_pair_dp_w8_l1_f4 | 2 x 8/1 um, 4 fingers each | | 299.5 |
| diff_pair_dp_w80_l0p5_f16 | 2 x 80/0.5 um, 16 fingers each | op-amp M4, M5 | 610.6 |
| current_mirror_n_w4_l2_f2_r2_o1 | 1:2, 4/2 um reference | mirror_ratio row | 128.0 |
| current_mirror_n_w5_l1_f1_r4_o1 | 1:4, 5/1 um reference | | 128.7 |
| current_mirror_n_w80_l0p5_f8_r1_o1 | 1:1, 80/0.5 um | op-amp M6, M7 and M9, M8 | 289.8 |
| current_mirror_n_w20_l1_f2_r60_o1_y2 | 1:60, 20/1 um reference, two rows | op-amp M14, M11 | 2687.3 |
| current_mirror_dp_w10_l8_f2_r1_o1 | 1:1 DTMOS, 10/8 um | op-amp M2, M3 | 587.3 |
| current_mirror_dp_w10_l4_f2_r1_o2 | 1:1:1 DTMOS, 10/4 um | op-amp M12, M1, M13 | 475.1 |
| mim_array_w10_l10_r4_c4 | 4 x 4 units of 10 x 10 um | 3.3 pF | 4651.2 |
| mim_array_w9p2_l9p2_r2_c3 | 2 x 3 units of 9.2 x 9.2 um | op-amp Miller capacitor, 1.05 pF | 2257.8 |
| inverter_wp0p42_wn0p42_l3 | 0.42/3 um pfet and nfet | ct_comparator first inverter | 219.7 |
| inverter_wp1_wn1_l1 | 1/1 um pfet and nfet | ct_comparator second inverter | 190.2 |
| plain_nfet_w1_l0p5_f2 | 1/0.5 um, 2 fingers | latch clock inverters, tail, cross-coupled nfets | 18.5 |
| plain_pfet_w1_l0p5_f2 | 1/0.5 um, 2 fingers | | 38.9 |
| plain_pair_lvt_w4_l0p5_f4 | 2 x 4/0.5 um nfet_01v8_lvt, 4 fingers each | | 77.0 |
| plain_pair_nvt_w4_l0p5_f4 | 2 x 4/0.5 um nfet_03v3_nvt, 4 fingers each | | 81.6 |
| plain_nfet_w4_l0p5_f8 | 4/0.5 um, 8 fingers | latch output switches | 44.4 |
| plain_pfet_w2_l0p75_f2 | 2/0.75 um, 2 fingers | latch clock inverters, precharge | 45.4 |
| plain_pfet_w4_l0p75_f4 | 4/0.75 um, 4 fingers | latch tail | 62.5 |
| plain_pfet_w8_l0p75_f8 | 8/0.75 um, 8 fingers | latch cross-coupled pfets | 96.6 |
| plain_pair_lvt_w16_l0p5_f16 | 2 x 16/0.5 um nfet_01v8_lvt, 16 fingers each | latch_comparator input pair | 227.7 |
| plain_pair_nvt_w8_l0p9_f8 | 2 x 8/0.9 um nfet_03v3_nvt, 8 fingers each | latch_comparator_nvt input pair | 178.2 |
| bulk_nfet_w460_l2_f46 | 460/2 um, 46 fingers | multiplier core M1 to M4 | 2457.1 |
| current_mirror_n_w10_l4_f2_r1_o1 | 1:1, 10/4 um | multiplier tail M12, M7 and output M9, M11 | 270.5 |
| current_mirror_dp_w10_l1_f2_r1_o1 | 1:1 DTMOS, 10/1 um | multiplier loads M5, M8 and M6, M10 | 143.8 |

The deep n-well and its ring make up most of an nfet DTMOS cell's area, and the dummy ring most of a small MIM array's. A lone guard ring has no device, so signoff's LVS refuses it and a Magic extraction in tests/test_guard_ring.py stands in (see signoff/pending).

## Current gain

The benches dtmos_p and dtmos_n set |VGS| = 0.2 V and |VDS| = 0.25 V on each catalogue cell, extracted, and on the same kit fingers with the body at the source, and print the ratio of the drain currents as current_gain. The decks are typed out from the catalogue by `python3 -m northresh_cells benches`. The figures below come from `signoff run signoff/primitives.toml` (build/signoff/primitives/spec/values.csv), and the limit is at least 1.5.

| cell | tt, 0 C | tt, 70 C | ss, 0 C | ss, 70 C | ff, 0 C | ff, 70 C |
|---|---|---|---|---|---|---|
| dtmos_pfet_w4_l2_f2 | 5.09 | 3.03 | 6.49 | 3.60 | 3.78 | 2.56 |
| dtmos_pfet_w20_l1_f4 | 5.43 | 3.04 | 6.81 | 3.66 | 3.99 | 2.58 |
| dtmos_nfet_w4_l2_f2 | 4.93 | 3.38 | 5.06 | 3.49 | 4.77 | 3.27 |
| dtmos_nfet_w20_l1_f4 | 4.56 | 3.18 | 4.70 | 3.28 | 4.40 | 3.07 |

The gain falls with temperature, because the same threshold shift is worth fewer thermal voltages when hot.

## Mirror, MIM and mismatch benches

The benches are typed out from the catalogue by `python3 -m northresh_cells benches`. The figures below come from `signoff run signoff/primitives.toml` (build/signoff/primitives/spec/table.md).

| bench | what it does | figure | worst or spread | limit |
|---|---|---|---|---|
| mirror | 20 nA into REF of the 1:2 nfet mirror, OUT1 held at the reference's drain voltage by an ideal follower | ratio_error_pct, magnitude | 3.8e-9 % (tt_cold) | at most 1 % |
| mim | each catalogue array against its active unit count times one PDK unit of the same size in the same deck | cap_error_pct, magnitude | 1.54 to 2.63 % (worst ff_cold) | at most 10 % |
| mirror_mc | the mirror bench under mismatch, 30 samples at tt_cold | ratio_error_pct, signed | -23.3 to +27.4 % (3 sigma about the mean) | stretch |
| pair_mc | the op-amp's input pair (2 x 80/0.5 um) from a 20 nA tail into two equal ideal current sinks, the gates moved apart about analog ground by a gain of 1000 on the drain difference until the currents balance | vos_mv, V(GB) - V(GA), signed | -5.76 to +5.90 mV (3 sigma about the mean) | stretch |

Identical fingers at matched drain voltages mirror exactly, so the systematic error is at the solver's resolution. The mismatch spread of the 1:2 mirror is large because its reference has 8 um2 of gate at 20 nA in weak inversion. The MIM bench on the schematic matches the plate area times 2 fF/um2 plus the perimeter times 0.15 fF/um from the PDK's model file within 0.1 percent (tests/test_mim.py). One unit miscounted moves a 16-unit array by 6.7 percent, inside the 10 percent row, so the row catches a miscount of one unit only in arrays of 10 units or fewer (a listed miss of tests/test_mim.py).
