dtmos_p dtmos_pfet_w4_l2_f2 dtmos_pfet_w20_l1_f4 against the same pfet with its body at the source
* written by northresh_cells.benches from the catalogue in signoff/primitives.toml
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vgate gate 0 {vdd/2-0.2}
vdrain drain 0 {vdd/2-0.25}

* dtmos_pfet_w4_l2_f2
vdut1 drain dut1 0
vref1 drain ref1 0
xdut1 dut1 gate vdd vss dtmos_pfet_w4_l2_f2
xref1_1 ref1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=1.1 ad=0.55 ps=5.1 pd=2.55
xref1_2 ref1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=1.1 ad=0.55 ps=5.1 pd=2.55

* dtmos_pfet_w20_l1_f4
vdut2 drain dut2 0
vref2 drain ref2 0
xdut2 dut2 gate vdd vss dtmos_pfet_w20_l1_f4
xref2_1 ref2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=2.75 ad=1.375 ps=11.1 pd=5.55
xref2_2 ref2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref2_3 ref2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref2_4 ref2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=2.75 ad=1.375 ps=11.1 pd=5.55

.control
op
let gain1 = i(vdut1) / i(vref1)
echo "current_gain = $&gain1"
let gain2 = i(vdut2) / i(vref2)
echo "current_gain = $&gain2"
.endc
.end
