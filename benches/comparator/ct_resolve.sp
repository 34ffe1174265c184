ct_resolve ct_comparator decisions for +5 mV and -5 mV about analog ground, each read 95 us after its step
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinn inn 0 0
vinp inp 0 pwl(0 5m 10u 5m 10.01u -5m 110u -5m 110.01u 5m)
xdut inp inn out ibias vdd vss ct_comparator
cout out 0 100f

* starts decided high, falls at 10 us and rises again at 110 us; northresh_cells.decisions counts the signs
.control
tran 0.1u 210u
meas tran neg_low find v(out) at=105u
meas tran pos_high find v(out) at=205u
meas tran vdd_level find v(vdd) at=205u
meas tran vss_level find v(vss) at=205u
echo "vdd_v = $&vdd_level"
echo "vss_v = $&vss_level"
echo "pos_high_v = $&pos_high"
echo "neg_low_v = $&neg_low"
.endc
.end
