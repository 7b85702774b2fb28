"""The pixel's hold drift after power-up and after a reset that follows a hold (issue 43, part 1):
spec rows `powerup_drift_mc` and `reset_after_hold_drift_mc` (bench `pixel_powerup`, corners
mc_drift, both views).

One deck per Monte Carlo corner (decks of pixel.MC_CHUNK pixels, deck j seeded seed + j; the
options, mismatch and samples of the hold-drift Monte Carlo, pixel._hold_chunk), on this timeline:

  0 .. RAMP_S        vdd, vref (vdd - 1.0 V), every pixel's ibias source and the reference
                     electrode `re` ramp linearly from 0 to their values; phi1 is high from t = 0
                     and follows vdd (phi1b = vdd - phi1 = 0)
  T_OPEN1            = RAMP_S + RESET_S: phi1 falls (1 us edge, as pixel.clocks): the first hold,
                     HOLD1_S at constant pH; its windows 10 ms..30 s after phi1 opens give
                     powerup_drift_mc
  T_ON2 .. T_OPEN2   phi1 high again for RESET2_S (a reset after the hold)
  T_OPEN2            phi1 falls: the second hold, HOLD2_S; its windows 10 ms..30 s after this
                     opening give reset_after_hold_drift_mc
  then               a pH step worth 100 mV of output (as pixel._hold_chunk): every sample must
                     follow it within 20 %, else both rows are unmeasured (pixel.mc_row_record)

The windows are those of leakage_drift_mc (pixel.hold_windows(pixel.HOLD_S)), which are laid out in
a time whose phi1 opens at 1 ms (pixel._hold_chunk): each hold's waveform is read in the deck's
time shifted so that its own phi1 opening sits at OPEN_AT = 1 ms, and the windows' times in the
records are in that shifted time (detail `window_time`).

The initial point: `tran` without `uic`, so ngspice solves the operating point at t = 0 with every
independent source at its t = 0 value, which is 0 for all of them (the supplies, the bias currents,
re, phi1/phi1b, the electrolyte's Vchem and Vtc): the unpowered circuit, whose solution is the
all-zero state (|V| ~ 1e-56 V on the schematic). That point is the waveform's first row (with `uic`
ngspice writes no t = 0 row: its first row is the first step, already on the ramp, and the same
state to 7 digits). The bench checks that row (t = 0, V(vdd) and every saved node within
VDD0_TOL_V of 0), V(vdd) when phi1 first opens, and that the transient reached its end.
"""
from __future__ import annotations

import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import ngspice, results, simcache
from ..bench import Bench
from ..corners import Corner, by_name, monte_carlo
from . import leaklaw
from . import pixel as px

BLOCK = px.BLOCK
PARAMS = [("powerup_drift_mc", "mV/s"), ("reset_after_hold_drift_mc", "mV/s")]
UNIT = px.MC_PARAM[1]

RAMP_S = 10e-6        # supplies, ibias and re: 0 -> value, linear
RESET_S = 100e-6      # phi1 high after the ramp (the reset window of reset_settling_time)
HOLD1_S = 60.0        # the first hold (after power-up)
RESET2_S = 100e-6     # phi1 high again after the first hold
HOLD2_S = 30.0        # the second hold, then the pH step
EDGE_S = 1e-6         # clock edges (pixel.clocks)
RE_V = 1.65           # the reference electrode (every pixel bench's `vre`)
OPEN_AT = 1e-3        # where phi1 opens in the time pixel.hold_windows() is laid out in
ROW_END = px.HOLD_S   # both rows: windows 10 ms..30 s after phi1 opens (leakage_drift_mc's)
STEP_AT = 0.01        # the pH step, after the second hold's end (pixel._hold_chunk)
STEP_EDGE = 1e-3
TAIL_S = 0.3          # the deck ends this long after the second hold (pixel._hold_chunk)
VDD0_TOL_V = 1e-3     # V(vdd) at t = 0 must be within this of 0 (the deck starts unpowered)
TMAX_S = 20e-3        # max step (pixel._hold_chunk)


