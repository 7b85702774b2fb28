"""Issue 36's rows of the pixel: the loop margins held at every bench Cp of spec
electrolyte.cp_scales (the least counts), and the hold-drift Monte Carlo rows held over 30 s and
60 s of one deck at 85 C and over 10 minutes at the LAMP corners (make characterize only).
No simulation here: the decks are captured or their waveforms made up."""
from pathlib import Path

import numpy as np
import pytest
import yaml

from axtrode import corners, ngspice, spec
from axtrode.benchlib import pixel as px

ROWS = {r.parameter: r for r in spec.load() if r.block == "isfet_pixel"}
# the guard design before the Cs multiplier (a committed fixture): what issue 36's attempts change
GUARD = (Path(__file__).parent / "cases" / "pixel_attempts" / "guard_pixel.spice").read_text()


# ---------------------------------------------------------------- loop margins over Cp
def _per(values):
    return {s: (v, None) for s, v in values}


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_is_the_least_in_either_order(order):
    vals = [(0.8, 57.6), (1.0, 54.9), (1.2, 52.1)][::order]
    v, s, err = px.least_margin(_per(vals))
    assert (v, s, err) == (52.1, 1.2, None)          # max would be 57.6: a swap is caught


@pytest.mark.parametrize("row", ["sense_phase_margin", "reset_phase_margin"])
@pytest.mark.parametrize("at", [0, 1, 2])
def test_one_cp_scale_just_past_the_limit_fails_the_row(row, at):
    """One Cp scale at 44.99 deg (the limit is >= 45), the others far inside: the row fails; at
    45.00 it passes."""
    lim = ROWS[row].limit_min
    for bad, ok in ((lim - 0.01, False), (lim, True)):
        vals = [(s, bad if i == at else lim + 10) for i, s in enumerate(px.cp_scales())]
        v, s, err = px.least_margin(_per(vals))
        assert err is None and s == px.cp_scales()[at] and ROWS[row].holds(v) is ok


def test_a_cp_scale_without_a_margin_leaves_the_row_unmeasured():
    per = {0.8: (60.0, None), 1.0: (None, "SimError: no unity-gain crossing"), 1.2: (61.0, None)}
    v, s, err = px.least_margin(per)
    assert v is None and "Cp x1" in err and "no unity-gain crossing" in err
    assert px.least_margin({}) == (None, None, "no Cp scale run")


def test_the_stability_deck_holds_every_cp_of_the_spec(monkeypatch):
    """The deck's Cp lines are the design Cp at each of spec electrolyte.cp_scales, a reset and a
    sense pixel at each (one place: the spec); the deck is captured, not run."""
    decks = []

    def fake_run(deck, name, *a, **k):
        decks.append(deck)
        raise ngspice.SimError("captured")
    monkeypatch.setattr(px.ngspice, "run", fake_run)
    recs = px._stability_corner(corners.by_name("tt_27C_3v3"), px.netlist_for("schematic"), "schematic")
    assert [r["value"] for r in recs] == [None, None]          # a deck that did not run is no figure
    scales = yaml.safe_load(spec.SPEC_FILE.read_text())["electrolyte"]["cp_scales"]
    cps = sorted(float(l.split()[-1].rstrip("f")) for l in decks[0].splitlines() if l.startswith("cp"))
    want = sorted(round(px.sizes()["cp_fF"] * s, 6) for s in scales for _ in range(2))
    assert cps == pytest.approx(want)


@pytest.mark.parametrize("bad", [[0.8, 1.2], [], "0.8, 1, 1.2", [0.8, 1.0, -1.2], [0.8, True, 1.0], None])
def test_garbled_cp_scales_name_the_file_and_field(monkeypatch, bad):
    monkeypatch.setattr(px, "electrolyte", lambda: {"cp_scales": bad})
    with pytest.raises(spec.SpecError, match=r"spec\.yaml: field 'electrolyte\.cp_scales'"):
        px.cp_scales()
    recs = px._stability_corner(corners.by_name("tt_27C_3v3"), px.netlist_for("schematic"), "schematic")
    assert all(r["value"] is None and "cp_scales" in r["error"] for r in recs)


