step ulv_opamp unity-gain buffer at analog ground, 10 mV input step, overshoot of the output
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinp inp 0 pulse(0 10m 20u 10n 10n 1 2)
xdut inp out out ibias vdd vss ulv_opamp
cload out 0 10p

* a 30 kHz loop settles to 1 percent in about 30 us, so 130 us after the step is taken as final
.control
tran 0.2u 150u
meas tran before find v(out) at=19u
meas tran peak max v(out) from=20u to=150u
meas tran after find v(out) at=150u
let overshoot_pct = 100 * (peak - after) / (after - before)
echo "overshoot_pct = $&overshoot_pct"
wrdata step.txt v(inp) v(out)
.endc
.end
