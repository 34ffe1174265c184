ct_supply ct_comparator current out of VDD at balance, both inputs at analog ground
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinn inn 0 0
vinp inp 0 0
xdut inp inn out ibias vdd vss ct_comparator
cout out 0 100f

* at balance o1 sits near the first inverter's trip point, where its crowbar current is largest
.control
dc vinp -10m 10m 0.1m
let idd_na = -1e9 * i(vvdd)
let idd_balance_na = maximum(idd_na)
let idd_decided_na = idd_na[0]
echo "idd_na = $&idd_balance_na"
echo "idd_decided_na = $&idd_decided_na"
.endc
.end
