dtmos_p dtmos_pfet_w4_l2_f2 dtmos_pfet_w20_l1_f4 dtmos_pfet_w205_l2_f41 against the same pfet with its body at the source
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

* dtmos_pfet_w205_l2_f41
vdut3 drain dut3 0
vref3 drain ref3 0
xdut3 dut3 gate vdd vss dtmos_pfet_w205_l2_f41
xref3_1 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=2.75 ad=1.375 ps=11.1 pd=5.55
xref3_2 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_3 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_4 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_5 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_6 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_7 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_8 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_9 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_10 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_11 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_12 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_13 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_14 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_15 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_16 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_17 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_18 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_19 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_20 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_21 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_22 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_23 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_24 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_25 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_26 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_27 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_28 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_29 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_30 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_31 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_32 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_33 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_34 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_35 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_36 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_37 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_38 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_39 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_40 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=1.375 ps=5.55 pd=5.55
xref3_41 ref3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.375 ad=2.75 ps=5.55 pd=11.1

.control
op
let gain1 = i(vdut1) / i(vref1)
echo "current_gain = $&gain1"
let gain2 = i(vdut2) / i(vref2)
echo "current_gain = $&gain2"
let gain3 = i(vdut3) / i(vref3)
echo "current_gain = $&gain3"
.endc
.end
