latch_nvt_step latch_comparator_nvt delay from the rising clock edge to the decided output at mid-swing, 10 mV overdrive of each sign
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vclk clk 0 pulse({-vdd/2} {vdd/2} 10u 1n 1n 9.999u 20u)
vinn inn 0 0
vinp inp 0 pwl(0 10m 45u 10m 45.001u -10m)
xdut inp inn clk outp outn vdd vss latch_comparator_nvt
coutp outp 0 20f
coutn outn 0 20f

* 20 us clock as in latch_resolve; each sign is timed in its second evaluation (from 30 us and from 70 us)
* the energy of a decision is what both supplies deliver over its whole period, reset included; the clock
* source's own charge is left out
* the preamplifier's picoampere differences and femtocoulomb charges are lost at ngspice's default tolerances,
* which move a decision near the threshold by millivolts
.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
tran 1n 80u 0 20n
meas tran pos_edge when v(clk)=0 rise=2
meas tran neg_edge when v(clk)=0 rise=4
meas tran pos_out when v(outp)=0 rise=1 from=30u
meas tran neg_out when v(outn)=0 rise=1 from=70u
let pos_ns = 1e9 * (pos_out - pos_edge)
let neg_ns = 1e9 * (neg_out - neg_edge)
let delay_ns = max(pos_ns, neg_ns)
meas tran pos_qdd integ i(vvdd) from=20u to=40u
meas tran pos_qss integ i(vvss) from=20u to=40u
meas tran neg_qdd integ i(vvdd) from=60u to=80u
meas tran neg_qss integ i(vvss) from=60u to=80u
meas tran vdd_level find v(vdd) at=79.9u
meas tran vss_level find v(vss) at=79.9u
let pos_fj = 1e15 * (vdd_level * (-pos_qdd) + vss_level * (-pos_qss))
let neg_fj = 1e15 * (vdd_level * (-neg_qdd) + vss_level * (-neg_qss))
let energy_fj = max(pos_fj, neg_fj)
echo "delay_ns = $&delay_ns"
echo "pos_ns = $&pos_ns"
echo "neg_ns = $&neg_ns"
echo "energy_fj = $&energy_fj"
echo "pos_fj = $&pos_fj"
echo "neg_fj = $&neg_fj"
wrdata step.txt v(clk) v(outp)
.endc
.end
