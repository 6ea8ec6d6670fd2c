"""The distance from N+ Activ to substrate ties, on small drawn cases and on the drawn interpolator."""

import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

from baltrack import latchup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def draw(path, shapes):
    """A one-cell layout of (layer, x1, y1, x2, y2) boxes in um, layers by latchup.LAYERS name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, *box in shapes:
        top.shapes(layout.layer(*latchup.LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2), ("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def test_a_strip_reaching_past_the_limit_from_a_tie(tmp_path):
    # a tie at x 0 to 1 and an N+ strip from x 5 to 30: its far end is 29 um away
    path = draw(tmp_path / "strip.gds", tie(0, 0, 1, 1) + [("activ", 5, 0, 30, 1)])
    assert latchup.farthest(path) == 29.0
    assert latchup.parts_beyond(path, 20.0) == [(21.0, 0.0, 30.0, 1.0)]
    assert latchup.parts_beyond(path, 29.0) == []


def test_a_strip_within_the_limit(tmp_path):
    path = draw(tmp_path / "near.gds", tie(0, 0, 1, 1) + [("activ", 5, 0, 15, 1)])
    assert latchup.farthest(path) == 14.0
    assert latchup.parts_beyond(path, 20.0) == []


def test_the_farthest_strip_is_found_in_either_order(tmp_path):
    near, far = ("activ", 5, 0, 15, 1), ("activ", 5, 10, 35, 11)
    for name, order in (("a.gds", [near, far]), ("b.gds", [far, near])):
        path = draw(tmp_path / name, tie(0, 0, 1, 1) + order)
        # the far strip's end at (35, 11) lies 34 um along x and 10 um up from the tie's
        # corner at (1, 1), 35.44 um away
        assert latchup.farthest(path) == 35.5
        assert latchup.parts_beyond(path, 35.4) != []
        assert latchup.parts_beyond(path, 35.5) == []


def test_p_activ_in_nwell_is_no_tie_and_n_activ_in_nwell_is_not_measured(tmp_path):
    shapes = tie(0, 0, 1, 1) + [("activ", 5, 0, 30, 1)]
    # a p+ box in NWell beside the strip's far end, and an N+ box in that NWell far from any tie
    shapes += [("nwell", 24, 2, 60, 10), ("activ", 26, 4, 28, 6), ("psd", 25.9, 3.9, 28.1, 6.1),
               ("activ", 50, 4, 58, 6)]
    path = draw(tmp_path / "well.gds", shapes)
    assert latchup.farthest(path) == 29.0


def test_pwell_block_leaves_no_substrate(tmp_path):
    shapes = tie(0, 0, 1, 1) + [("activ", 5, 0, 15, 1), ("activ", 5, 20, 60, 21), ("pwell_block", 4, 19, 61, 22)]
    path = draw(tmp_path / "block.gds", shapes)
    assert latchup.farthest(path) == 14.0


def test_swapping_the_implant_swaps_tie_and_strip(tmp_path):
    # the long strip now carries pSD and is the tie; the small box is the N+ Activ, whose
    # far edge is 5 um from it
    shapes = [("activ", 0, 0, 1, 1), ("activ", 5, 0, 30, 1), ("psd", 4.9, -0.1, 30.1, 1.1)]
    path = draw(tmp_path / "swapped.gds", shapes)
    assert latchup.farthest(path) == 5.0


def test_no_tie_at_all_is_infinitely_far(tmp_path):
    path = draw(tmp_path / "none.gds", [("activ", 5, 0, 30, 1)])
    assert latchup.farthest(path) == math.inf
    assert latchup.parts_beyond(path, 20.0) == [(5.0, 0.0, 30.0, 1.0)]


def test_missing_garbled_or_empty_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        latchup.farthest(str(tmp_path / "absent.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(ValueError):
        latchup.farthest(str(garbled))
    only_tie = draw(tmp_path / "tie_only.gds", tie(0, 0, 1, 1))
    with pytest.raises(ValueError):
        latchup.farthest(only_tie)


def test_the_drawn_interpolator_has_a_tie_within_20_um_of_every_n_activ(tmp_path):
    gds = tmp_path / "phase_interpolator.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "phase_interpolator.py"), str(gds)],
                   check=True, cwd=ROOT)
    assert latchup.parts_beyond(str(gds), 20.0) == []
    assert latchup.farthest(str(gds)) <= 20.0
