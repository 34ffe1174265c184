ct_step ct_comparator delay from a 10 mV overdrive step to the output at mid-swing, both edges
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinn inn 0 0
vinp inp 0 pwl(0 -10m 20u -10m 20.01u 10m 120u 10m 120.01u -10m)
xdut inp inn out ibias vdd vss ct_comparator
cout out 0 100f

.control
tran 0.05u 220u
meas tran rise when v(out)=0 rise=1 from=20u
meas tran fall when v(out)=0 fall=1 from=120u
let rise_us = 1e6 * (rise - 20.01u)
let fall_us = 1e6 * (fall - 120.01u)
let delay_us = max(rise_us, fall_us)
echo "delay_us = $&delay_us"
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
wrdata step.txt v(inp) v(out)
.endc
.end
