"""Issue 43, part 2 (axtrode/benchlib/pixel_holdloop.py): the guard loop's margin in hold and the
drift a hold tends to. No simulation here: netlists are fixtures or the rendered pixel's text,
decks are captured, waveforms are made up."""
import math

import numpy as np
import pytest

from axtrode import corners, ngspice, spec, stats
from axtrode.benchlib import pixel as px
from axtrode.benchlib import pixel_holdloop as H

# A small pixel-like fixture: the guard's output vx (MG6 split in two fingers, the pfet load's last
# device), MS3 (vx - mid, gate phi1), MS4 (vxg - vx, gate phi1b, well on mid), Cs on vxg, a
# multiplier input on vxg, a layout coupling capacitor on vx, and unrelated devices.
FIX = """* fixture
.subckt isfet_pixel vdd vss vref ibias phi1 phi1b fg out
XMP0 d fg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5
XMG5 o2 fg gt vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMG6a vx vxg gt vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMG6b gt vxg vx vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMGLb3 vx o2 lb2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16
XMS1 fg phi1b mid mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMS3 mid phi1 vx vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMS4 vxg phi1b vx mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.75
XMA2 y vxg ta vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XCs_1 vxg mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_4 vxg y sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCf_1 fg out sky130_fd_pr__cap_mim_m3_1 w=5.815 l=5.815
C1 vx vxg 3.7f
C2 out vx 2.5f
.ends isfet_pixel
"""


def _lines(text, name):
    return [l for l in text.splitlines() if l.split() and l.split()[0] == name]


# ---------------------------------------------------------------- the loop-break copy
def test_the_loop_break_keeps_the_guard_output_devices_and_moves_every_other_load_of_vx():
    text, info = H.hold_probe_text(FIX)
    assert (info["vx"], info["vxg"]) == ("vx", "vxg")
    assert info["driver"] == ["XMG6a", "XMG6b", "XMGLb3"] and info["guard_output_nfets"] == ["XMG6a", "XMG6b"]
    assert info["moved_to_lp"] == ["XMS3", "XMS4", "C1", "C2"] and info["switches"] == ["XMS3", "XMS4"]
    assert _lines(text, ".subckt") == [".subckt isfet_pixel_hl vdd vss vref ibias phi1 phi1b fg out vx lp_x"]
    assert _lines(text, ".ends") == [".ends isfet_pixel_hl"]
    assert _lines(text, "XMS3")[0].split()[1:5] == ["mid", "phi1", "lp_x", "vdd"]
    assert _lines(text, "XMS4")[0].split()[1:5] == ["vxg", "phi1b", "lp_x", "mid"]   # the well (mid) stays
    assert _lines(text, "C1")[0].split()[1:3] == ["lp_x", "vxg"] and _lines(text, "C2")[0].split()[1:3] == ["out", "lp_x"]
    for keep in ("XMG6a", "XMG6b", "XMGLb3", "XMA2", "XCs_1", "XMP0"):   # untouched, parameters and all
        assert _lines(text, keep) == _lines(FIX, keep)


def test_the_loop_break_works_on_magic_names_and_on_the_rendered_pixel():
    magic = (FIX.replace(" vx ", " a_4026_5900# ").replace(" vx\n", " a_4026_5900#\n")
             .replace("vxg", "a_636_12117#").replace("mid", "w_9912_10698#"))
    text, info = H.hold_probe_text(magic)
    assert info["vx"] == "a_4026_5900#" and info["moved_to_lp"] == ["XMS3", "XMS4", "C1", "C2"]
    assert "a_4026_5900# lp_x" in _lines(text, ".subckt")[0]
    rendered, info = H.hold_probe_text(px.netlist_for("schematic").read_text())
    assert info["driver"] == ["XMG6", "XMGLb3"] and info["moved_to_lp"] == ["XMS3", "XMS4"]


