"""Benches of isfet_column (issue 11): eight pixels, pfet row switches, the static 3-to-8
decoder and the column buffer, on the rendered column netlist (axtrode.column.render: the same
pixel and buffer subcircuits the block benches simulate) and on the extracted one
(build/pex/isfet_column.spice).

One scan deck per corner (column_scan) gives every scan figure; a short supply-ramp deck
(column_powerup) the power-up state; a 30 s hold deck (column_hold) the unselected rows' drift.

column_scan, after a common reset (phi1 high 0..0.2 ms, all rows at pH 7), rows scanned at
100 frames/s (8 slots of 1.25 ms a frame) in Gray-code address order (one address bit changes a
slot, so the static decoder has no decoding hazard), each row read at the END of its slot
(10 us before the address changes) at the buffer output driving the pad load:
  frame F0              all rows at pH 7: the baseline readings
  +2 pH on row XT       (between frames, in a 1 ms gap)
  frame F1              crosstalk: change of every other row's reading F0 -> F1
  each other row its own pH step (gap)
  frames F2, F3         step recovery (F2 - F0 against 42.1 mV/pH x Cp/Cf design x dpH);
                        read error (each reading against the row's settled output)
  dwell                 each row selected for DWELL_S in turn: its settled output (end of dwell)
  row-switch injection  the step on each pixel output from 10 us before its switch opens to
                        INJ_AFTER_S after (the pedestal the switch leaves on a held row)
  quiescent split       the three supply pins' currents mid-slot in F0 (sense phase, scan running,
                        no address edge nearby): pixels (vdd, 8 rows + the switches' well),
                        decoder (vdd_dec), buffer (vdd_buf); references excluded
  select overlap        the longest time two or more row-select gates are below VDD/2 at once
                        (from the last sample before to the first after: an upper bound); the
                        decoder must never select two rows for longer than an address edge
column_powerup: the three supplies ramp 0 -> VDD in 100 us, once with the address pins tied to
  the decoder supply through the bench (address 7, row 8) and once with them held low (address 0,
  row 1); 200 us after the ramp: the rows selected (must be exactly the addressed one) and, during
  the whole ramp above 1 V, the largest number selected at once; the worse of the two.
column_hold (issue 16): common reset (phi1 as the scan), every row at pH 7, then a hold of
  H_HOLD_S after phi1 opens with the address stepping through the rows in Gray order, H_SLOT a
  row (0.25 frames/s: each row unselected 7/8 of the time, the decoder and the switches toggling
  through the whole hold), the pixel hold bench's leakage options (gmin 1e-22). Each pixel
  output (pix<k>, both views) on a uniform 1 ms grid; per row the least-squares slope in each of
  30 consecutive 1 s windows, phased so that each of the row's selections sits at a window's
  centre (a level held only while selected then adds nothing), the samples within H_GUARD_S of
  the row's own switch edges left out (the select/deselect spike on the pixel's output, ~0.1 V
  for ~0.3 ms, is not a drift); the row's figure is its largest |slope|, the bench's the worst row.
  Then a 100 mV-worth pH step on every row: a pixel that does not answer within 20 % makes the
  figure unmeasured (a stuck output would show no drift). The scan's ~25 ms line through three
  readings measured the method's noise (0.1 mV/s at -40 C), not the drift: it is gone.
  Every row's mid and fg are written too: the law slope = -k (mid - fg) (benchlib/leaklaw) gives
  the figure a second time, and each row's mid - fg at the end of reset is reported (issue 30).
column_hold_mc (issue 30): the same deck on whole mismatched columns (a sample is a pixel: four
  columns in CI, 32 pixels), at the drift corners; per window abs(mean) + 3 sigma (ddof=1) of
  every pixel's slope, the largest over the windows; the law gives it a second time.

The electrolyte of each row (re - Vchem_k - Cp - fg_k), the clocks, the pixel reference and the
pad load come from the pixel and buffer bench helpers and spec/spec.yaml.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

from .. import column as colmod
from .. import ngspice, results, spec, stats
from ..bench import Bench
from .. import corners as corners_mod
from ..corners import Corner, ci_corners
from ..paths import BUILD, DOCS
from . import buffer as bl
from . import leaklaw
from . import pixel as px

BLOCK = colmod.CELL
PEX = BUILD / "pex" / f"{colmod.CELL}.spice"
ROWS = colmod.ROWS
PINS = (["vdd", "vdd_dec", "vdd_buf", "vss", "vref", "ibias_pix", "ibias_buf", "phi1", "phi1b", "a0", "a1", "a2"]
        + [f"fg{k}" for k in range(1, ROWS + 1)] + ["col", "out"])
GMIN = 1e-15          # fg floats in sense (as the front-end bench)
# default tolerances with gear: ~40 % faster than reltol 1e-4 / vntol 1e-7 (CI cost) for the same
# figures within ~0.002 mV (read error) at tt and ff_85C (docs/column.md); the hold deck has its own
OPTS = ".option method=gear\n"

SLOT = 1.25e-3        # 100 frames/s, 8 rows
FRAME = ROWS * SLOT
RESET = (0.0, 0.2e-3)
T0 = 0.5e-3           # first frame
GAP = 1e-3            # between F0/F1 and F1/F2: the pH steps land here
STEP_AT = 0.2e-3      # into the gap
DWELL_S = 2.0e-3
EDGE = 50e-9          # address edges
READ_BEFORE = 10e-6   # a row is read this long before its slot ends
INJ_AFTER_S = 0.2e-3
XT_ROW, XT_PH = 4, 2.0
# each row's own pH step (from pH 7) for F2..: both signs, 0.5..2 pH, no two neighbours alike
STEPS_PH = {1: -2.0, 2: 1.0, 3: -1.0, 4: XT_PH, 5: -1.5, 6: 1.5, 7: 0.5, 8: -0.5}
EXTRA_FRAMES = 1      # F3
LOAD = "max_load"     # the buffer's verified heaviest load (column + pad, 1 kOhm series): the pad side


def gray(i: int) -> int:
    return i ^ (i >> 1)


def row_of(addr: int) -> int:
    return addr + 1


def netlist_for(view: str) -> Path | None:
    if view == "extracted":
        return PEX if PEX.is_file() else None
    return colmod.render()


def _tag(net: Path) -> str:
    return px.deck_tag(net, colmod.CELL, PEX)


def wrapper(net: Path) -> str:
    pins = colmod.subckt_pins(net.read_text(), colmod.CELL)
    miss = [p for p in PINS if p not in pins]
    if miss or len(pins) != len(PINS):
        raise ngspice.SimError(f"{net}: isfet_column pins {pins}, bench expects {PINS}")
    return f".subckt col_w {' '.join(PINS)}\nxw {' '.join(pins)} {colmod.CELL}\n.ends col_w\n"


def header(c: Corner, net: Path, supplies: str | None = None, opts: str | None = None,
           inc: Path | None = None, mismatch: bool = False) -> str:
    """Corner (`mismatch`: its *_mm section), options (default: gmin GMIN and OPTS; a hold bench
    passes its own), the column netlist (`inc`: a derived copy of `net` to include instead, e.g.
    its branch-form R), the wrapper by `net`'s pin names, supplies and biases."""
    ps = px.sizes()
    sup = supplies if supplies is not None else (
        f"vdd vdd 0 {c.vdd:g}\nvdec vdd_dec 0 {c.vdd:g}\nvbuf vdd_buf 0 {c.vdd:g}\n")
    opts = f".option gmin={GMIN:g}\n{OPTS}" if opts is None else opts
    return (f"* isfet_column bench at {c.name}\n{ngspice.corner_header(c, mismatch)}{opts}"
            f".include \"{inc or net}\"\n{wrapper(net)}"
            f"{sup}vss vss 0 0\nvmid vmid 0 {c.vdd / 2:g}\n"
            f"vref vref 0 {c.vdd - ps['vref_below_vdd_V']:g}\n"
            f"ibp 0 ibias_pix dc {ROWS * ps['ibias_nA']:g}n\nibb 0 ibias_buf dc {bl.ibias_A():g}\n")


