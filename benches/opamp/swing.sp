swing ulv_opamp output swing, open loop, differential input overdriven by 0.25 V each way about analog ground
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinp inp 0 0
einn inn 0 inp 0 -1
xdut inp inn out ibias vdd vss ulv_opamp
cload out 0 10p

* swept from one overdrive to the other so that each point starts from its neighbour
.control
dc vinp -0.125 0.125 2.5m
let high_margin_mv = 1000 * (v(vdd)[0] - maximum(v(out)))
let low_margin_mv = 1000 * (minimum(v(out)) - v(vss)[0])
echo "high_margin_mv = $&high_margin_mv"
echo "low_margin_mv = $&low_margin_mv"
.endc
.end
