"""Benches of isfet_diff, the differential read-out (issue 10): the sensing pixel and the
reference pixel (isfet_refpixel) each through its own classab_buffer to a pad; the figure is
out - out_ref. Run on the rendered netlist (axtrode.diff.render: the same pixel, reference-pixel
and buffer subcircuits the block benches simulate) and on the extracted one
(build/pex/isfet_diff.spice).

The electrolyte is the pixel benches' macro-model (paper eq. 1) twice, on ONE reference
electrode `re`: the sensing branch re - Vchem(pH) - Cp - fg, the reference branch
re - Vchem_ref - Cp - fg_ref with Vchem_ref constant (the reference chamber holds a buffered
solution: it sees the electrode's potential, temperature, supply and leakage, never a pH
change). Cp at its design value in both branches (a bench element). Both buffers drive
`max_load` (column + pad + off-chip). Ideal sources, Cp and loads live only here.

  diff_ac         IDD of the whole read-out (two pixels in sense + two buffers, references out) from
                  the deck's op, then in the sense phase (the pixel benches' 1e19 H fg-out tie for the DC point), .ac:
                  a tone on `re` -> rejection = |out| / |out - out_ref| (the single-ended gain
                  against the tone left in the difference); ripple on vdd -> PSRR of the
                  difference at 100 Hz and 10 kHz (single-ended beside). Monte Carlo: the same
                  per sample (setseed/mc_source), rejection from abs(mean)+3 sigma of the signed
                  relative gain mismatch Re((out - out_ref)/out)
  diff_ph         the paper's Table IV staircase 7 -> 5 -> 6 -> 7 -> 8 -> 9 on the sensing branch
                  after one reset at pH 7 (short levels: the hold is the pixel benches' figure),
                  slope of (out - out_ref) vs pH against 42.1 mV/pH x Cp/Cf
  diff_tc         reset at 27 C, then held at constant pH while the temperature goes 0..85 C:
                  pass 1 solves the reset point at 27 C (phi1 closed) and prints every node;
                  pass 2 opens phi1 and, at each temperature, starts a transient from those
                  node voltages (.ic, so the charge on fg and fg_ref is the one the 27 C reset
                  left) and reads both outputs after the loops settle. TC = (max - min) / 85 C of
                  the difference (box method), the single-ended figure beside. A SPICE run cannot
                  carry a charge across temperatures: the .ic voltages give the charge the 27 C
                  node voltages hold at T (the gate charge's own temperature dependence at fixed
                  voltages is in the single-ended figure, and common to both pixels). Monte
                  Carlo: N copies of the read-out in one deck (`*_mm`, `.option seed`, each copy
                  its own draws; the same seed in both passes gives the same draws)
  diff_drift      the pixel benches' hold-drift Monte Carlo on N (pixel, reference pixel) pairs
                  at the drift corners: differential drift = drift(out) - drift(out_ref) per pair
                  (the buffers are static followers: they add an offset, no drift)
"""
from __future__ import annotations

import hashlib
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import diff as dd
from .. import netlist, ngspice, results, spec, stats
from ..bench import Bench
from .. import corners as corners_mod
from ..corners import Corner, by_name, ci_corners, monte_carlo
from ..paths import BUILD, DOCS
from . import buffer as bl
from . import leaklaw
from . import pixel as px

BLOCK = dd.CELL
PEX = BUILD / "pex" / f"{dd.CELL}.spice"
PEX_PIX = {c: BUILD / "pex" / f"{c}.spice" for c in (dd.PIXEL, dd.REFPIXEL)}
PINS = ["vdd", "vss", "vref", "ibias_pix", "ibias_buf", "ibias_ref", "ibias_bufr", "phi1", "phi1b",
        "fg", "fg_ref", "pix_out", "ref_out", "out", "out_ref"]
GMIN = 1e-15      # as the front-end benches: fg floats in sense, 1e-15 keeps the buffers solvable
TEMPS = (0.0, 15.0, 27.0, 40.0, 55.0, 70.0, 85.0)   # the 0..85 C sweep of diff_tc
T_RESET = 27.0
HOLD_T = 1.5e-3   # s at each temperature before the outputs are read (loops settled: buffer at max load <= 0.5 ms)
# the pair Monte Carlo (pixels alone, no buffer: they settle in ~0.1 ms) in its CI short form:
# three temperatures spanning the sweep and a shorter hold (the extracted pair deck of 60 PEX
# pixels costs minutes at 7 x 1.5 ms); the full sweep with `--mode full` (make characterize)
TEMPS_MC_CI = (0.0, 85.0)
HOLD_MC_CI = 0.3e-3
HOLD_TC_CI = 0.6e-3   # with the buffers at max load (settled in <= 0.5 ms)
_MODE = {"mode": "ci"}    # set by the bench entry (_run) before the corner processes fork
AVG_MC_CI = 0.1e-3
PSRR_F = (100.0, 10e3)
TONE_F = 100.0


def netlist_for(view: str) -> Path | None:
    if view == "extracted":
        return PEX if PEX.is_file() else None
    return dd.render()


def _tag(net: Path) -> str:
    return px.deck_tag(net, dd.CELL, PEX)


def wrapper(net: Path) -> str:
    """Subckt diff_w with the bench's pin order, connected to isfet_diff by pin NAME."""
    from ..netlist import subckt_pins
    low = [p.lower() for p in subckt_pins(net.read_text(), dd.CELL)]
    if sorted(low) != sorted(PINS):
        raise ngspice.SimError(f"{net}: isfet_diff pins {low}, bench expects {PINS}")
    return f".subckt diff_w {' '.join(PINS)}\nxw {' '.join(low)} {dd.CELL}\n.ends diff_w\n"


def sense_netlist(net: Path) -> Path:
    """Copy of the read-out netlist for the sense-phase op/ac decks: as px.sense_netlist, the
    guard buffer's offset-storage node vxg of each pixel (no DC path in hold, like fg) gets its
    reset value through a 1e19 H tie to vx (a DC short, an open at every analysed frequency).
    Works on the hierarchical schematic (one guard in isfet_pixel, one in isfet_refpixel) and on
    the flat extracted read-out (both guards in isfet_diff): exactly two ties, else an error.
    Never used for transients."""
    out, k = [], 0
    for block in re.split(r"(?im)^(?=\.subckt\s)", Path(net).read_text()):
        hits = px.unity_ties(block.split("\n.ends")[0])
        if hits:
            ties = "".join(f"lsense_vxg{j} {g} {x} 1e19\n" for j, (g, x) in enumerate(hits))
            block = re.sub(r"(?im)^\.ends\b", ties + ".ends", block, count=1)
            k += len(hits)
        out.append(block)
    if k != 2:
        raise ngspice.SimError(f"{net}: {k} guard storage nodes found, the read-out has 2")
    return ngspice.derived_netlist(net, "sense", "".join(out))


