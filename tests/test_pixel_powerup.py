"""Issue 43: the pixel's hold drift after power-up and after a reset that follows a hold
(benchlib/pixel_powerup, spec rows powerup_drift_mc and reset_after_hold_drift_mc with the 100 us
window, and the *_datasheet_reset rows with the datasheet's reset lengths, spec pixel_reset). No long
simulation: the deck text is read, the waveforms are made up (ngspice.run and the waveform reader
replaced), and one tiny deck (2 pixels, 2 s holds) checks that the deck runs from an unpowered t = 0."""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from axtrode import corners, ngspice, spec
from axtrode.benchlib import pixel as px
from axtrode.benchlib import pixel_powerup as pu

ROWS = {r.parameter: r for r in spec.load() if r.block == "isfet_pixel"}
C = corners.by_name("tt_85C_3v3")


def _pwl(text, src):
    """(times, values) of the pwl source named `src` in the deck text."""
    m = re.search(rf"(?im)^{src}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text)
    assert m, f"no pwl source {src}"
    v = [ngspice._spice_value(x) for x in m.group(1).split()]
    return np.array(v[0::2]), np.array(v[1::2])


@pytest.fixture(scope="module")
def deck_text():
    return pu.deck(C, px.netlist_for("schematic"), 3, 7)[0]


# ---------------------------------------------------------------- the deck
def test_every_supply_like_source_ramps_from_zero_in_10_us(deck_text):
    vref = C.vdd - px.sizes()["vref_below_vdd_V"]
    ib = px.sizes()["ibias_nA"] * 1e-9
    for src, val in [("vdd", C.vdd), ("vref", vref), ("vre", pu.RE_V)] + [(f"ib{k}", ib) for k in (1, 2, 3)]:
        t, v = _pwl(deck_text, src)
        assert list(t) == [0.0, pytest.approx(10e-6)] and v[0] == 0.0 and v[-1] == pytest.approx(val), src
    assert not re.search(r"(?im)^(vdd|vref|vre|ib\d+)\s+\S+\s+\S+\s+dc\b", deck_text)   # no DC supply left


def test_phi1_follows_vdd_from_zero_falls_at_110_us_and_resets_100_us_after_the_first_hold(deck_text):
    t, v = _pwl(deck_text, "vp1")
    tb, vb = _pwl(deck_text, "vp1b")
    assert list(t) == list(tb)
    vdd = C.vdd * np.minimum(t / pu.RAMP_S, 1.0)
    assert np.allclose(v + vb, vdd)                                # phi1b = vdd - phi1 at every point
    want = [(0, 0), (10e-6, C.vdd), (110e-6, C.vdd), (111e-6, 0),
            (110e-6 + 60, 0), (110e-6 + 60 + 1e-6, C.vdd), (210e-6 + 60, C.vdd), (211e-6 + 60, 0)]
    assert np.allclose(t, [a for a, _ in want], rtol=0, atol=1e-12) and np.allclose(v, [b for _, b in want])
    # between the points the pwl is linear: phi1 = vdd through the ramp, phi1b = 0
    tm = pu.timing()
    assert tm["t_open1"] == pytest.approx(110e-6) and tm["t_open2"] == pytest.approx(60 + 210e-6)


def test_the_step_comes_after_the_second_hold_and_the_deck_runs_from_an_unpowered_op(deck_text):
    tm = pu.timing()
    t, v = _pwl(deck_text, "vchem1")
    assert t[1] == pytest.approx(tm["t_open2"] + 30 + 0.01) and v[1] == 0.0
    assert v[-1] * px.sizes()["gain_design"] * 1e3 == pytest.approx(px.STEP_MV, rel=1e-4)
    tran = next(l for l in deck_text.splitlines() if l.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(tm["t_end"]) and tm["t_end"] == pytest.approx(90.3002, abs=1e-4)
    assert "uic" not in tran                     # the op at t = 0 (every source 0) is the waveform's first row
    assert re.search(r"(?im)^\.lib .* tt_mm$", deck_text)                   # mismatch: the *_mm section
    assert px.MC_OPTS in deck_text and ".option seed=7" in deck_text and "gmin=1e-22" in deck_text
    mid = px.leaklaw.ms1(px.netlist_for("schematic").read_text())[0]
    assert f"v(x3.xw.{mid})" in deck_text and "v(fg3)" in deck_text and "v(vdd)" in deck_text


def test_the_deck_stays_far_inside_the_counted_bound():
    """90.3 s at a 20 ms max step: ~5000 points at least, against spec/sim_bounds.yaml's bound."""
    assert pu.timing()["t_end"] / pu.TMAX_S * 10 < ngspice.time_point_bound()


# ---------------------------------------------------------------- made-up waveforms
N = 4


def _wave(a1=-2.1, a1_late=-0.4, a2=0.8, resp=100.0, n=N, spread=0.0, resets=(None, None)):
    """A made-up deck: the first hold's output falls a1 mV/s for 30 s after phi1 opens, then a1_late;
    the reset puts it back; the second hold rises a2 mV/s; then the step (resp mV). Before each hold
    (the ramp, the resets) the output moves 50 mV/s, so a window offset by even 0.1 s is seen.
    resets: the deck's two reset windows (s; None: the 100 us of RESET_S / RESET2_S)."""
    tm = pu.timing(*resets)
    t = np.unique(np.r_[np.arange(0.0, tm["t_end"], 1e-3), [tm["t_end"]],
                        tm["t_open1"] + np.array([0, 1e-6]), tm["t_open2"] + np.array([0, 1e-6])])
    vdd = C.vdd * np.minimum(t / pu.RAMP_S, 1.0)
    phi = np.where((t < tm["t_open1"]) | ((t >= tm["t_on2"]) & (t < tm["t_open2"])), vdd, 0.0)
    s1, s2 = t - tm["t_open1"], t - tm["t_open2"]
    h1 = np.where(s1 < 30, a1 * s1, a1 * 30 + a1_late * (s1 - 30))
    out = np.where(s1 < 0, 50 * s1, np.where(s2 < 0, np.where(t < tm["t_on2"], h1, 50 * s2), a2 * s2))
    out = out + np.where(t > tm["t_step"] + pu.STEP_EDGE, resp, 0.0)
    outs = [2.0 + 1e-3 * out * (1 + spread * (k - n / 2)) for k in range(n)]
    outs = [np.where(t == 0, 0.0, o) for o in outs]
    fg = np.where(t == 0, 0.0, 2.3 + 0 * t)
    return np.column_stack([t, vdd, phi] + outs + [fg] * n + [fg] * n)


def test_each_hold_gives_its_own_slope_from_its_own_phi1_opening():
    got = pu.parse(_wave(), N, C.vdd)
    assert np.allclose(got["first"][0], -2.1, atol=1e-6)       # 30 s windows: a1 alone, never a1_late
    assert np.allclose(got["second"][0], 0.8, atol=1e-6)        # the second hold: a2, none of the reset's 50
    assert got["first"][0].shape == (len(px.hold_windows(pu.ROW_END)), N)
    w60 = px.hold_windows(pu.first60_end())                     # the whole first hold, for the record
    assert got["first60"].shape == (len(w60), N)
    assert np.allclose(got["first60"][[i for i, (a, b) in enumerate(w60) if b <= 30.0]], -2.1, atol=1e-6)
    assert np.allclose(got["first60"][[i for i, (a, b) in enumerate(w60) if a >= 30.001]], -0.4, atol=1e-6)
    assert w60[-1][1] == pytest.approx(60.001 - 0.01)            # clear of the second reset's edge
    assert np.allclose(got["resp"], 100.0 + 0.3 * 0.8, atol=0.05)


def test_windows_are_not_read_from_time_zero():
    """Read from t = 0 (no shift), the second hold's windows would sit in the first hold (-2.1 mV/s)
    and the first's would take the 50 mV/s ramp into the first window."""
    w = _wave()
    t = w[:, 0]
    assert not np.allclose(px.hold_slopes(t, w[:, 3:3 + N], pu.ROW_END), 0.8, atol=0.1)
    tm = pu.timing()
    late = px.hold_slopes(t - tm["shift2"] + 0.2, w[:, 3:3 + N], pu.ROW_END)      # 0.2 s late
    assert not np.allclose(late, 0.8, atol=1e-3)


@pytest.fixture
def fake(monkeypatch, tmp_path):
    """The bench with ngspice.run replaced and the waveform made up; the law k made up too."""
    state = {"wave": _wave(spread=0.02), "rl_wave": _wave(a1=-0.3, a2=0.2, spread=0.02, resets=pu.datasheet_resets())}
    monkeypatch.setattr(px, "SIM_DIR", tmp_path)
    monkeypatch.setattr(pu.ngspice, "run", lambda deck, name, *a, **k: ({}, ""))
    # the datasheet-reset deck's folder carries its reset tag (pu.reset_tag): its own waveform
    pick = lambda path: state["rl_wave"] if "_reset" in Path(path).parent.name else state["wave"]
    monkeypatch.setattr(px, "_wr", lambda path: pick(path) if state["wave"] is not None else np.loadtxt(path))
    monkeypatch.setattr(px.leaklaw, "conductance", lambda c, model, vfg, name: 0.329 * px.sizes()["cf_fF"] * 1e-15)
    monkeypatch.setattr(px, "_samples", lambda mode: N)
    monkeypatch.setattr(px, "drift_mc_corners", lambda: ["tt_85C_3v3"])
    return state


def test_the_bench_records_all_four_rows_with_their_detail(fake):
    recs = pu.bench_powerup("full", "schematic")        # the full form: every row at every drift corner
    assert [(r["parameter"], r["corner"]) for r in recs] == [
        ("powerup_drift_mc", "mc_tt_85C_3v3"), ("reset_after_hold_drift_mc", "mc_tt_85C_3v3"),
        ("powerup_drift_mc_datasheet_reset", "mc_tt_85C_3v3"), ("reset_after_hold_drift_mc_datasheet_reset", "mc_tt_85C_3v3")]
    first, second, rl1, rl2 = recs
    rl = spec.pixel_reset()
    for r, slope in ((rl1, -0.3), (rl2, 0.2)):        # the datasheet-reset deck: its own holds, its own timing
        x = slope * (1 + 0.02 * (np.arange(N) - N / 2))
        assert r["value"] == pytest.approx(abs(np.mean(x)) + 3 * np.std(x, ddof=1), rel=1e-4)
        rt = r["detail"]["reset_timing"]
        assert rt["reset_us"] == pytest.approx(rl["powerup_ms"] * 1e3) and rt["second_reset_us"] == pytest.approx(rl["between_ms"] * 1e3)
        assert r["detail"]["datasheet_reset"] == dict(powerup_ms=rl["powerup_ms"], between_ms=rl["between_ms"],
                                                      source="spec/spec.yaml pixel_reset")
        assert "_reset" in r["detail"]["decks"][0]["deck"]
    for r, slope in ((first, -2.1), (second, 0.8)):
        assert "datasheet_reset" not in r["detail"] and "_reset" not in r["detail"]["decks"][0]["deck"]
        d = r["detail"]
        x = slope * (1 + 0.02 * (np.arange(N) - N / 2))
        want = abs(np.mean(x)) + 3 * np.std(x, ddof=1)
        assert r["value"] == pytest.approx(want, rel=1e-4)
        assert d["first_window_mV_per_s"] == pytest.approx(want, rel=1e-3) and d["last_window_mV_per_s"] == pytest.approx(want, rel=1e-3)
        assert d["seed"] == corners.monte_carlo()["seed"] and d["samples"] == N
        assert d["reset_timing"]["ramp_us"] == pytest.approx(10) and d["reset_timing"]["reset_us"] == pytest.approx(100)
        assert d["reset_timing"]["first_hold_s"] == 60 and d["reset_timing"]["second_hold_s"] == 30
        assert d["worst_window_after_phi1_opens_s"][0] >= 0.009 and d["worst_window_after_phi1_opens_s"][1] <= 30.0 + 1e-9
        assert d["law"]["figure_mV_per_s"] == 0.0 and "law cross-check" in r["error"]   # mid = fg: the law says 0
        assert d["step_response_min_mV"] <= d["step_response_max_mV"]
        assert d["decks"][0]["vdd_t0_V"] == 0.0
    assert ROWS["powerup_drift_mc"].holds(first["value"]) is False


def test_a_sample_that_does_not_follow_the_step_leaves_both_rows_unmeasured(fake):
    w = _wave()
    tm = pu.timing()
    w[:, 3 + N - 1] -= np.where(w[:, 0] > tm["t_step"] + pu.STEP_EDGE, 0.021, 0.0)   # 79 mV of 100
    fake["wave"] = w
    recs = pu.bench_powerup("full", "schematic")[:2]           # the 100 us deck's rows
    assert [r["value"] for r in recs] == [None, None]
    assert all("1 sample(s) not tracking" in r["error"] for r in recs)


@pytest.mark.parametrize("broken", ["missing", "short", "powered", "columns"])
def test_a_deck_that_cannot_be_read_is_no_figure(fake, broken):
    w = _wave()
    if broken == "missing":
        fake["wave"] = None                      # np.loadtxt of a file ngspice never wrote
    elif broken == "short":
        fake["wave"] = w[w[:, 0] < 80.0]         # the transient stopped early
    elif broken == "powered":
        w[0, 1] = C.vdd                          # vdd not 0 at t = 0
        fake["wave"] = w
    else:
        fake["wave"] = w[:, :-1]
    recs = pu.bench_powerup("full", "schematic")[:2]           # the 100 us deck's rows
    assert [r["value"] for r in recs] == [None, None] and all(r["error"] for r in recs)
    want = {"missing": "pu.txt", "short": "stopped at", "powered": "did not start unpowered", "columns": "columns"}[broken]
    assert all(want in r["error"] for r in recs)


def test_no_extracted_netlist_is_no_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(px, "PEX", tmp_path / "absent.spice")
    recs = pu.bench_powerup("full", "extracted")
    assert recs and all(r["value"] is None and "no extracted netlist" in r["error"] for r in recs)
    assert {r["corner"] for r in recs} == {"mc_" + c for c in corners.monte_carlo()["drift_corners"]}
    assert {r["parameter"] for r in recs} == {p for p, _ in pu.ALL_PARAMS}


# ---------------------------------------------------------------- the worst window and the limit
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("param", [p for p, _ in pu.ALL_PARAMS])
def test_the_worst_window_is_the_largest_in_either_order_and_the_limit_holds(param, order):
    """Per-window |mean| + 3 sigma rising (or falling) through the hold: the row takes the largest and
    names its window; a negative mean counts by its size; at the limit it passes, 1e-4 past it fails."""
    nw = len(px.hold_windows(pu.ROW_END))
    lim = ROWS[param].limit_max
    for worst, ok in ((lim, True), (lim + 1e-4, False)):
        means = -np.linspace(0.1, worst, nw)[::order]                  # no spread: |mean| is the figure
        sl = np.repeat(means[:, None], N, axis=1)
        law = lambda hold, dmid, vfg: {"figure_mV_per_s": worst}
        got = {"first": (sl, sl, 2.3), "second": (sl, sl, 2.3), "first60": np.repeat(sl, 2, axis=0),
               "resp": np.full(N, 100.0), "decks": []}
        params = pu.PARAMS if param in dict(pu.PARAMS) else pu.RL_PARAMS
        r = next(r for r in pu.records("schematic", "mc_x", 1, got, law, params) if r["parameter"] == param)
        at = nw - 1 if order == 1 else 0
        assert r["value"] == pytest.approx(worst) and ROWS[param].holds(r["value"]) is ok and r.get("error") is None
        assert r["detail"]["worst_window_s"] == [round(x, 4) for x in px.hold_windows(pu.ROW_END)[at]]
        per = r["detail"]["per_window_mV_per_s"]
        assert (r["detail"]["first_window_mV_per_s"], r["detail"]["last_window_mV_per_s"]) == (per[0], per[-1])
        assert max(per) == pytest.approx(worst, abs=1e-4) and min(per) == pytest.approx(0.1, abs=1e-4)


def test_the_rows_name_this_bench_and_its_timing():
    for p, _ in pu.ALL_PARAMS:
        r = ROWS[p]
        assert r.bench == "pixel_powerup" and r.corners == ["mc_drift"] and set(r.views) == {"schematic", "extracted"}
        assert r.limit_max == 1.0 and r.brief == {"row": 5, "text": "1 mV/s", "max": 1.0}
    for p, _ in pu.RL_PARAMS:
        assert ROWS[p].extra.get("reads") == ["pixel_reset"] and "pixel_reset." in ROWS[p].conditions
        assert "pixel_reset" not in ROWS[p[:-len("_datasheet_reset")]].extra.get("reads", [])
    c = ROWS["powerup_drift_mc"].conditions
    assert "10 us" in c and "100 us after the ramp" in c and "60 s hold" in c and "10 ms..30 s" in c
    assert "100 us reset" in ROWS["reset_after_hold_drift_mc"].conditions and "30 s hold" in ROWS["reset_after_hold_drift_mc"].conditions
    assert (pu.RAMP_S, pu.RESET_S, pu.HOLD1_S, pu.RESET2_S, pu.HOLD2_S) == (10e-6, 100e-6, 60.0, 100e-6, 30.0)
    assert pu.ROW_END == pytest.approx(pu.OPEN_AT + 30.0)
    from axtrode.bench import discover
    assert [b.name for b in discover()].count("pixel_powerup") == 1


# ---------------------------------------------------------------- the datasheet's reset lengths
def test_the_datasheet_reset_is_spec_pixel_reset():
    rl = spec.pixel_reset()
    assert pu.datasheet_resets() == (pytest.approx(rl["powerup_ms"] * 1e-3), pytest.approx(rl["between_ms"] * 1e-3))
    assert "pixel_reset" in open(pu.__file__).read() and "powerup_ms" in open(pu.__file__).read()


def test_the_100_us_decks_are_those_of_the_rows_before_the_reset_length():
    """The deck of powerup_drift_mc / reset_after_hold_drift_mc (no reset given) is byte for byte the
    deck with RESET_S / RESET2_S given, and its name, clocks, step and end are ab9a33f's (the commit
    that landed the bench), so its simulation cache and figures stand."""
    net = px.netlist_for("schematic")
    text, name, vecs = pu.deck(C, net, 3, 7)
    assert (text, name, vecs) == pu.deck(C, net, 3, 7, 100e-6, 100e-6) == pu.deck(C, net, 3, 7, pu.RESET_S, pu.RESET2_S)
    assert name == "pixel_powerup_mc_tt_85C_3v3_7_3" and pu.reset_tag() == "" and pu.reset_tag(1e-4, 1e-4) == ""
    lines = text.splitlines()
    for want in ["vp1 vphi1 0 pwl(0 0 1e-05 3.3 0.00011 3.3 0.000111 0 60.00011 0 60.000111 3.3 60.00021 3.3 60.000211 0)",
                 "vp1b vphi1b 0 pwl(0 0 1e-05 0 0.00011 0 0.000111 3.3 60.00011 3.3 60.000111 0 60.00021 0 60.000211 3.3)",
                 "tran 100u 90.30021 0 0.02"]:
        assert want in lines
    assert next(l for l in lines if l.startswith("vchem1 ")).startswith("vchem1 re a1 pwl(0 0 90.01021 0 90.01121 ")
    assert pu.reset_timing() == pu.reset_timing(100e-6, 100e-6) and pu.reset_timing()["reset_us"] == pytest.approx(100)


@pytest.mark.parametrize("resets", [None, (1e-3, 10e-3), (10e-3, 0.3e-3)])
def test_the_deck_timing_with_the_datasheet_reset(resets):
    """phi1 high for the first reset after the 10 us ramp, for the second after the 60 s hold; the
    step after the 30 s second hold; the deck's name carries both lengths; every other line is the
    100 us deck's (the same pixels, sources, options and saved vectors)."""
    a, b = resets or pu.datasheet_resets()
    net = px.netlist_for("schematic")
    text, name, vecs = pu.deck(C, net, 3, 7, a, b)
    base, base_name, base_vecs = pu.deck(C, net, 3, 7)
    assert name == f"{base_name}_reset{a * 1e6:g}us_{b * 1e6:g}us" and vecs == base_vecs
    t, v = _pwl(text, "vp1")
    want = [(0, 0), (10e-6, C.vdd), (10e-6 + a, C.vdd), (11e-6 + a, 0), (10e-6 + a + 60, 0), (11e-6 + a + 60, C.vdd),
            (10e-6 + a + 60 + b, C.vdd), (11e-6 + a + 60 + b, 0)]
    assert np.allclose(t, [x for x, _ in want], rtol=0, atol=1e-12) and np.allclose(v, [y for _, y in want])
    tb, vb = _pwl(text, "vp1b")
    assert np.allclose(v + vb, C.vdd * np.minimum(tb / pu.RAMP_S, 1.0))
    tm = pu.timing(a, b)
    assert tm["t_open1"] == pytest.approx(10e-6 + a) and tm["t_open2"] == pytest.approx(10e-6 + a + 60 + b)
    assert tm["shift2"] == pytest.approx(tm["t_open2"] - pu.OPEN_AT) and tm["hold1_end"] == pytest.approx(tm["t_on2"])
    tc, _ = _pwl(text, "vchem2")
    assert tc[1] == pytest.approx(tm["t_open2"] + 30 + 0.01)
    tran = next(l for l in text.splitlines() if l.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(tm["t_end"]) and tm["t_end"] == pytest.approx(tm["t_open2"] + 30.3)
    moved = ("vp1 ", "vp1b ", "vchem", "tran ")
    keep = lambda x: [l for l in x.splitlines() if not l.startswith(moved)]
    assert keep(text) == keep(base)
    rt = pu.reset_timing(a, b)
    assert rt["reset_us"] == pytest.approx(a * 1e6) and rt["second_reset_us"] == pytest.approx(b * 1e6)


def test_parse_reads_each_hold_from_its_own_opening_with_the_datasheet_reset():
    rs = (10e-3, 3e-3)
    got = pu.parse(_wave(resets=rs), N, C.vdd, "rl", *rs)
    assert np.allclose(got["first"][0], -2.1, atol=1e-6) and np.allclose(got["second"][0], 0.8, atol=1e-6)
    with pytest.raises(ngspice.SimError, match="stopped at"):     # short of its own (longer) end
        w = _wave(resets=rs)
        pu.parse(w[w[:, 0] < pu.timing()["t_end"] - 0.5], N, C.vdd, "rl", *rs)


def test_a_garbled_pixel_reset_leaves_the_datasheet_rows_unmeasured_naming_the_field(fake, monkeypatch, tmp_path):
    import yaml
    data = yaml.safe_load(spec.SPEC_FILE.read_text())
    data["pixel_reset"]["between_ms"] = "ten"
    bad = tmp_path / "bad_spec.yaml"
    bad.write_text(yaml.safe_dump(data, sort_keys=False))
    real = spec.pixel_reset
    monkeypatch.setattr(pu.spec, "pixel_reset", lambda path=bad: real(path))
    recs = pu.bench_powerup("full", "schematic")
    by = {r["parameter"]: r for r in recs}
    assert by["powerup_drift_mc"]["value"] is not None and by["reset_after_hold_drift_mc"]["value"] is not None
    for p, _ in pu.RL_PARAMS:
        assert by[p]["value"] is None and "bad_spec.yaml" in by[p]["error"] and "pixel_reset.between_ms" in by[p]["error"]


# ---------------------------------------------------------------- one tiny deck
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_a_tiny_deck_starts_unpowered_and_follows_the_step(monkeypatch, tmp_path):
    """2 pixels, 2 s holds (the timeline's constants shortened): the op at t = 0 is all-zero, vdd is
    up when phi1 opens, both pixels follow the step."""
    monkeypatch.setattr(pu, "HOLD1_S", 2.0)
    monkeypatch.setattr(pu, "HOLD2_S", 2.0)
    monkeypatch.setattr(pu, "ROW_END", 1.001)
    got = pu.chunk(C, px.netlist_for("schematic"), 2, 1)
    assert got["vdd_t0_V"] == 0.0 and got["v_t0_max_abs_V"] < 1e-9 and got["vdd_at_open_V"] == pytest.approx(C.vdd)
    assert np.all(np.abs(got["resp"] - 100.0) < 20.0)
    assert got["first"][0].shape == (1, 2) and got["second"][0].shape == (1, 2)


def test_ci_holds_each_row_at_its_ci_form(fake, monkeypatch):
    """Issue 43's CI forms: the 100 us rows at ff_mm 85 C alone, the datasheet's rows at tt_mm 85 C
    alone (spec rows' `ci`); explicit corners (a planted fault) run every kind there; `keys` one kind."""
    monkeypatch.setattr(px, "drift_mc_corners", lambda: ["ff_85C_3v6", "tt_85C_3v3"])
    got = [(r["parameter"], r["corner"]) for r in pu.bench_powerup("ci", "schematic")]
    assert sorted(got) == sorted([("powerup_drift_mc", "mc_ff_85C_3v6"), ("reset_after_hold_drift_mc", "mc_ff_85C_3v6"),
                                  ("powerup_drift_mc_datasheet_reset", "mc_tt_85C_3v3"),
                                  ("reset_after_hold_drift_mc_datasheet_reset", "mc_tt_85C_3v3")])
    from axtrode.corners import by_name
    got = [(r["parameter"], r["corner"]) for r in pu.bench_powerup("ci", "schematic", corners=[by_name("tt_85C_3v3")],
                                                                    keys=("window",))]
    assert got == [("powerup_drift_mc", "mc_tt_85C_3v3"), ("reset_after_hold_drift_mc", "mc_tt_85C_3v3")]
