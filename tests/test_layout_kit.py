"""Layout kit without the sign-off tools: rules lookups, grid, generators, placer, centroid
checker, router and the LVS report parser (on real netgen reports in tests/cases/layout)."""
from pathlib import Path

import pytest

from axtrode.layout import rules
from axtrode.layout.canvas import Canvas
from axtrode.layout.caps import cc_cap_array
from axtrode.layout.kit import _sweep
from axtrode.layout.place import cc_mos_pair, cc_pattern, centroid_mismatch, centroids
from axtrode.layout.prims import MosCore, mos
from axtrode.layout.route import RouteError, Router
from axtrode.signoff.tools import parse_lvs

CASES = Path(__file__).parent / "cases" / "layout"


def test_generators_read_the_rules_table(monkeypatch):
    base = MosCore("n", 1.0, 0.5).sd
    monkeypatch.setitem(rules.RULES, "licon.gate.s", 0.1)
    assert MosCore("n", 1.0, 0.5).sd == pytest.approx(base + 2 * (0.1 - 0.055))
    with pytest.raises(KeyError, match="no_such_rule"):
        rules.R("no_such_rule")


@pytest.mark.parametrize("name", sorted(_sweep(full=True)))
def test_every_sweep_cell_is_on_the_5nm_grid_and_has_pins(name):
    fn, meta = _sweep(full=True)[name]
    cv = fn(name)
    for r in cv.rects:
        for v in r.box():
            assert abs(round(v / 0.005) * 0.005 - v) < 1e-9, (r.layer, r.box())
    assert cv.ports and cv.devices


def test_mos_rejects_bad_sizes():
    with pytest.raises(ValueError, match="below the 5 V minimum"):
        MosCore("n", 1.0, 0.4)
    with pytest.raises(ValueError, match="does not divide"):
        MosCore("n", 1.0, 0.5, nf=3)


def test_mos_schematic_carries_fingers_multiplier_and_dummies():
    cv = mos("t", "p", 2.0, 0.5, nf=2, m=2, dummies=1)
    real = [d for d in cv.devices if d.group == "real"]
    dum = [d for d in cv.devices if d.group == "dummy"]
    assert len(real) == 4 and len(dum) == 2
    assert all(d.params == {"w": 1.0, "l": 0.5} for d in cv.devices)
    assert all(d.terms[1:] == ["B", "B", "B"] for d in dum)      # gate, source, bulk tied off
    sch = cv.schematic()
    assert sch.count("sky130_fd_pr__pfet_g5v0d10v5") == 6 and ".subckt t B D G S" in sch


def test_cc_patterns():
    assert cc_pattern(2) == ["ABBA"]
    assert cc_pattern(4, rows=2) == ["ABBA", "BAAB"]
    with pytest.raises(ValueError):
        cc_pattern(3)


@pytest.mark.parametrize("pattern", [["ABBA"], ["ABBA", "BAAB"], ["ABBAABBA"]])
def test_pair_centroids_coincide(tmp_path, pattern):
    cv = cc_mos_pair("p", "n", 1.0, 0.5, pattern=pattern)
    cv.write_gds(tmp_path / "p.gds")
    c = centroids(tmp_path / "p.gds", "p")
    assert c["GA"][3] == c["GB"][3] == sum(r.count("A") for r in pattern)
    assert centroid_mismatch(c, ("GA", "GB")) < 1e-3


def test_centroid_checker_catches_a_non_centroid_pair(tmp_path):
    cv = cc_mos_pair("p", "n", 1.0, 0.5, pattern=["AABB"], symmetric=False)
    cv.write_gds(tmp_path / "p.gds")
    assert centroid_mismatch(centroids(tmp_path / "p.gds", "p"), ("GA", "GB")) > 1.0


