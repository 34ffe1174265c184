mult ulv_multiplier output current over a grid of vx and vy within 50 mV, IOUT held at analog ground
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vx vx 0 0
vy vy 0 0
exp xp 0 vx 0 0.5
exn xn 0 vx 0 -0.5
eyp vyp 0 vy 0 0.5
eyn vyn 0 vy 0 -0.5
vbodyp xp vxp 0
vbodyn xn vxn 0
viout iout 0 0
xdut vxp vxn vyp vyn iout ibias vdd vss ulv_multiplier

* the inputs are differential about analog ground, each side at +-v/2; the bodies are fed through vbodyp and
* vbodyn so that their junction current is read; ib is the tail mirror's output fingers, by name, so the deck
* reads ib on the schematic netlist only
* the outputs at a few millivolts are tenths of a nanoampere, below ngspice's default abstol
.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
dc vx -0.05 0.05 0.005 vy -0.05 0.05 0.005
let io = i(viout)
let ib = @m.xdut.xtail.xmout1_1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xmout1_2.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_vds = v(xdut.cs) - v(vss)
let body_high = (v(vxp) + v(vxn) + abs(v(vxp) - v(vxn))) / 2
let junction_v = body_high - v(xdut.cs)
let junction_i = i(vbodyp) + i(vbodyn)
let idd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata mult.txt vx vy io ib tail_vds junction_v junction_i idd
echo "ib_target_na = 20"
.endc
.end
