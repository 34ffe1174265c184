psrr ulv_opamp rejection of VDD at DC, open loop for signals and a buffer for bias
vvdd vdd 0 dc {vdd/2} ac 0
vvss vss 0 {-vdd/2}
ibias ibias vss 20n
xdut inp inn out ibias vdd vss ulv_opamp
cload out 0 10p

* 1 TH and 1 F close the loop at DC only, so 0.1 Hz sees the open loop
vinp inp 0 dc 0 ac 0.5
vinn drive 0 dc 0 ac 0.5 180
lservo out inn 1e12
cservo inn drive 1

.control
ac lin 1 0.1 0.1
alter vinp acmag=0
alter vinn acmag=0
alter vvdd acmag=1
ac lin 1 0.1 0.1
let differential = ac1.v(out)
let supply = ac2.v(out)
let psrr_db = db(differential / supply)
echo "psrr_db = $&psrr_db"
.endc
.end
