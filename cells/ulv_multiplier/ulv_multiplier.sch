v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/ulv_multiplier/schematic.py from cells/ulv_multiplier/cells.toml} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VXP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VXN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VYP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VYN}
C {opin.sym} -400 160 0 0 {name=p5 lab=IOUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {bulk_nfet_w460_l2_f46.sym} 0 0 0 0 {name=XM1}
C {lab_pin.sym} -60 0 0 0 {name=l_xm1_d lab=da}
C {lab_pin.sym} -60 20 0 0 {name=l_xm1_g lab=VYP}
C {lab_pin.sym} 60 0 0 1 {name=l_xm1_s lab=cs}
C {lab_pin.sym} -60 40 0 0 {name=l_xm1_b lab=VXP}
C {lab_pin.sym} 60 20 0 1 {name=l_xm1_vdd lab=VDD}
C {lab_pin.sym} 60 40 0 1 {name=l_xm1_vss lab=VSS}
C {bulk_nfet_w460_l2_f46.sym} 0 200 0 0 {name=XM2}
C {lab_pin.sym} -60 200 0 0 {name=l_xm2_d lab=db}
C {lab_pin.sym} -60 220 0 0 {name=l_xm2_g lab=VYN}
C {lab_pin.sym} 60 200 0 1 {name=l_xm2_s lab=cs}
C {lab_pin.sym} -60 240 0 0 {name=l_xm2_b lab=VXP}
C {lab_pin.sym} 60 220 0 1 {name=l_xm2_vdd lab=VDD}
C {lab_pin.sym} 60 240 0 1 {name=l_xm2_vss lab=VSS}
C {bulk_nfet_w460_l2_f46.sym} 0 400 0 0 {name=XM3}
C {lab_pin.sym} -60 400 0 0 {name=l_xm3_d lab=db}
C {lab_pin.sym} -60 420 0 0 {name=l_xm3_g lab=VYP}
C {lab_pin.sym} 60 400 0 1 {name=l_xm3_s lab=cs}
C {lab_pin.sym} -60 440 0 0 {name=l_xm3_b lab=VXN}
C {lab_pin.sym} 60 420 0 1 {name=l_xm3_vdd lab=VDD}
C {lab_pin.sym} 60 440 0 1 {name=l_xm3_vss lab=VSS}
C {bulk_nfet_w460_l2_f46.sym} 0 600 0 0 {name=XM4}
C {lab_pin.sym} -60 600 0 0 {name=l_xm4_d lab=da}
C {lab_pin.sym} -60 620 0 0 {name=l_xm4_g lab=VYN}
C {lab_pin.sym} 60 600 0 1 {name=l_xm4_s lab=cs}
C {lab_pin.sym} -60 640 0 0 {name=l_xm4_b lab=VXN}
C {lab_pin.sym} 60 620 0 1 {name=l_xm4_vdd lab=VDD}
C {lab_pin.sym} 60 640 0 1 {name=l_xm4_vss lab=VSS}
C {current_mirror_dp_w10_l8_f2_r1_o1.sym} 0 800 0 0 {name=XBIAS}
C {lab_pin.sym} -60 800 0 0 {name=l_xbias_ref lab=IBIAS}
C {lab_pin.sym} -60 820 0 0 {name=l_xbias_out1 lab=nb}
C {lab_pin.sym} 60 800 0 1 {name=l_xbias_s lab=VDD}
C {lab_pin.sym} 60 820 0 1 {name=l_xbias_vss lab=VSS}
C {current_mirror_n_w10_l4_f2_r1_o1.sym} 0 1000 0 0 {name=XTAIL}
C {lab_pin.sym} -60 1000 0 0 {name=l_xtail_ref lab=nb}
C {lab_pin.sym} -60 1020 0 0 {name=l_xtail_out1 lab=cs}
C {lab_pin.sym} 60 1000 0 1 {name=l_xtail_s lab=VSS}
C {lab_pin.sym} 60 1020 0 1 {name=l_xtail_vss lab=VSS}
C {current_mirror_dp_w10_l1_f2_r1_o1.sym} 0 1200 0 0 {name=XLOADA}
C {lab_pin.sym} -60 1200 0 0 {name=l_xloada_ref lab=da}
C {lab_pin.sym} -60 1220 0 0 {name=l_xloada_out1 lab=IOUT}
C {lab_pin.sym} 60 1200 0 1 {name=l_xloada_s lab=VDD}
C {lab_pin.sym} 60 1220 0 1 {name=l_xloada_vss lab=VSS}
C {current_mirror_dp_w10_l1_f2_r1_o1.sym} 0 1400 0 0 {name=XLOADB}
C {lab_pin.sym} -60 1400 0 0 {name=l_xloadb_ref lab=db}
C {lab_pin.sym} -60 1420 0 0 {name=l_xloadb_out1 lab=nm}
C {lab_pin.sym} 60 1400 0 1 {name=l_xloadb_s lab=VDD}
C {lab_pin.sym} 60 1420 0 1 {name=l_xloadb_vss lab=VSS}
C {current_mirror_n_w10_l4_f2_r1_o1.sym} 0 1600 0 0 {name=XOUTN}
C {lab_pin.sym} -60 1600 0 0 {name=l_xoutn_ref lab=nm}
C {lab_pin.sym} -60 1620 0 0 {name=l_xoutn_out1 lab=IOUT}
C {lab_pin.sym} 60 1600 0 1 {name=l_xoutn_s lab=VSS}
C {lab_pin.sym} 60 1620 0 1 {name=l_xoutn_vss lab=VSS}
