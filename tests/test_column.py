"""isfet_column: the composed netlist (the same pixel and buffer subcircuits, instances checked
by pin name), the decoder's truth table as drawn in the template, the scan schedule, and the
scan figures' arithmetic on a synthetic waveform. The benches themselves run in the flow
(`make benches`, pass/fail by `make check`)."""
import re

import numpy as np
import pytest

from axtrode import column as colmod
from axtrode import netlist, stats
from axtrode.benchlib import column as cb
from axtrode.corners import ci_corners


def _top(text):
    return re.search(rf"(?ims)^\.subckt\s+{colmod.CELL}\b.*?^\.ends", text).group(0)


def test_netlist_has_both_blocks_and_eight_rows():
    text = colmod.render().read_text()
    for c in (colmod.PIXEL, colmod.BUFFER):
        assert netlist.render(c).read_text() in text
    top = _top(text)
    cells = [l.split()[-1].lower() for l in top.splitlines() if l[:1] in "Xx" and "sky130" not in l]
    assert cells.count(colmod.PIXEL) == 8 and cells.count(colmod.BUFFER) == 1
    assert cells.count("column_nand3") == 8 and cells.count("column_inv") == 6
    assert len(re.findall(r"(?im)^XRS\d\s+col\s+selb\d\s+pix\d\s+vdd\s+sky130_fd_pr__pfet_g5v0d10v5", top)) == 8


def test_decoder_selects_exactly_one_row_per_address():
    """Evaluate the template's NAND3 literals: address a selects row a+1 and no other."""
    top = _top(colmod.render().read_text())
    gates = {int(m.group(4)): m.group(1, 2, 3) for m in
             re.finditer(r"(?im)^XDEC\d\s+vdd_dec\s+vss\s+(\S+)\s+(\S+)\s+(\S+)\s+selb(\d)\s+column_nand3", top)}
    assert sorted(gates) == list(range(1, 9))
    for a in range(8):
        lit = {f"ap{b}": (a >> b) & 1 for b in range(3)} | {f"an{b}": 1 - ((a >> b) & 1) for b in range(3)}
        sel = [k for k, ins in gates.items() if all(lit[i] for i in ins)]
        assert sel == [a + 1]


def test_miswired_pixel_instance_is_caught(tmp_path, monkeypatch):
    tpl = (netlist.NETLIST / f"{colmod.CELL}.spice.in").read_text()
    bad = tpl.replace("Xpix5 vdd vss vref ibias_pix phi1 phi1b fg5 pix5", "Xpix5 vdd vss vref ibias_pix phi1b phi1 fg5 pix5")
    assert bad != tpl
    d = tmp_path / "netlist"
    d.mkdir()
    (d / f"{colmod.CELL}.spice.in").write_text(bad)
    for c in (colmod.PIXEL, colmod.BUFFER):
        (d / f"{c}.spice.in").write_text((netlist.NETLIST / f"{c}.spice.in").read_text())
    monkeypatch.setattr(netlist, "NETLIST", d)
    with pytest.raises(netlist.NetlistError, match="Xpix5"):
        colmod.render(out_dir=tmp_path)


def test_schedule_gray_order_and_frames():
    seg, steps, tend = cb.schedule()
    for f in range(3 + cb.EXTRA_FRAMES):
        rows = [r for _, _, r, tag in seg if tag == f"F{f}"]
        assert sorted(rows) == list(range(1, 9))
        addr = [r - 1 for r in rows]
        assert all(bin(a ^ b).count("1") == 1 for a, b in zip(addr, addr[1:]))   # one bit a slot
        slots = [(t1 - t0) for t0, t1, _, tag in seg if tag == f"F{f}"]
        assert np.allclose(slots, cb.SLOT) and abs(sum(slots) - 10e-3) < 1e-12      # 100 frames/s
    assert steps[1] < min(t0 for t0, _, _, tag in seg if tag == "F1")
    assert steps[2] < min(t0 for t0, _, _, tag in seg if tag == "F2")


def test_overlap_time_upper_bound():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    on = np.array([1, 1, 2, 2, 1, 1])
    assert cb.overlap_time(t, on, np.ones_like(t, bool)) == 3.0
    assert cb.overlap_time(t, np.ones(6), np.ones_like(t, bool)) == 0.0