def test_the_small_signal_copy_carries_the_dc_tie_and_the_transient_copy_does_not(tmp_path):
    net = tmp_path / "fix.spice"
    net.write_text(FIX)
    dc, _ = H.hold_probe_netlist(net, tmp_path / "d")
    tr, _ = H.hold_probe_netlist(net, tmp_path / "t", dc_tie=False)
    assert _lines(dc.read_text(), "lsense_vxg") == ["lsense_vxg vxg lp_x 1e19"]   # a load of vx like the rest
    assert "lsense" not in tr.read_text() and "lp_x" in tr.read_text()


@pytest.mark.parametrize("case, why", [
    (lambda t: t.replace("XMS4 vxg phi1b vx mid", "XMS4 vxg vss vx mid"), "cannot identify the guard"),   # no unity tie
    (lambda t: t.replace("XMS4 vxg phi1b vx mid", "XMS4 vxg phi1b q mid"), "cannot identify the guard"),
    (lambda t: t.replace("XMS3 mid phi1 vx vdd", "XMS3 mid phi1 q vdd").replace("C2 out vx 2.5f", "C2 out vx 2.5f\nR9 vx q 1"),
     "resistive wire"),
    (lambda t: t.replace("C2 out vx 2.5f", "XU1 out vx foo"), "unknown kind"),
    (lambda t: t.replace(".subckt isfet_pixel ", ".subckt other "), "no .subckt isfet_pixel"),
])
def test_the_loop_break_fails_clearly_when_vx_cannot_be_found(case, why):
    with pytest.raises(ngspice.SimError, match=why):
        H.hold_probe_text(case(FIX))


# ---------------------------------------------------------------- the hold loop's figure
def _loop(f, a0=650.0, f1=1e3, f2=3e5, f3=2e7):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2) * (1 + s / f3))


def test_loop_figures_on_a_known_loop():
    f = np.logspace(0, 8, 321)
    fig = H.loop_figures(f, _loop(f))
    fu = fig["unity_gain_Hz"]
    want = 180 - sum(math.degrees(math.atan(fu / p)) for p in (1e3, 3e5, 2e7))
    assert fig["phase_margin_deg"] == pytest.approx(want, abs=0.05)
    assert abs(_loop(np.array([fu]))[0]) == pytest.approx(1, rel=2e-3)
    assert fig["gain_margin_dB"] > 0 and fig["gain_margin_Hz"] > fu
    assert H.loop_figures(f, _loop(f, f3=1e12))["gain_margin_dB"] is None      # never reaches -180 in the band
    assert H.margin_of(complex(math.cos(math.radians(-135)), math.sin(math.radians(-135)))) == pytest.approx(45)
    assert H.margin_of(complex(math.cos(math.radians(170)), math.sin(math.radians(170)))) == pytest.approx(-10)


def test_the_two_injection_formula_recovers_t_from_loaded_single_injections():
    """Middlebrook: T_v = T(1 + r) + r, T_i = T(1 + 1/r) + 1/r for an impedance ratio r; the share
    of the injected current through the series source is T_i/(1 + T_i)."""
    for t, r in ((complex(-0.7, -0.7), 12.0), (complex(3, -1), 0.05), (complex(0.2, 0.9), 1.0)):
        tv = t * (1 + r) + r
        ti = t * (1 + 1 / r) + 1 / r
        assert H.tian(tv, ti / (1 + ti)) == pytest.approx(t)


def test_phasor_reads_a_sine_beside_a_drift_and_refuses_garbage():
    t = np.linspace(40e-6, 200e-6, 4001)
    f, t0 = 1.5e5, 40e-6
    x = 3e-4 * np.exp(-1j * 0.7)
    y = np.real(x * np.exp(2j * np.pi * f * (t - t0))) + 2.3 + 5.0 * (t - t0) - 2e4 * (t - t0) ** 2
    assert H.phasor(t, y, f, t0) == pytest.approx(x, abs=1e-9)
    with pytest.raises(ValueError):
        H.phasor(t, y[:-1], f, t0)
    with pytest.raises(ValueError):
        H.phasor(t, np.where(t > 1e-4, np.nan, y), f, t0)


