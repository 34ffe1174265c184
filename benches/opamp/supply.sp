supply ulv_opamp current out of VDD, unity-gain buffer at analog ground
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinp inp 0 0
xdut inp out out ibias vdd vss ulv_opamp
cload out 0 10p

.control
op
let idd_ua = -1e6 * i(vvdd)
echo "idd_ua = $&idd_ua"
.endc
.end
