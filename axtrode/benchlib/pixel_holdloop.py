"""Issue 43, part 2: the pixel's guard loop in hold, and the drift a hold tends to.

pixel_hold_loop (row hold_loop_phase_margin)
    The guard buffer (MG5 on fg, MG6 on vxg, output vx) in hold: phi1 low, phi1b high, MS3 joins
    vx to mid, MS4 is open; Cs (vxg over mid, and over y for the multiplied units) and the Cs
    multiplier (y = A (mid - vxg)) close the loop onto vxg, MG6's gate. The loop is broken at vx
    by a two-injection probe (Tian; as pixel._stability_corner does at the ISFET drain): the
    loop-break copy keeps on vx the guard's output devices (every MOS with a drain or source on vx
    whose gate is not a clock: MG6, MG6's fingers and the pfet load's last device) and moves every
    other terminal on vx (the switches MS3 and MS4, the layout's coupling capacitors, the bench's
    DC tie) to a new net lp_x, found by connectivity (pixel.storage_nodes), so the extracted
    netlist's names work. DC point: fg gets pixel.sense_dc's 1e19 H inductor to out and vxg
    pixel.sense_netlist's 1e19 H inductor to vx (its reset value, the guard in unity gain); both
    are open at the probe's frequencies (F_START and above: tie_ratio, in the detail). The figure: the
    phase margin at unity loop gain, the least over the bench Cp at each of electrolyte.cp_scales;
    the detail holds the gain margin and the unity-gain frequency of each.
    Cross-check (a second method: the time domain, the hold reached from the reset DC point, no
    inductor): a transient of the loop-break copy without the DC tie at the least margin's Cp, a
    TR_V sine in the series source of one pixel and a TR_I sine into lp_x of another, at the ac's
    unity-gain frequency; the fitted phasors give T there (the same two-injection formula). It must
    have |T| within T_MAG_TOL of 1 and give the ac's margin within PM_TOL_DEG, else the record is
    unmeasured. (A closed-loop step of the guard's input was tried first and is no check here: the
    input's own gate capacitances feed the step forward, |vxg/vin| stays ~0.5 up to 3 MHz, so its
    overshoot is not that of T/(1+T); and a single voltage injection, at vx or at MG6's gate, gives
    no unity crossing at all: at both the driving side's impedance is above the load's.)

pixel_hold_endpoint (row hold_endpoint_drift_mc)
    In hold the output's slope is -k (V(mid) - V(fg)) (benchlib/leaklaw, k = g/Cf), and
    mid - fg = B + E (1 - exp(-t/tau)) (docs/pixel.md, issue 17): once Cs has relaxed, mid sits at
    the guard's own offset E from fg, and the drift tends to -k E. E = V(vx) - V(fg) of each
    Monte Carlo sample's .op in reset (phi1 high: MS4 closes the guard into unity gain), one pixel
    a sample, sample i drawn by `setseed <seed + i>; mc_source` (ngspice.mc_control, the seed of
    spec/corners.yaml), k of the corner's MS1 at the samples' mean fg level. Figure:
    abs(mean) + 3 sigma (ddof=1) of -k E over the samples (pixel._samples: 30 in CI, 200 in the
    full run), at each literal mc_ corner of the row.
    Cross-check (the row's conditions): a 600 s hold of samples 0..XCHECK_N-1 at ff_mm 85 C 3.6 V
    from the usual DC reset start (pixel._hold_chunk's reset, step and options), each drawn as the
    op decks draw it (the same circuit text, the same setseed) and its E printed by an op in the
    same deck before its transient (and checked equal to the figure's sample at that corner);
    each sample's window means of mid - fg fitted to B + E_fit (1 - exp(-t/tau)) (fit_relaxation,
    numpy only), and the fitted asymptote B + E_fit compared with the op's E: within E_REL or
    E_ABS_MV, else every record of the view is unmeasured with an error naming the sample.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from .. import netlist, ngspice, results, spec, stats
from ..bench import Bench
from ..corners import Corner, by_name, monte_carlo
from . import leaklaw
from . import pixel as px
from .pixel import BLOCK, SIM_DIR, _pm, _safe, _wr, clocks, cp_scales, header, least_margin, pixel, run_corners, \
    sense_dc, sense_netlist, sizes

HL_PARAM = ("hold_loop_phase_margin", "deg")
HE_PARAM = ("hold_endpoint_drift_mc", "mV/s")
HL_BENCH = "pixel_hold_loop"
HE_BENCH = "pixel_hold_endpoint"


# ---------------------------------------------------------------- netlist surgery (by connectivity)
_CLOCKS = ("phi1", "phi1b")
_MOS_LINE = re.compile(r"(?i)^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\b")
_MIM_LINE = re.compile(r"(?i)^(X\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim_m3_\d)\b")


def _base(n: str) -> str:
    return n.lower().split(".t")[0]


def _pixel_body(text: str, cell: str = px.CELL) -> tuple[list[str], int, int]:
    """(lines, index of the .subckt line, index of its .ends line) of `cell` in text."""
    try:
        s, e = netlist.subckt_body(text, cell)
    except netlist.NetlistError as err:
        raise ngspice.SimError(f"{err}") from err
    lines = text.split("\n")
    if any(lines[k].lstrip().startswith("+") for k in range(s + 1, e)):
        raise ngspice.SimError(f".subckt {cell}: continuation lines inside the body; the loop-break copy "
                               f"edits one statement a line")
    return lines, s, e


def hold_probe_text(text: str, cell: str = px.CELL, new_cell: str = "isfet_pixel_hl", lp: str = "lp_x") -> tuple[str, dict]:
    """Loop-break copy of the pixel at the guard's output vx (see the module docstring): subckt
    `new_cell` with vx and `lp` as two extra pins. Returns (text, what moved). SimError when vx
    cannot be found (pixel.storage_nodes), when vx has no guard output device (an nfet whose gate
    is vxg), when no clocked switch leaves vx, when vx is a resistive wire (extresist), or when an
    element of an unknown kind touches vx."""
    lines, s, e = _pixel_body(text, cell)
    body = "\n".join(lines[s + 1:e])
    vxg, vx = px.storage_nodes(body)
    if len(netlist.resistive_net(text, cell, vx)) > 1:
        raise ngspice.SimError(f".subckt {cell}: the guard output {vx} is a resistive wire: the loop-break copy "
                               f"does not split one")
    v = _base(vx)
    kept, moved, switches = [], [], []
    for k in range(s + 1, e):
        l = lines[k]
        toks = l.split()
        if not toks or toks[0].startswith("*") or toks[0].startswith("."):
            continue
        m = _MOS_LINE.match(l)
        if m:
            inst, d, g, s_, b = m.group(1), *(m.group(i) for i in range(2, 6))
            on = [i for i, n in enumerate((d, g, s_, b)) if _base(n) == v]
            if not on:
                continue
            if (_base(d) == v or _base(s_) == v) and _base(g) not in _CLOCKS and _base(g) != v:
                kept.append(inst)                        # a guard output device: stays the driver
                continue
            nodes = [lp if i in on else n for i, n in enumerate((d, g, s_, b))]
            lines[k] = f"{inst} {' '.join(nodes)}{l[m.end(5):]}"
            moved.append(inst)
            if _base(g) in _CLOCKS:
                switches.append(inst)
            continue
        m = _MIM_LINE.match(l)
        if m:
            a, b = m.group(2), m.group(3)
            if v in (_base(a), _base(b)):
                lines[k] = f"{m.group(1)} {lp if _base(a) == v else a} {lp if _base(b) == v else b}{l[m.end(3):]}"
                moved.append(m.group(1))
            continue
        if toks[0][0].lower() in "clrvi" and len(toks) >= 3:
            if v in (_base(toks[1]), _base(toks[2])):
                if toks[0][0].lower() == "r":
                    raise ngspice.SimError(f".subckt {cell}: resistor {toks[0]} on the guard output {vx}")
                toks[1:3] = [lp if _base(n) == v else n for n in toks[1:3]]
                lines[k] = " ".join(toks)
                moved.append(toks[0])
            continue
        if any(_base(t) == v for t in toks[1:]):
            raise ngspice.SimError(f".subckt {cell}: element {toks[0]} of an unknown kind on the guard output {vx}")
    mg6 = [m.group(1) for k in range(s + 1, e) if (m := _MOS_LINE.match(lines[k])) and m.group(1) in kept
           and "nfet" in m.group(6).lower() and _base(m.group(3)) == _base(vxg)]
    if not mg6:
        raise ngspice.SimError(f".subckt {cell}: no nfet with its gate on the storage node {vxg} drives {vx}: "
                               f"cannot find the guard's output")
    if not switches:
        raise ngspice.SimError(f".subckt {cell}: no clocked switch leaves the guard output {vx}: nothing to break")
    hdr = re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s+(.*)$", lines[s])
    lines[s] = f".subckt {new_cell} {hdr.group(1)} {vx} {lp}"
    lines[e] = re.sub(rf"(?i)^\.ends\s+{re.escape(cell)}\b", f".ends {new_cell}", lines[e])
    return "\n".join(lines), dict(vx=vx, vxg=vxg, driver=kept, guard_output_nfets=mg6, moved_to_lp=moved,
                                  switches=switches)


def hold_probe_netlist(net: Path, dest_dir: Path, dc_tie: bool = True) -> tuple[Path, dict]:
    """The loop-break copy of `net` as a file: dc_tie (small-signal decks) makes it from
    pixel.sense_netlist's copy (vxg's 1e19 H inductor to vx, which the break moves to lp_x with the
    other loads of vx); without it (transients) from the netlist itself."""
    src = sense_netlist(net, dest_dir) if dc_tie else net
    text, info = hold_probe_text(Path(src).read_text())
    dest_dir.mkdir(parents=True, exist_ok=True)
    return netlist.publish(dest_dir / f"{Path(net).stem}_hl{'_dc' if dc_tie else ''}.spice", text), info


# ---------------------------------------------------------------- pixel_hold_loop
F_START, F_STOP, F_PTS = 1.0, 1e8, 40      # ac dec 40 1 1e8, as pixel._stability_corner
L_TIE = 1e19                               # pixel.sense_dc / sense_netlist's inductors (H)


def _gm(f, t):
    """(gain margin dB, its frequency Hz) of loop gain t: -20 log10 |T| where the phase (unwrapped,
    from its value at f[0]) first reaches -180 deg; (None, None) when it never does in the band."""
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph = ph - 360 * round(ph[0] / 360)
    below = np.nonzero(ph <= -180)[0]
    if not len(below):
        return None, None
    i = int(below[0])
    if i == 0:
        raise ngspice.SimError("loop gain phase at or below -180 deg at the sweep's start")
    a = (-180 - ph[i - 1]) / (ph[i] - ph[i - 1])
    lm = np.log(np.abs(t[i - 1])) + a * (np.log(np.abs(t[i])) - np.log(np.abs(t[i - 1])))
    return float(-20 * lm / np.log(10)), float(f[i - 1] * (f[i] / f[i - 1]) ** a)


def loop_figures(f, t) -> dict:
    """Phase margin (deg), unity-gain frequency (Hz), loop gain at f[0], gain margin (dB) and its
    frequency of loop gain t (complex, over f): pixel._pm and _gm."""
    pm, fu, t0 = _pm(f, t)
    gm, fg = _gm(f, t)
    return dict(phase_margin_deg=float(pm), unity_gain_Hz=float(fu), loop_gain_at_fstart=float(t0),
                gain_margin_dB=gm, gain_margin_Hz=fg)


def tie_ratio(c_f: float, f: float = F_START, l_h: float = L_TIE) -> float:
    """|Z(L)| / |Z(C)| of the DC tie L against a capacitance c_f (F) at f: how far the inductor is
    from shorting a node of that capacitance (> 1e6: it does not)."""
    w = 2 * math.pi * f
    return (w * l_h) * (w * c_f)


def _loop_deck(c: Corner, lp: Path, scales) -> str:
    """Pixel j+1 in hold at Cp scale j, broken at vx (vpr from the load side lp_x to vx, ipr into
    lp_x); the fg-out inductors of pixel.sense_dc; the first ac the voltage, the second the current
    injection (as pixel._stability_corner)."""
    body, lets, cols = "", "", []
    ks = range(1, len(scales) + 1)
    for k, s in zip(ks, scales):
        body += pixel(k, phi1="vss", phi1b="vdd", subckt="isfet_pixel_hl", extra_pins=f"vx{k} lpx{k}", cp_scale=s)
        body += f"vpr{k} lpx{k} vx{k} dc 0 ac 1\nipr{k} 0 lpx{k} dc 0 ac 0\n"
        lets += (f"let tv{k} = -ac1.v(vx{k})/ac1.v(lpx{k})\nlet ix{k} = ac2.i(vpr{k})\nlet ti{k} = ix{k}/(1-ix{k})\n"
                 f"let t{k} = (tv{k}*ti{k}-1)/(tv{k}+ti{k}+2)\n")
        cols += [f"real(t{k})", f"imag(t{k})", f"real(tv{k})", f"imag(tv{k})", f"real(ti{k})", f"imag(ti{k})"]
    sweep = f"ac dec {F_PTS} {F_START:g} {F_STOP:g}\n"
    return (header(c, lp, gmin=1e-20) + "vre re 0 dc 1.65\n" + body + sense_dc([str(k) for k in ks], c) +
            ".control\nset wr_singlescale\nop\n" + sweep + "".join(f"alter vpr{k} acmag=0\nalter ipr{k} acmag=1\n" for k in ks) + sweep + lets +
            f"wrdata loop.txt {' '.join(cols)}\n.endc\n.end\n")


# ---------------------------------------------------------------- pixel_hold_endpoint
XCHECK_CORNER = "ff_85C_3v6"    # the row's conditions: 5 samples at ff_mm 85 C 3.6 V
XCHECK_N = 5
XCHECK_HOLD_S = 600.0           # the hold of the cross-check (s), after the 1 ms reset
T_OPEN = 1e-3                   # phi1 high 0..1 ms (pixel._hold_chunk)
FIT_WINDOW_S = 1.0              # mid - fg averaged over windows of this width before the fit
FIT_FROM_S = px.FIT_FROM_S      # from 10 ms after the switch opens
E_REL, E_ABS_MV = 0.20, 0.2     # agreement of E_fit with the op's E: within 20 % or 0.2 mV


def endpoint_circuit(c: Corner, net: Path) -> str:
    """One pixel with mismatch (`*_mm`) in the hold benches' settings (pixel.MC_OPTS: gmin 1e-22),
    phi1 high until T_OPEN, constant pH: the circuit text of both the op decks and the
    cross-check's transient, so `setseed <seed + i>; mc_source` draws sample i the same in both."""
    return (header(c, net, mismatch=True) + px.MC_OPTS + clocks(c, [(0, T_OPEN)]) + "vre re 0 dc 1.65\n" + pixel(1))


