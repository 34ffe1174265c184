latch_devices device currents and levels behind the latch sizes, one plain cell or pair device each, one line a finger
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vzero zero 0 0

* lvt input pair device, 16 fingers of 1/0.5 um, gate at analog ground, source on VSS, drain at VDD
vlvt dl 0 {vdd/2}
xlvt1 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt2 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt3 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt4 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt5 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt6 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt7 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt8 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt9 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt10 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt11 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt12 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt13 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt14 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt15 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xlvt16 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55

* precharge pfet, two fingers of 1 um, off (gate and source on VDD) with its drain at analog ground,
* at L = 0.75 um and at 0.35 um
vreset dr 0 0
xreset1 dr vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.75 as=0.55 ad=0.275 ps=3.1 pd=1.55
xreset2 dr vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.75 as=0.55 ad=0.275 ps=3.1 pd=1.55
vshort ds 0 0
xshort1 ds vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.55 ad=0.275 ps=3.1 pd=1.55
xshort2 ds vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.55 ad=0.275 ps=3.1 pd=1.55

* native device, gate at analog ground, drain at VDD, 50 nA drawn from its source: 4 fingers of 1/0.5 um
* against 8 fingers of 1/0.9 um
vnd dn 0 {vdd/2}
xnshort1 dn zero sn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnshort2 dn zero sn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnshort3 dn zero sn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnshort4 dn zero sn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55
inshort sn vss 50n
xnlong1 dn zero snl vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnlong2 dn zero snl vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnlong3 dn zero snl vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnlong4 dn zero snl vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnlong5 dn zero snl vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnlong6 dn zero snl vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnlong7 dn zero snl vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.55 ad=0.275 ps=3.1 pd=1.55
xnlong8 dn zero snl vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.55 ad=0.275 ps=3.1 pd=1.55
inlong snl vss 50n

* preamplifier tail, two nfet fingers of 0.5/0.5 um, gate on VDD and drain at analog ground
vtail dt 0 0
xtail1 dt vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 as=0.275 ad=0.1375 ps=2.1 pd=1.05
xtail2 dt vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 as=0.275 ad=0.1375 ps=2.1 pd=1.05

.control
op
let lvt_pair_na = -1e9 * i(vlvt)
let reset_leak_na = 1e9 * i(vreset)
let reset_leak_l035_na = 1e9 * i(vshort)
let native_l05_source_v = v(sn)
let native_l09_source_v = v(snl)
let tail_na = -1e9 * i(vtail)
echo "lvt_pair_na = $&lvt_pair_na"
echo "reset_leak_na = $&reset_leak_na"
echo "reset_leak_l035_na = $&reset_leak_l035_na"
echo "native_l05_source_v = $&native_l05_source_v"
echo "native_l09_source_v = $&native_l09_source_v"
echo "tail_na = $&tail_na"
.endc
.end