def dut(vchem: dict) -> str:
    """The column, each row's electrolyte branch (re - Vchem_k - Cp - fg_k), the pad on out."""
    cp = px.sizes()["cp_fF"]
    s = "".join(f"vchem{k} re a{k} {vchem.get(k, '0')}\ncp{k} a{k} fg{k} {cp:g}f\n" for k in range(1, ROWS + 1))
    fgs = " ".join(f"fg{k}" for k in range(1, ROWS + 1))
    return (s + f"x1 vdd vdd_dec vdd_buf vss vref ibias_pix ibias_buf vphi1 vphi1b va0 va1 va2 {fgs} col out col_w\n"
            + bl.load_text("l", "out", LOAD))


# ---------------------------------------------------------------- the scan schedule
def schedule():
    """[(t_start, t_end, row, tag)] of every address segment, frames tagged F0.., the gaps 'gap',
    the dwells 'dwell'; plus the step times."""
    seg = []
    t = 0.0
    seg.append((0.0, T0, row_of(gray(0)), "pre"))
    t = T0
    frames = 3 + EXTRA_FRAMES
    steps = {}
    for f in range(frames):
        if f in (1, 2):              # gap before F1 and before F2: the pH steps
            last = seg[-1][2]
            seg.append((t, t + GAP, last, "gap"))
            steps[f] = t + STEP_AT
            t += GAP
        for i in range(ROWS):
            seg.append((t, t + SLOT, row_of(gray(i)), f"F{f}"))
            t += SLOT
    for k in range(1, ROWS + 1):
        seg.append((t, t + DWELL_S, k, "dwell"))
        t += DWELL_S
    return seg, steps, t


def address_pwl(seg, vdd: float) -> str:
    out = []
    for b in range(3):
        pts = []
        prev = None
        for t0, t1, row, _ in seg:
            v = vdd * (((row - 1) >> b) & 1)
            if prev is None:
                pts.append((0.0, v))
            elif v != prev:
                pts += [(t0, prev), (t0 + EDGE, v)]
            prev = v
        out.append(f"vadr{b} va{b} 0 pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in pts) + ")\n")
    return "".join(out)


def vchem_pwl(steps) -> dict:
    s = px.electrolyte()["ph_sensitivity_mV_per_pH"] * 1e-3
    out = {}
    for k in range(1, ROWS + 1):
        t = steps[1] if k == XT_ROW else steps[2]
        v = s * STEPS_PH[k]
        out[k] = f"pwl(0 0 {t:.9g} 0 {t + 10e-6:.9g} {v:.6g})"
    return out


def expected_step_V(k: int) -> float:
    return px.electrolyte()["ph_sensitivity_mV_per_pH"] * 1e-3 * px.sizes()["gain_design"] * STEPS_PH[k]


# ---------------------------------------------------------------- scan
S_PARAMS = [("scan_read_error", "mV"), ("scan_step_error", "%"), ("crosstalk", "mV"),
            ("row_switch_injection", "mV"),
            ("pixels_quiescent_current", "uA"), ("decoder_quiescent_current", "uA"),
            ("buffer_quiescent_current", "uA"), ("total_quiescent_current", "uA"), ("select_overlap_time", "us")]


def _scan_deck(c: Corner, net: Path):
    seg, steps, tend = schedule()
    vecs = ["v(out)", "v(col)", "i(vdd)", "i(vdec)", "i(vbuf)"] + \
           [f"v(x1.xw.pix{k})" for k in range(1, ROWS + 1)] + [f"v(x1.xw.selb{k})" for k in range(1, ROWS + 1)]
    deck = (header(c, net) + px.clocks(c, [RESET]) + "vre re 0 dc 1.65\n" + address_pwl(seg, c.vdd) +
            dut(vchem_pwl(steps)) +
            f".control\nset wr_singlescale\ntran 2u {tend:.9g} 0 20u\n"
            f"wrdata scan.txt {' '.join(vecs)}\n.endc\n.end\n")
    return deck, seg, steps, tend, vecs


def run_waves(deck: str, name: str, wrfile: str, tend: float, vecs):
    """Run a transient deck that writes `vecs` to `wrfile` (wr_singlescale: time, then one column
    per vector); (t, {vector: array}); a transient that stops short of `tend` is an error."""
    ngspice.run(deck, name)
    data = px._wr(ngspice.SIM / name / wrfile)
    t = data[:, 0]
    if t[-1] < tend * 0.999:
        raise ngspice.SimError(f"{name}: transient stopped at {t[-1]:g} s of {tend:g} s")
    return t, {v: data[:, i + 1] for i, v in enumerate(vecs)}


def run_scan(c: Corner, net: Path, name: str | None = None):
    """Run the scan deck; returns (t, {vector: array}, seg, steps)."""
    deck, seg, steps, tend, vecs = _scan_deck(c, net)
    t, w = run_waves(deck, name or f"col_scan_{c.name}{_tag(net)}", "scan.txt", tend, vecs)
    return t, w, seg, steps


