ct_hyst ct_comparator trip points on slow ramps of INP up and down, INN at analog ground
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinn inn 0 0
vinp inp 0 pwl(0 -8m 2m 8m 4m -8m)
xdut inp inn out ibias vdd vss ct_comparator
cout out 0 100f

* 8 uV/us, so a trip that lags the input by 10 us reads 0.08 mV of hysteresis
.control
tran 1u 4m
meas tran rise_at when v(out)=0 rise=1
meas tran fall_at when v(out)=0 fall=1
meas tran rise_trip find v(inp) when v(out)=0 rise=1
meas tran fall_trip find v(inp) when v(out)=0 fall=1
let rise_mv = 1000 * rise_trip
let fall_mv = 1000 * fall_trip
let hysteresis_mv = rise_mv - fall_mv
echo "hysteresis_mv = $&hysteresis_mv"
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
.endc
.end
