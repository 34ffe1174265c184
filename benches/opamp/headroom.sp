headroom ulv_opamp source-drain voltage of the input device M4 in the unity-gain buffer
.param vcm=0
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinp inp 0 {vcm}
xdut inp out out ibias vdd vss ulv_opamp
cload out 0 10p

.control
op
let vsd4_mv = 1000 * (v(xdut.tail) - v(xdut.d4))
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.tail))
echo "vsd4_mv = $&vsd4_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
.endc
.end