def test_cap_array_centroids(tmp_path):
    good = cc_cap_array("c", ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"])
    good.write_gds(tmp_path / "c.gds")
    c = centroids(tmp_path / "c.gds", "c", what="cap")
    assert c["A"][3] == c["B"][3] == 4 and c["BOT"][3] == 16        # 16 dummies on the plate
    assert centroid_mismatch(c, ("A", "B")) < 1e-3
    bad = cc_cap_array("c", ["DDDDDD", "DAABBD", "DAABBD", "DDDDDD"])
    bad.write_gds(tmp_path / "b.gds")
    assert centroid_mismatch(centroids(tmp_path / "b.gds", "c", what="cap"), ("A", "B")) > 1.0


def test_router_names_an_unroutable_net():
    cv = Canvas("r")
    cv.rect("met1", 0, 0, 0.5, 0.5, "X")
    cv.rect("met1", 5, 0, 5.5, 0.5, "X")
    for L in ("li", "met1", "met2"):   # a wall of net Y on every router layer
        cv.rect(L, 2.5, -3, 3.0, 3.5, "Y")
    rt = Router(cv, region=(-0.5, -3, 6, 3.5), margin=0.0)
    with pytest.raises(RouteError, match="'X'"):
        rt.route("X", [("met1", (0, 0, 0.5, 0.5)), ("met1", (5, 0, 5.5, 0.5))])
    assert not [r for r in cv.rects if r.net == "X" and r.layer != "met1"]   # nothing drawn


def test_router_goes_over_a_foreign_net_without_touching_it():
    cv = Canvas("r")
    cv.rect("met1", 0, 0, 0.5, 0.5, "X")
    cv.rect("met1", 5, 0, 5.5, 0.5, "X")
    cv.rect("met1", 2.5, -3, 3.0, 3.5, "Y")
    Router(cv, margin=1.0).route("X", [("met1", (0, 0, 0.5, 0.5)), ("met1", (5, 0, 5.5, 0.5))])
    xs = [r for r in cv.rects if r.net == "X" and r.layer == "met1"]
    for r in xs:      # every met1 of X keeps met1 spacing from Y
        assert r.x2 <= 2.5 - 0.14 + 1e-9 or r.x1 >= 3.0 + 0.14 - 1e-9
    assert any(r.layer == "met2" and r.x1 < 2.5 and r.x2 > 3.0 for r in cv.rects if r.net == "X")


def _case(name):
    return (CASES / f"{name}.txt").read_text(), CASES / f"{name}.json"


def test_lvs_parser_passes_a_clean_report():
    assert parse_lvs(*_case("lvs_clean"))["count"] == 0


def test_lvs_parser_fails_property_errors_under_a_match_last_line():
    txt, js = _case("lvs_property")
    assert "Circuits match uniquely" in txt
    assert parse_lvs(txt, js)["count"] > 0
    # the same report cut after the misleading "Final result" line: the JSON still fails it
    cut = txt[:txt.index("Final result")] + "Final result: Circuits match uniquely.\n"
    cut = cut.replace("Netlists match uniquely with property errors.", "Netlists match uniquely.")
    assert parse_lvs(cut, js)["count"] > 0
    # and the clean text with the property JSON fails, and without any JSON fails
    assert parse_lvs(_case("lvs_clean")[0], js)["count"] > 0
    assert parse_lvs(_case("lvs_clean")[0], None)["count"] > 0


def test_lvs_parser_fails_an_open():
    assert parse_lvs(*_case("lvs_open"))["count"] > 0


def test_symmetric_routing_mirrors_every_matched_net():
    cv = cc_mos_pair("p", "n", 1.0, 0.5, pattern=["ABBA", "BAAB"])
    xs = [r for r in cv.rects]
    axis = (min(r.x1 for r in cv.rects if r.layer == "diff") + max(r.x2 for r in cv.rects if r.layer == "diff")) / 2
    for net in ("GA", "GB", "DA", "DB", "S"):
        boxes = {(r.layer, round(r.x1, 3), round(r.y1, 3), round(r.x2, 3), round(r.y2, 3))
                 for r in xs if r.net == net}
        mirrored = {(L, round(2 * axis - x2, 3), y1, round(2 * axis - x1, 3), y2)
                    for L, x1, y1, x2, y2 in boxes}
        assert boxes == mirrored, net
