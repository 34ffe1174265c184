latch_nvt_offset latch_comparator_nvt input offset of one sample, V(INP) - V(INN) at which the decision changes, by a binary search
.param vin=0
vvdd vdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vclk clk 0 pulse({-vdd/2} {vdd/2} 10u 1n 1n 9.999u 20u)
vinn inn 0 0
vinp inp 0 {vin}
xdut inp inn clk outp outn vdd vss latch_comparator_nvt
coutp outp 0 20f
coutn outn 0 20f

* each trial runs two periods from the operating point and reads the second evaluation 0.1 us before it ends,
* because the first reset starts from the DC level of the preamplifier's common source and not from VSS
* the sample's mismatch is kept across alterparam and reset
* the bounds are tried first, and a sample whose decision does not change between them prints no number
* the preamplifier's picoampere differences and femtocoulomb charges are lost at ngspice's default tolerances,
* which move a decision near the threshold by millivolts
.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
set low = -0.05
set high = 0.05
set below = 0
set above = 0
alterparam vin = $low
reset
tran 10n 39.9u 0 200n
let last = length(time) - 1
if v(outp)[last] < v(outn)[last]
  set below = 1
end
alterparam vin = $high
reset
tran 10n 39.9u 0 200n
let last = length(time) - 1
if v(outp)[last] > v(outn)[last]
  set above = 1
end
if $below + $above = 2
  repeat 11
    let middle = ($low + $high) / 2
    set middle = $&middle
    alterparam vin = $middle
    reset
    tran 10n 39.9u 0 200n
    let last = length(time) - 1
    if v(outp)[last] > v(outn)[last]
      set high = $middle
    else
      set low = $middle
    end
  end
  let vos_mv = 500 * ($low + $high)
  echo "vos_mv = $&vos_mv"
else
  echo "vos_mv = outside"
end
.endc
.end