def _fake_loop_run(tmp_path, monkeypatch, margins, tran_pm=None):
    """ngspice.run of the hold-loop corner writes a loop.txt whose Cp scales carry loops of the
    given margins (f2 set per scale); the transient check returns the ac's margin (or tran_pm)."""
    f = np.logspace(0, 8, 321)
    f2s = {}
    for s, want in margins.items():            # find the second pole that gives that margin
        lo, hi = 1e4, 1e8
        for _ in range(80):
            mid = math.sqrt(lo * hi)
            pm = H.loop_figures(f, _loop(f, f2=mid))["phase_margin_deg"]
            lo, hi = (mid, hi) if pm < want else (lo, mid)
        f2s[s] = math.sqrt(lo * hi)
    scales = px.cp_scales()

    def run(deck, name):
        cols = [f]
        for s in scales:
            t = _loop(f, f2=f2s[s])
            cols += [t.real, t.imag, t.real * 40, t.imag * 40, t.real, t.imag]
        (tmp_path / name).mkdir(parents=True, exist_ok=True)
        np.savetxt(tmp_path / name / "loop.txt", np.column_stack(cols))
        return {}, ""
    monkeypatch.setattr(H, "SIM_DIR", tmp_path)
    monkeypatch.setattr(H.ngspice, "run", run)
    monkeypatch.setattr(H, "_loop_tran", lambda c, net, s, fu, tag: dict(
        frequency_Hz=fu, cp_scale=s, loop_gain_magnitude=1.0,
        phase_margin_deg=(margins[s] if tran_pm is None else tran_pm)))


@pytest.mark.parametrize("order", [1, -1])
def test_the_hold_loop_figure_is_the_least_margin_over_cp_in_either_order(tmp_path, monkeypatch, order):
    scales = px.cp_scales()
    pms = [47.0, 44.2, 51.0][::order][:len(scales)]
    _fake_loop_run(tmp_path, monkeypatch, dict(zip(scales, pms)))
    rec, = H._hold_loop_corner(corners.by_name("tt_27C_3v3"), px.netlist_for("schematic"), "schematic")
    assert rec["value"] == pytest.approx(min(pms), abs=0.01) and rec.get("error") is None
    assert rec["detail"]["cp_scale_of_least"] == scales[pms.index(min(pms))]
    assert set(rec["detail"]["per_cp_scale"]) == {f"{s:g}" for s in scales}
    assert rec["detail"]["cross_check"]["agrees"] is True


def test_a_transient_that_disagrees_with_the_ac_leaves_the_hold_loop_unmeasured(tmp_path, monkeypatch):
    scales = px.cp_scales()
    _fake_loop_run(tmp_path, monkeypatch, {s: 50.0 for s in scales}, tran_pm=50.0 + 1.5 * H.PM_TOL_DEG)
    rec, = H._hold_loop_corner(corners.by_name("tt_27C_3v3"), px.netlist_for("schematic"), "schematic")
    assert rec["value"] is None and "hold-loop cross-check" in rec["error"]
    assert rec["detail"]["cross_check"]["agrees"] is False


def test_a_hold_loop_check_that_cannot_run_leaves_the_figure_unmeasured(tmp_path, monkeypatch):
    _fake_loop_run(tmp_path, monkeypatch, {s: 50.0 for s in px.cp_scales()})

    def boom(*a):
        raise ngspice.SimError("Timestep too small")
    monkeypatch.setattr(H, "_loop_tran", boom)
    rec, = H._hold_loop_corner(corners.by_name("tt_27C_3v3"), px.netlist_for("schematic"), "schematic")
    assert rec["value"] is None and "cross-check not made" in rec["error"] and "Timestep" in rec["error"]


