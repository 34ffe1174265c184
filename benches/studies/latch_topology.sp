latch_topology double-tail and StrongARM latches side by side at 5 mV and 10 mV of each sign
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vclk clk 0 pulse({-vdd/2} {vdd/2} 100u 1n 1n 99.999u 200u)
vinn inn 0 0
vinp inp 0 pwl(0 5m 450u 5m 450.001u -5m 850u -5m 850.001u 10m 1250u 10m 1250.001u -10m)
xdouble inp inn clk dtp dtn vdd vss latch_comparator
xstrong inp inn clk sap san vdd vss latch_strongarm
cdtp dtp 0 20f
cdtn dtn 0 20f
csap sap 0 20f
csan san 0 20f

* a 200 us clock with 100 us evaluations, ten times the benches' clock, so that the StrongARM latch decides
* +5, -5, +10 and -10 mV are held for two periods each and read in the second evaluation, 9.9 us after its
* rising edge (where the benches read) and 0.1 us before it ends
* the double-tail outputs rest low and the winner rises, the StrongARM outputs rest high and the loser falls
* the tolerances are those of the latch benches, which the pair's picoampere currents need
.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
tran 10n 1600u
foreach read 309.9u 399.9u 709.9u 799.9u 1109.9u 1199.9u 1509.9u 1599.9u
  meas tran dtp_at find v(dtp) at=$read
  meas tran dtn_at find v(dtn) at=$read
  meas tran sap_at find v(sap) at=$read
  meas tran san_at find v(san) at=$read
  echo "levels at $read: double-tail OUTP $&dtp_at OUTN $&dtn_at, StrongARM OUTP $&sap_at OUTN $&san_at"
end
meas tran edge_pos when v(clk)=0 rise=6
meas tran edge_neg when v(clk)=0 rise=8
meas tran dt_pos when v(dtp)=0 rise=1 from=1100u
meas tran dt_neg when v(dtn)=0 rise=1 from=1500u
meas tran sa_pos when v(san)=0 fall=1 from=1100u
meas tran sa_neg when v(sap)=0 fall=1 from=1500u
let double_pos_ns = 1e9 * (dt_pos - edge_pos)
let double_neg_ns = 1e9 * (dt_neg - edge_neg)
let strong_pos_ns = 1e9 * (sa_pos - edge_pos)
let strong_neg_ns = 1e9 * (sa_neg - edge_neg)
echo "double_pos_ns = $&double_pos_ns"
echo "double_neg_ns = $&double_neg_ns"
echo "strong_pos_ns = $&strong_pos_ns"
echo "strong_neg_ns = $&strong_neg_ns"
.endc
.end