def overlap_time(t, on, mask) -> float:
    """Longest run (s) with two or more rows selected, from the sample before it starts to the
    sample after it ends (an upper bound on the solver's grid)."""
    worst, st = 0.0, None
    for i in np.nonzero(mask)[0]:
        if on[i] >= 2 and st is None:
            st = max(i - 1, 0)
        elif on[i] < 2 and st is not None:
            worst = max(worst, t[i] - t[st])
            st = None
    if st is not None:
        worst = max(worst, t[-1] - t[st])
    return float(worst)


def scan_figures(t, w, seg, c: Corner) -> tuple[dict, dict]:
    """{parameter: value} and the detail, from the scan waveforms."""
    at = lambda v, x: float(np.interp(x, t, w[v]))
    reads = {}                                 # (frame, row) -> V
    settled = {}
    for t0, t1, row, tag in seg:
        if tag.startswith("F"):
            reads[(int(tag[1:]), row)] = at("v(out)", t1 - READ_BEFORE)
        elif tag == "dwell":
            settled[row] = at("v(out)", t1 - READ_BEFORE)
    nf = 3 + EXTRA_FRAMES
    # read error: every reading after the steps against the row's settled output
    rerr = {k: max(abs(reads[(f, k)] - settled[k]) for f in range(2, nf)) * 1e3 for k in range(1, ROWS + 1)}
    # step recovery
    stp = {k: (reads[(2, k)] - reads[(0, k)]) for k in range(1, ROWS + 1)}
    serr = {k: 100 * (stp[k] / expected_step_V(k) - 1) for k in stp}
    worst_s = max(serr.values(), key=abs)
    # crosstalk: the XT row's 2 pH step on the others' readings (F0 -> F1)
    xt = {k: (reads[(1, k)] - reads[(0, k)]) * 1e3 for k in range(1, ROWS + 1) if k != XT_ROW}
    neigh = [k for k in (XT_ROW - 1, XT_ROW + 1) if 1 <= k <= ROWS]
    xt_n = max(abs(xt[k]) for k in neigh)
    # injection: each pixel output across its switch opening (frames F2.., dwell included)
    inj = {}
    for i, (t0, t1, row, tag) in enumerate(seg[:-1]):
        nxt = seg[i + 1][2]
        if nxt == row or t1 < seg[0][1]:
            continue
        if not (tag.startswith("F") and int(tag[1:]) >= 2 or tag == "dwell"):
            continue
        v = f"v(x1.xw.pix{row})"
        d = (at(v, t1 + INJ_AFTER_S) - at(v, t1 - READ_BEFORE)) * 1e3
        inj[row] = max(inj.get(row, 0.0), abs(d), key=abs)
    # quiescent: mid-slot of F0 (no address edge within half a slot)
    mids = [(t0 + t1) / 2 for t0, t1, row, tag in seg if tag == "F0"]
    q = {p: float(np.median([-at(v, m) for m in mids])) * 1e6 for p, v in
         (("pixels", "i(vdd)"), ("decoder", "i(vdec)"), ("buffer", "i(vbuf)"))}
    # select overlap: rows whose select gate is below VDD/2 at once, after the reset
    sel = np.stack([w[f"v(x1.xw.selb{k})"] for k in range(1, ROWS + 1)])
    on = (sel < c.vdd / 2).sum(axis=0)
    after = t > T0 / 2
    overlap = overlap_time(t, on, after)
    nsel_max = int(on[after].max())
    vals = {"scan_read_error": max(rerr.values()), "scan_step_error": worst_s, "crosstalk": xt_n,
            "row_switch_injection": max(abs(v) for v in inj.values()),
            "pixels_quiescent_current": q["pixels"], "decoder_quiescent_current": q["decoder"],
            "buffer_quiescent_current": q["buffer"], "total_quiescent_current": sum(q.values()),
            "select_overlap_time": overlap * 1e6}
    det = dict(read_error_mV={k: round(v, 4) for k, v in rerr.items()},
               steps_mV={k: round(v * 1e3, 3) for k, v in stp.items()},
               expected_mV={k: round(expected_step_V(k) * 1e3, 3) for k in stp},
               step_error_pct={k: round(v, 3) for k, v in serr.items()},
               crosstalk_mV={k: round(v, 4) for k, v in xt.items()}, crosstalk_all_max_mV=max(abs(v) for v in xt.values()),
               crosstalk_from=f"row {XT_ROW}, +{XT_PH:g} pH",
               injection_mV={k: round(v, 4) for k, v in inj.items()},
               settled_V={k: round(v, 5) for k, v in settled.items()},
               rows_selected_max=nsel_max, scan="Gray-code address order, 1.25 ms slots, read 10 us before slot end",
               load="pad")
    return vals, det


def _scan(c: Corner, net: Path, view: str, png: bool = False):
    def go():
        t, w, seg, steps = run_scan(c, net)
        vals, det = scan_figures(t, w, seg, c)
        if png:
            plot_scan(t, w, seg, c)
        return [results.record(BLOCK, p, view, c.name, vals[p], u, **det) for p, u in S_PARAMS]
    return px._safe(go, S_PARAMS, view, c.name, BLOCK)