def c_only_netlist(net: Path) -> Path:
    """The extracted read-out with its extresist wiring R merged away (the R's nodes joined, C
    kept): for the ms-long transients (staircase and temperature holds), whose figures are read
    after the loops settle. The R are 1-700 Ohm straps on fg / pix_out / out against fF..pF, time
    constants of 1e-13..1e-9 s that only make the transient stiff (one extracted temperature
    corner: 214 s with them); the pixel's own PEX is C-only for the same reason (signoff/flow.py,
    PEX_NETS). The schematic netlist (no R) is returned unchanged."""
    text = Path(net).read_text()
    par = {}

    def find(a):
        while par.get(a, a) != a:
            a = par[a]
        return a
    lines, rs = text.split("\n"), []
    for ln in lines:
        f = ln.split()
        if f and f[0][0] in "Rr" and len(f) >= 4:
            rs.append(ln)
            a, b = find(f[1].lower()), find(f[2].lower())
            if a != b:
                # keep a pin name (no '.n'/'.t' suffix) as the representative
                if ngspice._SPLIT.search(a):
                    a, b = b, a
                par[b] = a
    if not rs:
        return Path(net)
    out = []
    for ln in lines:
        f = ln.split()
        if not f or ln in rs:
            if not f:
                out.append(ln)
            continue
        if f[0][0] in "XxCc" and not ln.lower().startswith(".subckt"):
            k = len(f) if f[0][0] in "Cc" else next((i for i, t in enumerate(f) if t.startswith("sky130")), len(f))
            nodes = [find(t.lower()) if i and i < (3 if f[0][0] in "Cc" else k) else t for i, t in enumerate(f)]
            ln = " ".join(nodes)
        out.append(ln)
    return ngspice.derived_netlist(net, "conly", f"* {net}: {len(rs)} extresist R merged (diff.c_only_netlist)\n"
                                   + "\n".join(out))


def header(c: Corner, net: Path, mismatch=False, gmin=GMIN, r_branch=True, sense=False) -> str:
    """r_branch: extracted R in branch form (transients keep fg's charge, docs/pixel.md); the op
    and .ac decks integrate nothing and take the plain R (as benchlib/frontend.py)."""
    ps = px.sizes()
    inc = (sense_netlist(net) if sense else ngspice.branch_netlist(net) if r_branch is True
           else c_only_netlist(net) if r_branch == "c_only" else net)
    return (f"* isfet_diff bench at {c.name}\n{ngspice.corner_header(c, mismatch)}.option gmin={gmin:g}\n"
            f".include \"{inc}\"\n{wrapper(net)}"
            f"vdd vdd 0 {c.vdd:g}\nvss vss 0 0\nvmid vmid 0 {c.vdd / 2:g}\n"
            f"vref vref 0 {c.vdd - ps['vref_below_vdd_V']:g}\n")


def dut(k: int | str = "", vchem: str = "0", load: str = "max_load", sense_tie=False) -> str:
    """Read-out copy k with its two electrolyte branches on the shared electrode `re`, its four
    bias currents and a `loads:` entry on each pad. Nodes of copy k carry the suffix k."""
    ps = px.sizes()
    cp, ib, ibb = ps["cp_fF"], ps["ibias_nA"], bl.ibias_A()
    n = lambda s: f"{s}{k}"
    t = (f"vchem{k} re {n('a')} {vchem}\nvchemr{k} re {n('ar')} 0\n"
         f"cp{k} {n('a')} {n('fg')} {cp:g}f\ncpr{k} {n('ar')} {n('fgr')} {cp:g}f\n"
         f"ibp{k} 0 {n('ibp')} dc {ib:g}n\nibr{k} 0 {n('ibr')} dc {ib:g}n\n"
         f"ibb{k} 0 {n('ibb')} dc {ibb:g}\nibbr{k} 0 {n('ibbr')} dc {ibb:g}\n"
         f"x{k} vdd vss vref {n('ibp')} {n('ibb')} {n('ibr')} {n('ibbr')} vphi1 vphi1b {n('fg')} {n('fgr')} "
         f"{n('po')} {n('ro')} {n('out')} {n('outr')} diff_w\n"
         + bl.load_text(f"s{k}", n("out"), load) + bl.load_text(f"r{k}", n("outr"), load))
    if sense_tie:      # the sense-phase DC point of the pixel benches (module docstring of pixel.py)
        t += f"lbig{k} {n('fg')} {n('po')} 1e19\nlbigr{k} {n('fgr')} {n('ro')} 1e19\n"
    return t


def _none(p, view, corner, unit, err):
    return results.record(BLOCK, p, view, corner, None, unit, error=err)


WORKERS = 2          # team rule: at most 2 simulation jobs


def _run_corners(fn, corners, *args):
    """fn(corner, *args) -> records, at most WORKERS processes."""
    return px.run_corners(fn, corners, *args, workers=WORKERS)


def _safe(fn, params, view, corner_name):
    """fn(); on a simulator failure value-None records (this block) for every (param, unit)."""
    try:
        return fn()
    except Exception as e:  # noqa: BLE001  non-convergence, missing measurement: FAIL, never pass
        return [_none(p, view, corner_name, u, f"{type(e).__name__}: {e}") for p, u in params]


def _mc_name():
    return "mc_" + monte_carlo()["corner"]


def _samples(mode):
    mc = monte_carlo()
    return mc["full_samples"] if mode == "full" else mc["ci_samples"]


def _corners(mode):
    return corners_mod.for_mode(mode)


# ---------------------------------------------------------------- op + ac: quiescent, tone rejection, PSRR
# One deck per corner (the model load and the floating-gate op are the cost, so the quiescent
# current is read from the ac deck's own op): the pad loads' 10 MOhm is lifted for the op (the
# row's "no load current"), then restored for the .ac runs; the sense-phase DC point has fg and
# each guard's storage node tied to their reset values (sense_netlist, dut(sense_tie=True)).
Q_PARAMS = [("total_quiescent_current", "uA")]
A_PARAMS = [("re_tone_rejection", "dB"), ("psrr_100hz", "dB"), ("psrr_10khz", "dB")]
RL = ("rl_s", "rl_r")       # the pad loads' DC path of dut("") (buffer.load_text names)


