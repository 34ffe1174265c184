v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/ct_comparator/schematic.py from cells/ulv_opamp/sizing.toml} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {current_mirror_dp_w10_l4_f2_r1_o2.sym} 0 0 0 0 {name=XBIAS}
C {lab_pin.sym} -60 0 0 0 {name=l_xbias_ref lab=IBIAS}
C {lab_pin.sym} -60 20 0 0 {name=l_xbias_out1 lab=tail}
C {lab_pin.sym} -60 40 0 0 {name=l_xbias_out2 lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l_xbias_s lab=VDD}
C {lab_pin.sym} 60 20 0 1 {name=l_xbias_vss lab=VSS}
C {diff_pair_dp_w80_l0p5_f16.sym} 0 200 0 0 {name=XPAIR}
C {lab_pin.sym} -60 200 0 0 {name=l_xpair_da lab=d4}
C {lab_pin.sym} -60 220 0 0 {name=l_xpair_db lab=d5}
C {lab_pin.sym} -60 240 0 0 {name=l_xpair_ga lab=INN}
C {lab_pin.sym} -60 260 0 0 {name=l_xpair_gb lab=INP}
C {lab_pin.sym} 60 200 0 1 {name=l_xpair_s lab=tail}
C {lab_pin.sym} 60 220 0 1 {name=l_xpair_vss lab=VSS}
C {current_mirror_n_w80_l0p5_f8_r1_o1.sym} 0 400 0 0 {name=XLOADA}
C {lab_pin.sym} -60 400 0 0 {name=l_xloada_ref lab=d4}
C {lab_pin.sym} -60 420 0 0 {name=l_xloada_out1 lab=d2}
C {lab_pin.sym} 60 400 0 1 {name=l_xloada_s lab=VSS}
C {lab_pin.sym} 60 420 0 1 {name=l_xloada_vss lab=VSS}
C {current_mirror_n_w80_l0p5_f8_r1_o1.sym} 0 600 0 0 {name=XLOADB}
C {lab_pin.sym} -60 600 0 0 {name=l_xloadb_ref lab=d5}
C {lab_pin.sym} -60 620 0 0 {name=l_xloadb_out1 lab=o1}
C {lab_pin.sym} 60 600 0 1 {name=l_xloadb_s lab=VSS}
C {lab_pin.sym} 60 620 0 1 {name=l_xloadb_vss lab=VSS}
C {current_mirror_dp_w10_l8_f2_r1_o1.sym} 0 800 0 0 {name=XFOLD}
C {lab_pin.sym} -60 800 0 0 {name=l_xfold_ref lab=d2}
C {lab_pin.sym} -60 820 0 0 {name=l_xfold_out1 lab=o1}
C {lab_pin.sym} 60 800 0 1 {name=l_xfold_s lab=VDD}
C {lab_pin.sym} 60 820 0 1 {name=l_xfold_vss lab=VSS}
C {inverter_wp0p42_wn0p42_l3.sym} 0 1000 0 0 {name=XINV1}
C {lab_pin.sym} -60 1000 0 0 {name=l_xinv1_a lab=o1}
C {lab_pin.sym} -60 1020 0 0 {name=l_xinv1_y lab=n1}
C {lab_pin.sym} 60 1000 0 1 {name=l_xinv1_vdd lab=VDD}
C {lab_pin.sym} 60 1020 0 1 {name=l_xinv1_vss lab=VSS}
C {inverter_wp1_wn1_l1.sym} 0 1200 0 0 {name=XINV2}
C {lab_pin.sym} -60 1200 0 0 {name=l_xinv2_a lab=n1}
C {lab_pin.sym} -60 1220 0 0 {name=l_xinv2_y lab=OUT}
C {lab_pin.sym} 60 1200 0 1 {name=l_xinv2_vdd lab=VDD}
C {lab_pin.sym} 60 1220 0 1 {name=l_xinv2_vss lab=VSS}
