offset ulv_opamp input offset of the unity-gain buffer at analog ground, signed
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinp inp 0 0
xdut inp out out ibias vdd vss ulv_opamp
cload out 0 10p

.control
op
let vos_mv = 1000 * (v(out) - v(inp))
let vos_neg_mv = -vos_mv
echo "vos_mv = $&vos_mv"
echo "vos_neg_mv = $&vos_neg_mv"
.endc
.end