def timing() -> dict:
    """The deck's absolute times (s) and each hold's time shift (its waveform is read at
    t - shift, where its phi1 opening sits at OPEN_AT)."""
    t_open1 = RAMP_S + RESET_S
    t_on2 = t_open1 + HOLD1_S
    t_open2 = t_on2 + RESET2_S
    shift1, shift2 = t_open1 - OPEN_AT, t_open2 - OPEN_AT
    hold2_end = t_open2 + HOLD2_S            # = shift2 + OPEN_AT + HOLD2_S (pixel.HOLD_S when 30 s)
    return dict(t_open1=t_open1, t_on2=t_on2, t_open2=t_open2, shift1=shift1, shift2=shift2,
                hold1_end=t_on2, hold2_end=hold2_end, t_step=hold2_end + STEP_AT, t_end=hold2_end + TAIL_S)


def first60_end() -> float:
    """End (shifted time) of the windows over the whole first hold, a figure the powerup record
    states beside its own: 10 ms before phi1 rises again (as the step follows a hold by 10 ms)."""
    return OPEN_AT + HOLD1_S - STEP_AT


def reset_timing() -> dict:
    """The timing a record states (detail `reset_timing`)."""
    tm = timing()
    return dict(ramp_us=RAMP_S * 1e6, reset_us=RESET_S * 1e6, first_hold_s=HOLD1_S, second_reset_us=RESET2_S * 1e6,
                second_hold_s=HOLD2_S, edge_us=EDGE_S * 1e6, phi1_opens_s=[tm["t_open1"], tm["t_open2"]],
                step_at_s=tm["t_step"], deck_end_s=tm["t_end"])


def clocks(c: Corner) -> str:
    """phi1/phi1b: phi1 follows vdd's ramp from 0 (phi1b = vdd - phi1 = 0), falls at T_OPEN1, rises
    at T_ON2, falls at T_OPEN2 (1 us edges)."""
    tm = timing()
    v = c.vdd
    pts = [(0.0, 0.0), (RAMP_S, v), (tm["t_open1"], v), (tm["t_open1"] + EDGE_S, 0.0),
           (tm["t_on2"], 0.0), (tm["t_on2"] + EDGE_S, v), (tm["t_open2"], v), (tm["t_open2"] + EDGE_S, 0.0)]
    vdd_at = lambda t: v * min(t / RAMP_S, 1.0)
    a = " ".join(f"{t:.12g} {x:g}" for t, x in pts)
    b = " ".join(f"{t:.12g} {vdd_at(t) - x:g}" for t, x in pts)
    return f"vp1 vphi1 0 pwl({a})\nvp1b vphi1b 0 pwl({b})\n"


def deck(c: Corner, net: Path, n: int, seed: int) -> tuple[str, str, list[str]]:
    """(deck text, run name, the saved vectors after time) of n mismatched pixels from power-up."""
    tm = timing()
    step = px.STEP_MV * 1e-3 / px.sizes()["gain_design"]
    pwl = f"pwl(0 0 {tm['t_step']:.12g} 0 {tm['t_step'] + STEP_EDGE:.12g} {step:.6g})"
    mid = leaklaw.ms1(net.read_text())[0]
    vecs = (["v(vdd)", "v(vphi1)"] + [f"v(out{k})" for k in range(1, n + 1)] +
            [f"v(x{k}.xw.{mid})" for k in range(1, n + 1)] + [f"v(fg{k})" for k in range(1, n + 1)])
    name = f"pixel_powerup_mc_{c.name}_{seed}_{n}{px._tag(net)}"
    text = (px.header(c, net, mismatch=True, ramp_s=RAMP_S) + px.MC_OPTS + f".option seed={seed}\n" + clocks(c) +
            f"vre re 0 pwl(0 0 {RAMP_S:.9g} {RE_V:g})\n" +
            "".join(px.pixel(k, vchem=pwl, ramp_s=RAMP_S) for k in range(1, n + 1)) +
            "* initial point: the operating point at t = 0, where every source is 0 (the unpowered\n"
            "* circuit: all nodes at 0); the bench checks the waveform's t = 0 row\n"
            f".control\nset wr_singlescale\ntran 100u {tm['t_end']:.12g} 0 {TMAX_S:g}\n"
            f"wrdata pu.txt {' '.join(vecs)}\n.endc\n.end\n")
    return text, name, vecs


