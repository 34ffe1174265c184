# the comparator's configuration as the datasheet test reads it: the locked limits, the three cells and the
# project's own ct_resolve row
include = "signoff/comparator.limits.toml"

[[cell]]
name = "ct_comparator"
layout = "build/comparator/ct_comparator.mag"
schematic = "build/comparator/ct_comparator.spice"

[[cell]]
name = "latch_comparator"
layout = ""

[[cell]]
name = "latch_comparator_nvt"
layout = ""

[[spec]]
name = "ct_resolve"
figure = "ct_resolve.decisions"
min = 2
about = "signs of a 5 mV input about analog ground that the output decides, at every corner"
cell = "ct_comparator"