def test_extracted_view_without_netlist_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(cb, "PEX", tmp_path / "absent.spice")
    recs = cb.bench_powerup("ci", "extracted")
    assert recs and all(r["value"] is None and r["error"] == "no extracted netlist" for r in recs)


@pytest.mark.pipeline   # `make benches` runs it and `make check` fails on an unmeasured figure
def test_powerup_bench_measures():
    recs = cb._powerup(ci_corners()[0], cb.netlist_for("schematic"), "schematic")
    assert recs and all(r["value"] is not None for r in recs), recs


def test_powerup_deck_runs_under_sparse_with_its_condition(monkeypatch):
    """Issue 42: the power-up decks run under Sparse 1.3 (under .spiceinit's KLU the extracted
    column line's sub-ohm straps stalled Newton after the ramp: 20 min a deck); the row's
    condition stays: supplies 0 -> VDD in 100 us, phi1 low, the address pins as ADDR_UP."""
    from axtrode import ngspice
    decks = {}

    def fake(deck, name):
        decks[name] = deck
        raise ngspice.SimError("not run")
    monkeypatch.setattr(cb.ngspice, "run", fake)
    c = ci_corners()[0]
    for a in cb.ADDR_UP:
        with pytest.raises(ngspice.SimError):
            cb._powerup_one(c, cb.netlist_for("schematic"), a)
    assert cb.ADDR_UP == (7, 0) and cb.RAMP_S == 100e-6 and len(decks) == 2
    ramp = f"pwl(0 0 {cb.RAMP_S:g} {c.vdd:g})"
    for name, deck in decks.items():
        body = deck.split(".control")[0]
        assert ngspice.SPARSE_SOLVER.strip() in body, name
        assert "vp1 vphi1 0 dc 0" in deck and all(f"{v} 0 {ramp}" in deck for v in ("vdd vdd", "vdec vdd_dec", "vbuf vdd_buf"))
        a = 0 if name.endswith("_a0") else 7
        for b in range(3):
            assert (f"vadr{b} va{b} 0 {ramp}" if (a >> b) & 1 else f"vadr{b} va{b} 0 dc 0") in deck


def test_window_slope_takes_the_largest_local_slope():
    """A hold whose drift steps from 0.2 to 1.5 mV/s half-way: one line through the whole hold
    gives ~0.85 mV/s; the largest 1 s local slope is the later 1.5 mV/s."""
    seg, _ = cb.hold_schedule()
    wins = cb.hold_windows(seg, 5)
    t = np.arange(0.0005, cb.H_HOLD_S, 1e-3)
    v = np.where(t < 15, 0.2e-3 * t, 0.2e-3 * 15 + 1.5e-3 * (t - 15))
    s = stats.window_slopes(t, v, wins) * 1e3
    assert abs(s.max() - 1.5) < 1e-6 and abs(s.min() - 0.2) < 1e-6
    assert abs(np.polyfit(t, v, 1)[0] * 1e3 - 1.5) > 0.5        # the one-line fit hides it


def test_window_slope_ignores_the_switch_pedestal_and_spikes():
    """Row 5's switch (last in the Gray order), selected one slot a frame: while selected the
    output sits 1 mV higher (a pedestal of the injection row's 1 mV limit) and each edge adds a
    0.1 V, 2 ms spike (as the pixel output shows at its switch edges). Neither may dominate a
    0.05 mV/s drift: the windows centred on the selections and the guard give it exactly; fixed
    windows without the guard would report them as a drift above the 1 mV/s limit."""
    seg, _ = cb.hold_schedule()
    edges = [e - cb.H_OPEN for e in cb.row_edges(seg, 5)]
    assert len(edges) >= 2 * int(30 / cb.H_FRAME) and all(b - a > 0.1 for a, b in zip(edges, edges[1:]))
    t = np.arange(0.0005, cb.H_HOLD_S, 1e-3)
    v = 0.05e-3 * t
    on = [(a, b) for a, b in zip(edges[::2], edges[1::2])]
    for a, b in on:
        v = v + np.where((t >= a) & (t < b), 1e-3, 0.0)                             # the pedestal
        v = v + np.where(((t >= a) & (t < a + 2e-3)) | ((t >= b) & (t < b + 2e-3)), 0.1, 0.0)  # spikes
    s = stats.window_slopes(t, v, cb.hold_windows(seg, 5), edges, cb.H_GUARD_S) * 1e3
    assert np.allclose(s, 0.05, atol=1e-6)
    fixed = [(0.01, 1.0)] + [(float(i), i + 1.0) for i in range(1, 30)]
    assert np.max(np.abs(stats.window_slopes(t, v, fixed) * 1e3)) > 1.0
    # a step the switch leaves for good every frame (charge pumped onto fg, 0.5 mV a frame) is a
    # drift: the largest local slope is at least the staircase's mean slope
    pump = 0.05e-3 * t + 0.5e-3 * np.searchsorted(np.array([b for _, b in on]), t, side="right")
    s = stats.window_slopes(t, pump, cb.hold_windows(seg, 5), edges, cb.H_GUARD_S) * 1e3
    assert s.max() > 0.05 + 0.5 / cb.H_FRAME