def _echo_e(net: Path, i: int) -> str:
    """Control lines echoing sample i's E = V(vx) - V(fg) (mV) as `mce_<i>` and fg (V) as `mcfg_<i>`."""
    vx = px.storage_nodes(net.read_text())[1]
    return (f"let e = (v(x1.xw.{vx}) - v(fg1))*1e3\necho mce_{i} = $&e\n"
            f"let g = v(fg1)\necho mcfg_{i} = $&g\n")


_E_LINE = re.compile(r"(?m)^(mce|mcfg)_(\d+) = (\S+)\s*$")


def _read_e(outs, samples, name: str) -> tuple[np.ndarray, np.ndarray]:
    """(E mV, fg V) of `samples` from the decks' outputs; SimError naming the samples missing."""
    got = {}
    for o in outs:
        for kind, i, v in _E_LINE.findall(o):
            try:
                got[kind, int(i)] = float(v)
            except ValueError:
                pass
    samples = list(samples)
    bad = [i for i in samples if ("mce", i) not in got or ("mcfg", i) not in got]
    if bad:
        raise ngspice.SimError(f"{name}: no reset operating point for sample(s) {bad}")
    return (np.array([got["mce", i] for i in samples]), np.array([got["mcfg", i] for i in samples]))


def endpoint_op_deck(c: Corner, net: Path, samples, seed: int) -> str:
    """The op deck of `samples` (indices): sample i drawn by `setseed <seed + i>; mc_source`
    (ngspice.mc_control), an op in reset, its E echoed, the circuit removed (remcirc: memory stays
    flat over hundreds of samples; the draws are the same with or without it)."""
    body = lambda i: "op\n" + _echo_e(net, i) + "remcirc"
    return endpoint_circuit(c, net) + ".control\n" + ngspice.mc_control(seed, samples, body) + ".endc\n.end\n"


