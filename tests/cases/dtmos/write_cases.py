import difflib
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BUILT = HERE.parents[2] / "build" / "primitives"

PFET = "dtmos_pfet_w4_l2_f2"
NFET = "dtmos_nfet_w4_l2_f2"
MIRROR = "current_mirror_n_w4_l2_f2_r2_o1"
NOTE = "Deliberate test bug for the DTMOS ring and strap check, not a fix to the cell.\n"
RING_NOTE = "Deliberate test bug for the tap ring check, not a fix to the cell.\n"

# rings as (tap, contact) boxes in the order the generator paints them: bottom, top, left, right
PFET_INNER = (
    ["-0.790 -1.990 6.440 -1.700", "-0.790 3.090 6.440 3.380", "-0.790 -1.990 -0.500 3.380", "6.150 -1.990 6.440 3.380"],
    ["-0.390 -1.930 6.040 -1.760", "-0.390 3.150 6.040 3.320", "-0.730 -1.590 -0.560 2.980", "6.210 -1.590 6.380 2.980"],
)
PFET_SUBSTRATE = (
    ["-1.760 -2.960 7.410 -2.670", "-1.760 4.060 7.410 4.350", "-1.760 -2.960 -1.470 4.350", "7.120 -2.960 7.410 4.350"],
    ["-1.360 -2.900 7.010 -2.730", "-1.360 4.120 7.010 4.290", "-1.700 -2.560 -1.530 3.950", "7.180 -2.560 7.350 3.950"],
)
NFET_INNER = PFET_INNER
NFET_DNWELL = (
    ["-2.400 -3.600 8.050 -3.310", "-2.400 4.700 8.050 4.990", "-2.400 -3.600 -2.110 4.990", "7.760 -3.600 8.050 4.990"],
    ["-2.000 -3.540 7.650 -3.370", "-2.000 4.760 7.650 4.930", "-2.340 -3.200 -2.170 4.590", "7.820 -3.200 7.990 4.590"],
)
NFET_SUBSTRATE = (
    ["-3.760 -4.960 9.410 -4.670", "-3.760 6.060 9.410 6.350", "-3.760 -4.960 -3.470 6.350", "9.120 -4.960 9.410 6.350"],
    ["-3.360 -4.900 9.010 -4.730", "-3.360 6.120 9.010 6.290", "-3.700 -4.560 -3.530 5.950", "9.180 -4.560 9.350 5.950"],
)
MIRROR_SUBSTRATE_CONTACTS = ["-0.390 -1.930 21.340 -1.760", "-0.390 3.150 21.340 3.320",
                             "-0.730 -1.590 -0.560 2.980", "21.510 -1.590 21.680 2.980"]
STRAP = "-0.730 -0.610 6.380 -0.280"
LEFT, RIGHT = 2, 3


def nanometres(box):
    return tuple(round(float(value) * 1000) for value in box.split())


def lines(box, layer):
    values = " ".join(f"{value / 1000:.3f}um" for value in box)
    return [f"box values {values}\n", f"paint {layer}\n"]


def remove(layer, box):
    return (layer, nanometres(box), [])


def remove_ring(ring, tap, contact):
    taps, contacts = ring
    return [remove(tap, box) for box in taps] + [remove(contact, box) for box in contacts]


def split(layer, box, gap):
    """Cut a vertical side box in two with a gap of gap um centred on its middle."""
    x1, y1, x2, y2 = nanometres(box)
    half = round(gap * 1000) // 2
    middle = (y1 + y2) // 2
    return (layer, (x1, y1, x2, y2), [(x1, y1, x2, middle - half), (x1, middle + half, x2, y2)])


def open_side(ring, side, tap, contact, gap):
    taps, contacts = ring
    return [split(tap, taps[side], gap), split(contact, contacts[side], gap)]


def shorten(layer, box, x2):
    old = nanometres(box)
    return (layer, old, [(old[0], old[1], round(x2 * 1000), old[3])])


def lower(layer, box, y2):
    old = nanometres(box)
    return (layer, old, [(old[0], old[1], old[2], round(y2 * 1000))])