def _ac_lines(i: str) -> str:
    """Control lines: .ac with the tone on re, then with the ripple on vdd (both PSRR
    frequencies in one sweep, `dec 1 100 10k`: one op); figures into the scalars suffixed i
    (declared first by _ac_decl, so they outlive each analysis' plot); pixel-output difference
    beside (where the supply mismatch arises)."""
    f0, f1 = PSRR_F
    return (f"alter vre acmag=1\nalter vdd acmag=0\nac lin 1 {TONE_F:g} {TONE_F:g}\n"
            f"let gs{i}[0] = abs(v(out))\nlet ed{i}[0] = real((v(out)-v(outr))/v(out))\n"
            f"let gd{i}[0] = abs(v(out)-v(outr))\n"
            f"alter vre acmag=0\nalter vdd acmag=1\nac dec 1 {f0:g} {f1:g}\n"
            f"let dvec = abs(v(out)-v(outr))\nlet svec = abs(v(out))\nlet pvec = abs(v(po)-v(ro))\n"
            f"let ps0{i}[0] = dvec[0]\nlet ps1{i}[0] = dvec[2]\nlet pss0{i}[0] = svec[0]\nlet pss1{i}[0] = svec[2]\n"
            f"let pp0{i}[0] = pvec[0]\nlet pp1{i}[0] = pvec[2]\n")


def _ac_decl(i: str) -> str:
    return "".join(f"let {v}{i} = vector(1)\n" for v in AC_VECS)


AC_VECS = ("gs", "gd", "ed", "ps0", "pss0", "ps1", "pss1", "pp0", "pp1")
def _db(x):
    return -20 * np.log10(max(x, 1e-30))


def _ac_deck_head(c: Corner, net: Path, mismatch=False) -> str:
    # the sparse solver for the corner decks: on the mismatch-free schematic pair the rejection rows
    # are the solver's rounding (160-206 dB), which KLU rounds otherwise (up to 13 dB apart); the
    # Monte Carlo decks keep KLU (their figures agreed)
    deck = (header(c, net, mismatch=mismatch, sense=True) + px.clocks(c, None, dc_high=False) +
            "vre re 0 dc 1.65 ac 0\n" + dut(sense_tie=True) + ("" if mismatch else ngspice.SPARSE_SOLVER))
    return deck.replace(f"vdd vdd 0 {c.vdd:g}\n", f"vdd vdd 0 dc {c.vdd:g} ac 0\n", 1)


def _ac(c: Corner, net: Path, view: str):
    def go():
        rl = spec.loads()["max_load"]["R_load_Mohm"]
        deck = (_ac_deck_head(c, net) + ".control\n" + _ac_decl("_") + "".join(f"alter {r} = 1e15\n" for r in RL) +
                "op\nlet itot = -i(vdd)*1e6\nlet vo = v(out)\nlet vor = v(outr)\nprint itot vo vor\n" +
                "".join(f"alter {r} = {rl:g}meg\n" for r in RL) + _ac_lines("_") +
                "print " + " ".join(f"{v}_" for v in AC_VECS) + "\n.endc\n.end\n")
        m, _ = ngspice.run(deck, f"diff_ac_{c.name}{_tag(net)}")
        recs = []
        v = ngspice.get(m, "itot")
        recs.append(results.record(BLOCK, "total_quiescent_current", view, c.name, v, "uA",
                                   error=None if v is not None else "op failed: no supply current",
                                   brief_one_path_uA=2.0, out_V=ngspice.get(m, "vo"),
                                   out_ref_V=ngspice.get(m, "vor"),
                                   note="vdd current of both pixels (sense phase) + both buffers, column load "
                                        "(pad's 10 MOhm lifted: no load current); references excluded; the "
                                        "brief's 2 uA is for ONE pixel + buffer"))
        vals = {k: m.get(f"{k}_") for k in AC_VECS}
        if None in vals.values():
            return recs + [_none(p, view, c.name, u, "ac figures missing") for p, u in A_PARAMS]
        det = dict(single_ended_gain=vals["gs"], gain_design=px.sizes()["gain_design"], diff_gain=vals["gd"],
                   relative_mismatch=vals["ed"], tone_Hz=TONE_F,
                   psrr_single_ended_dB={f"{PSRR_F[0]:g} Hz": _db(vals["pss0"]), f"{PSRR_F[1]:g} Hz": _db(vals["pss1"])},
                   psrr_pixel_outputs_dB={f"{PSRR_F[0]:g} Hz": _db(vals["pp0"]), f"{PSRR_F[1]:g} Hz": _db(vals["pp1"])},
                   method="ac in sense phase (fg and the guard's storage node tied to their reset values by 1e19 H)")
        return recs + [
            results.record(BLOCK, "re_tone_rejection", view, c.name, 20 * np.log10(vals["gs"] / max(vals["gd"], 1e-30)), "dB", **det),
            results.record(BLOCK, "psrr_100hz", view, c.name, _db(vals["ps0"]), "dB", **det),
            results.record(BLOCK, "psrr_10khz", view, c.name, _db(vals["ps1"]), "dB", **det)]
    return _safe(go, Q_PARAMS + A_PARAMS, view, c.name)


