latch_resolve latch_comparator decisions for +5 mV and -5 mV about analog ground, read 0.1 us before each evaluation ends
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vclk clk 0 pulse({-vdd/2} {vdd/2} 10u 1n 1n 9.999u 20u)
vinn inn 0 0
vinp inp 0 pwl(0 5m 45u 5m 45.001u -5m)
xdut inp inn clk outp outn vdd vss latch_comparator
coutp outp 0 20f
coutn outn 0 20f

* 20 us clock: reset while CLK is low (first half of each period), evaluation while it is high
* each sign is held for two periods, changes in the middle of a reset and is read in its second evaluation
* the preamplifier's picoampere differences and femtocoulomb charges are lost at ngspice's default tolerances,
* which move a decision near the threshold by millivolts
.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
tran 10n 80u 0 200n
meas tran pos_high find v(outp) at=39.9u
meas tran pos_low find v(outn) at=39.9u
meas tran neg_high find v(outn) at=79.9u
meas tran neg_low find v(outp) at=79.9u
meas tran vdd_level find v(vdd) at=79.9u
meas tran vss_level find v(vss) at=79.9u
echo "vdd_v = $&vdd_level"
echo "vss_v = $&vss_level"
echo "pos_high_v = $&pos_high"
echo "pos_low_v = $&pos_low"
echo "neg_high_v = $&neg_high"
echo "neg_low_v = $&neg_low"
.endc
.end