def _hold(t, data, n: int, shift: float, end: float, hold_end: float):
    """(local slopes mV/s: windows x pixels, windows' mean mid - fg mV: windows x pixels, mean fg V)
    of one hold: its windows pixel.hold_windows(end) read at t - shift."""
    ts = t - shift
    out, mid, fg = data[:, 3:3 + n], data[:, 3 + n:3 + 2 * n], data[:, 3 + 2 * n:3 + 3 * n]
    sl = px.hold_slopes(ts, out, end)
    win = px.hold_windows(end)
    dmid = np.array([leaklaw.window_means(t, (mid[:, k] - fg[:, k]) * 1e3, win, offset=shift)
                     for k in range(n)]).T
    sel = (ts > OPEN_AT) & (t < hold_end)
    return sl, dmid, float(np.mean(fg[sel]))


def parse(data, n: int, vdd: float, name: str = "deck") -> dict:
    """The figures' raw material from the waveform (columns: time, vdd, phi1, n outputs, n mids, n
    fgs): per hold (slopes, mid - fg, fg level), the first hold's 60 s slopes, the step responses.
    Raises SimError when the deck did not start unpowered, did not power up, or stopped early."""
    tm = timing()
    data = np.asarray(data, float)
    if data.ndim != 2 or data.shape[1] != 3 + 3 * n:
        raise ngspice.SimError(f"{name}: waveform has {data.shape} columns, want time + {2 + 3 * n}")
    t = data[:, 0]
    if t[-1] < tm["t_end"] * 0.999:
        raise ngspice.SimError(f"{name}: transient stopped at {t[-1]:g} s (end {tm['t_end']:g} s)")
    if t[0] != 0.0 or np.max(np.abs(data[0, 1:])) > VDD0_TOL_V:
        raise ngspice.SimError(f"{name}: the waveform's first row (t = {t[0]:g} s) has V(vdd) = {data[0, 1]:g} V and "
                               f"max |V| = {np.max(np.abs(data[0, 1:])):g} V: the deck did not start unpowered at t = 0")
    v_on = float(np.interp(tm["t_open1"], t, data[:, 1]))
    if abs(v_on - vdd) > 1e-3:
        raise ngspice.SimError(f"{name}: V(vdd) is {v_on:g} V when phi1 first opens, want {vdd:g} V")
    first = _hold(t, data, n, tm["shift1"], ROW_END, tm["hold1_end"])
    second = _hold(t, data, n, tm["shift2"], ROW_END, tm["hold2_end"])
    first60 = px.hold_slopes(t - tm["shift1"], data[:, 3:3 + n], first60_end())
    out = data[:, 3:3 + n]
    resp = np.array([(np.interp(tm["t_end"] - 0.01, t, out[:, k]) - np.interp(tm["hold2_end"], t, out[:, k])) * 1e3
                     for k in range(n)])
    return dict(first=first, second=second, first60=first60, resp=resp, vdd_t0_V=float(data[0, 1]),
                v_t0_max_abs_V=float(np.max(np.abs(data[0, 1:]))), vdd_at_open_V=v_on)


def chunk(c: Corner, net: Path, n: int, seed: int) -> dict:
    """Run one deck of n pixels seeded `seed` (parse()'s dict, plus the deck's wall and CPU time)."""
    text, name, _ = deck(c, net, n, seed)
    hits = simcache.stats["hit"]
    t0 = time.time()
    ngspice.run(text, name)
    wall = time.time() - t0
    got = parse(px._wr(px.SIM_DIR / name / "pu.txt"), n, c.vdd, name)
    got.update(deck=name, wall_s=round(wall, 1), cached=simcache.stats["hit"] > hits,
               cpu_s=None if simcache.stats["hit"] > hits else round(getattr(ngspice.last, "cpu_s", float("nan")), 1))
    return got


def _join(parts: list[dict]) -> dict:
    cat = lambda key, i: np.concatenate([p[key][i] for p in parts], axis=1)
    return dict(first=(cat("first", 0), cat("first", 1), float(np.mean([p["first"][2] for p in parts]))),
                second=(cat("second", 0), cat("second", 1), float(np.mean([p["second"][2] for p in parts]))),
                first60=np.concatenate([p["first60"] for p in parts], axis=1),
                resp=np.concatenate([p["resp"] for p in parts]),
                decks=[dict(deck=p["deck"], wall_s=p["wall_s"], cpu_s=p["cpu_s"], cached=p["cached"],
                            vdd_t0_V=p["vdd_t0_V"], v_t0_max_abs_V=p["v_t0_max_abs_V"]) for p in parts])


