"""Every buffer bench, short (ci) form: every record must carry a measured value and every spec
row the bench owns must be measured at every required schematic corner. Pass/fail against the
specification is `make check`'s job; a missing measurement fails here."""
import numpy as np
import pytest

from axtrode import spec
from axtrode.benchlib import buffer as bb
from axtrode.faultlib import buffer_faults


@pytest.mark.pipeline  # `make benches` runs it and `make check` fails on an unmeasured figure
@pytest.mark.parametrize("bench", bb.BENCHES, ids=lambda b: b.name)
def test_buffer_bench_measures_everything(bench):
    recs = bench.run("ci", "schematic")
    assert recs, f"{bench.name}: no records"
    bad = [(r["parameter"], r["corner"], r.get("error")) for r in recs if r["value"] is None]
    assert not bad, f"{bench.name}: unmeasured {bad}"
    want = {(r.parameter, c) for r in spec.load() if r.bench == bench.name
            and "schematic" in r.views for c in r.required_corners("ci")}
    got = {(r["parameter"], r["corner"]) for r in recs}
    assert want and want <= got, f"{bench.name}: missing {sorted(want - got)}"


@pytest.mark.parametrize("bench", [b for b in bb.BENCHES if b.block == "classab_buffer"], ids=lambda b: b.name)
def test_extracted_view_without_netlist_fails_loudly(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(bb, "PEX", tmp_path / "absent.spice")
    recs = bench.run("ci", "extracted")
    assert recs and all(r["value"] is None and r["error"] == "no extracted netlist" for r in recs)


def test_loop_figures_single_pole_plus_two():
    # T = A / ((1 + s/p1)(1 + s/p2)^2): known UGF, PM and GM from the closed form
    f = np.logspace(0, 8, 4000)
    s = 2j * np.pi * f
    a0, p1, p2 = 1e5, 2 * np.pi * 1.0, 2 * np.pi * 1e6
    t = a0 / ((1 + s / p1) * (1 + s / p2) ** 2)
    fig = bb.loop_figures(f, t)
    ugf = f[np.argmin(np.abs(np.abs(t) - 1))]
    assert fig["ugf"] == pytest.approx(ugf, rel=5e-3)
    pm = 180 + np.degrees(np.angle(t[np.argmin(np.abs(np.abs(t) - 1))]))
    assert fig["pm"] == pytest.approx(pm, abs=0.5)
    assert fig["gm"] is not None and fig["gm"] > 0


def test_fault_substitution_touches_one_width():
    text = bb.dut_netlist("schematic").read_text()
    bad = buffer_faults.plant_w_div10(text, "XMOP")
    diff = [(a, b) for a, b in zip(text.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 1 and diff[0][0].startswith("XMOP ")
    w = float(diff[0][0].split(" W=")[1].split()[0])
    assert f" W={w / 10:g} " in diff[0][1]


def test_offset_monte_carlo_reproducible_any_worker_count(monkeypatch):
    """Same seed and sample count -> the same offsets to the last printed digit, on a rerun and
    for 1 or 3 worker decks (each sample carries its own `setseed seed+i`; 3 samples over 3
    decks: every sample in another deck than on the 1-worker run). The simulation cache is off,
    so every deck really runs again."""
    from axtrode.corners import by_name, monte_carlo
    monkeypatch.setenv("AXTRODE_SIMCACHE", "0")
    mc = monte_carlo()
    c, net, seed = by_name(mc["mismatch_corners"][0]), bb.dut_netlist("schematic"), int(mc["seed"])
    runs = [bb.offset_samples(c, net, 3, seed, f"test_offset_repro_w{w}_{k}", workers=w)
            for k, w in enumerate((1, 3, 1))]
    assert not np.isnan(runs[0]).any()
    for x in runs[1:]:
        assert x.tobytes() == runs[0].tobytes()
    assert len({tuple(r) for r in runs[0].tolist()}) == 3        # samples differ: mismatch is on
    # the figure too, to the last digit
    lv = bb.input_levels(c)
    assert {bb.offset_figure(x, lv)[0] for x in runs} == {bb.offset_figure(runs[0], lv)[0]}


def test_loop_break_by_connectivity_on_extracted_like_netlist(tmp_path):
    """The probe goes where `out` (the pin, and every node joined to it by resistors) meets MOS
    gates, whatever the devices are called: on a Magic-style netlist (devices X0.., the out net
    split by extresist, continuation lines) exactly the n and p inverting inputs move to `fb`."""
    from pathlib import Path
    src = Path(__file__).parent / "cases" / "buffer_extracted_like.spice"
    text, pins = bb.open_loop_subckt(src)
    assert pins == ["vdd", "vss", "ibias", "in", "out", "fb"]
    got = {l.split()[0]: l.split()[2] for l in text.splitlines() if l.startswith("X")}
    assert got["X1"] == "fb" and got["X3"] == "fb"                          # the inverting inputs
    assert got["X0"] == "in" and got["X2"] == "in"                          # non-inverting: untouched
    assert got["X6"] == "outb" and got["X7"] == "out.t9"                    # look-alike names: untouched
    assert [l.split()[1] for l in text.splitlines() if l.startswith("X4")] == ["out"]   # output drains stay
    assert ".subckt classab_buffer_lg" in text and text.rstrip().endswith(".ends classab_buffer_lg")
    assert "+ out fb" in text


# ---------------------------------------------------------------- the worst input level (issue 18)
@pytest.mark.parametrize("order", [0, 1])
def test_loop_rows_take_the_least_level_in_either_order(order):
    """Every loop row is a minimum over the input levels: on unequal levels, in both orders, the
    least is taken (a max would pass a level that fails)."""
    lv = [("a", {"phase_margin_min_load": 44.9, "unity_gain_frequency": 30.0, "gain_margin_min_load": 20.0}),
          ("b", {"phase_margin_min_load": 60.0, "unity_gain_frequency": 9.9, "gain_margin_min_load": 9.99})]
    per = dict(lv[::-1] if order else lv)
    assert bb.worst_level(per, "phase_margin_min_load") == ("a", 44.9)
    assert bb.worst_level(per, "unity_gain_frequency") == ("b", 9.9)
    assert bb.worst_level(per, "gain_margin_min_load") == ("b", 9.99)
    rows = {r.parameter: r for r in spec.load() if r.block == "classab_buffer"}
    for par in ("phase_margin_min_load", "unity_gain_frequency", "gain_margin_min_load"):
        assert not rows[par].holds(bb.worst_level(per, par)[1])         # one level just past: the row fails
        assert rows[par].holds(rows[par].limit_min)


def test_loop_row_unmeasured_at_one_level_is_unmeasured():
    per = {"a": {"gain_margin_min_load": 20.0}, "b": {"gain_margin_min_load": None}}
    assert bb.worst_level(per, "gain_margin_min_load") == ("b", None)


@pytest.mark.parametrize("order", [0, 1])
def test_offset_takes_the_worst_level_in_either_order(order):
    """|mean| + 3 sigma of each level, the greatest taken: a level with a large mean and one with a
    large sigma, in both orders."""
    rng = np.random.default_rng(3)
    a = 1.5 + 0.1 * rng.standard_normal(60)          # |mean| + 3 sigma ~ 1.8
    b = 0.6 * rng.standard_normal(60)                # ~ 1.8 + ...: computed below
    x = np.stack([a, b] if not order else [b, a], axis=1)
    levels = [("lo", 0.2), ("hi", 3.1)]
    val, worst, det = bb.offset_figure(x, levels)
    want = max(abs(a.mean()) + 3 * a.std(ddof=1), abs(b.mean()) + 3 * b.std(ddof=1))
    assert val == pytest.approx(want)
    assert val == max(d["abs_mean_plus_3sigma_mV"] for d in det.values())
    assert det[worst]["abs_mean_plus_3sigma_mV"] == val
    with pytest.raises(ValueError):
        bb.offset_figure(x, levels[:1])


def test_loopgain_deck_probes_every_level_at_both_loads():
    from axtrode.corners import by_name
    c = by_name("tt_27C_3v3")
    lv = bb.input_levels(c)
    deck = bb._loopgain_deck(c, bb.dut_netlist("schematic"), ["vdd", "vss", "ibias", "in", "out", "fb"], lv)
    assert deck.count(f" {bb.CELL}_lg\n") == 2                   # one probed copy per load
    for j, (_, v) in enumerate(lv):                                 # the input stepped through every level
        assert f"alter vin dc={v:g}\n" in deck and f"wrdata lg{j}.dat " in deck
        assert f"ac{2 * j + 1}.i(vi_mn)*ac{2 * j + 2}.v(o_mn)" in deck   # T from this level's own two runs
    assert deck.count("ac dec ") == 2 * len(lv)


@pytest.mark.parametrize("bad", [0, 3, 6])
def test_offset_one_level_just_past_the_limit_fails_the_row(bad):
    """Seven levels inside the 2 mV limit but one, just past it: the row fails; at the limit it passes.
    Two samples +-d a level: mean 0, sigma (ddof=1) = d sqrt(2), so |mean| + 3 sigma = 3 sqrt(2) d."""
    row = next(r for r in spec.load() if r.key == ("classab_buffer", "offset_3sigma"))
    lim = row.limit_max
    levels = [(f"l{j}", 0.2 + 0.4 * j) for j in range(7)]
    for target, ok in ((lim * (1 + 1e-6), False), (lim, True)):
        figs = [1.2] * 7
        figs[bad] = target
        d = np.array(figs) / (3 * np.sqrt(2))
        x = np.stack([d, -d])
        val, worst, _ = bb.offset_figure(x, levels)
        assert worst == f"vin_{levels[bad][1]:g}V" and row.holds(val) is ok


def test_loop_level_without_waveform_is_unmeasured(monkeypatch, tmp_path):
    """A level whose AC data is missing (the deck ran, one wrdata never came) makes every loop row of
    that corner unmeasured, never a pass on the levels that did come."""
    from axtrode import ngspice
    from axtrode.corners import by_name
    c = by_name("tt_27C_3v3")
    name = "test_lg_missing_level"
    lv = bb.input_levels(c)

    def fake_run(deck, nm, *a, **k):           # writes every level's file but the third
        d = bb.simdir(nm)
        d.mkdir(parents=True, exist_ok=True)
        f = np.logspace(0, 8, 201)
        t = 1e4 / (1 + 1j * f / 1.0) / (1 + 1j * f / 1e6) ** 2
        for j in range(len(lv)):
            if j != 2:
                np.savetxt(d / f"lg{j}.dat", np.column_stack([f, t.real, t.imag, t.real, t.imag]), header="x",
                           comments="")
        return {}, ""
    monkeypatch.setattr(ngspice, "run", fake_run)
    recs, curves = bb._loopgain_one(c, tmp_path / "lg.spice", ["vdd", "vss", "ibias", "in", "out", "fb"], "missing")
    assert curves is None and len(recs) == len(bb.LOOP_PARAMS)
    assert all(r["value"] is None and "lg2.dat" in r["error"] for r in recs)


def _fake_steps(monkeypatch, values):
    """figure_check on stand-in step records: corner k's peak_source_current is values[k] (uA,
    row min 10); the corners run are logged."""
    from axtrode.corners import Corner
    cs = [Corner("tt", float(k), 3.3) for k in range(len(values))]
    ran = []
    monkeypatch.setattr(bb, "corner_list", lambda mode, bench=None: cs)
    monkeypatch.setattr(bb, "WORKERS", 2)

    def step(c, net, tag):
        ran.append(c.name)
        k = cs.index(c)
        return [{"block": "classab_buffer", "parameter": "peak_source_current", "corner": c.name,
                 "value": values[k], "unit": "uA"}]
    monkeypatch.setattr(bb, "_step_one", step)
    return cs, ran


@pytest.mark.parametrize("where", [0, 2, 4])
def test_fault_figure_check_stops_after_the_first_failing_batch(monkeypatch, where):
    """One corner of five just under the row's 10 uA: caught with or without stop; with stop the
    corners end with the batch (of bb.WORKERS = 2) holding it."""
    vals = [10.0] * 5
    vals[where] = 9.99
    cs, ran = _fake_steps(monkeypatch, vals)
    ok, recs, fails = buffer_faults.figure_check(None, "t", loop=False, step=True, stop=True)
    assert not ok and fails == [f"peak_source_current@{cs[where].name}=9.99"]
    assert sorted(ran) == sorted(c.name for c in cs[:where // 2 * 2 + 2])
    ran.clear()
    ok, recs, fails = buffer_faults.figure_check(None, "t", loop=False, step=True)
    assert not ok and len(ran) == 5 and len(recs) == 5


def test_fault_figure_check_at_the_limit_runs_every_corner_and_passes(monkeypatch):
    cs, ran = _fake_steps(monkeypatch, [10.0] * 5)
    ok, recs, fails = buffer_faults.figure_check(None, "t", loop=False, step=True, stop=True)
    assert ok and not fails and sorted(ran) == sorted(c.name for c in cs)


@pytest.mark.parametrize("where", [0, 2, 4])
@pytest.mark.parametrize("lead", [0, 3])
def test_fault_figure_check_runs_the_named_corner_first_and_alone(monkeypatch, where, lead):
    """`first` names one corner run alone before the batches: failing there, nothing else runs;
    passing there, the batches follow over the rest and find the failing corner as without it."""
    vals = [10.0] * 5
    vals[where] = 9.99
    cs, ran = _fake_steps(monkeypatch, vals)
    ok, recs, fails = buffer_faults.figure_check(None, "t", loop=False, step=True, stop=True,
                                                 first=("step", cs[lead].name))
    assert not ok and fails == [f"peak_source_current@{cs[where].name}=9.99"]
    assert ran[0] == cs[lead].name and ran.count(cs[lead].name) == 1
    if where == lead:
        assert ran == [cs[lead].name]
    else:
        rest = [c.name for c in cs if c.name != cs[lead].name]
        k = rest.index(cs[where].name)
        assert sorted(ran[1:]) == sorted(rest[:k // 2 * 2 + 2])


def test_fault_figure_check_first_at_the_limit_runs_every_corner_once(monkeypatch):
    cs, ran = _fake_steps(monkeypatch, [10.0] * 5)
    ok, recs, fails = buffer_faults.figure_check(None, "t", loop=False, step=True, stop=True,
                                                 first=("step", cs[2].name))
    assert ok and not fails and sorted(ran) == sorted(c.name for c in cs)


def test_fault_figure_check_first_must_be_a_corner_of_the_rows(monkeypatch):
    cs, ran = _fake_steps(monkeypatch, [10.0] * 5)
    with pytest.raises(ValueError, match="not a corner"):
        buffer_faults.figure_check(None, "t", loop=False, step=True, stop=True, first=("step", "xx_0C_1v0"))
    with pytest.raises(ValueError, match="not a corner"):     # the right corner, the wrong bench
        buffer_faults.figure_check(None, "t", loop=False, step=True, stop=True, first=("loop", cs[0].name))
    assert ran == []
