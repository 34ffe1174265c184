offset_sweep ulv_opamp input offset from an open-loop DC sweep of INN, INP at analog ground
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinp inp 0 0
vinn inn 0 0
xdut inp inn out ibias vdd vss ulv_opamp
cload out 0 10p

* a buffer reads Vout - Vin = +Vos, and open loop OUT crosses analog ground at V(INP) - V(INN) = -Vos,
* so the figure is V(INN) - V(INP) at the crossing and keeps the buffer's sign
.control
dc vinn -60m 60m 2m
meas dc coarse when v(out)=0 fall=1
let start = coarse - 2.5m
let stop = coarse + 2.5m
dc vinn $&start $&stop 20u
meas dc crossing when v(out)=0 fall=1
let vos_mv = 1000 * (crossing - v(inp)[0])
echo "vos_mv = $&vos_mv"
.endc
.end