def test_hold_schedule_toggles_through_the_hold_in_gray_order():
    seg, tend = cb.hold_schedule()
    hold = [s for s in seg if s[3] == "hold"]
    assert hold[0][0] == cb.H_OPEN and tend >= cb.H_OPEN + 30.001 and hold[-1][1] == tend
    rows = [r for _, _, r, _ in hold]
    assert all(bin((a - 1) ^ (b - 1)).count("1") == 1 for a, b in zip(rows, rows[1:]))  # one bit a slot
    for k in range(1, 9):      # every row selected and released every frame to the end; 30 s of windows
        e = cb.row_edges(seg, k)
        assert max(np.diff(e)) <= cb.H_FRAME + 1e-9 and e[-1] > tend - cb.H_FRAME
        w = cb.hold_windows(seg, k)
        assert len(w) >= 30 and w[0][0] >= cb.H_FIT_FROM_S and w[-1][1] <= cb.H_HOLD_S + 1e-9
        assert all(abs(b - a - cb.H_WIN_S) < 1e-9 for a, b in w) and all(abs(b - c) < 1e-9 for (_, b), (c, _) in zip(w, w[1:]))
        sel = [(a + b) / 2 - cb.H_OPEN for a, b, r, tag in seg if r == k and tag == "hold" and b - a > cb.H_SLOT / 2]
        cen = [(a + b) / 2 for a, b in w]
        assert all(min(abs(np.array(cen) - c)) < 1e-9 for c in sel if w[0][0] <= c <= w[-1][1])


def test_hold_figures_worst_row_and_a_stuck_pixel_is_unmeasured():
    """hold_figures on synthetic outputs: row 6 drifts 0.3 mV/s, the others 0.02; every row takes
    the 100 mV step after the hold -> 0.3 mV/s, row 6. Row 2 railed (no step answer) -> None."""
    seg, tend = cb.hold_schedule()
    t = np.arange(0.0, tend, 2e-4)
    ts = cb.H_OPEN + cb.H_HOLD_S + cb.H_STEP_AFTER
    step = np.where(t >= ts, 0.1, 0.0)
    w = {f"v(x1.xw.pix{k})": 2.7 + (0.3e-3 if k == 6 else 0.02e-3) * t + step for k in range(1, 9)}
    val, det, err = cb.hold_figures(t, w, seg)
    assert err is None and abs(val - 0.3) < 1e-6 and det["worst_row"] == 6
    assert det["per_row_windows"] >= 30 and all(abs(r - 100) < 0.2 for r in det["step_response_mV"].values())
    w["v(x1.xw.pix2)"] = np.full_like(t, 3.55)
    val, det, err = cb.hold_figures(t, w, seg)
    assert val is None and "not tracking" in err and 2 in det["step_response_mV"]


def test_a_failed_column_bench_is_recorded_as_the_column_s():
    """A simulator failure in a column bench gives value-None records of isfet_column, never of
    another block (issue 17's run: a failed extracted hold was filed under isfet_pixel)."""
    from axtrode.benchlib import column as C
    from axtrode.benchlib import pixel as px

    def boom():
        raise RuntimeError("Timestep too small")
    recs = px._safe(boom, C.H_PARAMS, "extracted", "ff_85C_3v6", C.BLOCK)
    assert [(r["block"], r["parameter"], r["value"]) for r in recs] == [("isfet_column", "unselected_drift", None)]
    assert "Timestep too small" in recs[0]["error"]
