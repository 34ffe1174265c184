mim mim_array_w10_l10_r4_c4 mim_array_w9p2_l9p2_r2_c3 against their active units times one kit unit
* written by northresh_cells.primitives.mim from the catalogue in signoff/primitives.toml
vdrive drive 0 dc {vdd/2} ac 1
vvss vss 0 {-vdd/2}

* mim_array_w10_l10_r4_c4, 16 active units
vdut1 drive top1 0
vref1 drive ref1 0
xdut1 top1 vss mim_array_w10_l10_r4_c4
xref1 ref1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* mim_array_w9p2_l9p2_r2_c3, 6 active units
vdut2 drive top2 0
vref2 drive ref2 0
xdut2 top2 vss mim_array_w9p2_l9p2_r2_c3
xref2 ref2 vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

.control
ac lin 1 1e+06 1e+06
let array1 = mag(i(vdut1))
let units1 = 16 * mag(i(vref1))
let error1 = 100 * abs(array1 / units1 - 1)
let pf1 = 1e12 * array1 / (2 * pi * 1e+06)
echo "cap_error_pct = $&error1"
echo "cap_pf = $&pf1"
let array2 = mag(i(vdut2))
let units2 = 6 * mag(i(vref2))
let error2 = 100 * abs(array2 / units2 - 1)
let pf2 = 1e12 * array2 / (2 * pi * 1e+06)
echo "cap_error_pct = $&error2"
echo "cap_pf = $&pf2"
.endc
.end
