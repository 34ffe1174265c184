ratio_n_w10_l4_f2_r1_o1 current_mirror_n_w10_l4_f2_r1_o1 at 20 nA into REF, outputs held at the reference's drain voltage
* written by northresh_cells.primitives.mirror from the catalogue in signoff/primitives.toml
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}

* current_mirror_n_w10_l4_f2_r1_o1
iref1 vdd ref1 20n
xdut1 ref1 out1_1 vss vss current_mirror_n_w10_l4_f2_r1_o1
ehold1_1 hold1_1 0 ref1 0 1
vsense1_1 hold1_1 out1_1 0

.control
op
let error1_1 = abs((i(vsense1_1) / 2e-08 - 1) * 100)
echo "ratio_error_pct = $&error1_1"
.endc
.end