CASES = [
    ("pfet_strap_cut", PFET, "It removes the li bar that joins the gate contacts to the inner n-tap ring.",
     [remove("li", STRAP)]),
    ("nfet_strap_cut", NFET, "It removes the li bar that joins the gate contacts to the inner p-tap ring.",
     [remove("li", STRAP)]),
    ("pfet_inner_ring_removed", PFET, "It removes every nsd and nsc box of the inner n-tap ring (the li and pad stay).",
     remove_ring(PFET_INNER, "nsd", "nsc")),
    ("nfet_inner_ring_removed", NFET, "It removes every psd and psc box of the inner p-tap ring (the li and pad stay).",
     remove_ring(NFET_INNER, "psd", "psc")),
    ("pfet_inner_ring_gap", PFET, "It opens a 0.30 um gap in the nsd and nsc of the inner ring's right side.",
     open_side(PFET_INNER, RIGHT, "nsd", "nsc", 0.30)),
    ("pfet_inner_ring_gap_0p26", PFET, "It opens a 0.26 um gap in the nsd and nsc of the inner ring's right side.",
     open_side(PFET_INNER, RIGHT, "nsd", "nsc", 0.26)),
    ("pfet_inner_ring_gap_0p28", PFET, "It opens a 0.28 um gap in the nsd and nsc of the inner ring's right side.",
     open_side(PFET_INNER, RIGHT, "nsd", "nsc", 0.28)),
    ("pfet_substrate_ring_removed", PFET, "It removes every psd and psc box of the substrate ring.",
     remove_ring(PFET_SUBSTRATE, "psd", "psc")),
    ("pfet_substrate_ring_gap", PFET, "It opens a 0.30 um gap in the psd and psc of the substrate ring's left side.",
     open_side(PFET_SUBSTRATE, LEFT, "psd", "psc", 0.30)),
    ("nfet_dnwell_ring_removed", NFET,
     "It removes every nsd and nsc box of the n-tap ring on the deep n-well edge (the nwell and li stay).",
     remove_ring(NFET_DNWELL, "nsd", "nsc")),
    ("nfet_dnwell_ring_gap", NFET,
     "It opens a 0.30 um gap in the nsd and nsc of the deep n-well tap ring's right side.",
     open_side(NFET_DNWELL, RIGHT, "nsd", "nsc", 0.30)),
    ("nfet_substrate_ring_removed", NFET, "It removes every psd and psc box of the substrate ring.",
     remove_ring(NFET_SUBSTRATE, "psd", "psc")),
    ("nfet_inner_top_contacts", NFET, "It removes the psc box along the top side of the inner ring.",
     [remove("psc", NFET_INNER[1][1])]),
    ("nfet_inner_right_contacts", NFET, "It removes the psc box along the right side of the inner ring.",
     [remove("psc", NFET_INNER[1][RIGHT])]),
    ("nfet_substrate_top_contacts", NFET, "It removes the psc box along the top side of the substrate ring.",
     [remove("psc", NFET_SUBSTRATE[1][1])]),
    ("nfet_substrate_left_contacts", NFET, "It removes the psc box along the left side of the substrate ring.",
     [remove("psc", NFET_SUBSTRATE[1][LEFT])]),
    ("pfet_inner_bottom_contacts", PFET, "It removes the nsc box along the bottom side of the inner ring.",
     [remove("nsc", PFET_INNER[1][0])]),
    ("pfet_inner_top_partial_under", PFET,
     "It shortens the nsc box on the inner ring's top side to end at x = 2.840 um (10 cuts, 3.23 um of 6.65 um).",
     [shorten("nsc", PFET_INNER[1][1], 2.840)]),
    ("pfet_inner_top_partial_over", PFET,
     "It shortens the nsc box on the inner ring's top side to end at x = 3.180 um (11 cuts, 3.57 um of 6.65 um).",
     [shorten("nsc", PFET_INNER[1][1], 3.180)]),
    ("mirror_substrate_left_contacts", MIRROR, "It removes the psc box along the left side of the substrate ring.",
     [remove("psc", MIRROR_SUBSTRATE_CONTACTS[LEFT])]),
    ("mirror_substrate_right_partial_under", MIRROR,
     "It cuts the psc box on the substrate ring's right side back to end at y = 0.620 um (7 cuts, 2.21 um of 4.79 um).",
     [lower("psc", MIRROR_SUBSTRATE_CONTACTS[RIGHT], 0.620)]),
    ("mirror_substrate_right_partial_over", MIRROR,
     "It cuts the psc box on the substrate ring's right side back to end at y = 0.960 um (8 cuts, 2.55 um of 4.79 um).",
     [lower("psc", MIRROR_SUBSTRATE_CONTACTS[RIGHT], 0.960)]),
]

# these cases sit just over the limit, so the check must accept them
PASSING = {"pfet_inner_top_partial_over": "Deliberate test edit for the DTMOS ring and strap check. "
                                          "The check is expected to pass it.\n",
           "mirror_substrate_right_partial_over": "Deliberate test edit for the tap ring check. "
                                                  "The check is expected to pass it.\n"}


def apply(name, script, edits):
    text = list(script)
    for layer, old, new in edits:
        pair = lines(old, layer)
        found = [index for index in range(len(text) - 1) if text[index:index + 2] == pair]
        if len(found) != 1:
            sys.exit(f"{name}: '{pair[0].strip()}' then '{pair[1].strip()}' found {len(found)} times, not once")
        index = found[0]
        text[index:index + 2] = [line for box in new for line in lines(box, layer)]
    return text


def main():
    for name, cell, change, edits in CASES:
        clean = (BUILT / f"{cell}.tcl").read_text().splitlines(keepends=True)
        broken = apply(name, clean, edits)
        diff = difflib.unified_diff(clean, broken, f"a/{cell}.tcl", f"b/{cell}.tcl")
        head = PASSING.get(name, RING_NOTE if cell == MIRROR else NOTE) + f"Cell {cell}. {change}\n"
        (HERE / f"{name}.patch").write_text(head + "".join(diff))
        print(f"{name}.patch")


if __name__ == "__main__":
    main()
