"""Distance from each part of N+ Activ in the substrate to the nearest substrate tie.

The kit's latch-up rule LU.b asks that no part of N+ Activ in PWell lie more than
20 um from a p+ tie in PWell. The kit's KLayout deck flags a shape of N+ Activ only
when no part of it comes that near a tie, so a long shape with one end near a tie
passes there; this measures every part. Layers and regions follow the deck's
derivations: PWell is the layout's extent less NWell and the PWell block, N+ Activ is
Activ outside pSD and the nSD block, and a tie is Activ under pSD in PWell. The
deck grows ties by octagons, which reach 8% past the distance on some diagonals;
here they grow by a 64-gon with its corners on the circle, so a part that is
flagged may lie within the distance by at most 0.12% of it, and none that is
passed lies beyond it. Distances are given in 0.5 um steps, rounded up.

    python3 -m baltrack.latchup LAYOUT.gds [LIMIT_UM]
"""

import math
import os
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 0), "nwell": (31, 0), "pwell_block": (46, 21)}
STEP_UM = 0.5
LIMIT_UM = 20.0
# farther than this the answer is "no tie near", however far
REACH_UM = 500.0


def _regions(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(name):
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    activ = region("activ")
    pwell = db.Region(top.bbox()) - region("nwell") - region("pwell_block")
    n_activ = (activ - region("psd") - region("nsd_block")) & pwell
    ties = activ & region("psd") & pwell
    if n_activ.is_empty():
        raise ValueError(f"{path}: no N+ Activ in PWell to measure")
    return layout.dbu, n_activ, ties


CORNERS = 64


def _grown(ties, distance_um, dbu):
    """The ties grown by distance_um in every direction, never farther."""
    radius = distance_um / dbu
    disc = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / CORNERS)),
                                int(radius * math.sin(2 * math.pi * k / CORNERS))) for k in range(CORNERS)])
    grown = db.Region()
    for polygon in ties.each():
        grown.insert(polygon.minkowski_sum(disc, True))
    return grown.merged()


def _far(n_activ, ties, distance_um, dbu):
    return n_activ - _grown(ties, distance_um, dbu)


def parts_beyond(path, limit_um=LIMIT_UM):
    """Parts of N+ Activ in PWell farther than limit_um from every tie, as boxes in um,
    (x1, y1, x2, y2), from left to right."""
    dbu, n_activ, ties = _regions(path)
    far = _far(n_activ, ties, limit_um, dbu)
    return sorted((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                  for box in (polygon.bbox() for polygon in far.each()))


def farthest(path):
    """The distance in um, in 0.5 um steps, within which every part of N+ Activ in PWell
    has a tie; infinity where some part has none within REACH_UM."""
    dbu, n_activ, ties = _regions(path)
    if ties.is_empty():
        return math.inf
    # halve the steps between the last distance that left a part out and the first that took all in
    low, high = 0, int(REACH_UM / STEP_UM)
    if not _far(n_activ, ties, high * STEP_UM, dbu).is_empty():
        return math.inf
    while high - low > 1:
        middle = (low + high) // 2
        if _far(n_activ, ties, middle * STEP_UM, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high * STEP_UM


def main(argv):
    if not argv or len(argv) > 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    limit = float(argv[1]) if len(argv) > 1 else LIMIT_UM
    distance = farthest(argv[0])
    print(f"farthest N+ Activ from a substrate tie: {distance:g} um (limit {limit:g} um)")
    for box in parts_beyond(argv[0], limit):
        print("beyond the limit: ({:.3f}, {:.3f}) to ({:.3f}, {:.3f})".format(*box))
    return 0 if distance <= limit else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
