"""Latch-up distance in two-row MOS groups (LU.2/LU.3: every diffusion within 15 um of a tap).

A geometric check on the generator's own canvas (no tools): with 20 um tall pair units (the
buffer's input pairs) the diffusion edges facing the channel are > 15 um from the ring, so the
group draws a tap strip across the channel. Planted fault: the strip switched off is caught.
"""
import klayout.db as kdb
import pytest

from axtrode.layout.blocks.common import Group, dummy_core
from axtrode.layout.prims import MosCore
from axtrode.layout.rules import R


def _region(cv, layer):
    return kdb.Region([kdb.Box(*(int(round(v * 1000)) for v in r.box()))
                       for r in cv.rects if r.layer == layer]).merged()


def _worst_diff_to_tap(cv):
    """Largest distance (um) from any diffusion corner to the nearest tap."""
    diff, tap = _region(cv, "diff"), _region(cv, "tap")
    worst = 0.0
    for p in diff.each():
        for pt in p.each_point_hull():
            d = min(e.distance_abs(pt) for t in tap.each() for e in t.each_edge())
            worst = max(worst, d / 1000)
    return worst


def _group(kind, mid_tap=None):
    u = MosCore(kind, 20.0, 20.0, 1)
    dum = dummy_core(kind, 20.0, 1.5)
    row = [("dL", dum, {}), ("a", u, {"D": "da", "G": "ga", "S": "s"}),
           ("b", u, {"D": "db", "G": "gb", "S": "s"}), ("dR", dum, {})]
    return Group("t", kind, [row, list(row)], "bulk", chan=R("plan.pixel.chan"),
                 ypad=R("plan.pixel.ypad"), mid_tap=mid_tap)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_tall_two_row_group_keeps_lu_distance(kind):
    g = _group(kind)
    assert _worst_diff_to_tap(g.cv) < R("lu.tap.dist")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_planted_missing_strip_is_caught(kind):
    g = _group(kind, mid_tap=False)
    assert _worst_diff_to_tap(g.cv) > R("lu.tap.dist")
