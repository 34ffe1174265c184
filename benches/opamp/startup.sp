startup ulv_opamp unity-gain buffer at analog ground released from OUT at VDD, error after settling
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
vinp inp 0 0
xdut inp out out ibias vdd vss ulv_opamp
cload out 0 10p

* held only for the operating point, which sets every other node to match
.ic v(out)={vdd/2}

* 0.25 V at about 20 mV/us slews in 13 us and a 30 kHz loop settles to 1 mV in about 30 us more,
* so 200 us leaves a margin of four
.control
tran 0.2u 200u
let last = length(time) - 1
let settle_error_mv = 1000 * abs(v(out)[last] - v(inp)[last])
echo "settle_error_mv = $&settle_error_mv"
.endc
.end
