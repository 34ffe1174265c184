"""Common-centroid check of a generated pair or mirror, from the generator's own placement."""

import math
import sys

TOLERANCE = 0.005


class CentroidError(ValueError):
    pass


def centroid(boxes):
    """Area-weighted centre (x, y) of (x1, y1, x2, y2) boxes, in um."""
    boxes = list(boxes)
    if not boxes:
        raise CentroidError("no fingers or units to take a centroid of")
    total = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes)
    if total <= 0:
        raise CentroidError("fingers or units of no area")
    x = sum((x2 - x1) * (y2 - y1) * (x1 + x2) / 2 for x1, y1, x2, y2 in boxes) / total
    y = sum((x2 - x1) * (y2 - y1) * (y1 + y2) / 2 for x1, y1, x2, y2 in boxes) / total
    return x, y


def misses(cell, tolerance=TOLERANCE):
    """One line for each matched group whose centroids lie more than tolerance apart."""
    if not cell.matched:
        raise CentroidError(f"{cell.name} names no devices whose centroids must coincide")
    found = []
    for group in cell.matched:
        unknown = [name for name in group if name not in cell.centroids]
        if unknown:
            raise CentroidError(f"{cell.name}: no centroid for {', '.join(unknown)}")
        points = [cell.centroids[name] for name in group]
        spread = max(math.dist(a, b) for a in points for b in points)
        if spread > tolerance:
            where = ", ".join(f"{name} ({x:.4f}, {y:.4f})" for name, (x, y) in zip(group, points))
            found.append(f"{cell.name}: centroids {spread * 1000:.1f} nm apart: {where}")
    return found


def main(argv=None):
    from ..primitives import build

    names = sys.argv[1:] if argv is None else argv
    if not names:
        print("usage: python3 -m northresh_cells.checks.centroid CELL [CELL ...]")
        return 2
    status = 0
    for name in names:
        try:
            found = misses(build(name))
        except ValueError as error:
            print(f"{name}: centroid check cannot run: {error}")
            status = 2
            continue
        print("\n".join(found) if found else f"{name}: centroids coincide")
        status = max(status, 1 if found else 0)
    return status


if __name__ == "__main__":
    sys.exit(main())
