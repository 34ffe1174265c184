loop ulv_opamp loop gain of the unity-gain buffer, Middlebrook's voltage and current injection
.param vcm=0
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinp inp 0 {vcm}
xdut inp fb out ibias vdd vss ulv_opamp
cload out 0 10p

* probe in the feedback wire, fb on the INN side
vprobe fb out dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
ac dec 20 0.01 10meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.01 10meg

* voltage ratio from the first run, current ratio from the second
let voltage_ratio = -ac1.v(out) / ac1.v(fb)
let current_ratio = ac2.i(vprobe) / (1 - ac2.i(vprobe))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi

meas ac gain_db find loop_db at=0.01
meas ac ugf when loop_db=0 fall=1
meas ac crossing_phase find loop_phase when loop_db=0 fall=1
let dc_gain_db = gain_db
let ugf_khz = ugf / 1000
let phase_margin_deg = 180 + crossing_phase
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "phase_margin_deg = $&phase_margin_deg"

* the curve itself, for the datasheet's plot
wrdata bode.txt loop_db loop_phase
.endc
.end
