trip_wp0p42_wn0p42_l3 inverter_wp0p42_wn0p42_l3 with A swept from VSS to VDD, the trip point where V(Y) = V(A) and the current from VDD there
* written by northresh_cells.primitives.inverter from the catalogue in signoff/primitives.toml
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vsweep sweep 0 0
ea a 0 sweep 0 {vdd/2}
xdut a y vdd vss inverter_wp0p42_wn0p42_l3

.dc vsweep -1 1 0.001
.control
run
let difference = v(y) - v(a)
meas dc trip find v(a) when difference=0
meas dc supply find i(vvdd) when difference=0
let trip_mv = 1000 * trip
let crowbar_na = -1e9 * supply
echo "trip_mv = $&trip_mv"
echo "crowbar_na = $&crowbar_na"
.endc
.end
