# written by python3 -m northresh_cells.analysis size
ibias_na = 20
cc_pf = 1.05

[[device]]
name = "M12"
role = "bias diode"
flavour = "p"
dtmos = true
w = 10
finger = 5
length = 4
fingers = 2
nets = "ibias ibias vdd ibias"
forward_bias_v = 0.331

[[device]]
name = "M1"
role = "tail"
flavour = "p"
dtmos = true
w = 10
finger = 5
length = 4
fingers = 2
nets = "tail ibias vdd ibias"
forward_bias_v = 0.331

[[device]]
name = "M4"
role = "input"
flavour = "p"
dtmos = true
w = 80
finger = 5
length = 0.5
fingers = 16
nets = "d4 inp tail inp"
forward_bias_v = 0.184

[[device]]
name = "M5"
role = "input"
flavour = "p"
dtmos = true
w = 80
finger = 5
length = 0.5
fingers = 16
nets = "d5 inn tail inn"
forward_bias_v = 0.185

[[device]]
name = "M6"
role = "mirror diode"
flavour = "n"
dtmos = false
w = 80
finger = 10
length = 0.5
fingers = 8
nets = "d4 d4 vss vss"

[[device]]
name = "M7"
role = "mirror"
flavour = "n"
dtmos = false
w = 80
finger = 10
length = 0.5
fingers = 8
nets = "d2 d4 vss vss"

[[device]]
name = "M9"
role = "mirror diode"
flavour = "n"
dtmos = false
w = 80
finger = 10
length = 0.5
fingers = 8
nets = "d5 d5 vss vss"

[[device]]
name = "M8"
role = "mirror"
flavour = "n"
dtmos = false
w = 80
finger = 10
length = 0.5
fingers = 8
nets = "o1 d5 vss vss"

[[device]]
name = "M2"
role = "fold diode"
flavour = "p"
dtmos = true
w = 10
finger = 5
length = 8
fingers = 2
nets = "d2 d2 vdd d2"
forward_bias_v = 0.333

[[device]]
name = "M3"
role = "fold"
flavour = "p"
dtmos = true
w = 10
finger = 5
length = 8
fingers = 2
nets = "o1 d2 vdd d2"
forward_bias_v = 0.333

[[device]]
name = "M10"
role = "output"
flavour = "p"
dtmos = true
w = 205
finger = 5
length = 2
fingers = 41
nets = "out o1 vdd o1"
forward_bias_v = 0.500

[[device]]
name = "M13"
role = "bias leg"
flavour = "p"
dtmos = true
w = 10
finger = 5
length = 4
fingers = 2
nets = "b14 ibias vdd ibias"
forward_bias_v = 0.331

[[device]]
name = "M14"
role = "sink diode"
flavour = "n"
dtmos = false
w = 20
finger = 10
length = 1
fingers = 2
nets = "b14 b14 vss vss"

[[device]]
name = "M11"
role = "output sink"
flavour = "n"
dtmos = false
w = 1200
finger = 10
length = 1
fingers = 120
nets = "out b14 vss vss"
