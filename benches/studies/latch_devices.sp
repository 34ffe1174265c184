latch_devices device currents and levels behind the latch sizes, one plain cell or pair device each
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vzero zero 0 0

* lvt input pair device, 8 fingers of 1/0.5 um, gate at analog ground, source on VSS, drain at VDD
vlvt dl 0 {vdd/2}
xlvt1 dl zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55 m=8

* precharge pfet, two fingers of 1 um, off (gate and source on VDD) with its drain at analog ground,
* at L = 0.75 um and at 0.35 um
vreset dr 0 0
xreset dr vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.75 as=0.55 ad=0.275 ps=3.1 pd=1.55 m=2
vshort ds 0 0
xshort ds vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.55 ad=0.275 ps=3.1 pd=1.55 m=2

* native device, gate at analog ground, drain at VDD, 50 nA drawn from its source: 4 fingers of 1/0.5 um
* against 8 fingers of 1/0.9 um
vnd dn 0 {vdd/2}
xnshort dn zero sn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 as=0.55 ad=0.275 ps=3.1 pd=1.55 m=4
inshort sn vss 50n
xnlong dn zero snl vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.55 ad=0.275 ps=3.1 pd=1.55 m=8
inlong snl vss 50n

* preamplifier tail, two nfet fingers of 0.5/0.5 um, gate on VDD and drain at analog ground
vtail dt 0 0
xtail dt vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 as=0.275 ad=0.1375 ps=2.1 pd=1.05 m=2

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
