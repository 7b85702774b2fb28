"""The pixel's hold drift after power-up and after a reset that follows a hold (issue 43): spec rows
`powerup_drift_mc` and `reset_after_hold_drift_mc` (both resets RESET_S = RESET2_S = 100 us) and
`powerup_drift_mc_datasheet_reset` and `reset_after_hold_drift_mc_datasheet_reset` (both resets the
datasheet's reset lengths, spec/spec.yaml `pixel_reset`: powerup_ms, between_ms; read there by
datasheet_resets(), never retyped here), bench `pixel_powerup`, corners mc_drift, both views. Two
decks per Monte Carlo chunk, the same but for the two reset windows: the 100 us deck's text and name
are what they were before the reset length was a parameter (reset_tag() is '' for it), the other's
name carries both lengths (`_reset<us>us_<us>us`). `python -m axtrode.benchlib.pixel_powerup
--view V --reset-ms ...` (sweep()) gives both figures at other lengths: the sweep that chose
pixel_reset (docs/pixel.md, issue 43).

Each kind of deck per Monte Carlo corner (decks of pixel.MC_CHUNK pixels, deck j seeded seed + j;
the options, mismatch and samples of the hold-drift Monte Carlo, pixel._hold_chunk), on this
timeline (RESET_S and RESET2_S below: the deck's two reset windows; the datasheet deck's rows are
the *_datasheet_reset twins of the rows named):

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
from pathlib import Path

import numpy as np

from .. import ngspice, results, simcache, spec
from ..bench import Bench
from ..corners import Corner, by_name, monte_carlo
from . import leaklaw
from . import pixel as px

BLOCK = px.BLOCK
PARAMS = [("powerup_drift_mc", "mV/s"), ("reset_after_hold_drift_mc", "mV/s")]      # the 100 us windows
# both windows lasting the datasheet's reset lengths (spec/spec.yaml pixel_reset; issue 43)
RL_PARAMS = [("powerup_drift_mc_datasheet_reset", "mV/s"), ("reset_after_hold_drift_mc_datasheet_reset", "mV/s")]
ALL_PARAMS = PARAMS + RL_PARAMS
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


def _resets(reset_s: float | None, reset2_s: float | None) -> tuple[float, float]:
    """(reset after power-up, reset after the first hold) in s: None = today's window (RESET_S,
    RESET2_S, read when called)."""
    return (RESET_S if reset_s is None else float(reset_s)), (RESET2_S if reset2_s is None else float(reset2_s))


def timing(reset_s: float | None = None, reset2_s: float | None = None) -> dict:
    """The deck's absolute times (s) and each hold's time shift (its waveform is read at
    t - shift, where its phi1 opening sits at OPEN_AT). reset_s / reset2_s: the two reset windows
    (phi1 high after the ramp, phi1 high after the first hold); None = RESET_S / RESET2_S."""
    reset_s, reset2_s = _resets(reset_s, reset2_s)
    t_open1 = RAMP_S + reset_s
    t_on2 = t_open1 + HOLD1_S
    t_open2 = t_on2 + reset2_s
    shift1, shift2 = t_open1 - OPEN_AT, t_open2 - OPEN_AT
    hold2_end = t_open2 + HOLD2_S            # = shift2 + OPEN_AT + HOLD2_S (pixel.HOLD_S when 30 s)
    return dict(t_open1=t_open1, t_on2=t_on2, t_open2=t_open2, shift1=shift1, shift2=shift2,
                hold1_end=t_on2, hold2_end=hold2_end, t_step=hold2_end + STEP_AT, t_end=hold2_end + TAIL_S)


def first60_end() -> float:
    """End (shifted time) of the windows over the whole first hold, a figure the powerup record
    states beside its own: 10 ms before phi1 rises again (as the step follows a hold by 10 ms)."""
    return OPEN_AT + HOLD1_S - STEP_AT


def reset_timing(reset_s: float | None = None, reset2_s: float | None = None) -> dict:
    """The timing a record states (detail `reset_timing`)."""
    reset_s, reset2_s = _resets(reset_s, reset2_s)
    tm = timing(reset_s, reset2_s)
    return dict(ramp_us=RAMP_S * 1e6, reset_us=reset_s * 1e6, first_hold_s=HOLD1_S, second_reset_us=reset2_s * 1e6,
                second_hold_s=HOLD2_S, edge_us=EDGE_S * 1e6, phi1_opens_s=[tm["t_open1"], tm["t_open2"]],
                step_at_s=tm["t_step"], deck_end_s=tm["t_end"])


def clocks(c: Corner, reset_s: float | None = None, reset2_s: float | None = None) -> str:
    """phi1/phi1b: phi1 follows vdd's ramp from 0 (phi1b = vdd - phi1 = 0), falls at T_OPEN1, rises
    at T_ON2, falls at T_OPEN2 (1 us edges)."""
    tm = timing(reset_s, reset2_s)
    v = c.vdd
    pts = [(0.0, 0.0), (RAMP_S, v), (tm["t_open1"], v), (tm["t_open1"] + EDGE_S, 0.0),
           (tm["t_on2"], 0.0), (tm["t_on2"] + EDGE_S, v), (tm["t_open2"], v), (tm["t_open2"] + EDGE_S, 0.0)]
    vdd_at = lambda t: v * min(t / RAMP_S, 1.0)
    a = " ".join(f"{t:.12g} {x:g}" for t, x in pts)
    b = " ".join(f"{t:.12g} {vdd_at(t) - x:g}" for t, x in pts)
    return f"vp1 vphi1 0 pwl({a})\nvp1b vphi1b 0 pwl({b})\n"


def reset_tag(reset_s: float | None = None, reset2_s: float | None = None) -> str:
    """Deck-name part of the reset windows: '' for today's (RESET_S, RESET2_S: the names, and so
    the decks, of the 100 us rows are as before), else _reset<us>us_<us>us."""
    a, b = _resets(reset_s, reset2_s)
    if (a, b) == (RESET_S, RESET2_S):
        return ""
    return f"_reset{a * 1e6:.6g}us_{b * 1e6:.6g}us"


def deck(c: Corner, net: Path, n: int, seed: int, reset_s: float | None = None,
         reset2_s: float | None = None) -> tuple[str, str, list[str]]:
    """(deck text, run name, the saved vectors after time) of n mismatched pixels from power-up;
    reset_s / reset2_s: the two reset windows (None: RESET_S / RESET2_S, the 100 us rows' deck)."""
    tm = timing(reset_s, reset2_s)
    step = px.STEP_MV * 1e-3 / px.sizes()["gain_design"]
    pwl = f"pwl(0 0 {tm['t_step']:.12g} 0 {tm['t_step'] + STEP_EDGE:.12g} {step:.6g})"
    mid = leaklaw.ms1(net.read_text())[0]
    vecs = (["v(vdd)", "v(vphi1)"] + [f"v(out{k})" for k in range(1, n + 1)] +
            [f"v(x{k}.xw.{mid})" for k in range(1, n + 1)] + [f"v(fg{k})" for k in range(1, n + 1)])
    name = f"pixel_powerup_mc_{c.name}_{seed}_{n}{reset_tag(reset_s, reset2_s)}{px._tag(net)}"
    text = (px.header(c, net, mismatch=True, ramp_s=RAMP_S) + px.MC_OPTS + f".option seed={seed}\n" +
            clocks(c, reset_s, reset2_s) +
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


def parse(data, n: int, vdd: float, name: str = "deck", reset_s: float | None = None,
          reset2_s: float | None = None) -> dict:
    """The figures' raw material from the waveform (columns: time, vdd, phi1, n outputs, n mids, n
    fgs): per hold (slopes, mid - fg, fg level), the first hold's 60 s slopes, the step responses.
    Raises SimError when the deck did not start unpowered, did not power up, or stopped early."""
    tm = timing(reset_s, reset2_s)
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


def chunk(c: Corner, net: Path, n: int, seed: int, reset_s: float | None = None,
          reset2_s: float | None = None) -> dict:
    """Run one deck of n pixels seeded `seed` with the reset windows reset_s / reset2_s (None:
    RESET_S / RESET2_S): parse()'s dict, plus the deck's wall and CPU time."""
    text, name, _ = deck(c, net, n, seed, reset_s, reset2_s)
    hits = simcache.stats["hit"]
    t0 = time.time()
    ngspice.run(text, name)
    wall = time.time() - t0
    got = parse(px._wr(px.SIM_DIR / name / "pu.txt"), n, c.vdd, name, reset_s, reset2_s)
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


def records(view: str, name: str, seed: int, got: dict, law_of, params=None, resets=(None, None),
            extra: dict | None = None) -> list:
    """The two rows `params` (PARAMS: the 100 us rows; RL_PARAMS: the datasheet-reset rows) from a
    corner's joined decks (`got`, _join) by pixel.mc_row_record; law_of(hold, dmid, vfg) -> the
    law's dict (pixel.law_figure); resets: the decks' reset windows (s, None = RESET_S / RESET2_S);
    extra: added to every record's detail."""
    out = []
    for (param, _), hold in zip(params or PARAMS, ("first", "second")):
        sl, dmid, vfg = got[hold]
        r = px.mc_row_record(param, view, name, sl, got["resp"], law_of(hold, dmid, vfg), seed, ROW_END)
        per = r["detail"]["per_window_mV_per_s"]
        ws = r["detail"]["worst_window_s"]
        r["detail"].update(
            hold=hold, first_window_mV_per_s=per[0], last_window_mV_per_s=per[-1],
            worst_window_after_phi1_opens_s=[round(ws[0] - OPEN_AT, 4), round(ws[1] - OPEN_AT, 4)],
            window_time=f"s in the deck's time shifted so that this hold's phi1 opening is at {OPEN_AT:g} s "
                        "(pixel._hold_chunk's, leakage_drift_mc's windows)",
            reset_timing=reset_timing(*resets), decks=got.get("decks"),
            initial_point="the operating point at t = 0 with every source at 0 (no uic); its row checked",
            vdd_t0_V=[d["vdd_t0_V"] for d in got.get("decks", [])], **(extra or {}))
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


def _none(view, cn, err, params=None):
    return [results.record(BLOCK, p, view, "mc_" + cn, None, u, error=err) for p, u in (params or PARAMS)]


def datasheet_resets() -> tuple[float, float]:
    """(after power-up, between measurements) in s: the datasheet's reset lengths, spec/spec.yaml
    `pixel_reset` (spec.pixel_reset: the one place; a missing or garbled value raises SpecError
    naming the file and the field)."""
    r = spec.pixel_reset()
    return r["powerup_ms"] * 1e-3, r["between_ms"] * 1e-3


def run_decks(pairs: list[tuple], net: Path, n: int, seed: int, variants: dict) -> tuple[dict, dict]:
    """Every deck of every (corner, variant key) of `pairs` (variants: {key: (reset_s, reset2_s)}),
    px.MC_WORKERS at a time: ({(corner, key): [chunk dicts]}, {(corner, key): first error})."""
    jobs = [((cn, key), (by_name(cn), net, min(px.MC_CHUNK, n - i0), seed + j, *variants[key]))
            for cn, key in pairs for j, i0 in enumerate(range(0, n, px.MC_CHUNK))]
    return px.run_keyed(chunk, jobs)


def row_corners(mode: str, params) -> set:
    """The drift corners (without mc_) at which the spec rows of `params` hold a figure in `mode`
    (their CI form in CI: issue 43 holds the 100 us rows at ff_mm 85 C, the datasheet's at tt_mm)."""
    names = {p for p, _ in params}
    return {c[3:] for r in spec.load() if r.block == BLOCK and r.parameter in names
            for c in r.required_corners(mode) if c.startswith("mc_")}


def _corner_records(view, cn, net, seed, parts, params, resets, extra=None) -> list:
    c = by_name(cn)
    tag = f"{reset_tag(*resets)}{px._tag(net)}"
    law_of = lambda hold, dmid, vfg: px.law_figure(c, net, dmid, vfg, f"powerup_{cn}_{hold}{tag}")
    return records(view, "mc_" + cn, seed, _join(parts), law_of, params, resets, extra)


def bench_powerup(mode: str, view: str, net: Path | None = None, corners=None, keys=None) -> list:
    """The 100 us rows (PARAMS, decks with RESET_S / RESET2_S) and the datasheet-reset rows
    (RL_PARAMS, decks with spec pixel_reset's lengths) at the drift corners their rows hold in
    `mode` (row_corners: each row's CI form in CI); given `corners` (a planted fault), both kinds
    at those of them that are drift corners; `keys` ("window", "datasheet"): only those decks.
    Every deck of every corner at px.MC_WORKERS at a time."""
    net = net or px.netlist_for(view)
    cns = corners_of(corners)
    kinds = [(k, ps) for k, ps in (("window", PARAMS), ("datasheet", RL_PARAMS)) if keys is None or k in keys]
    pairs = [(cn, k) for k, ps in kinds for cn in cns if corners is not None or cn in row_corners(mode, ps)]
    if net is None:
        return sum((_none(view, cn, "no extracted netlist", dict(kinds)[k]) for cn, k in pairs), [])
    variants, rl_err, rl_extra = {"window": (None, None)}, None, {}
    try:
        rl = datasheet_resets()
        variants["datasheet"] = rl
        r = spec.pixel_reset()
        rl_extra = dict(datasheet_reset=dict(powerup_ms=r["powerup_ms"], between_ms=r["between_ms"],
                                             source="spec/spec.yaml pixel_reset"))
    except spec.SpecError as e:
        rl_err = f"SpecError: {e}"
    mc = monte_carlo()
    n, seed = px._samples(mode), mc["seed"]
    done, failed = run_decks([(cn, k) for cn, k in pairs if k in variants], net, n, seed, variants)
    out = []
    for cn, key in pairs:
        params = dict(kinds)[key]
        err = rl_err if key == "datasheet" and rl_err else failed.get((cn, key))
        if err:
            out += _none(view, cn, err, params)
            continue
        try:
            out += _corner_records(view, cn, net, seed, done[(cn, key)], params, variants[key],
                                   rl_extra if key == "datasheet" else None)
        except Exception as e:  # noqa: BLE001
            out += _none(view, cn, f"{type(e).__name__}: {e}", params)
    return out


def sweep(view: str, reset_ms: list[float], mode: str = "ci", net: Path | None = None) -> list[dict]:
    """Both figures with both reset windows lengthened to each of reset_ms (ms) at every drift corner
    (the measurement that chose spec pixel_reset, issue 43): one line per (corner, length) with the
    two figures, their law cross-check errors and the decks' wall times."""
    net = net or px.netlist_for(view)
    if net is None:
        raise ngspice.SimError(f"{view}: no netlist")
    cns = corners_of()
    variants = {ms: (ms * 1e-3, ms * 1e-3) for ms in reset_ms}
    mc = monte_carlo()
    n, seed = px._samples(mode), mc["seed"]
    done, failed = run_decks([(cn, ms) for cn in cns for ms in variants], net, n, seed, variants)
    out = []
    for cn in cns:
        for ms, rs in variants.items():
            line = dict(view=view, corner="mc_" + cn, reset_ms=ms, samples=n, seed=seed)
            if (cn, ms) in failed:
                line["error"] = failed[(cn, ms)]
            else:
                recs = _corner_records(view, cn, net, seed, done[(cn, ms)], PARAMS, rs)
                for r in recs:
                    line[r["parameter"]] = r["value"]
                    line[r["parameter"] + "_error"] = r.get("error")
                    line[r["parameter"] + "_law"] = r["detail"].get("law", {}).get("figure_mV_per_s")
                line["deck_wall_s"] = [p["wall_s"] for p in done[(cn, ms)]]
                line["deck_cached"] = [p["cached"] for p in done[(cn, ms)]]
            out.append(line)
    return out


def main(argv=None) -> int:
    import argparse
    import json
    ap = argparse.ArgumentParser(prog="python -m axtrode.benchlib.pixel_powerup",
                                 description="Both figures of pixel_powerup with both reset windows lengthened "
                                             "(issue 43: the sweep that chose spec pixel_reset).")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    ap.add_argument("--reset-ms", type=float, nargs="+", default=[0.3, 1, 3, 10])
    ap.add_argument("--mode", choices=("ci", "full"), default="ci")
    ap.add_argument("--json", help="also write the lines here")
    a = ap.parse_args(argv)
    lines = sweep(a.view, a.reset_ms, a.mode)
    for ln in lines:
        print(f"{ln['view']:10} {ln['corner']:15} reset {ln['reset_ms']:6g} ms  " +
              ("  ".join(f"{p} {ln.get(p)!s:>8.6}" for p, _ in PARAMS) if "error" not in ln else ln["error"]) +
              f"  decks {ln.get('deck_wall_s')} s")
    if a.json:
        Path(a.json).write_text(json.dumps(lines, indent=1))
    return 0


BENCHES = [Bench("pixel_powerup", BLOCK, bench_powerup)]

if __name__ == "__main__":
    raise SystemExit(main())