def records(view: str, name: str, seed: int, got: dict, law_of) -> list:
    """The two rows from a corner's joined decks (`got`, _join) by pixel.mc_row_record;
    law_of(hold, dmid, vfg) -> the law's dict (pixel.law_figure)."""
    out = []
    for (param, _), hold in zip(PARAMS, ("first", "second")):
        sl, dmid, vfg = got[hold]
        r = px.mc_row_record(param, view, name, sl, got["resp"], law_of(hold, dmid, vfg), seed, ROW_END)
        per = r["detail"]["per_window_mV_per_s"]
        ws = r["detail"]["worst_window_s"]
        r["detail"].update(
            hold=hold, first_window_mV_per_s=per[0], last_window_mV_per_s=per[-1],
            worst_window_after_phi1_opens_s=[round(ws[0] - OPEN_AT, 4), round(ws[1] - OPEN_AT, 4)],
            window_time=f"s in the deck's time shifted so that this hold's phi1 opening is at {OPEN_AT:g} s "
                        "(pixel._hold_chunk's, leakage_drift_mc's windows)",
            reset_timing=reset_timing(), decks=got.get("decks"),
            initial_point="the operating point at t = 0 with every source at 0 (no uic); its row checked",
            vdd_t0_V=[d["vdd_t0_V"] for d in got.get("decks", [])])
        if hold == "first":
            st60 = px.drift_stats(got["first60"], first60_end())
            r["detail"]["first_hold_60s_mV_per_s"] = dict(figure=st60["figure_mV_per_s"],
                                                           worst_window_s=st60["worst_window_s"],
                                                           note="the whole 60 s hold (not the row's figure)")
        out.append(r)
    return out


def corners_of(corners=None) -> list[str]:
    """The drift Monte Carlo corners (spec/corners.yaml drift_corners, as make characterize's job
    restricts them), among `corners` when given."""
    only = None if corners is None else {c.name for c in corners}
    return [cn for cn in px.drift_mc_corners() if only is None or cn in only]


def _none(view, cn, err):
    return [results.record(BLOCK, p, view, "mc_" + cn, None, u, error=err) for p, u in PARAMS]


def bench_powerup(mode: str, view: str, net: Path | None = None, corners=None) -> list:
    """Both rows at every drift corner: every deck of every corner at px.MC_WORKERS at a time."""
    net = net or px.netlist_for(view)
    cns = corners_of(corners)
    if net is None:
        return sum((_none(view, cn, "no extracted netlist") for cn in cns), [])
    mc = monte_carlo()
    n, seed = px._samples(mode), mc["seed"]
    jobs = [(cn, (by_name(cn), net, min(px.MC_CHUNK, n - i0), seed + j))
            for cn in cns for j, i0 in enumerate(range(0, n, px.MC_CHUNK))]
    done: dict[str, list] = {cn: [] for cn in cns}
    failed: dict[str, str] = {}
    if len(jobs) == 1:
        try:
            done[jobs[0][0]].append(chunk(*jobs[0][1]))
        except Exception as e:  # noqa: BLE001 -- a deck that did not run is no figure
            failed[jobs[0][0]] = f"{type(e).__name__}: {e}"
    elif jobs:
        with ProcessPoolExecutor(max_workers=min(px.MC_WORKERS, len(jobs))) as ex:
            futs = [(cn, ex.submit(chunk, *a)) for cn, a in jobs]
            for cn, f in futs:
                try:
                    done[cn].append(f.result())
                except Exception as e:  # noqa: BLE001
                    failed.setdefault(cn, f"{type(e).__name__}: {e}")
    out = []
    for cn in cns:
        if cn in failed:
            out += _none(view, cn, failed[cn])
            continue
        c = by_name(cn)
        try:
            law_of = lambda hold, dmid, vfg: px.law_figure(c, net, dmid, vfg, f"powerup_{cn}_{hold}{px._tag(net)}")
            out += records(view, "mc_" + cn, seed, _join(done[cn]), law_of)
        except Exception as e:  # noqa: BLE001
            out += _none(view, cn, f"{type(e).__name__}: {e}")
    return out


BENCHES = [Bench("pixel_powerup", BLOCK, bench_powerup)]
