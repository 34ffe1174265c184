v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/latch_comparator/schematic.py lvt} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTP}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {plain_pfet_w2_l0p75_f2.sym} 0 0 0 0 {name=XCLKBP}
C {lab_pin.sym} -60 0 0 0 {name=l_xclkbp_d lab=clkb}
C {lab_pin.sym} -60 20 0 0 {name=l_xclkbp_g lab=CLK}
C {lab_pin.sym} 60 0 0 1 {name=l_xclkbp_s lab=VDD}
C {lab_pin.sym} 60 20 0 1 {name=l_xclkbp_vdd lab=VDD}
C {lab_pin.sym} 60 40 0 1 {name=l_xclkbp_vss lab=VSS}
C {plain_nfet_w1_l0p5_f2.sym} 0 200 0 0 {name=XCLKBN}
C {lab_pin.sym} -60 200 0 0 {name=l_xclkbn_d lab=clkb}
C {lab_pin.sym} -60 220 0 0 {name=l_xclkbn_g lab=CLK}
C {lab_pin.sym} 60 200 0 1 {name=l_xclkbn_s lab=VSS}
C {lab_pin.sym} 60 220 0 1 {name=l_xclkbn_vss lab=VSS}
C {plain_pfet_w2_l0p75_f2.sym} 0 400 0 0 {name=XCLKDP}
C {lab_pin.sym} -60 400 0 0 {name=l_xclkdp_d lab=clkd}
C {lab_pin.sym} -60 420 0 0 {name=l_xclkdp_g lab=clkb}
C {lab_pin.sym} 60 400 0 1 {name=l_xclkdp_s lab=VDD}
C {lab_pin.sym} 60 420 0 1 {name=l_xclkdp_vdd lab=VDD}
C {lab_pin.sym} 60 440 0 1 {name=l_xclkdp_vss lab=VSS}
C {plain_nfet_w1_l0p5_f2.sym} 0 600 0 0 {name=XCLKDN}
C {lab_pin.sym} -60 600 0 0 {name=l_xclkdn_d lab=clkd}
C {lab_pin.sym} -60 620 0 0 {name=l_xclkdn_g lab=clkb}
C {lab_pin.sym} 60 600 0 1 {name=l_xclkdn_s lab=VSS}
C {lab_pin.sym} 60 620 0 1 {name=l_xclkdn_vss lab=VSS}
C {plain_nfet_w1_l0p5_f2.sym} 0 800 0 0 {name=XTAIL}
C {lab_pin.sym} -60 800 0 0 {name=l_xtail_d lab=cs}
C {lab_pin.sym} -60 820 0 0 {name=l_xtail_g lab=clkd}
C {lab_pin.sym} 60 800 0 1 {name=l_xtail_s lab=VSS}
C {lab_pin.sym} 60 820 0 1 {name=l_xtail_vss lab=VSS}
C {plain_pair_lvt_w16_l0p5_f16.sym} 0 1000 0 0 {name=XPAIR}
C {lab_pin.sym} -60 1000 0 0 {name=l_xpair_da lab=dip}
C {lab_pin.sym} -60 1020 0 0 {name=l_xpair_db lab=din}
C {lab_pin.sym} -60 1040 0 0 {name=l_xpair_ga lab=INP}
C {lab_pin.sym} -60 1060 0 0 {name=l_xpair_gb lab=INN}
C {lab_pin.sym} 60 1000 0 1 {name=l_xpair_s lab=cs}
C {lab_pin.sym} 60 1020 0 1 {name=l_xpair_vss lab=VSS}
C {plain_pfet_w2_l0p75_f2.sym} 0 1200 0 0 {name=XRESETP}
C {lab_pin.sym} -60 1200 0 0 {name=l_xresetp_d lab=dip}
C {lab_pin.sym} -60 1220 0 0 {name=l_xresetp_g lab=clkd}
C {lab_pin.sym} 60 1200 0 1 {name=l_xresetp_s lab=VDD}
C {lab_pin.sym} 60 1220 0 1 {name=l_xresetp_vdd lab=VDD}
C {lab_pin.sym} 60 1240 0 1 {name=l_xresetp_vss lab=VSS}
C {plain_pfet_w2_l0p75_f2.sym} 0 1400 0 0 {name=XRESETN}
C {lab_pin.sym} -60 1400 0 0 {name=l_xresetn_d lab=din}
C {lab_pin.sym} -60 1420 0 0 {name=l_xresetn_g lab=clkd}
C {lab_pin.sym} 60 1400 0 1 {name=l_xresetn_s lab=VDD}
C {lab_pin.sym} 60 1420 0 1 {name=l_xresetn_vdd lab=VDD}
C {lab_pin.sym} 60 1440 0 1 {name=l_xresetn_vss lab=VSS}
C {plain_pfet_w4_l0p75_f4.sym} 0 1600 0 0 {name=XLTAIL}
C {lab_pin.sym} -60 1600 0 0 {name=l_xltail_d lab=lt}
C {lab_pin.sym} -60 1620 0 0 {name=l_xltail_g lab=clkb}
C {lab_pin.sym} 60 1600 0 1 {name=l_xltail_s lab=VDD}
C {lab_pin.sym} 60 1620 0 1 {name=l_xltail_vdd lab=VDD}
C {lab_pin.sym} 60 1640 0 1 {name=l_xltail_vss lab=VSS}
C {plain_pfet_w8_l0p75_f8.sym} 0 1800 0 0 {name=XLPP}
C {lab_pin.sym} -60 1800 0 0 {name=l_xlpp_d lab=OUTP}
C {lab_pin.sym} -60 1820 0 0 {name=l_xlpp_g lab=OUTN}
C {lab_pin.sym} 60 1800 0 1 {name=l_xlpp_s lab=lt}
C {lab_pin.sym} 60 1820 0 1 {name=l_xlpp_vdd lab=VDD}
C {lab_pin.sym} 60 1840 0 1 {name=l_xlpp_vss lab=VSS}
C {plain_pfet_w8_l0p75_f8.sym} 0 2000 0 0 {name=XLPN}
C {lab_pin.sym} -60 2000 0 0 {name=l_xlpn_d lab=OUTN}
C {lab_pin.sym} -60 2020 0 0 {name=l_xlpn_g lab=OUTP}
C {lab_pin.sym} 60 2000 0 1 {name=l_xlpn_s lab=lt}
C {lab_pin.sym} 60 2020 0 1 {name=l_xlpn_vdd lab=VDD}
C {lab_pin.sym} 60 2040 0 1 {name=l_xlpn_vss lab=VSS}
C {plain_nfet_w1_l0p5_f2.sym} 0 2200 0 0 {name=XLNP}
C {lab_pin.sym} -60 2200 0 0 {name=l_xlnp_d lab=OUTP}
C {lab_pin.sym} -60 2220 0 0 {name=l_xlnp_g lab=OUTN}
C {lab_pin.sym} 60 2200 0 1 {name=l_xlnp_s lab=VSS}
C {lab_pin.sym} 60 2220 0 1 {name=l_xlnp_vss lab=VSS}
C {plain_nfet_w1_l0p5_f2.sym} 0 2400 0 0 {name=XLNN}
C {lab_pin.sym} -60 2400 0 0 {name=l_xlnn_d lab=OUTN}
C {lab_pin.sym} -60 2420 0 0 {name=l_xlnn_g lab=OUTP}
C {lab_pin.sym} 60 2400 0 1 {name=l_xlnn_s lab=VSS}
C {lab_pin.sym} 60 2420 0 1 {name=l_xlnn_vss lab=VSS}
C {plain_nfet_w4_l0p5_f8.sym} 0 2600 0 0 {name=XSWP}
C {lab_pin.sym} -60 2600 0 0 {name=l_xswp_d lab=OUTP}
C {lab_pin.sym} -60 2620 0 0 {name=l_xswp_g lab=dip}
C {lab_pin.sym} 60 2600 0 1 {name=l_xswp_s lab=VSS}
C {lab_pin.sym} 60 2620 0 1 {name=l_xswp_vss lab=VSS}
C {plain_nfet_w4_l0p5_f8.sym} 0 2800 0 0 {name=XSWN}
C {lab_pin.sym} -60 2800 0 0 {name=l_xswn_d lab=OUTN}
C {lab_pin.sym} -60 2820 0 0 {name=l_xswn_g lab=din}
C {lab_pin.sym} 60 2800 0 1 {name=l_xswn_s lab=VSS}
C {lab_pin.sym} 60 2820 0 1 {name=l_xswn_vss lab=VSS}
