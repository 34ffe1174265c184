[[case]]
name = "pfet_strap_cut"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_strap_cut.patch"
ring = "strap"
change = "The li bar from the gate contacts to the inner n-tap ring is removed."
expect = "strap missing"

[[case]]
name = "nfet_strap_cut"
cell = "dtmos_nfet_w4_l2_f2"
patch = "nfet_strap_cut.patch"
ring = "strap"
change = "The li bar from the gate contacts to the inner p-tap ring is removed."
expect = "strap missing"

[[case]]
name = "pfet_inner_ring_removed"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_inner_ring_removed.patch"
ring = "inner"
change = "The inner n-tap ring is removed, leaving its li strips and gate pad."
expect = "inner ring missing"

[[case]]
name = "nfet_inner_ring_removed"
cell = "dtmos_nfet_w4_l2_f2"
patch = "nfet_inner_ring_removed.patch"
ring = "inner"
change = "The inner p-tap ring is removed, leaving its li strips and gate pad."
expect = "inner ring missing"

[[case]]
name = "pfet_inner_ring_gap"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_inner_ring_gap.patch"
ring = "inner"
change = "The inner ring is opened by a 0.30 um gap in the middle of its right side."
expect = "inner ring open"

[[case]]
name = "pfet_inner_ring_gap_0p26"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_inner_ring_gap_0p26.patch"
ring = "inner"
change = "The inner ring is opened by a 0.26 um gap in the middle of its right side."
expect = "inner ring open"

[[case]]
name = "pfet_inner_ring_gap_0p28"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_inner_ring_gap_0p28.patch"
ring = "inner"
change = "The inner ring is opened by a 0.28 um gap in the middle of its right side."
expect = "inner ring open"

[[case]]
name = "pfet_substrate_ring_removed"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_substrate_ring_removed.patch"
ring = "substrate"
change = "The substrate p-tap ring is removed, leaving its li and VSS pad."
expect = "substrate ring missing"

[[case]]
name = "pfet_substrate_ring_gap"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_substrate_ring_gap.patch"
ring = "substrate"
change = "The substrate ring is opened by a 0.30 um gap in the middle of its left side."
expect = "substrate ring open"

[[case]]
name = "nfet_dnwell_ring_removed"
cell = "dtmos_nfet_w4_l2_f2"
patch = "nfet_dnwell_ring_removed.patch"
ring = "deep n-well"
change = "The n-tap ring on the deep n-well edge is removed, leaving the nwell ring, li and VDD pad."
expect = "deep n-well ring missing"

[[case]]
name = "nfet_dnwell_ring_gap"
cell = "dtmos_nfet_w4_l2_f2"
patch = "nfet_dnwell_ring_gap.patch"
ring = "deep n-well"
change = "The n-tap ring on the deep n-well edge is opened by a 0.30 um gap in the middle of its right side."
expect = "deep n-well ring open"

[[case]]
name = "nfet_substrate_ring_removed"
cell = "dtmos_nfet_w4_l2_f2"
patch = "nfet_substrate_ring_removed.patch"
ring = "substrate"
change = "The substrate p-tap ring is removed, leaving its li and VSS pad."
expect = "substrate ring missing"

[[case]]
name = "nfet_inner_top_contacts"
cell = "dtmos_nfet_w4_l2_f2"
patch = "nfet_inner_top_contacts.patch"
ring = "inner"
change = "The contacts along the top side of the inner ring are removed."
expect = "inner ring top side has no contact"

[[case]]
name = "nfet_inner_right_contacts"
cell = "dtmos_nfet_w4_l2_f2"
patch = "nfet_inner_right_contacts.patch"
ring = "inner"
change = "The contacts along the right side of the inner ring are removed."
expect = "inner ring right side has no contact"

[[case]]
name = "nfet_substrate_top_contacts"
cell = "dtmos_nfet_w4_l2_f2"
patch = "nfet_substrate_top_contacts.patch"
ring = "substrate"
change = "The contacts along the top side of the substrate ring are removed."
expect = "substrate ring top side has no contact"

[[case]]
name = "nfet_substrate_left_contacts"
cell = "dtmos_nfet_w4_l2_f2"
patch = "nfet_substrate_left_contacts.patch"
ring = "substrate"
change = "The contacts along the left side of the substrate ring are removed."
expect = "substrate ring left side has no contact"

[[case]]
name = "pfet_inner_bottom_contacts"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_inner_bottom_contacts.patch"
ring = "inner"
change = "The contacts along the bottom side of the inner ring are removed."
expect = "inner ring bottom side has no contact"

[[case]]
name = "pfet_inner_top_partial_under"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_inner_top_partial_under.patch"
ring = "inner"
change = "The contacts on the top side of the inner ring are cut back to 10 cuts, just under half the side."
expect = "inner ring top side has contacts over 3.23 of 6.65 um, under 50%"
covered_um = 3.23
side_um = 6.65

[[case]]
name = "mirror_substrate_left_contacts"
cell = "current_mirror_n_w4_l2_f2_r2_o1"
patch = "mirror_substrate_left_contacts.patch"
ring = "plain substrate"
rings = true
change = "The contacts along the left side of the plain nfet mirror's substrate ring are removed."
expect = "p-tap ring around (-0.500, -1.700) to (21.450, 3.090) um FAIL: left side has no contact"

[[case]]
name = "mirror_substrate_right_partial_under"
cell = "current_mirror_n_w4_l2_f2_r2_o1"
patch = "mirror_substrate_right_partial_under.patch"
ring = "plain substrate"
rings = true
change = "The contacts on the right side of the mirror's substrate ring are cut back to 7 cuts, just under half the side."
expect = "right side has contacts over 2.21 of 4.79 um, under 50%"
covered_um = 2.21
side_um = 4.79

# cases the check must pass, just over the limit

[[case]]
name = "pfet_inner_top_partial_over"
cell = "dtmos_pfet_w4_l2_f2"
patch = "pfet_inner_top_partial_over.patch"
ring = "inner"
change = "The contacts on the top side of the inner ring are cut back to 11 cuts, just over half the side."
expect = "pass"
covered_um = 3.57
side_um = 6.65

[[case]]
name = "mirror_substrate_right_partial_over"
cell = "current_mirror_n_w4_l2_f2_r2_o1"
patch = "mirror_substrate_right_partial_over.patch"
ring = "plain substrate"
rings = true
change = "The contacts on the right side of the mirror's substrate ring are cut back to 8 cuts, just over half the side."
expect = "pass"
covered_um = 2.55
side_um = 4.79
