cmrr ulv_opamp common-mode rejection at DC, open loop for signals and a buffer for bias
vvdd vdd 0 {vdd/2}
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
alter vinp acmag=1
alter vinn acmag=1
alter vinn acphase=0
ac lin 1 0.1 0.1
let differential = ac1.v(out)
let common = ac2.v(out)
let cmrr_db = db(differential / common)
echo "cmrr_db = $&cmrr_db"
.endc
.end