# ---------------------------------------------------------------- hold rows
def _slopes(n_win, worst_at, worst, rest=0.5, n=30):
    """windows x samples, every sample alike in a window: the window's statistic is |mean|."""
    s = np.full((n_win, n), rest)
    s[worst_at] = worst
    return s


@pytest.mark.parametrize("param,end", [("leakage_drift_mc", px.HOLD_S), ("leakage_drift_mc_60s", px.HOLD_60_S),
                                       ("leakage_drift_mc_10min", px.LAMP_HOLD_S)])
@pytest.mark.parametrize("where", ["first", "middle", "last"])
def test_one_window_just_past_the_limit_fails_the_hold_row(param, end, where):
    nw = len(px.hold_windows(end))
    at = {"first": 0, "middle": nw // 2, "last": nw - 1}[where]
    lim = ROWS[param].limit_max
    for worst, ok in ((lim + 1e-4, False), (lim, True)):
        sl = _slopes(nw, at, worst)
        law = {"figure_mV_per_s": worst}
        r = px.mc_row_record(param, "schematic", "mc_x", sl, np.full(30, 100.0), law, 1, end)
        assert r["value"] == pytest.approx(worst) and ROWS[param].holds(r["value"]) is ok
        assert r["detail"]["worst_window_s"] == [round(x, 4) for x in px.hold_windows(end)[at]]


def test_a_sample_that_does_not_follow_the_step_leaves_the_hold_row_unmeasured():
    nw = len(px.hold_windows(px.HOLD_60_S))
    r = px.mc_row_record("leakage_drift_mc_60s", "extracted", "mc_x", _slopes(nw, 0, 0.1),
                         np.r_[np.full(29, 100.0), 79.0], {"figure_mV_per_s": 0.1}, 1, px.HOLD_60_S)
    assert r["value"] is None and "1 sample(s) not tracking" in r["error"]


def test_the_30_s_and_60_s_rows_read_their_own_windows_of_one_deck(monkeypatch, tmp_path):
    """A made-up hold: 0.5 mV/s until 30 s, then 2 mV/s. The 30 s row sees 0.5, the 60 s row 2.0
    (the two ends swapped would give 2.0 to both); every pixel then follows the 100 mV step."""
    n, hold = 3, px.HOLD_60_S
    t = np.arange(0.0, hold + 0.3, 1e-3)
    out = 2.0 + 1e-3 * np.where(t < 30.0, 0.5 * t, 15.0 + 2.0 * (t - 30.0))
    out = out + np.where(t > hold + 0.011, 0.1, 0.0)
    mid, fg = np.full_like(t, 2.3), np.full_like(t, 2.3)
    data = np.column_stack([t] + [out] * n + [mid] * n + [fg] * n)
    monkeypatch.setattr(px.ngspice, "run", lambda deck, name, *a, **k: ({}, ""))
    monkeypatch.setattr(px, "_wr", lambda path: data)
    monkeypatch.setattr(px.leaklaw, "ms1", lambda text: ("mid", "m"))
    got = px._hold_chunk(corners.by_name("tt_85C_3v3"), px.netlist_for("schematic"), n, 1, hold,
                         ends=(px.HOLD_S, px.HOLD_60_S))
    sub = got[4]
    f30 = px.drift_stats(sub[px.HOLD_S][0], px.HOLD_S)["figure_mV_per_s"]
    f60 = px.drift_stats(sub[px.HOLD_60_S][0], px.HOLD_60_S)["figure_mV_per_s"]
    assert f30 == pytest.approx(0.5, abs=1e-3) and f60 == pytest.approx(2.0, abs=0.01)
    assert sub[px.HOLD_S][0].shape == (len(px.hold_windows(px.HOLD_S)), n)
    assert np.allclose(got[1], 100.0, atol=1.0)     # the step, plus 0.3 s of the 2 mV/s drift


def test_a_window_end_past_the_deck_s_hold_is_refused():
    with pytest.raises(ValueError, match="hold windows ending"):
        px._hold_chunk(corners.by_name("tt_85C_3v3"), px.netlist_for("schematic"), 2, 1, 10.0, ends=(30.0,))


def test_the_rows_state_the_holds_the_bench_runs():
    """Each hold row's conditions name its deck's hold (one fact, the bench's constant)."""
    assert "held 30 s" in ROWS["leakage_drift_mc"].conditions and px.HOLD_S == pytest.approx(30.001)
    assert "held 60 s" in ROWS["leakage_drift_mc_60s"].conditions and px.HOLD_60_S == pytest.approx(60.001)
    assert "held 600 s" in ROWS["leakage_drift_mc_10min"].conditions and px.LAMP_HOLD_S == pytest.approx(600.001)
    assert [p for p, _, _ in px.MC_ROWS] == ["leakage_drift_mc", "leakage_drift_mc_60s"]


def test_the_10_minute_row_is_held_by_the_full_run_only():
    r = ROWS["leakage_drift_mc_10min"]
    assert r.views_in("ci") == [] and r.views_in("full") == ["schematic", "extracted"]
    assert r.required_corners("full") == ["mc_" + c.name for c in corners.lamp_corners()]
    assert {c.temp for c in corners.lamp_corners()} == {65.0}
    assert px.lamp_mc_corners("ci") == [] and px.lamp_mc_corners("full") == [c.name for c in corners.lamp_corners()]


def test_without_an_extracted_netlist_every_hold_row_is_unmeasured(monkeypatch, tmp_path):
    monkeypatch.setattr(px, "PEX", tmp_path / "absent.spice")
    for mode, want in (("ci", {"leakage_drift_mc", "leakage_drift_mc_60s"}),
                       ("full", {"leakage_drift_mc", "leakage_drift_mc_60s", "leakage_drift_mc_10min"})):
        recs = [r for r in px.bench_leakage(mode, "extracted", corners=[]) if r["corner"].startswith("mc_")]
        assert {r["parameter"] for r in recs} == want
        assert all(r["value"] is None and r["error"] == "no extracted netlist" for r in recs)
        lamp = {r["corner"] for r in recs if r["parameter"] == "leakage_drift_mc_10min"}
        assert lamp == {"mc_" + c.name for c in corners.lamp_corners()} if mode == "full" else not lamp


@pytest.mark.parametrize("bad", ["full", [], ["ci", "nightly"], [None]])
def test_a_garbled_modes_field_names_the_file_and_field(tmp_path, bad):
    data = yaml.safe_load(spec.SPEC_FILE.read_text())
    row = next(r for r in data["parameters"] if r["parameter"] == "leakage_drift_mc_10min")
    row["modes"] = bad
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(spec.SpecError, match=r"spec\.yaml: .*leakage_drift_mc_10min.*field 'modes'"):
        spec.load(p)


@pytest.mark.parametrize("bad", [{"tt_65C_3v3": {"process": "nokit", "temp": 65, "vdd": 3.3}},
                                 {"tt_65C_3v3": {"process": "tt", "temp": 66, "vdd": 3.3}},
                                 {"tt_65C_3v3": {"process": "tt", "temp": "hot", "vdd": 3.3}}, {}, None])
def test_garbled_lamp_corners_name_the_file_and_field(tmp_path, bad):
    data = yaml.safe_load(corners.CORNERS_FILE.read_text())
    data["lamp"] = bad
    p = tmp_path / "corners.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(corners.CornerError, match=r"corners\.yaml: .*lamp"):
        corners.lamp_corners(p)


def test_a_diode_load_on_a_storage_plate_is_not_a_unity_tie():
    """The Cs multiplier of issue 36's attempts hangs a pfet diode (gate = drain = a MIM plate) on
    three Cs units: only a clocked switch closes the guard's loop, so vxg-vx stays the one tie."""
    from axtrode.benchlib import pixel_attempts as A
    text = A.variant(GUARD, "cs_mult")
    assert px.unity_ties(text) == [("vxg", "vx")] and px.storage_nodes(text) == ("vxg", "vx")
    unclocked = text.replace("XMS4 vxg phi1b vx mid", "XMS4 vxg vss vx mid")
    with pytest.raises(ngspice.SimError, match="offset-storage node"):
        px.storage_nodes(unclocked)


def test_the_cs_multiplier_attempt_changes_what_it_says():
    from axtrode.benchlib import pixel_attempts as A
    import re
    landed = GUARD
    out = A.variant(landed, "cs_mult_guard_20", "here")
    m = A.MULT
    assert len(re.findall(r"(?m)^XCs_\d+ vxg y ", out)) == m["units"]
    assert len(re.findall(r"(?m)^XCs_\d+ vxg mid ", out)) == len(re.findall(r"(?m)^XCs_", landed)) - m["units"]
    tail = lambda t, d: int(re.search(rf"(?m)^XMN{d} \S+ ibias .* m=(\d+) ", t).group(1))
    assert tail(out, "R") + tail(out, "A") == tail(landed, "R")          # the amp's tail taken from the guard's
    assert re.search(r"(?m)^XMG5 o2 fg gt vss \S+ w=20 l=10 ", out)
    w6 = float(re.search(r"(?m)^XMG6 vx vxg gt vss \S+ w=(\S+) ", out).group(1))
    assert w6 / 20 == pytest.approx(29.74 / 30, rel=1e-3)         # the base's MG6/MG5
    assert re.search(r"(?m)^XMA1 a mid ta vss ", out) and re.search(r"(?m)^XMA2 y vxg ta vss ", out)
    with pytest.raises(A.AttemptError, match=r"here: no guard tail"):
        A.variant(re.sub(r"(?m)^XMNR .*\n", "", landed), "cs_mult", "here")
    with pytest.raises(A.AttemptError, match=r"here: 3 offset-storage units"):
        A.variant(re.sub(r"(?m)^XCs_[456] .*\n", "", landed), "cs_mult", "here")


def test_a_row_the_mode_does_not_hold_fails_no_demand_there_and_does_in_the_full_run():
    """Brief table row 5 names the 10-minute row, which make characterize alone holds: CI's list is
    not failed by its absence; the full run's is, and a figure of it that fails counts anywhere."""
    from axtrode import check, unmet
    rows = spec.load()
    d = next(x for x in unmet.load_brief() if x["id"] == "table_row_5")
    key = "isfet_pixel/leakage_drift_mc_10min"
    for mode, met in (("ci", True), ("full", False)):
        names = unmet._names(rows, mode)
        assert (key in names["not_held"]) is (mode == "ci")
        ok, why, bad, other = unmet.demand_status(d, [], {}, names)
        assert (key in why) is not met
    s = {"block": "isfet_pixel", "parameter": "leakage_drift_mc_10min", "pass": False}
    ok, why, bad, other = unmet.demand_status(d, [s], {}, unmet._names(rows, "ci"))
    assert not ok and key in bad


def test_the_multiplier_off_fault_puts_the_multiplied_units_back_on_mid():
    """The planted fault of issue 36 changes exactly the units on y, and names what it cannot find."""
    from axtrode.faultlib import pixel_faults as F
    import re
    real = px.netlist.render(px.CELL).read_text()
    n_y = len(re.findall(r"(?m)^XCs_\d+ vxg y ", real))
    assert n_y == px.sizes()["cs_y_units"] > 0
    out = F.multiplier_off(real)
    assert not re.findall(r"(?m)^XCs_\d+ vxg y ", out)
    assert len(re.findall(r"(?m)^XCs_\d+ vxg mid ", out)) == px.sizes()["cs_units"]
    assert out.replace("vxg mid", "vxg y") != real          # only the Cs lines moved
    with pytest.raises(ValueError, match="no Cs unit on the multiplier's output y"):
        F.multiplier_off(GUARD)