def endpoint_samples(c: Corner, net: Path, n: int, seed: int, workers: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """E (mV) and fg (V) of samples 0..n-1 (ngspice.run_mc: contiguous chunks in parallel decks;
    sample i is `setseed seed + i` whichever deck runs it)."""
    name = f"pixel_endpoint_op_{c.name}_{seed}_{n}{px._tag(net)}"
    outs = ngspice.run_mc(lambda blk: endpoint_op_deck(c, net, blk, seed), name, n,
                          ngspice.MC_WORKERS if workers is None else workers)
    return _read_e(outs, range(n), name)


def endpoint_figure(e_mv, k_per_s: float) -> dict:
    """The row's statistic: end-point slopes -k E (mV/s) of the samples, abs(mean) + 3 sigma (ddof=1)."""
    e = np.asarray(e_mv, float)
    if e.ndim != 1 or e.size < 2 or not np.all(np.isfinite(e)):
        raise ValueError(f"end-point statistic: needs >= 2 finite samples, got {e!r}")
    if not (np.isfinite(k_per_s) and k_per_s > 0):
        raise ValueError(f"end-point statistic: k must be a positive rate, got {k_per_s!r}")
    s = -k_per_s * e
    return dict(figure_mV_per_s=stats.abs_mean_3sigma(s), mean_mV_per_s=float(np.mean(s)), sigma_mV_per_s=stats.sigma(s),
                e_mean_mV=float(np.mean(e)), e_sigma_mV=stats.sigma(e), worst_sample=int(np.argmax(np.abs(s))),
                slopes=s)


def xcheck_deck(c: Corner, net: Path, n: int, seed: int, hold: float = XCHECK_HOLD_S) -> str:
    """The cross-check: samples 0..n-1 drawn as the op decks draw them (endpoint_circuit,
    `setseed <seed + i>; mc_source`), each: an op in reset echoing its E, then reset until T_OPEN
    and a `hold` s hold of the same draw (pixel._hold_chunk's step and tmax), mid - fg (mV) written
    to endpoint_<i>.txt."""
    mid = leaklaw.ms1(net.read_text())[0]
    te = T_OPEN + hold
    body = lambda i: ("op\n" + _echo_e(net, i) + f"tran 100u {te:.6g} 0 20m\n"
                      f"let dm = (v(x1.xw.{mid}) - v(fg1))*1e3\nwrdata endpoint_{i}.txt dm\nremcirc")
    return (endpoint_circuit(c, net) + ".control\nset wr_singlescale\n" + ngspice.mc_control(seed, range(n), body) +
            ".endc\n.end\n")


TAU_BOUNDS_S = (0.1, 1e5)       # the fit's search range of tau (s)


def _relax_lsq(t, y, tau):
    x = np.column_stack([np.ones_like(t), -np.expm1(-t / tau)])
    coef, *_ = np.linalg.lstsq(x, y, rcond=None)
    r = y - x @ coef
    return coef, float(r @ r)


def fit_relaxation(t, y, tau_bounds=TAU_BOUNDS_S) -> dict:
    """Least-squares fit of y(t) = B + E (1 - exp(-t/tau)) (numpy only: for each tau, B and E are
    linear; tau by a log grid over tau_bounds, then golden section). Returns {B, E, tau, rms}
    (units of y and t). ValueError on a garbled waveform (not 1-D, lengths differ, fewer than 10
    points, non-finite values, t not increasing) and when the best tau lies on a bound of the
    search (no relaxation the data pin down: E is then not measured)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or y.ndim != 1 or t.shape != y.shape:
        raise ValueError(f"relaxation fit: t and y must be 1-D of one length, got {t.shape} and {y.shape}")
    if t.size < 10:
        raise ValueError(f"relaxation fit: {t.size} points, needs >= 10")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("relaxation fit: non-finite values in the waveform")
    if np.any(np.diff(t) <= 0):
        raise ValueError("relaxation fit: time not strictly increasing")
    grid = np.geomspace(tau_bounds[0], tau_bounds[1], 241)
    rss = np.array([_relax_lsq(t, y, g)[1] for g in grid])
    i = int(np.argmin(rss))
    if i in (0, len(grid) - 1):
        raise ValueError(f"relaxation fit: best tau {grid[i]:g} s on the search bound {tau_bounds}: the waveform "
                         f"does not pin down E")
    a, b = math.log(grid[i - 1]), math.log(grid[i + 1])
    gr = (math.sqrt(5) - 1) / 2
    c_, d_ = b - gr * (b - a), a + gr * (b - a)
    f = lambda u: _relax_lsq(t, y, math.exp(u))[1]
    fc, fd = f(c_), f(d_)
    for _ in range(60):
        if fc < fd:
            b, d_, fd = d_, c_, fc
            c_ = b - gr * (b - a)
            fc = f(c_)
        else:
            a, c_, fc = c_, d_, fd
            d_ = a + gr * (b - a)
            fd = f(d_)
    tau = math.exp((a + b) / 2)
    (bb, ee), r = _relax_lsq(t, y, tau)
    return dict(B=float(bb), E=float(ee), tau=float(tau), rms=math.sqrt(r / t.size))


def e_agrees(e_fit: float, e_op: float, rel: float = E_REL, floor: float = E_ABS_MV) -> bool:
    """E_fit and the op's E agree: |difference| <= max(rel x the larger magnitude, floor mV)."""
    return bool(abs(e_fit - e_op) <= max(rel * max(abs(e_fit), abs(e_op)), floor))


# ---------------------------------------------------------------- hold loop: the time-domain check
TR_RESET_S = 20e-6          # phi1 high 0..20 us (the DC point at t = 0 is the reset; it settles in ~6 us)
TR_INJ_S = 40e-6            # the injection starts 20 us into the hold
TR_PERIODS, TR_FIT_PERIODS = 20, 10     # periods injected, the last of them fitted
TR_PTS = 200                # time step: period / TR_PTS (Gear-2 phase error ~0.1 deg)
TR_V, TR_I = 1e-3, 2e-9     # injection amplitudes: 1 mV in series, 2 nA into lp_x (small signal)
PM_TOL_DEG, T_MAG_TOL = 1.0, 0.05   # agreement of the transient's T(fu) with the ac's: phase, |T| - 1


def phasor(t, y, f: float, t0: float) -> complex:
    """Complex amplitude X (y ~ Re{X e^{j w (t - t0)}}) of a sine of frequency f in y(t), by least
    squares with an offset and a slow quadratic trend (the hold's own drift) beside it."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.shape != y.shape or t.size < 20 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError(f"phasor fit: garbled waveform ({t.shape}, {y.shape})")
    u = t - t0
    w = 2 * math.pi * f
    s = (u - u.mean()) / (np.ptp(u) or 1.0)
    x, *_ = np.linalg.lstsq(np.column_stack([np.sin(w * u), np.cos(w * u), np.ones_like(u), s, s * s]), y, rcond=None)
    return complex(x[1], -x[0])


def tian(tv: complex, ix: complex) -> complex:
    """Loop gain T from the voltage-injection ratio tv = -V(driver)/V(load) and the share ix of the
    injected current that flows through the series source (pixel._stability_corner's formula)."""
    ti = ix / (1 - ix)
    return (tv * ti - 1) / (tv + ti + 2)


def _loop_tran(c: Corner, net: Path, scale: float, fu: float, tag: str) -> dict:
    """T at fu measured in a transient: the loop-break copy WITHOUT the DC tie (the hold reached
    from the reset DC point, no inductor), pixel 1 with a TR_V sine in the series source, pixel 2
    with a TR_I sine into lp_x, both at Cp x scale; the last TR_FIT_PERIODS fitted (phasor), T by
    tian(). Returns its magnitude and the margin it gives at fu."""
    d = SIM_DIR / f"pixel_hold_loop_tran_{c.name}{tag}"
    lp, _ = hold_probe_netlist(net, d, dc_tie=False)
    per = 1.0 / fu
    te = TR_INJ_S + TR_PERIODS * per
    body = (pixel(1, subckt="isfet_pixel_hl", extra_pins="vx1 lpx1", cp_scale=scale) +
            f"vpr1 lpx1 vx1 dc 0 sin(0 {TR_V:g} {fu:.9g} {TR_INJ_S:g})\n" +
            pixel(2, subckt="isfet_pixel_hl", extra_pins="vx2 lpx2", cp_scale=scale) +
            f"vpr2 lpx2 vx2 dc 0\nipr2 0 lpx2 dc 0 sin(0 {TR_I:g} {fu:.9g} {TR_INJ_S:g})\n")
    step = per / TR_PTS
    deck = (header(c, lp) + px.MC_OPTS.replace("reltol=1e-5", "reltol=1e-6") + clocks(c, [(0, TR_RESET_S)]) +
            "vre re 0 dc 1.65\n" + body +
            f".control\nset wr_singlescale\ntran {step:.6g} {te:.9g} 0 {step:.6g}\n"
            "linearize v(vx1) v(lpx1) i(vpr2)\nwrdata sine.txt v(vx1) v(lpx1) i(vpr2)\n.endc\n.end\n")
    ngspice.run(deck, d.name)
    data = _wr(d / "sine.txt")
    t = data[:, 0]
    if data.shape[1] != 4 or t[-1] < te - 2 * step:
        raise ngspice.SimError(f"{d.name}: transient stopped at {t[-1]:g} s of {te:g} s (or columns missing)")
    sel = t >= te - TR_FIT_PERIODS * per
    ph = lambda col: phasor(t[sel], data[sel, col], fu, TR_INJ_S)
    inj = phasor(t[sel], TR_I * np.sin(2 * math.pi * fu * (t[sel] - TR_INJ_S)), fu, TR_INJ_S)
    tt = tian(-ph(1) / ph(2), ph(3) / inj)
    return dict(frequency_Hz=fu, cp_scale=scale, loop_gain_magnitude=float(abs(tt)), phase_margin_deg=margin_of(tt),
                injection=f"{TR_V * 1e3:g} mV in series / {TR_I * 1e9:g} nA into lp_x, {TR_PERIODS} periods, "
                          f"the last {TR_FIT_PERIODS} fitted, step period/{TR_PTS}")


def margin_of(t: complex) -> float:
    """Phase margin (deg) a loop gain t at its unity-gain frequency gives: 180 + its phase, the
    phase taken in (-360, 0] (a phase past -180 deg gives a negative margin)."""
    a = math.degrees(math.atan2(t.imag, t.real))
    return float(180 + a if a <= 0 else a - 180)


def loop_agreement(ac_pm: float, tran: dict, tol_deg: float = PM_TOL_DEG, tol_mag: float = T_MAG_TOL) -> str | None:
    """None when the transient's T at the ac's unity-gain frequency has |T| within tol_mag of 1 and
    gives the ac's margin within tol_deg; else the error the record carries."""
    dm, mag = tran["phase_margin_deg"] - ac_pm, tran["loop_gain_magnitude"]
    if abs(dm) <= tol_deg and abs(mag - 1) <= tol_mag:
        return None
    return (f"hold-loop cross-check: the transient's loop gain at the ac's unity-gain frequency "
            f"{tran['frequency_Hz']:.4g} Hz (Cp x{tran['cp_scale']:g}) is {mag:.4g} at a margin of "
            f"{tran['phase_margin_deg']:.2f} deg, the ac's 1 at {ac_pm:.2f} deg (allowed {tol_deg:g} deg, "
            f"{100 * tol_mag:g} % in |T|)")


def _hold_loop_corner(c: Corner, net: Path, view: str):
    """The hold loop's margin at every bench Cp (one ac deck), the least of them the figure, checked
    in a transient at the least's Cp and unity-gain frequency (_loop_tran, loop_agreement)."""
    def go():
        tag = px._tag(net)
        d = SIM_DIR / f"pixel_hold_loop_{c.name}{tag}"
        lp, info = hold_probe_netlist(net, d)
        sc = cp_scales()
        ngspice.run(_loop_deck(c, lp, sc), d.name)
        data = _wr(d / "loop.txt")
        if data.shape[1] != 1 + 6 * len(sc):
            raise ngspice.SimError(f"{d.name}: loop.txt has {data.shape[1]} columns, {1 + 6 * len(sc)} expected")
        f = data[:, 0]
        per, det = {}, {}
        for j, s in enumerate(sc):
            col = lambda i: data[:, 1 + 6 * j + i] + 1j * data[:, 2 + 6 * j + i]
            try:
                fig = loop_figures(f, col(0))
                per[s] = (fig["phase_margin_deg"], None)
            except Exception as e:  # noqa: BLE001 -- no margin at this Cp: the row is unmeasured (least_margin)
                per[s] = (None, f"{type(e).__name__}: {e}")
                continue
            alone = {}
            for key, i in (("voltage_injection_only", 2), ("current_injection_only", 4)):
                try:
                    alone[key] = round(loop_figures(f, col(i))["phase_margin_deg"], 3)
                except Exception as e:  # noqa: BLE001 -- informative only
                    alone[key] = f"no margin: {e}"
            det[f"{s:g}"] = dict(fig, single_injection_phase_margin_deg=alone)
        v, s, err = least_margin(per)
        detail = dict(per_cp_scale=det, cp_scale_of_least=s, cp_fF_design=sizes()["cp_fF"],
                      probe=f"Tian two-injection at the guard output {info['vx']} (driver: {', '.join(info['driver'])}; "
                            f"moved to lp_x: {', '.join(info['moved_to_lp'])})",
                      phase="hold: phi1 low, phi1b high", dc_point="fg-out and vxg-vx 1e19 H inductors",
                      dc_tie_to_cf_impedance_ratio_at_fstart=tie_ratio(sizes()["cf_fF"] * 1e-15),
                      sweep_Hz=[F_START, F_STOP])
        if v is not None:
            try:
                tr = _loop_tran(c, net, s, det[f"{s:g}"]["unity_gain_Hz"], tag)
            except Exception as e:  # noqa: BLE001 -- a check that cannot run leaves the figure unmeasured
                err = f"hold-loop cross-check not made: {type(e).__name__}: {e}"
                detail["ac_phase_margin_deg"] = v
                return [results.record(BLOCK, HL_PARAM[0], view, c.name, None, HL_PARAM[1], error=err, **detail)]
            err = loop_agreement(v, tr)
            detail["cross_check"] = dict(tr, method="the loop gain at the ac's unity-gain frequency measured in a "
                                         "transient of the hold (reset DC point, no inductor), Tian's two injections",
                                         ac_phase_margin_deg=v, tolerance_deg=PM_TOL_DEG, tolerance_magnitude=T_MAG_TOL,
                                         agrees=err is None)
        return [results.record(BLOCK, HL_PARAM[0], view, c.name, None if err else float(v), HL_PARAM[1], error=err,
                               **detail)]
    return _safe(go, [HL_PARAM], view, c.name)


def bench_hold_loop(mode: str, view: str, net: Path | None = None, corners=None) -> list:
    """hold_loop_phase_margin at spec.bench_corners(mode, "pixel_hold_loop")."""
    corners = spec.bench_corners(mode, HL_BENCH) if corners is None else corners
    net = net or px.netlist_for(view)
    if net is None:
        return px._no_netlist([HL_PARAM], view, [c.name for c in corners])
    return run_corners(_hold_loop_corner, corners, net, view)


def endpoint_xcheck(net: Path, seed: int) -> dict:
    """The row's cross-check at XCHECK_CORNER (the *_mm section): xcheck_deck's XCHECK_N samples,
    each one's window means of mid - fg (FIT_WINDOW_S windows from FIT_FROM_S to the hold's end)
    fitted by fit_relaxation; the fitted asymptote B + E_fit against the same sample's op E.
    Returns the detail, with 'error' naming the samples that disagree (or None)."""
    c = by_name(XCHECK_CORNER)
    n = XCHECK_N
    name = f"pixel_endpoint_xcheck_{c.name}_{seed}_{n}_{XCHECK_HOLD_S:g}s{px._tag(net)}"
    _, out = ngspice.run(xcheck_deck(c, net, n, seed), name)
    e_op, _ = _read_e([out], range(n), name)
    wins = stats.windows(T_OPEN + FIT_FROM_S, T_OPEN + XCHECK_HOLD_S, FIT_WINDOW_S)
    tc = np.array([(a + b) / 2 for a, b in wins]) - T_OPEN
    per, bad = [], []
    for k in range(n):
        data = _wr(SIM_DIR / name / f"endpoint_{k}.txt")
        t = data[:, 0]
        if data.shape[1] != 2 or t[-1] < (T_OPEN + XCHECK_HOLD_S) * (1 - 1e-6):
            raise ngspice.SimError(f"{name}: sample {k}'s hold stopped at {t[-1]:g} s (or its column is missing)")
        y = leaklaw.window_means(t, data[:, 1], wins)
        fit = fit_relaxation(tc, y)
        asym = fit["B"] + fit["E"]
        ok = bool(e_agrees(asym, e_op[k]))
        per.append(dict(sample=k, e_op_mV=round(float(e_op[k]), 5), asymptote_mV=round(asym, 5), B_mV=round(fit["B"], 5),
                        E_fit_mV=round(fit["E"], 5), tau_s=round(fit["tau"], 1), fit_rms_mV=float(f"{fit['rms']:.3g}"),
                        mid_fg_end_mV=round(float(y[-1]), 5), agrees=ok))
        if not ok:
            bad.append(k)
    err = None if not bad else (
        "end-point cross-check: " + "; ".join(
            f"sample {k} (setseed {seed + k}): fitted asymptote {per[k]['asymptote_mV']:.4g} mV, op E "
            f"{per[k]['e_op_mV']:.4g} mV" for k in bad) + f" (allowed {100 * E_REL:g} % or {E_ABS_MV:g} mV)")
    return dict(corner="mc_" + c.name, samples=n, seed=seed, hold_s=XCHECK_HOLD_S, per_sample=per, error=err,
                e_op_mV=[float(x) for x in e_op],
                model="mid - fg = B + E_fit (1 - exp(-t/tau)), asymptote B + E_fit, window means of "
                      f"{FIT_WINDOW_S:g} s from {FIT_FROM_S * 1e3:g} ms after phi1 opens",
                tolerance=f"{100 * E_REL:g} % of the larger or {E_ABS_MV:g} mV", deck=name)


def endpoint_corners(mode: str = "ci") -> list[str]:
    """The row's corners: the literal mc_<corner> names of its spec row, as make characterize restricts them."""
    from .. import corners as corners_mod
    return [k for k in spec.literal_mc_corners(HE_BENCH) if corners_mod.wanted("mc_" + k)]


def bench_hold_endpoint(mode: str, view: str, net: Path | None = None, corners=None) -> list:
    """hold_endpoint_drift_mc at each of the row's mc_ corners (corners: restrict to these Corner
    objects or names), px._samples(mode) samples; the cross-check decides every record of the view."""
    names = endpoint_corners(mode)
    if corners is not None:
        want = {getattr(c, "name", c) for c in corners}
        names = [n for n in names if n in want]
    net = net or px.netlist_for(view)
    if net is None:
        return [px._none(HE_PARAM[0], view, "mc_" + n, HE_PARAM[1], "no extracted netlist") for n in names]
    if not names:
        return []
    mc = monte_carlo()
    n, seed = px._samples(mode), mc["seed"]
    try:
        xc = endpoint_xcheck(net, seed)
    except Exception as e:  # noqa: BLE001 -- a check that cannot run leaves every figure unmeasured
        xc = dict(error=f"end-point cross-check not made: {type(e).__name__}: {e}")
    model = leaklaw.ms1(net.read_text())[1]
    out = []
    for cn in names:
        name = "mc_" + cn
        try:
            c = by_name(cn)
            e, vfg = endpoint_samples(c, net, n, seed)
            law = leaklaw.k_per_s(c, model, float(np.mean(vfg)), f"pixel_endpoint_law_{cn}{px._tag(net)}")
            fig = endpoint_figure(e, law["k_per_s"])
            err = xc.get("error")
            if err is None and cn == XCHECK_CORNER and not np.allclose(e[:XCHECK_N], xc["e_op_mV"], rtol=0, atol=1e-4):
                err = (f"end-point cross-check: its {XCHECK_N} samples' op E {xc['e_op_mV']} are not the figure's first "
                       f"{XCHECK_N} ({[round(float(x), 6) for x in e[:XCHECK_N]]}): not the same draws")
            det = dict(statistic="abs(mean) + 3 sigma (ddof=1) of the samples' end-point slopes -k E",
                       samples=n, seed=seed, draws="sample i: setseed seed + i; mc_source (one pixel)",
                       k_per_s=law["k_per_s"], law=law, e_mean_mV=fig["e_mean_mV"], e_sigma_mV=fig["e_sigma_mV"],
                       mean_mV_per_s=fig["mean_mV_per_s"], sigma_mV_per_s=fig["sigma_mV_per_s"],
                       worst_sample=fig["worst_sample"], values=[round(float(x), 5) for x in fig["slopes"]],
                       values_unit="mV/s (end-point slope -k E of each sample)",
                       e_values_mV=[round(float(x), 5) for x in e],
                       method="E = V(vx) - V(fg) of each sample's .op in reset (phi1 high: the guard in unity gain)",
                       cross_check=xc)
            out.append(results.record(BLOCK, HE_PARAM[0], view, name, None if err else fig["figure_mV_per_s"],
                                      HE_PARAM[1], error=err, figure_if_checked_mV_per_s=fig["figure_mV_per_s"], **det))
        except Exception as e:  # noqa: BLE001
            out.append(px._none(HE_PARAM[0], view, name, HE_PARAM[1], f"{type(e).__name__}: {e}"))
    return out


BENCHES = [
    Bench(HL_BENCH, BLOCK, bench_hold_loop),
    Bench(HE_BENCH, BLOCK, bench_hold_endpoint),
]
