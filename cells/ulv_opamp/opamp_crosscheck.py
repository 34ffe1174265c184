"""Input offset of ulv_opamp from the buffer bench against the open-loop sweep, seed by seed.

Both benches print vos_mv with the buffer's sign (design review R7), so the values are compared signed.
A sample passes when the two differ by at most 0.5 mV or 5 percent of the buffer's value, whichever is larger.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from northresh_cells.runs import RunError, read_samples

ABSOLUTE_MV = 0.5
RELATIVE = 0.05


class CrosscheckError(Exception):
    """The samples cannot be compared."""


@dataclasses.dataclass(frozen=True)
class Miss:
    seed: int
    offset_mv: float | None
    sweep_mv: float | None
    reason: str

    def __str__(self):
        return f"seed {self.seed}: {self.reason}"


def tolerance_mv(offset_mv):
    return max(ABSOLUTE_MV, RELATIVE * abs(offset_mv))


def compare(offset, sweep):
    """The misses between two {seed: signed mV} tables; an empty list when every seed agrees."""
    if not offset or not sweep:
        raise CrosscheckError("there is nothing to compare: " + ("the offset bench" if not offset else "the sweep") + " gave no sample")
    misses = []
    for seed in sorted(set(offset) | set(sweep)):
        buffer_mv, sweep_mv = offset.get(seed), sweep.get(seed)
        if buffer_mv is None or sweep_mv is None:
            absent = "offset bench" if buffer_mv is None else "sweep"
            misses.append(Miss(seed, buffer_mv, sweep_mv, f"the {absent} has no sample with this seed"))
        elif not (math.isfinite(buffer_mv) and math.isfinite(sweep_mv)):
            misses.append(Miss(seed, buffer_mv, sweep_mv, f"not a finite pair: {buffer_mv} and {sweep_mv} mV"))
        elif abs(sweep_mv - buffer_mv) > tolerance_mv(buffer_mv):
            misses.append(Miss(seed, buffer_mv, sweep_mv,
                               f"sweep {sweep_mv:.4f} mV against buffer {buffer_mv:.4f} mV, "
                               f"{sweep_mv - buffer_mv:+.4f} mV apart where {tolerance_mv(buffer_mv):.4f} mV is allowed"))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 cells/ulv_opamp/opamp_crosscheck.py",
                                     description="compare the offset bench's samples with the sweep's, seed by seed")
    parser.add_argument("offset", type=Path, help="signoff's spec/offset folder")
    parser.add_argument("sweep", type=Path, help="signoff's spec/offset_sweep folder")
    parser.add_argument("--corner", default="tt_cold")
    args = parser.parse_args(argv)
    try:
        offset, sweep = read_samples(args.offset, args.corner), read_samples(args.sweep, args.corner)
        misses = compare(offset, sweep)
    except (CrosscheckError, RunError) as error:
        print(f"offset cross-check cannot run: {error}")
        return 2
    for seed in sorted(offset):
        print(f"seed {seed}: buffer {offset[seed]:.4f} mV, sweep {sweep.get(seed, math.nan):.4f} mV")
    for miss in misses:
        print(f"miss {miss}")
    print(f"{len(misses)} of {len(set(offset) | set(sweep))} samples missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
