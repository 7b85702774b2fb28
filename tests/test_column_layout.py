"""isfet_column layout helpers (axtrode/layout/blocks/column.py) on small hand-made canvases:
the strip's bus plan, the lone-pad area fix, the many-to-one route."""
from axtrode.layout.blocks import column as C
from axtrode.layout.canvas import Canvas
from axtrode.layout.route import _pad_half
from axtrode.layout.rules import R


def _fake_pixel():
    """Shapes where the real pixel has its extremes: met4 riser at x 3.75, capm to 55.97,
    met2 to 55.86 (pixel box 0.62..57.0 before the -0.62 shift)."""
    cv = Canvas("pix")
    cv.rect("met4", 3.75, 10.0, 4.25, 50.0, "fg")
    cv.rect("capm", 10.0, 5.0, 55.97, 20.0)
    cv.rect("met2", 40.0, 1.0, 55.86, 2.0, "vss")
    return cv


def test_strip_fits_the_column_and_keeps_pad_spacing():
    xs = C._strip(_fake_pixel(), -0.62)
    assert set(xs) == set(C.SHARED) | {f"pix{k}" for k in range(1, 9)}
    for net, (L, x) in xs.items():
        assert 0.0 <= x - R(f"route.w.{L}") / 2 and x + R(f"route.w.{L}") / 2 <= C.WIDTH
    m4 = sorted(x for L, x in xs.values() if L == "met4")
    m2 = sorted(x for L, x in xs.values() if L == "met2")
    assert m4[-1] + _pad_half("via3", "met4") + R("met4.s") <= 3.75 - 0.62 + 1e-9
    for a, b in zip(m4, m4[1:]):      # met3 pads under the via3s clear each other
        assert b - a >= 2 * _pad_half("via3", "met3") + R("met3.s") - 1e-9
    for a, b in zip(m2, m2[1:]):      # a via pad on one met2 bus clears the next bus
        assert b - a >= _pad_half("via2", "met2") + R("met2.s") + R("route.w.met2") / 2 - 1e-9
    assert m2[0] - _pad_half("via2", "met2") >= 55.86 - 0.62 + R("met2.s") - 1e-9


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