def test_the_hold_loop_deck_holds_every_pixel_in_hold_at_every_cp_of_the_spec(monkeypatch):
    decks = []

    def fake_run(deck, name, *a, **k):
        decks.append(deck)
        raise ngspice.SimError("captured")
    monkeypatch.setattr(H.ngspice, "run", fake_run)
    rec, = H._hold_loop_corner(corners.by_name("ff_-40C_3v6"), px.netlist_for("schematic"), "schematic")
    assert rec["value"] is None and "captured" in rec["error"]
    deck = decks[0]
    xs = [l.split() for l in deck.splitlines() if l.startswith("x") and "isfet_pixel_hl_w" in l]
    assert len(xs) == len(px.cp_scales()) and all(x[5:7] == ["vss", "vdd"] for x in xs)   # phi1 low, phi1b high
    cps = sorted(float(l.split()[-1].rstrip("f")) for l in deck.splitlines() if l.startswith("cp"))
    assert cps == pytest.approx(sorted(px.sizes()["cp_fF"] * s for s in px.cp_scales()))
    assert all(f"lbig{k} fg{k} out{k} 1e19" in deck for k in range(1, len(xs) + 1))
    assert "ac dec 40 1 1e+08" in deck and deck.count("alter ipr") == len(xs)


def test_the_dc_ties_are_open_at_the_probe_s_lowest_frequency():
    assert H.tie_ratio(px.sizes()["cf_fF"] * 1e-15) > 1e6


# ---------------------------------------------------------------- the end-point statistic
def test_the_end_point_statistic_is_abs_mean_plus_3_sigma_ddof1_of_minus_k_e():
    e = np.array([-0.9, -0.1, 0.6, 2.8, -1.8, 0.3, 1.1])       # unequal, skewed, mean > 0
    k = 0.33
    fig = H.endpoint_figure(e, k)
    s = -k * e
    assert fig["figure_mV_per_s"] == pytest.approx(abs(s.mean()) + 3 * s.std(ddof=1))
    assert fig["figure_mV_per_s"] != pytest.approx(abs(s.mean()) + 3 * s.std(ddof=0))
    assert fig["mean_mV_per_s"] == pytest.approx(-k * e.mean()) and fig["mean_mV_per_s"] < 0
    assert fig["worst_sample"] == 3
    assert H.endpoint_figure(-e, k)["figure_mV_per_s"] == pytest.approx(fig["figure_mV_per_s"])   # a sign: same size
    assert fig["figure_mV_per_s"] == pytest.approx(stats.abs_mean_3sigma(s))
    for bad_e, bad_k in (([1.0], k), ([1.0, np.nan], k), (e, 0.0), (e, -k), (e.reshape(-1, 1), k)):
        with pytest.raises(ValueError):
            H.endpoint_figure(bad_e, bad_k)


@pytest.mark.parametrize("fit, op, ok", [
    (1.00, 1.05, True), (0.80, 1.00, True), (2.0, 1.0, False), (-1.0, 1.0, False),     # a factor 2, a sign
    (0.10, 0.25, True), (-0.15, 0.10, False),                                         # the 0.2 mV floor
])
def test_the_end_point_agreement_catches_a_factor_2_and_a_sign(fit, op, ok):
    assert H.e_agrees(fit, op) is ok


# ---------------------------------------------------------------- the relaxation fit
@pytest.mark.parametrize("b, e, tau", [(0.05, 2.7, 105.0), (-0.001, -0.84, 1200.0), (0.01, 0.6, 30.0)])
def test_the_fit_recovers_a_synthetic_exponential(b, e, tau):
    t = np.arange(0.51, 600.0, 1.0)
    y = b + e * (1 - np.exp(-t / tau))
    fit = H.fit_relaxation(t, y)
    assert fit["B"] == pytest.approx(b, abs=1e-6) and fit["E"] == pytest.approx(e, rel=1e-4)
    assert fit["tau"] == pytest.approx(tau, rel=1e-4) and fit["rms"] < 1e-6


