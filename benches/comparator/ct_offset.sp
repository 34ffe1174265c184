ct_offset ct_comparator input offset of one sample, V(INP) - V(INN) where OUT crosses analog ground
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinn inn 0 0
vinp inp 0 0
xdut inp inn out ibias vdd vss ct_comparator
cout out 0 100f

.control
dc vinp -25m 25m 1m
meas dc coarse when v(out)=0 rise=1
let start = coarse - 1.1m
let stop = coarse + 1.1m
dc vinp $&start $&stop 20u
meas dc crossing when v(out)=0 rise=1
let vos_mv = 1000 * (crossing - v(inn)[0])
echo "vos_mv = $&vos_mv"
.endc
.end
