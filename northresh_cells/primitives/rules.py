"""SKY130 layout rules used by the generators, in um, with margin where the kit's minimum is awkward."""

CONTACT = 0.17
DIFF_ENCLOSE_CONTACT = 0.06
LI_ENCLOSE_CONTACT = 0.08
M1_ENCLOSE_MCON = 0.03
M1_END_MCON = 0.06
SOURCE_DRAIN = 0.55
POLY_ENDCAP = 0.15
TAP = 0.29
CONTACT_RING_INSET = 0.4
NWELL_ENCLOSE_TAP = 0.18
DIFF_TO_TAP = 0.5
WELL_TO_SUBSTRATE_TAP = 0.5
PWELL_TO_DNWELL_EDGE = 1.6
NWELL_OUT_OF_DNWELL = 0.4
NWELL_INTO_DNWELL = 1.03
# Magic draws via1 with its 0.055 um enclosure included, so 0.26 um across; metal1 and metal2 reach
# 0.03 um past that on the sides that need it
VIA1 = 0.26
VIA1_SURROUND = 0.03