_SCALAR = re.compile(r"(?m)^\s*([a-z]+\d*)_(\d+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


def ac_mc_samples(net: Path, n: int, seed: int, tag: str, workers: int = 2) -> dict:
    """Per-sample .ac figures over the fixed-seed Monte Carlo (setseed seed+i; mc_source), the
    samples cut into `workers` decks run side by side (each sample its own seed: the figures do
    not depend on the split). Returns {vector: array over samples}."""
    c = by_name(monte_carlo()["corner"])
    head = _ac_deck_head(c, net, mismatch=True)

    def deck_of(idx):
        return (head + ".control\n" + "".join(_ac_decl(f"_{i}") for i in idx) +
                ngspice.mc_control(seed, idx, lambda i: _ac_lines(f"_{i}") +
                                   "".join(f"print {v}_{i}\n" for v in AC_VECS)) + ".endc\n.end\n")
    outs = ngspice.run_mc(deck_of, f"diff_ac_mc{tag}", n, workers)
    got = {}
    for o in outs:
        for k, i, v in _SCALAR.findall(o):
            got.setdefault(k, {})[int(i)] = float(v)
    res = {}
    for k in AC_VECS:
        d = got.get(k, {})
        if sorted(d) != list(range(n)):
            raise ngspice.SimError(f"Monte Carlo: {k} measured for {len(d)} of {n} samples")
        res[k] = np.array([d[i] for i in range(n)])
    return res


def _ac_mc(net: Path, view: str, mode: str):
    mc = monte_carlo()
    n = _samples(mode)
    name = _mc_name()
    try:
        s = ac_mc_samples(net, n, mc["seed"], _tag(net))
        ed = s["ed"]
        em, es = float(np.mean(ed)), float(np.std(ed))
        rms = lambda x: float(np.sqrt(np.mean(x ** 2)))
        p3 = {j: _db(3 * rms(s[f"ps{j}"])) for j in (0, 1)}
        # per sample, in the row's unit (dB), for the datasheet's histogram and counted yield; and the
        # linear quantity the dB figure is taken of, for its mean, sigma and sigma interval
        per_db = lambda x: [round(_db(abs(float(v))), 4) for v in x]
        lin = lambda x, form: dict(mean=float(np.mean(x)), sigma=float(np.std(x)), scale=1e3, unit="mV/V", figure=form)
        psrr_det = dict(samples=n, seed=mc["seed"], statistic="-20 log10(3 x rms) of |out - out_ref| per V of vdd ripple",
                        single_ended_3rms_dB={f"{f:g} Hz": _db(3 * rms(s[f"pss{j}"])) for j, f in enumerate(PSRR_F)},
                        pixel_outputs_3rms_dB={f"{f:g} Hz": _db(3 * rms(s[f"pp{j}"])) for j, f in enumerate(PSRR_F)},
                        worst_sample_dB={f"{f:g} Hz": _db(float(s[f"ps{j}"].max())) for j, f in enumerate(PSRR_F)})
        return [results.record(BLOCK, "psrr_100hz_mc", view, name, p3[0], "dB", **psrr_det,
                               values=per_db(s["ps0"]), linear=lin(s["ps0"], "3rms")),
                results.record(BLOCK, "psrr_10khz_mc", view, name, p3[1], "dB", **psrr_det,
                               values=per_db(s["ps1"]), linear=lin(s["ps1"], "3rms")),
                results.record(BLOCK, "re_tone_rejection_mc", view, name, _db(abs(em) + 3 * es), "dB",
                               mismatch_mean=em, mismatch_sigma=es, samples=n, seed=mc["seed"],
                               values=per_db(ed), linear=dict(mean=em, sigma=es, scale=100.0, unit="%",
                                                              figure="abs_mean_3sigma"),
                               single_ended_gain_mean=float(np.mean(s["gs"])),
                               psrr_100hz_3rms_dB=_db(3 * rms(s["ps0"])), psrr_10khz_3rms_dB=_db(3 * rms(s["ps1"])),
                               psrr_100hz_worst_sample_dB=_db(float(s["ps0"].max())),
                               psrr_10khz_worst_sample_dB=_db(float(s["ps1"].max())),
                               psrr_pixel_outputs_10khz_3rms_dB=_db(3 * rms(s["pp1"])),
                               method="ac in sense phase per sample (setseed/mc_source)",
                               statistic="-20 log10(abs(mean) + 3 sigma) of the signed relative gain mismatch "
                                         "Re((out - out_ref)/out) at 100 Hz; PSRR: -20 log10(3 x rms)")]
    except Exception as e:  # noqa: BLE001
        return [_none(p, view, name, "dB", f"{type(e).__name__}: {e}")
                for p in ("re_tone_rejection_mc", "psrr_100hz_mc", "psrr_10khz_mc")]



# ---------------------------------------------------------------- pH staircase, differential
P_PARAMS = [("ph_sensitivity_error", "%")]
LEVEL_S = 1e-3        # each level of the staircase (buffer settling at max load <= 0.5 ms)
RESET_S = 0.2e-3
# outputs are read as their MEAN over the last AVG_S of a level or hold: the read-out band is
# 2 mHz - 3.5 Hz; the peak-to-peak over that window is recorded beside (ripple_pp_max_mV: a
# ringing or limit-cycling pixel + buffer would show there, docs/diff.md "Stability")
AVG_S = 0.25e-3


# the floating plates hold their charge only with a tight transient (the pixel benches' hold options
# without their gmin: default tolerances let out_ref wander by mV over the staircase)
# The ms-long transients (staircase, temperature holds) take the extracted R in plain form: the
# branch form (ngspice.branch_resistors) guards a floating gate's fA balance over a seconds-long
# hold; over 6 ms the conductance form's solver residual (~1e-15 A, docs/pixel.md) moves fg by
# ~1e-15 A x 6 ms / 1 pF = 6 uV, while the branch form's 290 extra branches made one extracted
# staircase deck run past 15 min
R_BRANCH_MS = "c_only"
TRAN_OPTS = ".option abstol=1e-16 reltol=1e-5 vntol=1e-9 method=gear\n"


def _stair(s_v):
    lv, pts = [], [(0.0, 0.0)]
    for i, ph in enumerate(px.PH_SEQ):
        t0 = RESET_S + 0.1e-3 + i * LEVEL_S
        lv.append((t0, t0 + LEVEL_S, ph))
        if i:
            pts += [(t0, s_v * (px.PH_SEQ[i - 1] - 7)), (t0 + 10e-6, s_v * (ph - 7))]
    pts.append((lv[-1][1], s_v * (px.PH_SEQ[-1] - 7)))
    return lv, " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)


def _ph(c: Corner, net: Path, view: str):
    def go():
        s = px.electrolyte()["ph_sensitivity_mV_per_pH"] * 1e-3
        gd = px.sizes()["gain_design"]
        lv, pwl = _stair(s)
        te = lv[-1][1]
        meas = "".join(f"meas tran d{i} avg v(outr) from={t1 - AVG_S:.9g} to={t1:.9g}\n"
                       f"meas tran o{i} avg v(out) from={t1 - AVG_S:.9g} to={t1:.9g}\n"
                       f"meas tran pd{i} pp v(outr) from={t1 - AVG_S:.9g} to={t1:.9g}\n"
                       f"meas tran po{i} pp v(out) from={t1 - AVG_S:.9g} to={t1:.9g}\n" for i, (_, t1, _) in enumerate(lv))
        deck = (header(c, net, r_branch=R_BRANCH_MS) + TRAN_OPTS + px.clocks(c, [(0, RESET_S)]) + "vre re 0 dc 1.65\n" + dut(vchem=f"pwl({pwl})") +
                f".control\ntran 5u {te:.9g} 0 20u\n{meas}.endc\n.end\n")
        m, _ = ngspice.run(deck, f"diff_ph_{c.name}{_tag(net)}")
        x = np.array([ph for _, _, ph in lv], float)
        d = [m.get(f"d{i}") for i in range(len(lv))]
        o = [m.get(f"o{i}") for i in range(len(lv))]
        if None in d or None in o:
            raise ngspice.SimError("staircase measurement missing")
        o = np.array(o) * 1e3
        d = o - np.array(d) * 1e3           # d<i>: out_ref; the figure is out - out_ref
        sd, id_ = np.polyfit(x, d, 1)
        so, _ = np.polyfit(x, o, 1)
        exp = s * 1e3 * gd
        osc = max((m.get(f"p{w}{i}") or 0.0) for w in "do" for i in range(len(lv))) * 1e3
        return [results.record(BLOCK, "ph_sensitivity_error", view, c.name, 100 * (sd / exp - 1), "%",
                               ripple_pp_max_mV=osc, read=f"mean over the last {AVG_S * 1e3:g} ms of each level",
                               diff_mV_per_pH=sd, expected_mV_per_pH=exp, single_ended_mV_per_pH=so,
                               single_ended_error_pct=100 * (so / exp - 1),
                               diff_linearity_mV=float(np.max(np.abs(d - (sd * x + id_)))),
                               sequence=list(px.PH_SEQ), level_s=LEVEL_S,
                               levels_diff_mV=[round(float(v), 4) for v in d])]
    return _safe(go, P_PARAMS, view, c.name)


# ---------------------------------------------------------------- temperature coefficient
T_PARAMS = [("temperature_coefficient", "uV/C")]
_NODE = re.compile(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


def _two_pass(name: str, hdr: str, body: str, pairs, temps=TEMPS, hold=HOLD_T, avg=None):
    """Pass 1 (27 C reset op, every node printed) and pass 2 (.ic from pass 1, phi1 open, each
    temperature of TEMPS, HOLD_T s, outputs averaged over the last AVG_S). hdr(c, phi1_high)
    gives the deck head, body the circuit; pairs = [(out node, out_ref node)].
    Returns {temp: (out array, out_ref array)} and 'ripple_pp_max_mV'."""
    d1 = hdr(True) + body + ".control\nop\nprint all\n.endc\n.end\n"
    _, out1 = ngspice.run(d1, f"{name}_1")
    nodes = {k: v for k, v in _NODE.findall(out1)}
    for a, b in pairs:
        if a not in nodes or b not in nodes:
            raise ngspice.SimError(f"reset operating point missing ({a}/{b} not printed)")
    skip = {"vphi1", "vphi1b"}
    ic = "".join(f".ic v({k})={v}\n" for k, v in nodes.items() if k not in skip)
    avg = AVG_S if avg is None else avg
    w = f"from={hold - avg:g} to={hold:g}"
    ctl = ""
    for j, temp in enumerate(temps):
        ctl += f"option temp={temp:g}\ntran {hold / 75:.3g} {hold:g}\n" + "".join(
            f"meas tran o{k}_{j} avg v({a}) {w}\nmeas tran r{k}_{j} avg v({b}) {w}\n"
            f"meas tran po{k}_{j} pp v({a}) {w}\nmeas tran pr{k}_{j} pp v({b}) {w}\n"
            for k, (a, b) in enumerate(pairs))
    d2 = hdr(False) + body + ic + ngspice.SPARSE_SOLVER + ".control\n" + ctl + ".endc\n.end\n"   # .ic: not under KLU
    m, _ = ngspice.run(d2, f"{name}_2")
    res = {}
    for j, temp in enumerate(temps):
        o = [m.get(f"o{k}_{j}") for k in range(len(pairs))]
        r = [m.get(f"r{k}_{j}") for k in range(len(pairs))]
        if None in o or None in r:
            raise ngspice.SimError(f"hold at {temp:g} C not measured")
        res[temp] = (np.array(o), np.array(r))
    res["ripple_pp_max_mV"] = max((m.get(f"p{x}{k}_{j}") or 0.0) for x in "or" for k in range(len(pairs))
                                  for j in range(len(temps))) * 1e3
    return res


def _tc_run(c: Corner, net: Path, tag: str):
    """The read-out (pixels + buffers, max_load) through the two passes at c's process and supply."""
    c27 = Corner(c.process, T_RESET, c.vdd)
    hdr = lambda high: header(c27, net, r_branch=R_BRANCH_MS) + px.clocks(c27, None, dc_high=high)
    full = _MODE["mode"] == "full"
    kw = {} if full else dict(temps=TEMPS_MC_CI, hold=HOLD_TC_CI, avg=AVG_MC_CI)
    return _two_pass(f"diff_tc_{c.process}_{c.vdd:g}_{tag}{'' if full else '_ci'}", hdr, "vre re 0 dc 1.65\n" + dut(),
                     [("out", "outr")], **kw)


def _tc_pairs_run(c: Corner, nets, n: int, seed: int, full: bool = False):
    """n (pixel, reference pixel) pairs (`*_mm`, `.option seed`: each pixel its own draws, the same
    in both passes) through the two passes."""
    c27 = Corner(c.process, T_RESET, c.vdd)
    tag = hashlib.sha1("".join(str(p) for p in nets).encode()).hexdigest()[:8]
    hdr = lambda high: (f"* isfet_diff pair TC at {c27.name}\n{ngspice.corner_header(c27, True)}"
                        f".option gmin={GMIN:g}\n.option seed={seed}\n" + _pair_wrappers(nets) +
                        f"vdd vdd 0 {c.vdd:g}\nvss vss 0 0\nvref vref 0 {c.vdd - px.sizes()['vref_below_vdd_V']:g}\n"
                        + px.clocks(c27, None, dc_high=high))
    body = "vre re 0 dc 1.65\n" + "".join(px.pixel(k, subckt=dd.PIXEL) + px.pixel(n + k, subckt=dd.REFPIXEL)
                                          for k in range(1, n + 1))
    kw = {} if full else dict(temps=TEMPS_MC_CI, hold=HOLD_MC_CI, avg=AVG_MC_CI)
    return _two_pass(f"diff_tcmc_{c.process}_{c.vdd:g}_{seed}_{n}_{tag}{'' if full else '_ci'}", hdr, body,
                     [(f"out{k}", f"out{n + k}") for k in range(1, n + 1)], **kw)


TC_CHUNK = {"schematic": 30, "extracted": 5}   # pairs per deck: an extracted (PEX pixels) deck's
# time grows faster than its size (2 pairs 17 s, 8 pairs 86 s, 30 pairs > 10 min), so its pairs go
# in decks of 5, two side by side; the schematic's 30 pairs take ~20 s in one deck


def _tc_chunk(args):
    return _tc_pairs_run(*args)


def tc_pairs_mc(c: Corner, nets, n: int, seed: int, full: bool = False, chunk: int = 30) -> dict:
    """n pairs through the two passes in decks of `chunk` pairs, deck j seeded seed + j (the
    figure does not depend on the number of workers); results merged as one deck's."""
    sizes_ = [min(chunk, n - i) for i in range(0, n, chunk)]
    args = [(c, nets, m, seed + j, full) for j, m in enumerate(sizes_)]
    if len(args) == 1:
        return _tc_pairs_run(*args[0])
    with ProcessPoolExecutor(max_workers=min(WORKERS, len(args))) as ex:
        parts = list(ex.map(_tc_chunk, args))
    res = {t: (np.concatenate([p[t][0] for p in parts]), np.concatenate([p[t][1] for p in parts]))
           for t in parts[0] if not isinstance(t, str)}
    res["ripple_pp_max_mV"] = max(p["ripple_pp_max_mV"] for p in parts)
    return res


def tc_figures(res: dict):
    """Per copy: (differential TC, single-ended TC) in uV/C, box method over TEMPS, and the
    signed fit slopes."""
    ts = np.array(sorted(k for k in res if not isinstance(k, str)))
    o = np.array([res[t][0] for t in ts])       # [temp, copy]
    r = np.array([res[t][1] for t in ts])
    d = o - r
    span = ts[-1] - ts[0]
    box = lambda v: (v.max(axis=0) - v.min(axis=0)) / span * 1e6
    slope = lambda v: np.polyfit(ts, v, 1)[0] * 1e6
    return box(d), box(o), slope(d), slope(o), ts, o, r


def _tc_corner(c: Corner, net: Path, view: str, png=False):
    def go():
        res = _tc_run(c, net, f"{view}{_tag(net)}")
        bd, bo, sdf, so, ts, o, r = tc_figures(res)
        osc = res["ripple_pp_max_mV"]
        if png:
            _plot(ts, o[:, 0], r[:, 0], c)
        return [results.record(BLOCK, "temperature_coefficient", view, c.name, float(bd[0]), "uV/C",
                               single_ended_uV_per_C=float(bo[0]), diff_fit_slope_uV_per_C=float(sdf[0]),
                               ripple_pp_max_mV=osc, read=f"mean over the last {AVG_S * 1e3:g} ms of each hold",
                               single_ended_fit_slope_uV_per_C=float(so[0]),
                               temps_C=list(map(float, ts)), out_V=[round(float(v), 6) for v in o[:, 0]],
                               out_ref_V=[round(float(v), 6) for v in r[:, 0]],
                               sweep=f"reset at {T_RESET:g} C, held at constant pH {ts[0]:g}..{ts[-1]:g} C, "
                                     f"process {c.process}, {c.vdd:g} V",
                               method="box: (max - min) of out - out_ref over the sweep / span")]
    return _safe(go, T_PARAMS, view, c.name)


def _plot(ts, o, r, c):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    i27 = int(np.argmin(np.abs(ts - T_RESET)))
    fig, ax = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    ax[0].plot(ts, (o - o[i27]) * 1e3, "o-", label="sensing pixel, out")
    ax[0].plot(ts, (r - r[i27]) * 1e3, "s--", label="reference pixel, out_ref")
    ax[0].set_xlabel("temperature (C)"); ax[0].set_ylabel("change since 27 C (mV)")
    ax[0].set_title("single-ended (reset at 27 C)", fontsize=9); ax[0].legend(fontsize=7)
    d = (o - r) - (o[i27] - r[i27])
    ax[1].plot(ts, d * 1e6, "o-", color="C2")
    ax[1].set_xlabel("temperature (C)"); ax[1].set_ylabel("out - out_ref change (uV)")
    ax[1].set_title(f"differential, {c.process} {c.vdd:g} V (schematic)", fontsize=9)
    fig.tight_layout()
    out = DOCS / "img" / "diff_tc.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def _plot_mc(ts, o, r, n):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    i27 = int(np.argmin(np.abs(ts - T_RESET)))
    fig, ax = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    se = (o - o[i27]) * 1e3
    d = ((o - r) - (o[i27] - r[i27])) * 1e6
    ax[0].plot(ts, se, color="C0", alpha=0.4)
    ax[0].set_xlabel("temperature (C)"); ax[0].set_ylabel("out change since 27 C (mV)")
    ax[0].set_title(f"single-ended, {n} Monte Carlo pixels", fontsize=9)
    ax[1].plot(ts, d, color="C2", alpha=0.4)
    ax[1].set_xlabel("temperature (C)"); ax[1].set_ylabel("out - out_ref change (uV)")
    ax[1].set_title(f"differential, {n} Monte Carlo pairs (tt_mm, 3.3 V)", fontsize=9)
    fig.tight_layout()
    out = DOCS / "img" / "diff_tc_mc.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def _tc_mc(nets, view: str, mode: str):
    """Temperature Monte Carlo on (pixel, reference pixel) pairs, without the buffers: a buffer
    copy costs ~7 pixels of simulation and rings with its pixel at some operating points; the
    models' mismatch is a vth0 shift per device, which moves a buffer's offset but not with
    temperature, so the pairs carry the mismatch that sets the differential TC."""
    mc = monte_carlo()
    c = by_name(mc["corner"])
    n = _samples(mode)
    name = _mc_name()
    try:
        res = tc_pairs_mc(c, nets, n, mc["seed"], full=(mode in ("full", "plot")), chunk=TC_CHUNK[view])
        bd, bo, sdf, so, ts, o, r = tc_figures(res)
        if view == "schematic" and mode in ("full", "plot"):   # docs/img: the full 0..85 C sweep
            _plot_mc(ts, o, r, n)
        mean, sig = float(np.mean(sdf)), float(np.std(sdf))
        return [results.record(BLOCK, "temperature_coefficient_mc", view, name, abs(mean) + 3 * sig, "uV/C",
                               slope_mean_uV_per_C=mean, slope_sigma_uV_per_C=sig,
                               values=[round(float(v), 4) for v in sdf],
                               box_max_uV_per_C=float(bd.max()), box_mean_uV_per_C=float(bd.mean()),
                               single_ended_box_mean_uV_per_C=float(bo.mean()),
                               single_ended_slope_mean_uV_per_C=float(np.mean(so)),
                               single_ended_slope_sigma_uV_per_C=float(np.std(so)),
                               ripple_pp_max_mV=res["ripple_pp_max_mV"],
                               samples=n, seed=mc["seed"], dut=f"(isfet_pixel, isfet_refpixel) pairs, {TC_CHUNK[view]} a deck, deck j seeded seed + j",
                               temps_C=list(map(float, ts)), hold_s=HOLD_T if mode == "full" else HOLD_MC_CI,
                               statistic="abs(mean) + 3 sigma of the signed fit slope of out - out_ref over 0..85 C")]
    except Exception as e:  # noqa: BLE001
        return [_none("temperature_coefficient_mc", view, name, "uV/C", f"{type(e).__name__}: {e}")]


# ---------------------------------------------------------------- differential hold drift (MC)
D_PARAM = ("leakage_drift_mc", "mV/s")


def pair_netlists(view: str):
    """(pixel netlist, reference-pixel netlist) of the view, or None."""
    if view == "extracted":
        ps = [PEX_PIX[dd.PIXEL], PEX_PIX[dd.REFPIXEL]]
        return ps if all(p.is_file() for p in ps) else None
    return [netlist.render(dd.PIXEL), netlist.render(dd.REFPIXEL)]


def _pair_wrappers(nets) -> str:
    out = []
    from ..netlist import subckt_pins
    for net, cell in zip(nets, (dd.PIXEL, dd.REFPIXEL)):
        low = [p.lower() for p in subckt_pins(Path(net).read_text(), cell)]
        if sorted(low) != sorted(px.PINS):
            raise ngspice.SimError(f"{net}: {cell} pins {low}, bench expects {px.PINS}")
        out.append(f".include \"{ngspice.branch_netlist(net)}\"\n.subckt {cell}_w {' '.join(px.PINS)}\nxw {' '.join(low)} {cell}\n.ends {cell}_w\n")
    return "".join(out)


def _pair_chunk(c: Corner, nets, n: int, seed: int, hold: float = px.HOLD_S):
    """n (pixel, reference pixel) pairs in one deck (`*_mm`, `.option seed`): reset until 1 ms, hold
    `hold` s, then a 100 mV-worth pH step on the sensing pixels only. Returns the local slopes of
    out - out_ref (mV/s, windows x pairs, px.hold_slopes), and per pair the step responses of
    sensing and reference pixels (mV)."""
    gd = px.sizes()["gain_design"]
    step = px.STEP_MV * 1e-3 / gd
    te = hold + 0.3
    pwl = f"pwl(0 0 {hold + 0.01:g} 0 {hold + 0.011:g} {step:.6g})"
    tag = hashlib.sha1("".join(str(p) for p in nets).encode()).hexdigest()[:8]
    name = f"diff_drift_{c.name}_{seed}_{n}_{hold:g}s_{tag}"
    hdr = (f"* isfet_diff pair drift at {c.name}\n{ngspice.corner_header(c, True)}" + _pair_wrappers(nets) +
           f"vdd vdd 0 {c.vdd:g}\nvss vss 0 0\nvref vref 0 {c.vdd - px.sizes()['vref_below_vdd_V']:g}\n")
    cells = "".join(px.pixel(k, vchem=pwl, subckt=dd.PIXEL) + px.pixel(n + k, subckt=dd.REFPIXEL)
                    for k in range(1, n + 1))
    # the law's nodes (benchlib/leaklaw): each pixel's mid (MS1's well) and fg
    mids = [leaklaw.ms1(Path(x).read_text())[0] for x in nets]
    outs = " ".join([f"v(out{k})" for k in range(1, 2 * n + 1)] +
                    [f"v(x{k}.xw.{mids[0] if k <= n else mids[1]})" for k in range(1, 2 * n + 1)] +
                    [f"v(fg{k})" for k in range(1, 2 * n + 1)])
    deck = (hdr + px.MC_OPTS + f".option seed={seed}\n" + px.clocks(c, [(0, 1e-3)]) + "vre re 0 dc 1.65\n" + cells +
            f".control\nset wr_singlescale\ntran 100u {te:g} 0 20m\nwrdata hold.txt {outs}\n.endc\n.end\n")
    ngspice.run(deck, name)
    data = px._wr(ngspice.SIM / name / "hold.txt")
    t = data[:, 0]
    if t[-1] < te * 0.99:
        raise ngspice.SimError(f"{name}: transient stopped at {t[-1]:g} s")
    slopes = px.hold_slopes(t, data[:, 1:n + 1] - data[:, n + 1:2 * n + 1], hold)
    rs, rr = [], []
    for k in range(1, n + 1):
        vs, vr = data[:, k], data[:, n + k]
        rs.append((np.interp(te - 0.01, t, vs) - np.interp(hold, t, vs)) * 1e3)
        rr.append((np.interp(te - 0.01, t, vr) - np.interp(hold, t, vr)) * 1e3)
    win = px.hold_windows(hold)
    dm = np.array([leaklaw.window_means(t, (data[:, 2 * n + k] - data[:, 4 * n + k]) * 1e3, win)
                   for k in range(1, 2 * n + 1)]).T          # windows x pixels (sensing, then reference)
    held = (t > 1e-3) & (t < hold)
    vfg = (float(np.mean(data[held, 4 * n + 1:5 * n + 1])), float(np.mean(data[held, 5 * n + 1:6 * n + 1])))
    return slopes, np.array(rs), np.array(rr), dm[:, :n], dm[:, n:], vfg


PAIR_CHUNK = 15       # pairs (30 pixels, as the pixel bench's CI deck) per deck; 60 extracted pixels in one deck fail the first clock edge


def _drift_mc(nets, view: str, mode: str):
    mc = monte_carlo()
    n = _samples(mode)
    out = []
    for cn in spec.row_mc_corners((BLOCK, D_PARAM[0]), mode):      # the row's (its CI form in CI)
        name = "mc_" + cn
        try:
            c = by_name(cn)
            sizes_ = [min(PAIR_CHUNK, n - i) for i in range(0, n, PAIR_CHUNK)]
            args = [(c, nets, m, mc["seed"] + j) for j, m in enumerate(sizes_)]
            if len(args) == 1:
                parts = [_pair_chunk(*args[0])]
            else:
                with ProcessPoolExecutor(max_workers=px.MC_WORKERS) as ex:
                    parts = list(ex.map(_pair_chunk, *zip(*args)))
            sl = np.concatenate([p[0] for p in parts], axis=1)
            rs = np.concatenate([p[1] for p in parts])
            rr = np.concatenate([p[2] for p in parts])
            st = px.drift_stats(sl)
            # the law: -k (mid - fg) of the sensing pixel minus the reference pixel's, each its own k
            law = {}
            pred = 0.0
            for i, (net_, key) in enumerate(zip(nets, ("pixel", "reference"))):
                vfg = float(np.mean([p[5][i] for p in parts]))
                tag = hashlib.sha1(str(net_).encode()).hexdigest()[:8]
                k = leaklaw.k_per_s(c, leaklaw.ms1(Path(net_).read_text())[1], vfg,
                                    f"diff_law_{c.name}_{key}_{tag}")["k_per_s"]
                law[f"{key}_k_per_s"] = k
                dm = np.concatenate([p[3 + i] for p in parts], axis=1)
                pred = pred + (1 if i == 0 else -1) * leaklaw.predict(k, dm)
            law["figure_mV_per_s"] = float(stats.worst_local_mc(pred)[0])
            law["statement"] = "slope = -k (V(mid) - V(fg)) of the pixel minus the reference's (benchlib/leaklaw)"
            i = int(np.argmax(st["per_window_mV_per_s"]))
            det = dict(st, seed=mc["seed"], statistic="max over the hold's windows of abs(mean) + 3 sigma "
                       "(ddof=1) of the signed local slope of out - out_ref",
                       values=[round(float(x), 6) for x in sl[i]],
                       values_unit="mV/s (signed differential local slope of each pair in the worst window)",
                       step_response_min_mV=float(np.min(rs)), step_response_max_mV=float(np.max(rs)),
                       reference_step_response_max_abs_mV=float(np.max(np.abs(rr))), law=law)
            bad = int(np.sum(np.abs(rs - px.STEP_MV) > 0.2 * px.STEP_MV)) + int(np.sum(np.abs(rr) > 0.2 * px.STEP_MV))
            if bad:
                out.append(results.record(BLOCK, D_PARAM[0], view, name, None, D_PARAM[1],
                                          error=f"{bad} pixel(s) not answering the pH step as expected after the hold", **det))
            else:
                out.append(results.record(BLOCK, D_PARAM[0], view, name, st["figure_mV_per_s"], D_PARAM[1],
                                          error=leaklaw.check(st["figure_mV_per_s"], law["figure_mV_per_s"]), **det))
        except Exception as e:  # noqa: BLE001
            out.append(_none(D_PARAM[0], view, name, D_PARAM[1], f"{type(e).__name__}: {e}"))
    return out


def bench_drift(mode: str, view: str, nets=None) -> list:
    nets = nets or pair_netlists(view)
    names = ["mc_" + k for k in spec.row_mc_corners((BLOCK, D_PARAM[0]), mode)]
    if nets is None:
        return [_none(D_PARAM[0], view, nm, D_PARAM[1], "no extracted netlist") for nm in names]
    return _drift_mc(nets, view, mode)


# ---------------------------------------------------------------- entry points
TC_CORNERS = ("tt_27C_3v3", "ss_85C_3v0", "ff_85C_3v6")   # process + supply of the sweep (temp swept)


def _run(params, fn, mc_fn=None, mc_param=None, corner_names=None, mc_views=("schematic", "extracted")):
    def run(mode: str, view: str, net: Path | None = None, corners=None) -> list:
        _MODE["mode"] = mode
        mc_on = mc_fn is not None and view in mc_views
        if corners is None:
            corners = ([by_name(n) for n in corner_names if corners_mod.wanted(n)] if corner_names
                       else _corners(mode))
        net = net or netlist_for(view)
        if net is None:
            recs = [_none(p, view, c.name, u, "no extracted netlist") for p, u in params for c in corners]
            if mc_on and corners_mod.mc_wanted():
                recs.append(_none(mc_param[0], view, _mc_name(), mc_param[1], "no extracted netlist"))
            return recs
        recs = _run_corners(fn, corners, net, view) if corners else []
        if mc_on and corners_mod.mc_wanted():
            recs += mc_fn(net, view, mode)
        return recs
    return run


def _tc_png(c, net, view):
    return _tc_corner(c, net, view, png=(c.name == "tt_27C_3v3" and view == "schematic" and _MODE["mode"] == "full"
                                          and net == netlist.OUT / f"{dd.CELL}.spice"))


bench_ac = _run(Q_PARAMS + A_PARAMS, _ac, _ac_mc, ("re_tone_rejection_mc", "dB"), mc_views=("schematic",))
bench_ac_nominal = _run(Q_PARAMS + A_PARAMS, _ac)          # no Monte Carlo (planted faults)
bench_ph = _run(P_PARAMS, _ph)


def bench_tc(mode: str, view: str, net: Path | None = None, corners=None) -> list:
    recs = _run(T_PARAMS, _tc_png, corner_names=TC_CORNERS)(mode, view, net, corners)
    if view in TC_MC_VIEWS and corners_mod.mc_wanted():
        nets = pair_netlists(view)
        recs += (_tc_mc(nets, view, mode) if nets else
                 [_none("temperature_coefficient_mc", view, _mc_name(), "uV/C", "no extracted netlist")])
    return recs


TC_MC_VIEWS = ("schematic", "extracted")
bench_tc_nominal = _run(T_PARAMS, _tc_corner, corner_names=TC_CORNERS)

BENCHES = [
    Bench("diff_ac", BLOCK, bench_ac),
    Bench("diff_ph", BLOCK, bench_ph),
    Bench("diff_tc", BLOCK, bench_tc),
    Bench("diff_drift", BLOCK, bench_drift),
]
