"""The column's hold with the law and its Monte Carlo row (axtrode/benchlib/column.py, issue 30):
the statistic, the law's cross-check and the unanswered step, on synthetic slopes (no simulation)."""
import numpy as np
import pytest

from axtrode import spec
from axtrode.benchlib import column as col
from axtrode.benchlib import leaklaw


def _row():
    return next(r for r in spec.load() if r.key == ("isfet_column", "unselected_drift_mc"))


def test_law_figure_is_the_largest_row_not_the_least_in_both_orders():
    a = (np.zeros(3), np.array([0.01, -0.30, 0.02]), 0.0)
    b = (np.zeros(3), np.array([0.05, 0.04, -0.03]), 0.0)
    for rl in ({1: a, 2: b}, {1: b, 2: a}):
        fig, per = col.law_figure(rl)
        assert fig == pytest.approx(0.30) and min(per.values()) == pytest.approx(0.05)


def _fake(monkeypatch, slopes, pred, resp=None):
    def hold_mc(corners, net, ncol, seed, reltol=col.H_RELTOL):
        n = slopes.shape[1]
        r = np.full(n, col.H_STEP_MV) if resp is None else resp
        law = {"k_per_s": 0.33, "g_S": 9.4e-14, "vfg_V": 2.7, "cf_fF": 284.65}
        return {c.name: (slopes, r, pred, np.zeros(n), law) for c in corners}
    monkeypatch.setattr(col, "hold_mc", hold_mc)
    return col._hold_mc("net", "schematic", "ci")


def test_statistic_is_abs_mean_plus_3_sigma_ddof1_worst_window(monkeypatch, tmp_path):
    rng = np.random.default_rng(1)
    s = rng.normal(0.1, 0.05, size=(30, 32))
    s[7] += 0.2                                   # window 7 the worst
    recs = _fake(monkeypatch, s, s)
    w = s[7]
    want = abs(w.mean()) + 3 * w.std(ddof=1)
    assert len(recs) == len(_row().required_corners("ci")) and all(r["value"] == pytest.approx(want) for r in recs)
    assert all(r["detail"]["worst_window_index"] == 7 and "error" not in r for r in recs)
    assert {r["corner"] for r in recs} == set(_row().required_corners("ci"))


def test_a_law_that_disagrees_makes_the_figure_fail(monkeypatch):
    s = np.full((30, 32), 0.2) + np.linspace(0, 0.01, 32)
    recs = _fake(monkeypatch, s, s * 2.0)          # the law says twice the slope
    assert all(r["error"].startswith("law cross-check") for r in recs)


def test_a_pixel_not_answering_the_step_is_unmeasured(monkeypatch):
    s = np.full((30, 32), 0.2) + np.linspace(0, 0.01, 32)
    resp = np.full(32, col.H_STEP_MV)
    resp[5] = 0.0
    recs = _fake(monkeypatch, s, s, resp)
    assert all(r["value"] is None and "not tracking" in r["error"] for r in recs)


def test_a_failed_deck_is_a_fail_on_its_corner(monkeypatch):
    def hold_mc(corners, net, ncol, seed, reltol=col.H_RELTOL):
        return {c.name: RuntimeError("deck died") for c in corners}
    monkeypatch.setattr(col, "hold_mc", hold_mc)
    recs = col._hold_mc("net", "schematic", "ci")
    assert recs and all(r["value"] is None and "deck died" in r["error"] for r in recs)


def test_ci_holds_the_schematic_view_and_the_full_run_both():
    r = _row()
    assert r.views_in("ci") == ["schematic"] and r.views_in("full") == ["schematic", "extracted"]
    assert col._mc_columns("ci") * col.ROWS >= 30


def test_ci_runs_no_extracted_column_monte_carlo(monkeypatch):
    monkeypatch.setattr(col, "_hold_mc", lambda *a: pytest.fail("the extracted Monte Carlo ran in CI"))
    monkeypatch.setattr(col, "netlist_for", lambda view: "net")
    assert col.bench_hold_mc("ci", "extracted") == []
