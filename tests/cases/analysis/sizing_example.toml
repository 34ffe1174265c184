# test input: the example device set of the junction check, in the form the sizing script writes to cells/ulv_opamp/sizing.toml
ibias_na = 20.0

[[device]]
name = "M1"
role = "tail"
flavour = "p"
dtmos = true
w = 20.0
finger = 5.0
length = 4.0
forward_bias_v = 0.2

[[device]]
name = "M4"
role = "input"
flavour = "p"
dtmos = true
w = 100.0
finger = 5.0
length = 2.0
forward_bias_v = 0.15

[[device]]
name = "M6"
role = "load"
flavour = "n"
dtmos = false
w = 10.0
finger = 5.0
length = 4.0
forward_bias_v = 0.0

[[device]]
name = "M10"
role = "output"
flavour = "p"
dtmos = true
w = 100.0
finger = 5.0
length = 1.0
forward_bias_v = 0.5