def plot_scan(t, w, seg, c, out: Path = DOCS / "img" / "column_scan.png"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(9, 5.5), dpi=80, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    ms = t * 1e3
    for k in range(1, ROWS + 1):
        ax[0].plot(ms, w[f"v(x1.xw.pix{k})"], lw=0.8, label=f"pixel {k} ({STEPS_PH[k]:+g} pH)")
    ax[0].plot(ms, w["v(out)"], "k", lw=1.2, label="buffer out")
    for t0, t1, row, tag in seg:
        if tag.startswith("F") or tag == "dwell":
            ax[0].plot([(t1 - READ_BEFORE) * 1e3], [np.interp(t1 - READ_BEFORE, t, w["v(out)"])], "k.", ms=3)
    ax[0].set_ylabel("V")
    ax[0].legend(fontsize=6, ncol=3, loc="lower left")
    ax[0].set_title(f"isfet_column scan at {c.name}: common reset, F0 baseline, row {XT_ROW} +{XT_PH:g} pH, "
                    f"then every row its own step; dots = readings", fontsize=9)
    rows = np.zeros_like(t)
    for t0, t1, row, tag in seg:
        rows[(t >= t0) & (t < t1)] = row
    ax[1].step(ms, rows, where="post", lw=0.8)
    ax[1].set_ylabel("selected row")
    ax[1].set_xlabel("time (ms)")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


# ---------------------------------------------------------------- hold (issue 16)
H_PARAMS = [("unselected_drift", "mV/s")]
# a row selected 0.5 s in each 4 s frame (0.25 frames/s, unselected 7/8 of the time): the address
# changes every 0.5 s through the whole hold. Each edge costs ~200 solver points (the select spike on
# the pixel outputs at reltol 1e-5), so the rate sets the deck's cost: 1, 0.5 and 0.25 frames/s
# gave 0.1236, 0.1238 and 0.1232 mV/s (schematic, ff_85C) on 52k, 27k and 14k solver points; the
# extracted deck costs ~7 ms a point (docs/column.md has the timings)
H_SLOT = 0.5
H_FRAME = ROWS * H_SLOT
H_OPEN = RESET[1]     # phi1 falls here (1 us edge): the hold's time origin
H_HOLD_S = 31.0       # hold after phi1 opens (the pH step comes after it): 30 full windows a row
H_FIT_FROM_S = 0.01   # no window starts before 10 ms after phi1 opens (reset pedestal settled)
H_WIN_S = 1.0         # fit window
H_GUARD_S = 5e-3      # samples this close to the row's own switch edges are left out of its fits
H_GRID_S = 1e-3       # uniform grid the solver's points are interpolated onto
H_TMAX = 20e-3        # max timestep (the pixel Monte Carlo's; the single-pixel hold runs at px.LEAK_TMAX_S)
H_STEP_MV = 100.0     # output-worth of the pH step after the hold (every row)
H_STEP_AFTER = 0.01   # the step this long after the hold
H_RESP_S = 0.3        # read the response this long after the hold (10 ms before the deck ends)
# the pixel hold bench's leakage settings (gmin 1e-22, reltol 1e-5, vntol 1e-9, gear) at first at the
# Monte Carlo's abstol 1e-16 (LEAK_OPTS_ROBUST: the single pixel gives the same slope as at 1e-18;
# at 1e-18 this deck fails its initial timepoint, "vchem8#branch", on both views and both solvers),
# with the KLU solver (built into ngspice 45): the extracted column's ~1900 parasitic C make the
# default sparse solver's factorization most of the deck's cost; KLU gave the same figure within
# 0.0002 mV/s (extracted, ff_85C, 3 s hold) in ~0.7x the time
# abstol 1e-15 (issue 18): at 1e-16 the extracted deck stalled at an address edge ("Timestep too small
# ... vchem8#branch", ff_85C_3v6 at 0.5 s, 4.5 s or 12 s, ss_85C_3v0 at 12 s) depending only on the order
# in which Magic wrote the same parasitics (two extractions of one layout, elements permuted): once a
# sharp edge cuts the step below ~1 ps, a floating gate's C/dt (0.36 pF / 1 ps = 0.36 S) rounds its
# branch current to ~eps C/dt V ~ 2e-16 A, above the tolerance, and the step never recovers. At 1e-15
# both orders ran both corners and agreed within 0.0001 mV/s (ff 0.1236 / 0.1235, ss 0.1080 / 0.1080),
# within 0.5 % of the 1e-16 run that converged (ss 0.1086); method=gear without klu also ran (0.1260,
# 0.1075) but moved further from it
# reltol 5e-5 (issue 35, CI cost): the solver's points sit at the address edges (~190 of every
# edge's ~210 within 0.1 ms of it, 115 of them inside the 50 ns ramp, the decoder switching), and
# the local truncation tolerance scales with reltol: at 5e-5 ~2/3 of the points of 1e-5. Re-checked
# on issue 36's pixel (issue 42, python -m axtrode.benchlib.column_reltol; docs/column.md): every
# figure within 0.3 % of its margin of the tighter run, and the extracted deck at 1e-5 (and 2e-5)
# stops at an address edge ("Timestep too small ... vchem8#branch") at 3 (1) of the 4 CI corners
H_RELTOL = 5e-5


def hold_opts(reltol: float = H_RELTOL) -> str:
    """The hold deck's options at `reltol` (H_RELTOL in every bench; column_reltol compares others)."""
    return (px.LEAK_OPTS_ROBUST.replace("method=gear", "method=gear klu").replace("abstol=1e-16", "abstol=1e-15")
            .replace("reltol=1e-5", f"reltol={reltol:g}"))


H_OPTS = hold_opts()
# The extracted wiring R (on col and out only: driven nets, no floating node on them) stays a plain
# conductance. The branch form the pixel's hold benches need on fg (ngspice.branch_resistors) made
# this deck ~10x slower per solver point, and with KLU its operating point failed; the residual it
# prevents, ~eps*G*V ~ 4e-15 A on col's 0.16 Ohm straps, has no floating net to integrate it here
# (every unselected row is behind an off switch, the selected one drives col).
H_RBRANCH = False


def hold_schedule(hold: float = H_HOLD_S, slot: float = H_SLOT):
    """[(t_start, t_end, row, tag)]: row 1 during the reset, then the address steps through the
    rows in Gray order, `slot` a row, from phi1's opening until the deck ends (through the hold
    and the pH step); and the deck's end time."""
    tend = H_OPEN + hold + H_RESP_S
    seg = [(0.0, H_OPEN, row_of(gray(0)), "pre")]
    t, i = H_OPEN, 0
    while t < tend:
        seg.append((t, min(t + slot, tend), row_of(gray(i % ROWS)), "hold"))
        t += slot
        i += 1
    return seg, tend


def row_edges(seg, k: int) -> list:
    """Times at which row k's switch closes or opens (its selection starts or ends)."""
    out = []
    for (a, _, r0, _), (b, _, r1, _) in zip(seg, seg[1:]):
        if (r0 == k) != (r1 == k):
            out.append(b)
    return out


def hold_windows(seg, k: int, hold: float = H_HOLD_S, win: float = H_WIN_S, start: float = H_FIT_FROM_S) -> list:
    """Row k's fit windows (s after phi1 opens): consecutive, `win` long, phased so that each of
    the row's selected slots sits at the CENTRE of a window (the frame is a whole number of
    windows); every window inside start..hold. A level the row holds only while selected (what
    its switch's injection leaves, up to the 1 mV of row_switch_injection) is then symmetric in
    its window and adds nothing to the slope, while a step the switch leaves for good (charge
    pumped onto the floating gate) is still seen."""
    frame = sum(t1 - t0 for t0, t1, _, tag in seg[1:ROWS + 1])
    if abs(frame / win - round(frame / win)) > 1e-9 or round(frame / win) < 1:
        raise ValueError(f"frame {frame:g} s is not a whole number of {win:g} s windows")
    c0 = next((t0 + t1) / 2 for t0, t1, r, tag in seg if tag == "hold" and r == k) - H_OPEN
    a = c0 - win / 2 + win * np.ceil((start - (c0 - win / 2)) / win - 1e-9)
    out = []
    while a + win <= hold + 1e-9:
        out.append((float(a), float(a + win)))
        a += win
    return out


def _top(text: str, cell: str) -> str:
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not m:
        raise ngspice.SimError(f"no .subckt {cell}")
    return m.group(0)


def row_nodes(net: Path) -> dict:
    """{'mid': [vector of row k's mid], 'fg': [...], 'model': MS1's model line}: the node each
    row's MS1 leaks from (its n-well, the T-switch's middle node) and the floating gate, for the
    law (benchlib/leaklaw). The rendered column holds the pixels as subcircuits (x1.xw.xpix<k>.mid);
    the extracted one is flat: row k's MS1 is the pfet on fg<k> with its bulk on its other side."""
    text = net.read_text()
    top = _top(text, colmod.CELL)
    fgs = [f"v(fg{k})" for k in range(1, ROWS + 1)]
    if re.search(r"(?im)^xpix1\s", top):
        mid, model = leaklaw.ms1(_top(text, colmod.PIXEL))
        return {"mid": [f"v(x1.xw.xpix{k}.{mid})" for k in range(1, ROWS + 1)], "fg": fgs, "model": model}
    hits = [leaklaw.ms1(top, f"fg{k}") for k in range(1, ROWS + 1)]
    return {"mid": [f"v(x1.xw.{h[0]})" for h in hits], "fg": fgs, "model": hits[0][1]}


def _hold_deck(c: Corner, net: Path, hold: float, slot: float, branch: bool = H_RBRANCH,
               seed: int | None = None, reltol: float = H_RELTOL):
    """The hold deck (seed: the *_mm section and .option seed, a Monte Carlo column); every
    pixel output, mid and fg written."""
    seg, tend = hold_schedule(hold, slot)
    step = H_STEP_MV * 1e-3 / px.sizes()["gain_design"]
    ts = H_OPEN + hold + H_STEP_AFTER
    pwl = f"pwl(0 0 {ts:.9g} 0 {ts + 10e-6:.9g} {step:.6g})"
    rn = row_nodes(net)
    vecs = [f"v(x1.xw.pix{k})" for k in range(1, ROWS + 1)] + rn["mid"] + rn["fg"]
    mc = seed is not None
    # the extracted wiring R stays a plain conductance (H_RBRANCH); branch=True: branch form
    deck = (header(c, net, opts=hold_opts(reltol) + (f".option seed={seed}\n" if mc else ""),
                   inc=ngspice.branch_netlist(net) if branch else None, mismatch=mc) + px.clocks(c, [RESET]) +
            "vre re 0 dc 1.65\n" + address_pwl(seg, c.vdd) +
            dut({k: pwl for k in range(1, ROWS + 1)}) +
            f".control\nset wr_singlescale\ntran 100u {tend:.9g} 0 {H_TMAX:g}\n"
            f"wrdata hold.txt {' '.join(vecs)}\n.endc\n.end\n")
    return deck, seg, tend, vecs


def run_hold(c: Corner, net: Path, hold: float = H_HOLD_S, slot: float = H_SLOT, name: str | None = None,
             branch: bool = H_RBRANCH, seed: int | None = None, reltol: float = H_RELTOL):
    """Run the hold deck; returns (t, {vector: array}, seg) on the solver's points."""
    deck, seg, tend, vecs = _hold_deck(c, net, hold, slot, branch, seed, reltol)
    t, w = run_waves(deck, name or f"col_hold_{c.name}{_tag(net)}", "hold.txt", tend, vecs)
    return t, w, seg


def _level(t, v, a: float, b: float, edges, guard: float = H_GUARD_S) -> float:
    """Mean of v over a..b on a 0.1 ms grid, leaving out the samples within `guard` of `edges`."""
    tg = np.arange(a, b, 1e-4)
    keep = np.ones(tg.shape, bool)
    for x in edges:
        keep[np.abs(tg - x) < guard] = False
    if keep.sum() < 10:
        raise ngspice.SimError(f"no quiet samples in {a:g}..{b:g} s")
    return float(np.mean(np.interp(tg[keep], t, v)))


def row_slopes(t, w, seg, hold: float = H_HOLD_S):
    """Per row k: (signed slopes of its windows mV/s, its windows, step response mV)."""
    # uniform grid over the hold, half a step off the address edges (which fall on whole ms)
    tg = H_OPEN + np.arange(H_GRID_S / 2, hold, H_GRID_S)
    out = {}
    for k in range(1, ROWS + 1):
        v = w[f"v(x1.xw.pix{k})"]
        wins = hold_windows(seg, k, hold)
        e = [x - H_OPEN for x in row_edges(seg, k)]
        sl = stats.window_slopes(tg - H_OPEN, np.interp(tg, t, v), wins, e, H_GUARD_S) * 1e3
        # the step response: levels just before the step and at the end, off the row's own edges
        ts = hold + H_STEP_AFTER
        resp = (_level(t - H_OPEN, v, hold + H_RESP_S - 0.06, hold + H_RESP_S - 0.01, e)
                - _level(t - H_OPEN, v, ts - 9e-3, ts - 1e-3, e)) * 1e3
        out[k] = (sl, wins, resp)
    return out


def row_law(t, w, seg, nodes: dict, k_law: float, hold: float = H_HOLD_S) -> dict:
    """Per row (nodes: row_nodes of the column): mean(mid - fg) of each of its windows (mV), the
    slopes the law gives for them (mV/s), and mid - fg at the end of reset (H_FIT_FROM_S after
    phi1 opens, where the windows start; mV)."""
    out = {}
    for k in range(1, ROWS + 1):
        d = (w[nodes["mid"][k - 1]] - w[nodes["fg"][k - 1]]) * 1e3
        dm = leaklaw.window_means(t, d, hold_windows(seg, k, hold), H_OPEN)
        out[k] = (dm, leaklaw.predict(k_law, dm), float(np.interp(H_OPEN + H_FIT_FROM_S, t, d)))
    return out


def hold_figures(t, w, seg, hold: float = H_HOLD_S, slot: float = H_SLOT,
                 reltol: float = H_RELTOL) -> tuple[float | None, dict, str | None]:
    """(figure mV/s or None, detail, error) from the hold waveforms: per row, the largest |slope|
    over its fit windows (its own switch edges guarded); the worst row. None (with the error)
    when a pixel did not answer the pH step after the hold within 20 %."""
    rs = row_slopes(t, w, seg, hold)
    slopes = {k: v[0] for k, v in rs.items()}
    wins = {k: v[1] for k, v in rs.items()}
    resp = {k: v[2] for k, v in rs.items()}
    worst = {k: int(np.argmax(np.abs(slopes[k]))) for k in slopes}
    per_row = {k: float(abs(slopes[k][worst[k]])) for k in slopes}
    kw = max(per_row, key=per_row.get)
    r3 = lambda x: round(float(x), 3)
    det = dict(per_row_mV_per_s={k: round(v, 4) for k, v in per_row.items()},
               per_row_signed_mV_per_s={k: round(float(slopes[k][worst[k]]), 4) for k in slopes},
               per_row_worst_window_s={k: [r3(wins[k][worst[k]][0]), r3(wins[k][worst[k]][1])] for k in slopes},
               per_row_windows=len(wins[kw]), worst_row=kw,
               worst_row_window_slopes_mV_per_s=[round(float(x), 4) for x in slopes[kw]],
               worst_row_windows_s=[[r3(a), r3(b)] for a, b in wins[kw]],
               window_s=H_WIN_S, hold_s=hold, guard_ms=H_GUARD_S * 1e3, grid_ms=H_GRID_S * 1e3,
               scan=f"Gray-code address order, {slot * 1e3:g} ms a row ({1 / (ROWS * slot):g} frames/s), "
                    f"toggling through the hold", options=hold_opts(reltol).strip(), tmax_ms=H_TMAX * 1e3,
               solver="klu", wiring_R="plain conductance (col and out)",
               windows_note="1 s windows phased so each of the row's selections is at a window centre; "
                            f"samples within {H_GUARD_S * 1e3:g} ms of the row's own switch edges left out",
               step_response_mV={k: round(v, 3) for k, v in resp.items()}, step_expected_mV=H_STEP_MV)
    bad = {k: r for k, r in resp.items() if abs(r - H_STEP_MV) > 0.2 * H_STEP_MV}
    if bad:
        return None, det, f"pixel(s) not tracking after the hold ({H_STEP_MV:g} mV step gave {bad} mV)"
    return per_row[kw], det, None


def law_figure(rl: dict) -> tuple[float, dict]:
    """The law's figure, as hold_figures': each row's largest |predicted slope| over its windows,
    the largest over the rows. (figure, {row: its largest})."""
    per = {k: float(np.max(np.abs(v[1]))) for k, v in rl.items()}
    return max(per.values()), per


def law_k(c: Corner, net: Path, t, w, nodes: dict, tag: str) -> dict:
    """leaklaw.k_per_s of the netlist's MS1 at the corner, at the mean fg level of the hold."""
    vfg = float(np.mean([np.mean(w[v][t > H_OPEN]) for v in nodes["fg"]]))
    return leaklaw.k_per_s(c, nodes["model"], vfg, f"col_law_{c.name}_{tag}")


def _hold(c: Corner, net: Path, view: str, reltol: float = H_RELTOL, name: str | None = None):
    """column_hold's record at one corner (reltol, name: column_reltol's comparison decks)."""
    def go():
        t, w, seg = run_hold(c, net, name=name, reltol=reltol)
        val, det, err = hold_figures(t, w, seg, reltol=reltol)
        nodes = row_nodes(net)
        law = law_k(c, net, t, w, nodes, name or _tag(net).strip("_") or "sch")
        rl = row_law(t, w, seg, nodes, law["k_per_s"])
        lfig, pred = law_figure(rl)
        lerr = leaklaw.check(val, lfig) if err is None else None
        det.update(law=dict(law, statement="slope = -k (V(mid) - V(fg)), k = g/Cf (benchlib/leaklaw)",
                            figure_mV_per_s=round(lfig, 4),
                            per_row_mV_per_s={k: round(v, 4) for k, v in pred.items()}),
                   per_row_mid_fg_at_reset_end_mV={k: round(v[2], 4) for k, v in rl.items()},
                   per_row_mid_fg_first_last_window_mV={k: [round(float(v[0][0]), 4), round(float(v[0][-1]), 4)]
                                                       for k, v in rl.items()})
        return [results.record(BLOCK, "unselected_drift", view, c.name, val, "mV/s", error=err or lerr, **det)]
    return px._safe(go, H_PARAMS, view, c.name, BLOCK)


# ---------------------------------------------------------------- hold, Monte Carlo (issue 30)
MC_PARAM = ("unselected_drift_mc", "mV/s")
# one column a deck, deck j seeded seed + j: four columns in one deck took 12 min (ff_85C_3v6,
# schematic, 2026-12-17) against ~1.5 min for one (the solver's cost grows faster than the matrix)


def _mc_columns(mode: str) -> int:
    """Columns of the Monte Carlo: enough for the mode's samples (a sample is one pixel, eight a column)."""
    return -(-px._samples(mode) // ROWS)


def _hold_mc_column(c: Corner, net: Path, seed: int, reltol: float = H_RELTOL):
    """One mismatched column seeded `seed`: per pixel (row order) its window slopes, step
    response, the law's predicted slopes and reset offset. Returns (slopes windows x pixels,
    responses, predicted windows x pixels, reset offsets, law)."""
    rt = "" if reltol == H_RELTOL else f"_rt{reltol:g}"      # column_reltol's decks: their own folders
    name = f"col_hold_mc_{c.name}_{seed}{_tag(net)}{rt}"
    t, w, seg = run_hold(c, net, name=name, seed=seed, reltol=reltol)
    nodes = row_nodes(net)
    law = law_k(c, net, t, w, nodes, f"mc{seed}{_tag(net)}{rt}")
    rs = row_slopes(t, w, seg)
    rl = row_law(t, w, seg, nodes, law["k_per_s"])
    sl = [rs[k][0] for k in range(1, ROWS + 1)]
    if len({len(x) for x in sl}) != 1:        # rows' windows are phased by their slots: same count
        raise ngspice.SimError(f"{name}: rows have {sorted({len(x) for x in sl})} windows")
    return (np.array(sl).T, np.array([rs[k][2] for k in range(1, ROWS + 1)]),
            np.array([rl[k][1] for k in range(1, ROWS + 1)]).T, np.array([rl[k][2] for k in range(1, ROWS + 1)]), law)


def _column_or_error(args):
    try:
        return _hold_mc_column(*args)
    except Exception as e:  # noqa: BLE001  (reported on its corner's record)
        return e


def hold_mc(corners: list, net: Path, ncol: int, seed: int, reltol: float = H_RELTOL) -> dict:
    """The column hold Monte Carlo at each corner: ncol columns, column j seeded seed + j (the
    same draws at every corner); every column of every corner in one pool of WORKERS.
    {corner name: (slopes, responses, predicted, reset offsets, law) or the exception}."""
    from concurrent.futures import ProcessPoolExecutor
    args = [(c, net, seed + j, reltol) for c in corners for j in range(ncol)]
    if len(args) == 1 or WORKERS == 1:
        parts = [_column_or_error(a) for a in args]
    else:
        with ProcessPoolExecutor(max_workers=min(WORKERS, len(args))) as ex:
            parts = list(ex.map(_column_or_error, args))
    out = {}
    for i, c in enumerate(corners):
        ps = parts[i * ncol:(i + 1) * ncol]
        bad = [p for p in ps if isinstance(p, Exception)]
        if bad:
            out[c.name] = bad[0]
            continue
        cat = lambda j, ax: np.concatenate([p[j] for p in ps], axis=ax)
        out[c.name] = (cat(0, 1), cat(1, 0), cat(2, 1), cat(3, 0), ps[0][4])
    return out


def _hold_mc(net: Path, view: str, mode: str, reltol: float = H_RELTOL):
    mc = px.monte_carlo()
    ncol = _mc_columns(mode)
    cs = [corners_mod.by_name(cn) for cn in mc_corners(mode)]
    got = hold_mc(cs, net, ncol, mc["seed"], reltol)
    out = []
    for c in cs:
        cn = c.name
        name = "mc_" + cn
        try:
            if isinstance(got[cn], Exception):
                raise got[cn]
            sl, resp, pred, off, law = got[cn]
            fig, i, per = stats.worst_local_mc(sl)
            pfig, _, _ = stats.worst_local_mc(pred)
            det = dict(figure_mV_per_s=fig, worst_window_index=i, per_window_mV_per_s=[round(float(x), 4) for x in per],
                       mean_mV_per_s=float(np.mean(sl[i])), sigma_mV_per_s=stats.sigma(sl[i]),
                       samples=sl.shape[1], columns=ncol, seed=mc["seed"],
                       statistic="max over the row's 1 s windows (window i of every row: phased to the row's "
                                 "selections) of abs(mean) + 3 sigma (ddof=1) of the signed slopes of every pixel",
                       values=[round(float(x), 6) for x in sl[i]],
                       values_unit="mV/s (signed slope of each pixel in the worst window, column-major)",
                       mid_fg_at_reset_end_mV=dict(mean=float(np.mean(off)), sigma=stats.sigma(off),
                                                   min=float(np.min(off)), max=float(np.max(off))),
                       law=dict(law, figure_mV_per_s=round(pfig, 4)),
                       step_response_min_mV=float(np.min(resp)), step_response_max_mV=float(np.max(resp)))
            bad = int(np.sum(np.abs(resp - H_STEP_MV) > 0.2 * H_STEP_MV))
            err = (f"{bad} pixel(s) not tracking a {H_STEP_MV:g} mV step after the hold" if bad
                   else leaklaw.check(fig, pfig))
            out.append(results.record(BLOCK, MC_PARAM[0], view, name, None if bad else fig, MC_PARAM[1],
                                      error=err, **det))
        except Exception as e:  # noqa: BLE001  (a failed deck is a FAIL, never a pass)
            out.append(results.record(BLOCK, MC_PARAM[0], view, name, None, MC_PARAM[1],
                                      error=f"{type(e).__name__}: {e}"))
    return out


def bench_hold_mc(mode: str, view: str, net: Path | None = None, corners=None) -> list:
    """The column's hold Monte Carlo rows (`corners` ignored: spec/corners.yaml's drift corners).
    CI holds the schematic view (spec row ci_views); make characterize both."""
    names = ["mc_" + n for n in mc_corners(mode)]
    if not names:
        return []
    net = net or netlist_for(view)
    if net is None:
        return [results.record(BLOCK, MC_PARAM[0], view, nm, None, MC_PARAM[1], error="no extracted netlist")
                for nm in names]
    if mode == "ci" and view not in spec_ci_views():
        return []
    return _hold_mc(net, view, mode)


def mc_corners(mode: str) -> list[str]:
    """The hold Monte Carlo's corners in `mode`: the row's (its CI form in CI), as restricted by
    make characterize's job."""
    return spec.row_mc_corners((BLOCK, MC_PARAM[0]), mode)


def spec_ci_views() -> list:
    from .. import spec
    row = next(r for r in spec.load() if r.key == (BLOCK, MC_PARAM[0]))
    return row.views_in("ci")


# ---------------------------------------------------------------- power-up
U_PARAMS = [("powerup_rows_selected", "count"), ("powerup_overlap", "count")]
RAMP_S = 100e-6
# the address pins' two power-up extremes: every pin following the supply (address 7, row 8) and
# every pin held low (address 0, row 1); the figures are the worse of the two
ADDR_UP = (7, 0)
# Sparse 1.3, not .spiceinit's KLU (issue 42): under KLU the extracted column line's wiring R
# (col: 39 straps, down to 0.26 Ohm, on a net held only by the ~2 MOhm row switch and the buffer's
# gate) makes Newton stall after the ramp: ~40 iterations a time point against ~6, the step cut to
# 1/8 again and again (20-60 ns; ff -40 C address 0: 4324 points, 873 CPU-s). The same deck with the
# col straps merged, or under Sparse, takes ~6 iterations a point and 1 us steps, with the same
# figures and selb waveforms at the four CI corners, both views (docs/column.md, "Power-up decks").
UP_SOLVER = ngspice.SPARSE_SOLVER


def _powerup_one(c: Corner, net: Path, addr: int):
    """One power-up transient with the address pins at `addr` (a 1 bit follows the supply ramp).
    Returns (rows selected 200 us after the ramp, the largest number selected at once above 1 V)."""
    tend = RAMP_S + 0.3e-3
    ramp = f"pwl(0 0 {RAMP_S:g} {c.vdd:g})"
    sup = f"vdd vdd 0 {ramp}\nvdec vdd_dec 0 {ramp}\nvbuf vdd_buf 0 {ramp}\n"
    adr = "".join(f"vadr{b} va{b} 0 " + (f"{ramp}\n" if (addr >> b) & 1 else "dc 0\n") for b in range(3))
    clk = f"vp1 vphi1 0 dc 0\nvp1b vphi1b 0 {ramp}\n"
    vecs = ["v(vdd_dec)"] + [f"v(x1.xw.selb{k})" for k in range(1, ROWS + 1)]
    deck = (header(c, net, sup) + clk + "vre re 0 dc 1.65\n" + adr + dut({}) + UP_SOLVER +
            f".control\nset wr_singlescale\ntran 0.5u {tend:g} 0 1u uic\n"
            f"wrdata up.txt {' '.join(vecs)}\n.endc\n.end\n")
    name = f"col_powerup_{c.name}{'' if addr == 7 else f'_a{addr}'}{_tag(net)}"
    ngspice.run(deck, name)
    data = px._wr(ngspice.SIM / name / "up.txt")
    t = data[:, 0]
    if t[-1] < tend * 0.999:
        raise ngspice.SimError(f"{name}: transient stopped at {t[-1]:g} s")
    vd = data[:, 1]
    on = np.stack([data[:, k + 1] for k in range(1, ROWS + 1)]) < vd / 2
    end = np.searchsorted(t, tend - 1e-6)
    return [k + 1 for k in range(ROWS) if on[k, end]], int(on[:, vd > 1.0].sum(axis=0).max())


def _powerup(c: Corner, net: Path, view: str):
    def go():
        runs = {a: _powerup_one(c, net, a) for a in ADDR_UP}
        wrong = {a: sel for a, (sel, _) in runs.items() if sel != [a + 1]}
        det = dict(rows_selected_at_end={f"address {a}": sel for a, (sel, _) in runs.items()},
                   overlap_max={f"address {a}": ov for a, (_, ov) in runs.items()}, ramp_us=RAMP_S * 1e6,
                   note="supplies 0 -> VDD in 100 us, phi1 low; address pins all following the supply "
                        "(address 7) and all low (address 0)")
        n_end = max(len(sel) for sel, _ in runs.values())
        return [results.record(BLOCK, "powerup_rows_selected", view, c.name, None if wrong else n_end, "count",
                               error=(f"rows selected after power-up, by address: {wrong} (must be the addressed row)"
                                      if wrong else None), **det),
                results.record(BLOCK, "powerup_overlap", view, c.name, max(ov for _, ov in runs.values()), "count", **det)]
    return px._safe(go, U_PARAMS, view, c.name, BLOCK)


# ---------------------------------------------------------------- entry points
# the column's corners run at most WORKERS at a time (machine rule: 2 simulation jobs; a column
# deck is ~2-3 min, so 4 at once on 2 cores would only share them)
WORKERS = max(1, int(os.environ.get("AXTRODE_JOBS") or 2))


def _run_corners(fn, corners, *args):
    return px.run_corners(fn, corners, *args, workers=WORKERS)


def _run(params, fn, bench: str):
    def run(mode: str, view: str, net: Path | None = None, corners=None) -> list:
        # the mode's corners as the bench's rows hold them (a row's CI form, spec `ci`); make
        # characterize: one corner a job; a planted fault: its own corner
        corners = corners or spec.bench_corners(mode, bench)
        net = net or netlist_for(view)
        if net is None:
            return [results.record(BLOCK, p, view, c.name, None, u, error="no extracted netlist")
                    for p, u in params for c in corners]
        return _run_corners(fn, corners, net, view)
    return run


def _scan_png(c, net, view):
    return _scan(c, net, view, png=(c.name == ci_corners()[0].name and view == "schematic"))


bench_scan = _run(S_PARAMS, _scan_png, "column_scan")
bench_scan_plain = _run(S_PARAMS, _scan, "column_scan")
bench_powerup = _run(U_PARAMS, _powerup, "column_powerup")
bench_hold = _run(H_PARAMS, _hold, "column_hold")

# both views: the extracted one on the signed-off column's parasitic netlist (build/pex/isfet_column.spice)
VIEWS = ("schematic", "extracted")
BENCHES = [
    Bench("column_scan", BLOCK, bench_scan, views=VIEWS),
    Bench("column_powerup", BLOCK, bench_powerup, views=VIEWS),
    Bench("column_hold", BLOCK, bench_hold, views=VIEWS),
    Bench("column_hold_mc", BLOCK, bench_hold_mc, views=VIEWS),
]


# ---------------------------------------------------------------- other extraction styles (issue 30)
def pex_style(style: str) -> Path:
    """The signed-off column extracted in one of the kit's extraction variants (Magic `extract
    style ngspice(<style>)`, e.g. hrhc: high R, high C) as build/pex/isfet_column_<style>.spice,
    the same wiring R nets as the sign-off's. Only from a signed-off layout: the default PEX must
    be published (the sign-off passed)."""
    from ..layout.kit import LAYOUT_DIR
    from ..signoff import tools
    from ..signoff.flow import PEX_NETS, write_pex
    if not PEX.is_file():
        raise FileNotFoundError(f"{PEX}: the column is not signed off (no published parasitic netlist)")
    gds, sch = LAYOUT_DIR / f"{colmod.CELL}.gds", LAYOUT_DIR / f"{colmod.CELL}.spice"
    work = BUILD / "signoff" / f"{colmod.CELL}_{style}"
    ex = tools.magic_extract(gds, colmod.CELL, work, pex=True, resist=list(PEX_NETS[colmod.CELL]), style=style)
    dest = write_pex(colmod.CELL, ex["pex"], sch, work)
    out = PEX.with_name(f"{colmod.CELL}_{style}.spice")
    out.write_text(dest.read_text().replace("Magic extraction,", f"Magic extraction style ngspice({style}),", 1))
    return out


def main(argv=None) -> int:
    """`python -m axtrode.benchlib.column hold --corner C [--style S]`: the unselected-drift deck
    at one corner on the schematic, the extracted column or its <style> extraction; prints each
    row's drift, the law's and mid - fg at the end of reset, and writes build/info/."""
    import argparse
    import json
    ap = argparse.ArgumentParser(prog="python -m axtrode.benchlib.column")
    ap.add_argument("what", choices=("hold",))
    ap.add_argument("--corner", default="ff_85C_3v6")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="extracted")
    ap.add_argument("--style", help="an extraction variant of the kit (hrhc, lrlc, ...); extracted view")
    a = ap.parse_args(argv)
    net = pex_style(a.style) if a.style else netlist_for(a.view)
    if net is None:
        print(f"no {a.view} netlist", file=sys.stderr)
        return 1
    view = f"extracted_{a.style}" if a.style else a.view
    (rec,) = _hold(corners_mod.by_name(a.corner), net, view)
    d = rec.get("detail") or {}
    print(f"isfet_column unselected_drift {view} {a.corner}: {rec['value']} mV/s {rec.get('error') or ''}")
    for k in range(1, ROWS + 1):
        print(f"  row {k}: {d.get('per_row_mV_per_s', {}).get(k)} mV/s, law {(d.get('law') or {}).get('per_row_mV_per_s', {}).get(k)}, "
              f"mid - fg at reset end {d.get('per_row_mid_fg_at_reset_end_mV', {}).get(k)} mV")
    info = BUILD / "info"
    info.mkdir(parents=True, exist_ok=True)
    (info / f"column_hold_{view}_{a.corner}.json").write_text(json.dumps(rec, indent=1))
    return 0 if rec["value"] is not None and not rec.get("error") else 1


if __name__ == "__main__":
    sys.exit(main())
