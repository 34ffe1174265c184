pair_mc diff_pair_dp_w80_l0p5_f16 input offset with ideal loads and a 20nA ideal tail
* written by northresh_cells.primitives.pair from the catalogue in signoff/primitives.toml
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
itail vdd s 20n
xdut da db ga gb s vss diff_pair_dp_w80_l0p5_f16

* loads: equal ideal current sinks, their common value set so that the drains sit 0.15 V under the sources
bcommon common 0 v = 1000 * ((v(da) + v(db)) / 2 - v(s) + 0.15)
gloada da vss common 0 1e-08
gloadb db vss common 0 1e-08

* gates: a high-gain loop moves them apart about analog ground until the drain currents balance
edifference difference 0 db da 1000
egatea ga 0 difference 0 -0.5
egateb gb 0 difference 0 0.5

* vos_mv is v(gb) - v(ga) at balance, the offset as a source in series with gate A
.control
op
let vos = 1000 * (v(gb) - v(ga))
echo "vos_mv = $&vos"
.endc
.end
