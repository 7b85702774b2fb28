"""isfet_column layout helpers (axtrode/layout/blocks/column.py) on small hand-made canvases:
the strip's bus plan, the lone-pad area fix, the many-to-one route."""
from axtrode.layout.blocks import column as C
from axtrode.layout.canvas import Canvas
import pytest

from axtrode.layout.route import RouteError, _pad_half
from axtrode.layout.rules import R


def _fake_pixel(met2_x2=54.06):
    """Shapes where the real pixel has its extremes: met4 riser at x 3.75, capm to 55.97,
    met2 to 54.06 (pixel box 0.62..57.0 before the -0.62 shift)."""
    cv = Canvas("pix")
    cv.rect("met4", 3.75, 10.0, 4.25, 50.0, "fg")
    cv.rect("capm", 10.0, 5.0, 55.97, 20.0)
    cv.rect("met2", 40.0, 1.0, met2_x2, 2.0, "vss")
    return cv


def test_strip_fits_the_column_and_keeps_pad_spacing():
    xs, shields = C._strip(_fake_pixel(), -0.62)
    assert set(xs) == set(C.SHARED) | {f"pix{k}" for k in range(1, 9)}
    for net, (L, x) in xs.items():
        assert 0.0 <= x - R(f"route.w.{L}") / 2 and x + R(f"route.w.{L}") / 2 <= C.WIDTH
    m4 = sorted(x for L, x in xs.values() if L == "met4")
    m2 = sorted([x for L, x in xs.values() if L == "met2"] + shields)
    assert m4[-1] + _pad_half("via3", "met4") + R("met4.s") <= 3.75 - 0.62 + 1e-9
    for a, b in zip(m4, m4[1:]):      # met3 pads under the via3s clear each other
        assert b - a >= 2 * _pad_half("via3", "met3") + R("met3.s") - 1e-9
    for a, b in zip(m2, m2[1:]):      # a via pad on one met2 bus clears the next bus
        assert b - a >= _pad_half("via2", "met2") + R("met2.s") + R("route.w.met2") / 2 - 1e-9
    assert m2[0] - _pad_half("via2", "met2") >= 54.06 - 0.62 + R("met2.s") - 1e-9


def test_strip_order_shields_the_clocks_from_the_outputs_and_the_pixel():
    """issue 30: pixel edge | vss | outputs | vss | clocks | ... | vss at the column edge."""
    xs, shields = C._strip(_fake_pixel(), -0.62)
    outs = [xs[f"pix{k}"][1] for k in range(1, 9)]
    clk = [xs[c][1] for c in C.CLOCKS]
    assert min(shields) < min(outs)                                     # between the pixel and the outputs
    assert any(max(outs) < x < min(clk) for x in shields)               # between outputs and clocks
    assert any(x > max(clk) for x in shields)                           # at the column edge
    assert all(xs[c][0] == "met2" for c in C.CLOCKS)


def test_strip_drops_the_free_track_then_the_edge_shield_and_fails_past_that():
    base = _fake_pixel()
    xs0, sh0 = C._strip(base, -0.62)
    xs1, sh1 = C._strip(_fake_pixel(54.06 + 0.45), -0.62)              # one track less
    assert len(sh1) == len(sh0) and xs1["phi1b"][1] - xs1["phi1"][1] == xs0["phi1b"][1] - xs0["phi1"][1]
    xs2, sh2 = C._strip(_fake_pixel(54.06 + 0.9), -0.62)               # two less: no edge shield
    assert len(sh2) == len(sh0) - 1 and max(sh2) < xs2["phi1"][1]
    with pytest.raises(RouteError):
        C._strip(_fake_pixel(54.06 + 1.35), -0.62)                     # the inner shield would go


def test_fix_min_area_grows_a_lone_pad_away_from_a_neighbour():
    cv = Canvas("t")
    cv.rect("met3", 0.0, 0.0, 0.38, 0.38, "a")
    cv.rect("met3", -1.0, 0.68, 1.0, 1.0, "b")       # 0.30 above the pad: it cannot grow up
    assert C.fix_min_area(cv, layers=("met3",)) == 1
    grown = [r for r in cv.rects if r.net == "a"]
    y1 = min(r.y1 for r in grown)
    y2 = max(r.y2 for r in grown)
    assert (y2 - y1) * 0.38 >= R("met3.area") - 1e-9
    assert y2 <= 0.38 + 1e-9


def test_route_any_joins_the_cheapest_terminal_to_the_bus():
    cv = Canvas("t")
    near = ("met1", (4.0, 1.0, 4.3, 1.3))
    far = ("met1", (0.0, 1.0, 0.3, 1.3))
    bus = cv.rect("met2", 6.0, 0.0, 6.2, 3.0, "n")
    cv.rect("met1", *near[1], "n")
    cv.rect("met1", *far[1], "n")
    n0 = len(cv.rects)
    assert C.route_any(cv, "n", [far, near], ("met2", bus.box()), (-0.5, -0.5, 7.0, 3.5))
    new = cv.rects[n0:]
    assert new and min(r.x1 for r in new) >= 3.5          # from the near terminal only


def test_clock_stub_runs_under_a_tied_vss_strip_across_every_bus():
    cv = Canvas("t")
    pin = (10.0, 4.83, 11.3, 5.17)
    cv.rect("li", *pin, "phi1")
    shields = [12.0, 14.8]
    for x in shields:
        cv.rect("met2", x - 0.1, 0.0, x + 0.1, 10.0, "vss")
    for k, x in enumerate((12.45, 12.9, 13.35)):
        cv.rect("met2", x - 0.1, 0.0, x + 0.1, 10.0, f"pix{k + 1}")
    C.clock_stub(cv, "phi1", pin, 15.45, shields)
    s = max((r for r in cv.rects if r.layer == "met1" and r.net == "vss"), key=lambda r: r.x2 - r.x1)
    li = [r for r in cv.rects if r.layer == "li" and r.net == "phi1" and r.x2 > 15.0]
    assert li and s.x1 <= pin[0] + 1e-9 and s.y1 < li[0].y1 and s.y2 > li[0].y2
    # every output bus the stub passes under lies over the strip
    assert all(s.x1 < x < s.x2 for x in (12.45, 12.9, 13.35, 14.8))
    ties = [r for r in cv.rects if r.layer == "via" and r.net == "vss"]
    assert len(ties) == 2                                        # one per shield over it
    # the climb at the bus is the clock's own, one spacing past the strip
    climb = [r for r in cv.rects if r.layer == "met1" and r.net == "phi1"]
    assert climb and min(r.x1 for r in climb) - s.x2 >= R("met1.s") - 1e-9


def test_clock_stub_with_a_foreign_met1_in_its_way_fails():
    cv = Canvas("t")
    pin = (10.0, 4.83, 11.3, 5.17)
    cv.rect("li", *pin, "phi1")
    cv.rect("met2", 11.9, 0.0, 12.1, 10.0, "vss")
    cv.rect("met1", 12.5, 4.9, 12.8, 5.2, "pix1")
    with pytest.raises(RouteError, match="no room"):
        C.clock_stub(cv, "phi1", pin, 13.5, [12.0])