@pytest.mark.parametrize("garble", [
    lambda t, y: (t, y[:-3]),                                  # lengths differ
    lambda t, y: (t[:5], y[:5]),                               # too short
    lambda t, y: (t, np.where(t > 300, np.nan, y)),            # a missing stretch
    lambda t, y: (t[::-1], y),                                 # time backwards
    lambda t, y: (np.column_stack([t, t]), np.column_stack([y, y])),
    lambda t, y: (t, np.zeros_like(y)),                        # nothing relaxes: E not pinned down
    lambda t, y: (t, 0.3 * t),                                 # a ramp: tau beyond any bound
])
def test_a_garbled_or_missing_waveform_raises(garble):
    t = np.arange(0.51, 600.0, 1.0)
    y = 0.05 + 1.3 * (1 - np.exp(-t / 150.0))
    with pytest.raises(ValueError):
        H.fit_relaxation(*garble(t, y))


# ---------------------------------------------------------------- the end-point bench's verdict
def _fake_endpoint(monkeypatch, xc):
    e = np.linspace(-2.0, 2.6, 30)
    monkeypatch.setattr(H, "endpoint_xcheck", xc)
    monkeypatch.setattr(H, "endpoint_samples", lambda c, net, n, seed: (e[:n] if n <= 30 else np.resize(e, n),
                                                                         np.full(n, 2.3)))
    monkeypatch.setattr(H.leaklaw, "k_per_s", lambda c, model, vfg, name: {"k_per_s": 0.33, "g_S": 9.4e-14})
    return e


def test_an_end_point_check_that_disagrees_leaves_every_corner_unmeasured_naming_the_sample(monkeypatch):
    err = "end-point cross-check: sample 3 (setseed 20261219): fitted asymptote 1.2 mV, op E 2.4 mV"
    _fake_endpoint(monkeypatch, lambda net, seed: {"error": err, "e_op_mV": []})
    recs = H.bench_hold_endpoint("ci", "schematic")
    assert {r["corner"] for r in recs} == {"mc_" + c for c in spec.literal_mc_corners("pixel_hold_endpoint")}
    assert all(r["value"] is None and "sample 3" in r["error"] for r in recs)


def test_an_end_point_check_that_cannot_run_is_never_a_pass(monkeypatch):
    def boom(net, seed):
        raise ngspice.SimError("no reset operating point for sample(s) [2]")
    _fake_endpoint(monkeypatch, boom)
    recs = H.bench_hold_endpoint("ci", "schematic")
    assert recs and all(r["value"] is None and "cross-check not made" in r["error"] for r in recs)


def test_the_end_point_figure_when_the_check_agrees_and_its_samples_are_the_figure_s(monkeypatch):
    e = np.linspace(-2.0, 2.6, 30)
    _fake_endpoint(monkeypatch, lambda net, seed: {"error": None, "e_op_mV": list(e[:H.XCHECK_N])})
    recs = H.bench_hold_endpoint("ci", "schematic")
    want = stats.abs_mean_3sigma(-0.33 * e)
    assert all(r["value"] == pytest.approx(want) for r in recs)
    # the check's samples are not the figure's first ones: the draws differ, no figure at that corner
    _fake_endpoint(monkeypatch, lambda net, seed: {"error": None, "e_op_mV": list(e[1:H.XCHECK_N + 1])})
    recs = {r["corner"]: r for r in H.bench_hold_endpoint("ci", "schematic")}
    assert recs["mc_" + H.XCHECK_CORNER]["value"] is None and "not the same draws" in recs["mc_" + H.XCHECK_CORNER]["error"]


def test_the_op_and_transient_decks_draw_sample_i_from_one_circuit_text():
    c, net = corners.by_name(H.XCHECK_CORNER), px.netlist_for("schematic")
    op = H.endpoint_op_deck(c, net, range(3), 1000)
    tr = H.xcheck_deck(c, net, 3, 1000)
    head = H.endpoint_circuit(c, net)
    assert op.startswith(head) and tr.startswith(head) and "_mm" in head.split("\n")[1]
    for i in range(3):
        assert f"setseed {1000 + i}\nmc_source\nop\n" in op and f"setseed {1000 + i}\nmc_source\nop\n" in tr
    assert "tran 100u 600.001 0 20m" in tr and "gmin=1e-22" in head
