latch_kick latch_comparator largest disturbance of either input behind 10 kOhm over one clock period
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vclk clk 0 pulse({-vdd/2} {vdd/2} 10u 1n 1n 9.999u 20u)
vsourcep sourcep 0 5m
vsourcen sourcen 0 0
rinp sourcep inp 10k
rinn sourcen inn 10k
xdut inp inn clk outp outn vdd vss latch_comparator
coutp outp 0 20f
coutn outn 0 20f

* 20 us clock as in latch_resolve; the third period (40 us to 60 us) is read, a reset and an evaluation
* the preamplifier's picoampere differences and femtocoulomb charges are lost at ngspice's default tolerances,
* which move a decision near the threshold by millivolts
.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
tran 1n 60u 0 20n
let kick_p = v(inp) - v(sourcep)
let kick_n = v(inn) - v(sourcen)
meas tran p_high max kick_p from=40u to=60u
meas tran p_low min kick_p from=40u to=60u
meas tran n_high max kick_n from=40u to=60u
meas tran n_low min kick_n from=40u to=60u
let kickback_mv = 1000 * max(max(abs(p_high), abs(p_low)), max(abs(n_high), abs(n_low)))
let inp_mv = 1000 * max(abs(p_high), abs(p_low))
let inn_mv = 1000 * max(abs(n_high), abs(n_low))
echo "kickback_mv = $&kickback_mv"
echo "inp_mv = $&inp_mv"
echo "inn_mv = $&inn_mv"
.endc
.end
