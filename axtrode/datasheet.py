"""`python -m axtrode.datasheet`: docs/datasheet.md, the page a designer picks this IP from.

Inputs (all generated, never retyped): build/summary.json (`make check`, the CI corners),
build/characterize/summary.json when `make characterize` has run (the full corner set), the
records of build/results/ and build/characterize/results/ (Monte Carlo detail, sign-off detail),
spec/spec.yaml (limits, the brief's figures, conditions) and spec/corners.yaml.

Per block: every spec row with its conditions, min/typ/max over the corners run for the
schematic and the extracted view side by side, the limit, the brief's figure, the worst margin
and the corner that set it, PASS/FAIL; the Monte Carlo rows (N, seed, statistic, mean, sigma,
3 sigma, yield, the 95 % interval of sigma at N and whether the verdict survives it); the
sign-off table; plots the benches left behind (waveforms in build/sim/). Then the comparison
with the paper's Table V. A figure that was not measured is shown as such, never filled in.
Also writes docs/spec.md, the specification table as a readable page.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import check, netlist, results, spec
from .corners import by_name, ci_corners, full_corners, monte_carlo
from .paths import BUILD, DOCS, RESULTS, ROOT

# cited by title, never by file name (../shared/references/INDEX.md)
PAPER = "Hu & Georgiou, *A robust ISFET pH-measuring front-end for chemical reaction monitoring*"
IMG = DOCS / "img"
CHAR = BUILD / "characterize"
BLOCK_TITLE = {"isfet_pixel": "ISFET pixel (capacitive-feedback front-end)",
               "classab_buffer": "class-AB unity-gain buffer", "isfet_frontend": "pixel + buffer",
               "isfet_refpixel": "reference pixel (differential readout)", "isfet_diff": "differential readout: pixel + reference pixel, two buffers",
               "isfet_column": "8-pixel column: row switches, decoder, one buffer"}


def _f(v, nd=4):
    return "—" if v is None or (isinstance(v, float) and math.isnan(v)) else f"{v:.{nd}g}"


def _c(text) -> str:
    """A table cell: a '|' in the text (|x|, |Vout - Vin|) would split the row; paths are shown
    relative to the repository (the page must not depend on where it was generated)."""
    return str(text).replace(str(ROOT) + "/", "").replace("|", "\\|")


def _lim(r):
    return f"{_f(r.limit_min)} .. {_f(r.limit_max)}"


# ---------------------------------------------------------------- statistics
def _phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def chi2_quantile(p: float, k: int) -> float:
    """Wilson-Hilferty approximation (good to <1 % for k >= 10); no scipy in the venv."""
    z = math.sqrt(2) * _erfinv(2 * p - 1)
    return k * (1 - 2 / (9 * k) + z * math.sqrt(2 / (9 * k))) ** 3


def _erfinv(y):
    a = 0.147   # Winitzki; refined by two Newton steps
    ln = math.log(1 - y * y)
    x = math.copysign(math.sqrt(math.sqrt((2 / (math.pi * a) + ln / 2) ** 2 - ln / a) - (2 / (math.pi * a) + ln / 2)), y)
    for _ in range(2):
        x -= (math.erf(x) - y) / (2 / math.sqrt(math.pi) * math.exp(-x * x))
    return x


def sigma_interval(sigma: float, n: int, conf=0.95):
    """Two-sided interval of the true sigma from a sample sigma over n samples (chi-square)."""
    k = n - 1
    a = (1 - conf) / 2
    return sigma * math.sqrt(k / chi2_quantile(1 - a, k)), sigma * math.sqrt(k / chi2_quantile(a, k))


_MS_KEYS = (("mean", "sigma"), ("mean_mV", "sigma_mV"), ("mean_mV_per_s", "sigma_mV_per_s"),
            ("slope_mean_uV_per_C", "slope_sigma_uV_per_C"))


def _db(x: float) -> float:
    return -20 * math.log10(max(x, 1e-30))


def mc_stats_db(row, d) -> dict:
    """A dB row taken of a linear quantity x (detail `linear`: mean, sigma, unit, scale and the
    figure's form): re_tone_rejection_mc = -20 log10(|mean| + 3 sigma) of the relative mismatch,
    psrr_*_mc = -20 log10(3 rms) of |out - out_ref| per V. Mean and sigma are x's (in its unit);
    a part passes when its own x is inside 10^(-limit/20); the sigma interval is x's, and the
    verdict is settled when the dB figure recomputed at both ends of it keeps its PASS/FAIL."""
    L = d["linear"]
    m, s, k = float(L["mean"]), float(L["sigma"]), float(L.get("scale", 1.0))
    fig = (lambda sg: _db(abs(m) + 3 * sg)) if L["figure"] == "abs_mean_3sigma" else (lambda sg: _db(3 * math.sqrt(m * m + sg * sg)))
    xmax = 10 ** (-row.limit_min / 20) if row.limit_min is not None else math.inf
    if L["figure"] == "abs_mean_3sigma":            # signed x: |x| <= xmax
        yld = (_phi((xmax - m) / s) - _phi((-xmax - m) / s)) if s > 0 else float(abs(m) <= xmax)
        stat = f"-20 log10(abs(mean) + 3 sigma) of x; mean and sigma of x in {L['unit']}"
    else:                                           # a magnitude: x <= xmax
        yld = _phi((xmax - m) / s) if s > 0 else float(m <= xmax)
        stat = f"-20 log10(3 rms) of x, rms^2 = mean^2 + sigma^2; mean and sigma of x in {L['unit']}"
    n, values = d.get("samples"), [v for v in (d.get("values") or []) if v is not None]
    out = dict(n=n, seed=d.get("seed"), mean=m * k, sigma=s * k, three_sigma=3 * s * k, statistic=stat,
               yield_=yld, values=values, incl=True, sym=False, x_unit=L["unit"])
    if values:
        out["count_yield"] = sum(row.holds(v) for v in values) / len(values)
    if n and n > 2 and s > 0:
        s_lo, s_hi = sigma_interval(s, int(n))
        out.update(sigma_lo=s_lo * k, sigma_hi=s_hi * k, robust=row.holds(fig(s_lo)) == row.holds(fig(s_hi)))
    return out


def _statistic(row, d) -> str:
    return d.get("statistic") or row.extra.get("statistic") or d.get("note") or "not stated by the bench"


def mc_stats(row, rec) -> dict | None:
    """Mean and sigma in the row's unit, N, seed and the statistic, from a Monte Carlo record's detail.
    Benches name their detail differently; each case is written out, an unknown one gives None."""
    d = rec.get("detail") or {}
    if "linear" in d:
        return mc_stats_db(row, d)
    n, seed = d.get("samples"), d.get("seed")
    values = d.get("values")
    pc = d.get("per_input_level")
    if pc is not None:                              # buffer offset: the worst input level
        if not pc:
            return None
        k = max(pc, key=lambda k: pc[k].get("abs_mean_plus_3sigma_mV", pc[k].get("three_sigma_mV", 0)))
        m, s = pc[k]["mean_mV"], pc[k]["sigma_mV"]
        n = pc[k].get("samples", n)
        incl = "abs_mean_plus_3sigma_mV" in pc[k]
        stat = ("abs(mean) + 3 sigma" if incl else "3 sigma (mean reported, not included)") + f", worst input level ({k})"
        values = pc[k].get("values_mV")
    elif "gain_mean" in d:                          # pixel gain: V/V -> % of the design gain
        gd = float(netlist.sizes()["pixel"]["gain_design"])
        m, s = 100 * (d["gain_mean"] / gd - 1), 100 * d["gain_sigma"] / gd
        stat, incl = _statistic(row, d), True
    else:
        ks = next(((a, b) for a, b in _MS_KEYS if a in d and b in d), None)
        if ks is None:
            return None
        m, s = d[ks[0]], d[ks[1]]
        stat = _statistic(row, d)
        incl = "mean" in stat and "not included" not in stat
    if m is None or s is None:
        return None
    if not incl and "3 sigma" in stat and "mean" not in stat:
        stat += " (mean not included)"
    # yield: the fraction of parts whose own value is inside the limit; for a row whose figure is a
    # spread or an absolute value (3 sigma, |mean| + 3 sigma) the limit bounds |x| (|offset| <= 2 mV),
    # for the others it bounds x itself. Gaussian from mean and sigma.
    sym = "3sigma" in row.parameter or "abs" in stat or "|" in stat
    lo = row.limit_min if row.limit_min is not None else (-row.limit_max if sym and row.limit_max else -math.inf)
    hi = row.limit_max if row.limit_max is not None else math.inf
    yld = (_phi((hi - m) / s) - _phi((lo - m) / s)) if s > 0 else float(lo <= m <= hi)
    out = dict(n=n, seed=seed, mean=m, sigma=s, three_sigma=3 * s, statistic=stat, yield_=yld,
               values=[v for v in (values or []) if v is not None], incl=incl, sym=sym)
    if values:
        inside = [lo <= v <= hi for v in out["values"]]
        out["count_yield"] = sum(inside) / len(inside) if inside else None
    if n and n > 2 and s > 0:
        s_lo, s_hi = sigma_interval(s, int(n))
        out.update(sigma_lo=s_lo, sigma_hi=s_hi)
        # settled: the verdict is the same anywhere in the sigma interval, i.e. more samples would
        # not turn this PASS into a FAIL (or the converse)
        out["robust"] = _holds_at(m, s_lo, incl, sym, lo, hi) == _holds_at(m, s_hi, incl, sym, lo, hi)
    return out


def _holds_at(m, s, incl, sym, lo, hi) -> bool:
    """The row's figure recomputed with sigma s still inside the limit."""
    c = m if incl else 0.0
    edges = (abs(c) + 3 * s,) if sym else (c - 3 * s, c + 3 * s)
    return all(lo <= e <= hi for e in edges)


# ---------------------------------------------------------------- inputs
def _load_summary(path):
    return json.loads(path.read_text()) if path.is_file() else []


def _records(folder):
    try:
        return results.read_all(folder) if folder.is_dir() else []
    except ValueError:
        return []


def merged(ci, full):
    """One summary entry per (block, parameter, view, corner): the characterization's where it
    measured, else CI's. Characterization entries for corners it has not run yet are kept apart
    (counted as 'not run'), so a subset run never shows as a flood of FAILs nor hides a CI FAIL."""
    out, notrun = {}, {}
    for s in ci:
        out[(s["block"], s["parameter"], s["view"], s["corner"])] = s
    for s in full:
        k = (s["block"], s["parameter"], s["view"], s["corner"])
        if s.get("error") == "missing measurement":
            if k not in out:
                notrun[k] = s
            continue
        out[k] = s
    return list(out.values()), notrun


# ---------------------------------------------------------------- tables
def spec_table(block, rows, summ, notrun) -> list[str]:
    typ = ci_corners()[0].name
    views = ("schematic", "extracted")
    out = ["| parameter | conditions | unit | limit | brief | " +
           " | ".join(f"{v} min / typ / max" for v in views) +
           " | worst margin (corner, view) | corners run | status |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r.block != block or r.views == ["layout"] or set(r.corners) <= {"mc", "mismatch", "mc_drift"}:
            continue
        cells, allx, nrun = [], [], 0
        for v in views:
            s = [x for x in summ if (x["block"], x["parameter"], x["view"]) == (r.block, r.parameter, v)
                 and not x["corner"].startswith("mc_")]
            allx += s
            vals = [x for x in s if x["value"] is not None]
            if v not in r.views:
                cells.append("n/a")
                continue
            if not vals:
                cells.append("not measured" if s else "not run")
                continue
            lo, hi = min(vals, key=lambda x: x["value"]), max(vals, key=lambda x: x["value"])
            t = next((x["value"] for x in vals if x["corner"] == typ), None)
            cells.append(f"{_f(lo['value'])} ({lo['corner']}) / **{_f(t)}** / {_f(hi['value'])} ({hi['corner']})")
        m = [x for x in allx if x.get("margin") is not None]
        w = min(m, key=lambda x: x["margin"]) if m else None
        worst = f"{_f(w['margin'])} ({w['corner']}, {w['view']})" if w else "—"
        nrun = len({x["corner"] for x in allx if x["value"] is not None})
        nn = len({k[3] for k in notrun if k[:2] == r.key})
        bad = [x for x in allx if not x["pass"]]
        # the row's Monte Carlo figures are in the Monte Carlo table; a failing one fails the row here too
        mcbad = [x for x in summ if (x["block"], x["parameter"]) == r.key and x["corner"].startswith("mc_")
                 and not x["pass"]]
        status = "not run" if not allx else ("**FAIL**" if bad or mcbad else "PASS")
        if bad:
            errs = sorted({x.get("error") or f"{x['corner']} {x['view']}" for x in bad})
            status += f" ({len(bad)}: {_c('; '.join(e[:60] for e in errs[:2]))})"
        if mcbad:
            status += f" (Monte Carlo: {len(mcbad)} fail, {', '.join(sorted({x['corner'] for x in mcbad}))})"
        cov = f"{nrun}" + (f" (+{nn} not run)" if nn else "")
        out.append(f"| {r.parameter} | {_c(r.conditions)} | {r.unit} | {_lim(r)} | {_c(r.brief_text)} | "
                   + " | ".join(cells) + f" | {worst} | {cov} | {status} |")
    return out


def signoff_table(block, rows, summ, recs) -> list[str]:
    out = ["| check | value | unit | limit | status | detail |", "|---|---|---|---|---|---|"]
    n = 0
    for r in rows:
        if r.block != block or r.views != ["layout"]:
            continue
        s = [x for x in summ if (x["block"], x["parameter"], x["view"]) == (r.block, r.parameter, "layout")]
        if not s:
            out.append(f"| {r.parameter} | not run | {r.unit} | {_lim(r)} | **FAIL** | no sign-off record |")
        for x in s:
            rec = next((y for y in recs if (y["block"], y["parameter"], y["view"]) == r.key + ("layout",)), {})
            det = rec.get("detail") or {}
            ds = "; ".join(f"{k}={v}" for k, v in det.items() if not isinstance(v, (list, dict)))[:160]
            out.append(f"| {r.parameter} | {_f(x['value'])} | {r.unit} | {_lim(r)} | "
                       f"{'PASS' if x['pass'] else '**FAIL**'} | {_c(x.get('error') or ds or '')} |")
        n += 1
    # extracted Cf (the pixel's feedback cap as laid out: MIM + extracted coupling), where a bench recorded it
    seen = set()          # the CI run and the characterization both record it at tt: once
    for y in recs:
        d = y.get("detail") or {}
        if (y["block"] == block and y["view"] == "extracted" and "cf_total_fF" in d
                and (y["parameter"], y["corner"]) not in seen):
            seen.add((y["parameter"], y["corner"]))
            out.append(f"| extracted Cf ({y['parameter']} bench, {y['corner']}) | {_f(d['cf_total_fF'])} | fF | — | — | "
                       f"MIM {_f(d.get('cf_drawn_fF'))} fF + parasitic {_f(d.get('cf_parasitic_fF'))} fF; "
                       f"design {_f(d.get('cf_design_fF'))} fF |")
    return out if n else []


# ---------------------------------------------------------------- Monte Carlo
def _passes(row, x) -> bool:
    return x.get("value") is not None and not x.get("error") and row.holds(x["value"])


def _mc_recs(recs, row, view):
    return {x["corner"]: x for x in recs if (x["block"], x["parameter"], x["view"]) == (row.block, row.parameter, view)
            and x["corner"].startswith("mc_")}


def mc_rows(rows, block):
    return [r for r in rows if r.block == block and any(c in ("mc", "mismatch", "mc_drift") or c.startswith("mc_")
                                                         for c in r.corners)]


def mc_table(block, rows, ci_recs, full_recs) -> tuple[list[str], list[str]]:
    """The Monte Carlo rows: one line per (row, view, MC corner, run), the CI run (build/results,
    monte_carlo.ci_samples) and the characterization (build/characterize/results, full_samples)
    side by side, and whether the CI verdict agrees with the full one. Returns (lines, images)."""
    mc = monte_carlo()
    out, imgs = [], []
    for r in mc_rows(rows, block):
        for v in r.views:
            ci, full = _mc_recs(ci_recs, r, v), _mc_recs(full_recs, r, v)
            hist = {}
            for corner in sorted(set(ci) | set(full)):
                for run, x in (("CI", ci.get(corner)), ("characterize", full.get(corner))):
                    if x is None:
                        if run == "characterize" and corner in ci:
                            out.append(f"| {r.parameter} | {v} | {corner} | characterize | {mc['full_samples']} (not run yet) "
                                       f"| — | — | — | — | — | — | {_lim(r)} | — | — | — | — | — | — |")
                        continue
                    st = mc_stats(r, x) if x.get("value") is not None else None
                    ok = _passes(r, x)
                    res = "PASS" if ok else "**FAIL**"
                    agree = "—"
                    if run == "CI":
                        y = full.get(corner)
                        agree = ("200-sample run not done yet" if y is None else
                                 ("yes" if _passes(r, y) == ok else "**no**") + f" (full: {'PASS' if _passes(r, y) else 'FAIL'})")
                    if st:
                        if st["values"]:
                            hist[(corner, run)] = (st["values"], st)
                        ci_s = f"{_f(st['sigma_lo'], 3)} .. {_f(st['sigma_hi'], 3)}" if "sigma_lo" in st else "—"
                        rob = {True: "yes", False: "**no**"}.get(st.get("robust"), "—")
                        cy = f"{100 * st['count_yield']:.4g} % of {len(st['values'])}" if st.get("count_yield") is not None else "—"
                        out.append(f"| {r.parameter} | {v} | {corner} | {run} | {st['n']} | {st['seed']} | {_c(st['statistic'])} | "
                                   f"{_f(st['mean'])} | {_f(st['sigma'])} | {_f(st['three_sigma'])} | **{_f(x['value'])}** {r.unit} | "
                                   f"{_lim(r)} | {100 * st['yield_']:.5g} % | {cy} | {ci_s} | {rob} | {agree} | {res} |")
                    else:
                        why = _c(x.get("error") or "no Monte Carlo detail in the record")
                        out.append(f"| {r.parameter} | {v} | {corner} | {run} | — | — | — | — | — | — | {_f(x.get('value'))} | "
                                   f"{_lim(r)} | — | — | — | — | {agree} | {res} ({why[:90]}) |")
            if hist:
                p = plot_mc_hist(r, v, hist)
                if p:
                    imgs.append(p)
    if not out:
        return [], []
    hdr = ["| parameter | view | corner | run | N | seed | statistic | mean | σ | 3σ | figure | limit | "
           "yield (Gaussian, per part) | yield (counted) | σ 95 % interval at N | verdict settled within the interval | "
           "CI verdict agrees with the 200-sample one | status |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    return hdr + out, imgs


def plot_mc_hist(r, view, hist) -> Path | None:
    """One histogram per (row, view): every MC corner, the largest run of each (the characterization's
    200 samples where it ran, else CI's); the limit lines; per-sample values from the record."""
    best = {}
    for (corner, run), (vals, st) in hist.items():
        if corner not in best or len(vals) > len(best[corner][0]):
            best[corner] = (vals, st, run)
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=80)
    for corner, (vals, st, run) in sorted(best.items()):
        ax.hist(vals, bins=max(8, min(40, len(vals) // 5)), histtype="step", lw=1.2,
                label=f"{corner} ({run}, N={len(vals)}, μ={_f(st['mean'], 3)}, σ={_f(st['sigma'], 3)}"
                      + (f" of x in {st['x_unit']})" if st.get("x_unit") else ")"))
    sym = next(iter(best.values()))[1]["sym"]
    for lim in (r.limit_min, r.limit_max):
        if lim is not None:
            ax.axvline(lim, color="r", ls="--", lw=1)
            if sym and r.limit_min is None:
                ax.axvline(-lim, color="r", ls="--", lw=1)
    ax.set_xlabel(f"per-sample value ({r.unit}); red dashed: the row's limit")
    ax.set_ylabel("samples")
    ax.set_title(f"{r.block}.{r.parameter} Monte Carlo ({view})", fontsize=9)
    ax.legend(fontsize=6)
    return _save(fig, f"ds_mc_{r.block}_{r.parameter}_{view}.png")




# ---------------------------------------------------------------- plots, from the benches' waveforms
# Every plot reads a waveform a bench wrote under build/sim/ (nothing is drawn by hand), is saved
# under build/datasheet/img/ and copied to docs/img/ (small PNGs). A waveform that is missing
# leaves its plot out; the tables carry the figures.
SIM = BUILD / "sim"
DS_IMG = BUILD / "datasheet" / "img"
VIEW_TAG = {"schematic": "", "extracted": "_pex"}
# paper Table IV (voltage change at the output for pH 7 -> 5, 6, 8, 9) and Table V's amplification,
# quoted from PAPER for the staircase comparison
TABLE_IV_MV = {5: -102.1, 6: -56.35, 7: 0.0, 8: 51.9, 9: 102.05}
PAPER_GAIN = 1.257


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, name) -> Path:
    import shutil
    DS_IMG.mkdir(parents=True, exist_ok=True)
    IMG.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(DS_IMG / name)
    _plt().close(fig)
    shutil.copyfile(DS_IMG / name, IMG / name)
    return IMG / name


def _load(p, skip=None):
    import numpy as np
    if skip is None:
        try:
            return np.loadtxt(p, ndmin=2)
        except ValueError:                  # wr_vecnames files start with the vector names
            return np.loadtxt(p, ndmin=2, skiprows=1)
    return np.loadtxt(p, ndmin=2, skiprows=skip)


_FAILED = re.compile(r"doAnalyses: .*(Timestep too small|trouble)|\bError\b.*(unknown|could not|not found|syntax|fatal)|"
                     r"no such (vector|function)|simulation\(s\) aborted", re.I)


def _have(*parts) -> Path | None:
    """A waveform under build/sim/, only when its run completed: an analysis that failed part-way
    may still have written the points it reached, which must not be plotted as a result."""
    p = SIM.joinpath(*parts)
    if not p.is_file():
        return None
    outs = list(p.parent.glob("*.out"))
    if any(_FAILED.search(o.read_text(errors="replace")) for o in outs):
        return None
    return p


def _typ():
    return ci_corners()[0].name


def plot_pixel_reset_track():
    from .benchlib import pixel as px
    files = {v: _have(f"pixel_reset_{_typ()}{t}", "rt.txt") for v, t in VIEW_TAG.items()}
    if not any(files.values()):
        return None
    plt = _plt()
    fig, ax = plt.subplots(1, 2, figsize=(8, 3), dpi=80, gridspec_kw={"width_ratios": [1, 2]})
    for v, p in files.items():
        if not p:
            continue
        a = _load(p)
        t = a[:, 0]
        ls = "-" if v == "schematic" else ":"
        z, r = t < px.T_REACT, t >= px.T_REACT
        ax[0].plot(t[z] * 1e3, a[z, 1], ls, lw=1, label=f"pixel 1, Vtc 0 ({v})")
        ax[0].plot(t[z] * 1e3, a[z, 2], ls, lw=1, label=f"pixel 2, Vtc +20 mV ({v})")
        ax[1].plot(t[r] - px.T_REACT, a[r, 1], ls, lw=1, label=f"pixel 1 ({v})")
        ax[1].plot(t[r] - px.T_REACT, a[r, 2], ls, lw=1, label=f"pixel 2 ({v})")
    for w in ((0, px.T_OPEN), (px.T_RESET, px.T_RESET_END)):
        ax[0].axvspan(w[0] * 1e3, w[1] * 1e3, color="0.9")
    ax[0].set_xlabel("time (ms)"); ax[0].set_ylabel("Vout (V)")
    ax[0].set_title("two pixels, reset (grey: phi1 high)", fontsize=8); ax[0].legend(fontsize=5)
    ax[1].set_xlabel("time after reset (s)")
    ax[1].set_title(f"tracking {px.REACT_PH} pH in {px.REACT_S:g} s (paper Fig. 16), {_typ()}", fontsize=8)
    ax[1].legend(fontsize=5)
    return _save(fig, "ds_pixel_reset_track.png")


def _corner_files(pattern):
    """[(label, path)] for pattern.format(c=corner, t=view tag): CI corners on the schematic, typ extracted."""
    out = [(f"{c.name} schematic", _have(*pattern.format(c=c.name, t="").split("/"))) for c in ci_corners()]
    out.append((f"{_typ()} extracted", _have(*pattern.format(c=_typ(), t="_pex").split("/"))))
    return [(l, p) for l, p in out if p]


def plot_pixel_tone():
    files = _corner_files("pixel_gain_{c}{t}/tone.txt")
    if not files:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.5, 2.8), dpi=80)
    for lab, p in files:
        a = _load(p)
        ax.plot(a[:, 0] * 1e3, a[:, 1], lw=1, ls=":" if "extracted" in lab else "-", label=lab)
    a = _load(files[0][1])
    ax.plot(a[:, 0] * 1e3, a[:, 2] - 1.65 + a[:, 1].mean(), "k--", lw=0.6, label="tone on the electrode (shifted)")
    ax.set_xlabel("time (ms)"); ax.set_ylabel("Vout (V)")
    ax.set_title("100 Hz, 100 mVpp on the reference electrode (paper Section IV-B)", fontsize=8)
    ax.legend(fontsize=5)
    return _save(fig, "ds_pixel_tone.png")


def _gain(recs, view="schematic"):
    x = _rec(recs, "isfet_pixel", "gain_error", view, _typ())
    return (x.get("detail") or {}).get("gain") if x else None


def plot_pixel_ph(recs):
    """The Table IV staircase (pH 7 -> 5 -> 6 -> 7 -> 8 -> 9, 5 s a level) against the paper's
    Table IV voltage changes scaled by our measured gain / the paper's 1.257."""
    from .benchlib import pixel as px
    files = _corner_files("pixel_ph_{c}{t}/ph.txt")
    if not files:
        return None
    g = _gain(recs) or float(netlist.sizes()["pixel"]["gain_design"])
    k = g / PAPER_GAIN
    s = spec.electrolyte()["ph_sensitivity_mV_per_pH"] * 1e-3
    lv, _ = px.staircase(s)
    plt = _plt()
    import numpy as np
    fig, ax = plt.subplots(1, 2, figsize=(8, 3), dpi=80, gridspec_kw={"width_ratios": [2, 1]})
    for lab, p in files:
        a = _load(p)
        t, v = a[:, 0], a[:, 1]
        base = float(np.interp(px.PH_RESET + px.PH_SETTLE, t, v))
        ls = ":" if "extracted" in lab else "-"
        ax[0].plot(t, (v - base) * 1e3, ls, lw=1, label=lab)
        ends = [(ph, (float(np.interp(t1 - 1e-3, t, v)) - base) * 1e3) for _, t1, ph in lv]
        ax[1].plot([e[0] for e in ends], [e[1] for e in ends], "o" if "extracted" not in lab else "x", ms=3, label=lab)
    for t0, t1, ph in lv:
        ax[0].hlines(TABLE_IV_MV[ph] * k, t0, t1, color="k", lw=2, alpha=0.35)
    phs = sorted(TABLE_IV_MV)
    ax[1].plot(phs, [TABLE_IV_MV[p] * k for p in phs], "k-", lw=2, alpha=0.35, label=f"paper Table IV × {k:.3f}")
    ax[0].set_xlabel("time (s)"); ax[0].set_ylabel("Vout - reset level (mV)")
    ax[0].set_title(f"pH staircase; grey: paper Table IV × (our gain {g:.4g} / {PAPER_GAIN})", fontsize=8)
    ax[0].legend(fontsize=5)
    ax[1].set_xlabel("pH"); ax[1].set_ylabel("end-of-level change (mV)"); ax[1].legend(fontsize=5)
    ax[1].set_title("against Table IV", fontsize=8)
    return _save(fig, "ds_pixel_ph_staircase.png")


def plot_pixel_hold():
    from .benchlib import info
    import numpy as np
    files = [(f"{c.temp:g} C {v}", _have(f"pixel_leak_{c.name}{t}", "hold.txt"))
             for c in info.hold_corners() for v, t in VIEW_TAG.items()]
    files = [(l, p) for l, p in files if p]
    if not files:
        return None
    plt = _plt()
    from .benchlib import pixel as px
    fig, ax = plt.subplots(figsize=(5.5, 2.8), dpi=80)
    span = 1.0
    for lab, p in files:
        a = _load(p)
        t, v = a[:, 0], a[:, 1]
        ref = float(np.interp(px.FIT_FROM_S, t, v))
        w = (t >= px.FIT_FROM_S) & (t <= px.HOLD_S)
        span = max(span, 1.2 * float(np.max(np.abs(v[w] - ref))) * 1e3)
        ax.plot(t, (v - ref) * 1e3, ":" if "extracted" in lab else "-", lw=1, label=lab)
    ax.set_ylim(-span, span)
    ax.set_xlabel("time (s)"); ax.set_ylabel("Vout - Vout(10 ms) (mV)")
    ax.set_xlim(0, px.HOLD_S + 0.3)
    ax.set_title(f"hold at constant pH, {ci_corners()[0].process} {ci_corners()[0].vdd:g} V; then a 100 mV pH step "
                 "(off scale)", fontsize=8)
    ax.legend(fontsize=5)
    return _save(fig, "ds_pixel_hold.png")


def plot_pixel_hold_mc():
    """The hold-drift Monte Carlo held 60 s at 85 C (the decks of leakage_drift_mc and _60s): per
    1 s window the rows' statistic abs(mean) + 3 sigma and the worst sample's |local slope|, against
    the 1 mV/s limit of leakage_drift_mc_60s; read from the decks' own hold.txt."""
    from .benchlib import pixel as px
    import numpy as np
    mc = monte_carlo()
    n = mc["ci_samples"]
    files = []
    for cn in px.drift_mc_corners():
        c = by_name(cn)
        for v, t in VIEW_TAG.items():
            tag = t if t else ""
            name = f"pixel_leak_mc_{c.name}_{mc['seed']}_{n}_{px.HOLD_60_S:g}s{tag}"
            p = _have(name, "hold.txt")
            if p:
                files.append((f"{c.process}_mm {c.temp:g} C {c.vdd:g} V, {v}", p))
    if not files:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.5, 3.0), dpi=80)
    lim = next((r.limit_max for r in spec.load() if (r.block, r.parameter) == ("isfet_pixel", "leakage_drift_mc_60s")), None)
    for k, (lab, p) in enumerate(files):
        a = _load(p)
        sl = px.hold_slopes(a[:, 0], a[:, 1:n + 1], px.HOLD_60_S)
        mid = [0.5 * (x + y) for x, y in px.hold_windows(px.HOLD_60_S)]
        stat = np.abs(np.mean(sl, axis=1)) + 3 * np.std(sl, axis=1, ddof=1)
        worst = np.argmax(np.max(np.abs(sl), axis=0))
        line, = ax.plot(mid, stat, "-" if "schematic" in lab else ":", lw=1.2, label=f"|mean| + 3σ, {lab}")
        ax.plot(mid, np.abs(sl[:, worst]), "--", color=line.get_color(), lw=0.7, alpha=0.7,
                label=f"worst sample, {lab}")
    if lim is not None:
        ax.axhline(lim, color="r", lw=1, label=f"leakage_drift_mc_60s limit {lim:g} mV/s")
    ax.axvline(px.HOLD_S, color="grey", lw=0.6, ls="-.")
    ax.set_xlabel("hold time (s)"); ax.set_ylabel("local drift, 1 s windows (mV/s)")
    ax.set_xlim(0, px.HOLD_60_S)
    ax.set_title(f"hold drift with mismatch ({n} samples, seed {mc['seed']}) against hold time; "
                 f"leakage_drift_mc holds the first {px.HOLD_S:.0f} s (grey)", fontsize=7)
    ax.legend(fontsize=4.5)
    return _save(fig, "ds_pixel_hold_mc.png")


def plot_noise(block):
    import numpy as np
    if block == "isfet_pixel":
        files = [(v, _have(f"info_pixel_noise_{_typ()}{t}", "noise.dat")) for v, t in VIEW_TAG.items()]
        title, name, band = "pixel output noise, sense phase", "ds_pixel_noise.png", (2e-3, 3.5)
    else:
        files = [(v, _have(f"info_bu_{v}_{_typ()}", "noise.dat")) for v in VIEW_TAG]
        title, name, band = "buffer output noise (output pin), max load", "ds_buffer_noise.png", None
    files = [(l, p) for l, p in files if p]
    if not files:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=80)
    for lab, p in files:
        a = _load(p)
        ax.loglog(a[:, 0], a[:, 1] * 1e9, lw=1, ls=":" if lab == "extracted" else "-", label=lab)
    if band:
        ax.axvspan(*band, color="0.93", label="2 mHz - 3.5 Hz (brief row 4)")
    ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("nV/√Hz")
    ax.set_title(f"{title}, {_typ()}", fontsize=8)
    ax.legend(fontsize=6)
    ax.grid(True, which="both", lw=0.3)
    return _save(fig, name)


def _bode(ax1, ax2, f, t, lab, ls="-"):
    import numpy as np
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360 * np.round(ph[0] / 360)
    ax1.semilogx(f, 20 * np.log10(np.abs(t)), ls, lw=1, label=lab)
    ax2.semilogx(f, ph, ls, lw=1)


def plot_pixel_bode():
    files = [(v, _have(f"pixel_stability_{_typ()}{t}", "loop.txt")) for v, t in VIEW_TAG.items()]
    files = [(l, p) for l, p in files if p]
    if not files:
        return None
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4), dpi=80, sharex=True)
    for v, p in files:
        a = _load(p)
        for k, ph in ((1, "reset"), (3, "sense")):
            _bode(a1, a2, a[:, 0], a[:, k] + 1j * a[:, k + 1], f"{ph}, {v}", ":" if v == "extracted" else "-")
    a1.axhline(0, color="k", lw=0.5); a2.axhline(-180, color="k", lw=0.5)
    a1.set_ylabel("|T| (dB)"); a2.set_ylabel("phase (deg)"); a2.set_xlabel("frequency (Hz)")
    a1.legend(fontsize=6); a1.set_title(f"pixel loop gain (Tian probe at the ISFET drain), {_typ()}", fontsize=8)
    return _save(fig, "ds_pixel_loopgain.png")


def plot_buffer_bode():
    files = [(f"{c.name} schematic", _have(f"buf_lg_schematic_{c.name}", "lg.dat")) for c in ci_corners()]
    files.append((f"{_typ()} extracted", _have(f"buf_lg_extracted_{_typ()}", "lg.dat")))
    files = [(l, p) for l, p in files if p]
    if not files:
        return None
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=80, sharex=True)
    for lab, p in files:
        a = _load(p)
        ls = ":" if "extracted" in lab else "-"
        _bode(a1, a2, a[:, 0], a[:, 3] + 1j * a[:, 4], f"{lab}, max load", ls)
        if lab.startswith(_typ()):
            _bode(a1, a2, a[:, 0], a[:, 1] + 1j * a[:, 2], f"{lab}, min load", "--" if ls == "-" else "-.")
    a1.axhline(0, color="k", lw=0.5); a2.axhline(-180, color="k", lw=0.5)
    a1.set_ylabel("|T| (dB)"); a2.set_ylabel("phase (deg)"); a2.set_xlabel("frequency (Hz)")
    a1.legend(fontsize=5, ncol=2); a1.set_title("classab_buffer loop gain (Tian probe)", fontsize=8)
    return _save(fig, "ds_buffer_loopgain.png")


def plot_buffer_steps():
    from .benchlib import buffer as bl
    files = _corner_files("buf_step_schematic_{c}/step.dat")
    p = _have(f"buf_step_extracted_{_typ()}", "step.dat")
    files = [(l, q) for l, q in files if "extracted" not in l] + ([(f"{_typ()} extracted", p)] if p else [])
    if not files:
        return None
    plt = _plt()
    fig, ax = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    for lab, q in files:
        a = _load(q)
        t = a[:, 0]
        ls = ":" if "extracted" in lab else "-"
        w = t < bl.T_LOAD_OFF
        ax[0].plot(t[w] * 1e6, a[w, 1], ls, lw=1, label=lab)
        w = t < bl.T_LOAD_OFF + 20e-6
        ax[1].plot(t[w] * 1e6, (a[w, 5] - a[w, 6]) * 1e3, ls, lw=1, label=f"{lab}: +10 µA source")
        ax[1].plot(t[w] * 1e6, (a[w, 7] - a[w, 8]) * 1e3, ls, lw=1, label=f"{lab}: 10 µA sink")
    ax[0].set_xlabel("time (µs)"); ax[0].set_ylabel("Vout (V)")
    ax[0].set_title(f"{bl.STEP_BIG_V:g} V input step, max load", fontsize=8); ax[0].legend(fontsize=5)
    ax[1].set_xlabel("time (µs)"); ax[1].set_ylabel("Vout - Vin (mV)")
    ax[1].set_title(f"load steps ±{bl.LOAD_STEP_A * 1e6:g} µA on max load, on at {bl.T_STEP * 1e6:g} µs, "
                    f"off at {bl.T_LOAD_OFF * 1e6:g} µs", fontsize=7)
    ax[1].legend(fontsize=4)
    return _save(fig, "ds_buffer_load_steps.png")


def plot_buffer_slew():
    files = [(v, _have(f"info_bu_{v}_{_typ()}_slew", "slew.dat")) for v in VIEW_TAG]
    files = [(l, p) for l, p in files if p]
    if not files:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=80)
    for lab, p in files:
        a = _load(p)
        ax.plot(a[:, 0] * 1e6, a[:, 1], ":" if lab == "extracted" else "-", lw=1, label=f"Vout, {lab}")
    ax.plot(a[:, 0] * 1e6, a[:, 2], "k--", lw=0.6, label="Vin")
    ax.set_xlabel("time (µs)"); ax.set_ylabel("V")
    ax.set_title(f"slew: 2 V input steps, max load, {_typ()}", fontsize=8); ax.legend(fontsize=6)
    return _save(fig, "ds_buffer_slew.png")


def plot_frontend_tone():
    files = _corner_files("fe_gain_{c}{t}/tone.txt")
    if not files:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.5, 2.8), dpi=80)
    for lab, p in files:
        a = _load(p)
        ls = ":" if "extracted" in lab else "-"
        ax.plot(a[:, 0] * 1e3, a[:, 1], ls, lw=1, label=f"buffer out, {lab}")
    ax.set_xlabel("time (ms)"); ax.set_ylabel("V")
    ax.set_title("front-end: 100 Hz tone at the buffer output, max load", fontsize=8); ax.legend(fontsize=5)
    return _save(fig, "ds_frontend_tone.png")


def plot_column_scan():
    """The column bench's scan (scan.txt: t, out, col, supply currents, pix1..8, selb1..8) at the
    typical corner: the eight pixel outputs, the buffer output on both views, the selected row."""
    files = [(lab, p) for lab, p in _corner_files("col_scan_{c}{t}/scan.txt") if _typ() in lab]
    if not files:
        return None
    plt = _plt()
    fig, ax = plt.subplots(2, 1, figsize=(6.5, 4), dpi=80, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for lab, p in files:
        a = _load(p)
        ms = a[:, 0] * 1e3
        if "schematic" in lab:
            for k in range(8):
                ax[0].plot(ms, a[:, 6 + k], lw=0.6, label=f"pixel {k + 1} output")
            sel = (a[:, 14:22] < 0.5 * a[:, 14:22].max()).argmax(axis=1) + 1     # selb low = selected
            ax[1].step(ms, sel, where="post", lw=0.8)
        ax[0].plot(ms, a[:, 1], "k" if "schematic" in lab else "r:", lw=1.1, label=f"buffer out, {lab}")
    ax[0].set_ylabel("V"); ax[0].legend(fontsize=5, ncol=3)
    ax[0].set_title("isfet_column scan: common reset, then each row read in turn (Gray order)", fontsize=8)
    ax[1].set_ylabel("row"); ax[1].set_xlabel("time (ms)")
    return _save(fig, "ds_column_scan.png")


def _bench_plot(name):
    """A plot the bench drew itself from its own samples (docs/img/<name>), where it exists."""
    p = IMG / name
    return p if p.is_file() else None


def plots(block, recs) -> list[str]:
    """(caption, image) of the block's plots; any block gets its layout picture (rendered from
    its GDS by `python -m axtrode.signoff.report --png`)."""
    makers = {"isfet_pixel": [("two pixels, reset and track", plot_pixel_reset_track),
                              ("100 Hz tone", plot_pixel_tone),
                              ("pH staircase against the paper's Table IV", lambda: plot_pixel_ph(recs)),
                              ("leakage hold at 27 / 65 / 85 °C", plot_pixel_hold),
                              ("hold drift with mismatch against hold time, 0-60 s at 85 °C", plot_pixel_hold_mc),
                              ("output noise spectrum", lambda: plot_noise("isfet_pixel")),
                              ("loop gain, reset and sense", plot_pixel_bode)],
              "classab_buffer": [("loop gain", plot_buffer_bode), ("input step and load steps", plot_buffer_steps),
                                 ("slew", plot_buffer_slew), ("output noise spectrum", lambda: plot_noise("classab_buffer"))],
              "isfet_frontend": [("tone at the buffer output", plot_frontend_tone)],
              "isfet_column": [("column scan", plot_column_scan)],
              "isfet_diff": [("temperature sweep, single-ended and differential (diff_tc bench)", lambda: _bench_plot("diff_tc.png")),
                             ("temperature Monte Carlo (diff_tc bench)", lambda: _bench_plot("diff_tc_mc.png"))]}.get(block, [])
    made = []
    for cap, fn in makers:
        try:
            p = fn()
        except Exception as e:        # a plot is a courtesy; the tables carry the figures
            print(f"datasheet: plot '{cap}' of {block} skipped: {type(e).__name__}: {e}", file=sys.stderr)
            p = None
        made.append((cap, p))
    lay = IMG / f"layout_{block}.png"
    made.append(("layout", lay if lay.is_file() else None))
    out = []
    for cap, p in made:
        out.append(f"![{cap}](img/{p.name})" if p else f"- {cap}: no waveform in build/sim (bench not run)")
    return out


# ---------------------------------------------------------------- informational figures (build/info)
def _rec(recs, block, param, view, corner):
    return next((x for x in recs if (x["block"], x["parameter"], x["view"], x["corner"]) == (block, param, view, corner)), None)


BUFFER_USER = [  # (parameter, figure, how it is measured: axtrode/benchlib/info.py)
    ("psrr_dc", "PSRR at DC", "-20 log |dVout/dVdd|, .dc of VDD ± 10 mV, input at VDD/2, max load"),
    ("psrr_1k", "PSRR at 1 kHz", "-20 log |vout/vdd|, .ac on the supply, max load"),
    ("slew_rise", "slew rate, rising, max load", "10-90 % of the output for a 2 V input step (10 ns edge)"),
    ("slew_fall", "slew rate, falling, max load", "as rising"),
    ("noise_density_1hz", "output noise density at 1 Hz", ".noise at the output pin, max load"),
    ("noise_density_1khz", "output noise density at 1 kHz", ".noise at the output pin, max load"),
    ("noise_2mhz_3p5hz", "output noise, 2 mHz - 3.5 Hz", "integral of the spectrum (the pixel's band)"),
    ("noise_0p1hz_1mhz", "output noise, 0.1 Hz - 1 MHz", "integral of the spectrum (includes the peaking above the UGF)"),
    ("icmr_low", "input common-mode range, low end", "lowest Vin with Vout - Vin within 1 mV of its value at VDD/2, min load, slow ramp"),
    ("icmr_high", "input common-mode range, high end", "highest Vin, same rule"),
]


def info_table(info_recs, block, items) -> list[str]:
    """min / typ / max over the corners run, schematic and extracted side by side; no limit (datasheet-only)."""
    views = ("schematic", "extracted")
    out = ["| figure | how | " + " | ".join(f"{v} min / typ / max" for v in views) + " | corners run |",
           "|---|---|---|---|---|"]
    for p, fig_, how in items:
        cells, nrun = [], set()
        for v in views:
            xs = [x for x in info_recs if (x["block"], x["parameter"], x["view"]) == (block, p, v)]
            vals = [x for x in xs if x["value"] is not None]
            nrun |= {x["corner"] for x in vals}
            if not vals:
                cells.append("not measured: " + (_c(xs[0].get("error", ""))[:90] if xs else "not run"))
                continue
            unit = vals[0]["unit"]
            lo, hi = min(vals, key=lambda x: x["value"]), max(vals, key=lambda x: x["value"])
            t = next((x["value"] for x in vals if x["corner"] == _typ()), None)
            if len({x["corner"] for x in vals}) == 1:        # a figure held at one corner only (65 C hold)
                cells.append(f"**{_f(vals[0]['value'])}** {unit} ({vals[0]['corner']})")
                continue
            cells.append(f"{_f(lo['value'])} ({lo['corner']}) / **{_f(t)}** / {_f(hi['value'])} ({hi['corner']}) {unit}")
        out.append(f"| {fig_} | {_c(how)} | " + " | ".join(_c(x) for x in cells) + f" | {len(nrun)} |")
    return out


# ---------------------------------------------------------------- Table V
def _val(summ, block, param, view="schematic", corner=None):
    corner = corner or _typ()
    x = next((s for s in summ if (s["block"], s["parameter"], s["view"], s["corner"]) == (block, param, view, corner)), None)
    return None if x is None else x["value"]


def table_v(summ, recs, info_recs=()) -> list[str]:
    """Our figures beside the paper's Table V (figures quoted from that table, see PAPER)."""
    sz = netlist.sizes()
    px = sz.get("pixel", {})
    el = spec.electrolyte()
    t = ci_corners()[0]

    def ours(view):
        gd = px.get("gain_design")
        g = _gain(recs, view)
        iq = _val(summ, "isfet_frontend", "total_quiescent_current", view)
        ipix = _val(summ, "isfet_pixel", "pixel_quiescent_current", view)
        noise = _val(summ, "isfet_pixel", "output_noise", view)
        sens_out = el["ph_sensitivity_mV_per_pH"] * g if g else None
        res = noise / sens_out if noise and sens_out else None
        ib = _val(summ, "isfet_pixel", "pixel_bias_current", view)
        sp = _rec(recs, "isfet_pixel", "sense_phase_margin", view, t.name)
        ugf = ((sp or {}).get("detail") or {}).get("unity_gain_Hz")
        lo, hi = (_val(summ, "classab_buffer", p, view) for p in ("output_swing_low", "output_swing_high"))
        thd = _val(summ, "classab_buffer", "thd", view)
        dr = (_rec(info_recs, "isfet_pixel", "dynamic_range_1pct_thd", view, t.name) or {}).get("value")
        pw = []
        if iq is not None:
            pw.append(f"{_f(iq * t.vdd * 1e3)} nW pixel + buffer")
        if ipix is not None:
            pw.append(f"pixel alone {_f(ipix * t.vdd)} nW")
        return [f"{t.vdd:g} V (3.0-3.6 V characterized)",
                f"{_f(ib)} nA" if ib is not None else "not measured",
                f"{_f(px.get('cf_fF'))} fF drawn (design; Cp {_f(px.get('cp_fF'))} fF)" if view == "schematic" else
                (f"{_f(cf)} fF drawn + extracted" if (cf := _cf(recs)) else "not measured"),
                "", f"{_f(g)} (design {_f(gd)})" if g else "not measured",
                "; ".join(pw) or "not measured",
                f"{_f(ugf / 1e3)} kHz: sense-phase loop unity-gain frequency (loop, not the OTA's GBP)" if ugf else "not measured",
                f"{_f(sens_out)} mV/pH at the output ({el['ph_sensitivity_mV_per_pH']:g} mV/pH input: the paper's, a bench input)"
                if sens_out else "not measured",
                f"{_f(noise)} mVrms (electronic only)" if noise else "not measured",
                f"{_f(res)} pH (noise rms / output sensitivity)" if res else "not measured",
                (f"pixel {_f(dr)} Vpp at 1 % THD (10 Hz); " if dr else "pixel's 1 % THD range not measured; ") +
                (f"buffer tracks {_f(lo)} .. {_f(hi)} V, THD {_f(thd)} % at 1.92 Vpp 10 Hz" if lo is not None and hi is not None
                 else "buffer swing not measured")]

    area = _val(summ, "isfet_pixel", "area", "layout", "layout")
    w, h = (_val(summ, "isfet_pixel", p, "layout", "layout") for p in ("pixel_width", "pixel_height"))
    names = [("Supply voltage", "3.3 V"), ("ISFET bias current", "100 nA"), ("Feedback cap", "100 fF"),
             ("Area", "60 × 70 µm²"), ("Amplification", "1.257"), ("Power", "848.1 nW"), ("GBP", "85.8k"),
             ("pH sensitivity", "42.1 mV/pH"), ("Output noise (2m-3.5 Hz)", "0.348 mVrms"),
             ("pH sense resolution (53.1 mV/pH)", "0.06 pH"), ("Dynamic range (1 % THD)", "1.92 V")]
    sch, ext = ours("schematic"), ours("extracted")
    lay = f"{_f(w)} × {_f(h)} µm² = {_f(area)} µm² (pixel, drawn)" if area else "not measured"
    out = [f"| figure | paper (Table V of {PAPER}) | axtrode schematic ({t.name}) | axtrode extracted ({t.name}) |",
           "|---|---|---|---|",
           "| Technology | the paper's process | SKY130 (g5v0d10v5 devices, MIM cap) | same |"]
    for (n, paper), a, b in zip(names, sch, ext):
        if n == "Area":
            a, b = "—", lay
        out.append(f"| {n} | {paper} | {a} | {b} |")
    return out


def _cf(recs):
    x = next((x for x in recs if x["parameter"] == "cf_gain_error" and x["view"] == "extracted"), None)
    d = (x or {}).get("detail") or {}
    return next((d[k] for k in ("cf_fF", "Cf_fF", "cf_total_fF") if k in d), None)


def column_rows_table(recs) -> list[str]:
    """Per row of the column (issue 30): the unselected drift, the law's figure for it and the
    row's mid - fg at the end of reset, from each column_hold record (view, corner)."""
    out = ["| view | corner | figure | " + " | ".join(f"row {k}" for k in range(1, 9)) + " |",
           "|---|---|---|" + "---|" * 8]
    got = sorted((x for x in recs if (x["block"], x["parameter"]) == ("isfet_column", "unselected_drift")
                  and (x.get("detail") or {}).get("per_row_mV_per_s")),
                 key=lambda x: (x["view"] != "schematic", x["corner"]))
    for x in got:
        d = x["detail"]
        lines = [("drift (mV/s)", d.get("per_row_mV_per_s")),
                 ("law -k (mid - fg) (mV/s)", (d.get("law") or {}).get("per_row_mV_per_s")),
                 ("mid - fg at the end of reset (mV)", d.get("per_row_mid_fg_at_reset_end_mV"))]
        for name, vals in lines:
            if not vals:
                continue
            cells = [_f(vals.get(str(k), vals.get(k))) for k in range(1, 9)]
            out.append(f"| {x['view']} | {x['corner']} | {name} | " + " | ".join(cells) + " |")
    return out if got else []


# ---------------------------------------------------------------- the pixel's reset length (issue 43)
def _worst(summ, block, param):
    """(largest value, its view, its corner, all measured and passing, figures measured, figures) of a
    row over every view and corner in the summary; value None when none was measured."""
    xs = [x for x in summ if (x["block"], x["parameter"]) == (block, param)]
    vals = [x for x in xs if x["value"] is not None]
    if not vals:
        return None, None, None, False, 0, len(xs)
    w = max(vals, key=lambda x: x["value"])
    return w["value"], w["view"], w["corner"], all(x["pass"] for x in xs), len(vals), len(xs)


def _drift(summ, param, unit="mV/s"):
    v, view, corner, ok, n, m = _worst(summ, "isfet_pixel", param)
    if v is None:
        return ("not measured" if m else "not run"), False
    short = f", {m - n} of {m} figures not measured" if n < m else ""
    return f"{_f(v, 3)} {unit} ({view}, {corner}{short})", ok


def pixel_reset_lines(summ) -> list[str]:
    """The reset lengths a user must give the pixel (spec/spec.yaml pixel_reset, the one place they
    are written) and what the results say of them: the output's settling (reset_settling_time), the
    hold drift with the datasheet's lengths (the *_datasheet_reset rows) and with the 100 us window
    (powerup_drift_mc, reset_after_hold_drift_mc). Every figure is the worst over the views and
    corners in the summary; a garbled pixel_reset stops the page (spec.SpecError names the field)."""
    from .benchlib import pixel_powerup as pu
    rl = spec.pixel_reset()
    sv, sview, scorner, _, _, sm = _worst(summ, "isfet_pixel", "reset_settling_time")
    settle = (f"The output settles within {_f(sv, 3)} us ({sview}, {scorner}; reset_settling_time), but" if sv is not None
              else f"The output's settling (reset_settling_time) is {'not measured' if sm else 'not run'};")
    pu_rl, ok1 = _drift(summ, "powerup_drift_mc_datasheet_reset")
    bt_rl, ok2 = _drift(summ, "reset_after_hold_drift_mc_datasheet_reset")
    pu_w, ok3 = _drift(summ, "powerup_drift_mc")
    bt_w, ok4 = _drift(summ, "reset_after_hold_drift_mc")
    lim = next((r.limit_max for r in spec.load() if r.key == ("isfet_pixel", "powerup_drift_mc_datasheet_reset")), None)
    w_us = f"{pu.RESET_S * 1e6:g} us" if pu.RESET_S == pu.RESET2_S else f"{pu.RESET_S * 1e6:g} / {pu.RESET2_S * 1e6:g} us"
    verdict = lambda ok: "PASS" if ok else "**FAIL**"
    temps = sorted({by_name(c).temp for c in monte_carlo()["drift_corners"]})
    at = " / ".join(f"{t:g}" for t in temps) + " °C"
    return [f"**Reset length.** After power-up (from the supplies reaching their values) hold phi1 high for at least "
            f"**{rl['powerup_ms']:g} ms**; between measurements (the reset after a hold) for at least "
            f"**{rl['between_ms']:g} ms** (`spec/spec.yaml` pixel_reset). {settle} the "
            f"Cs multiplier's node `y` needs the longer reset. With these lengths the next hold at {at} drifts at most "
            f"{pu_rl} after power-up and {bt_rl} after a {pu.HOLD1_S:g} s hold (powerup_drift_mc_datasheet_reset / "
            f"reset_after_hold_drift_mc_datasheet_reset, abs(mean) + 3σ over the Monte Carlo, limit {_f(lim)} mV/s: "
            f"{verdict(ok1 and ok2)}); with a {w_us} reset it drifts {pu_w} after power-up and {bt_w} after a hold "
            f"(powerup_drift_mc / reset_after_hold_drift_mc: {'met' if ok3 and ok4 else '**FAIL**, unmet'}).", ""]


# ---------------------------------------------------------------- page
def page(rows, summ, notrun, recs, ci_recs, full_recs, info_recs, sources) -> str:
    typ = _typ()
    mc = monte_carlo()
    n_fail = sum(not s["pass"] for s in summ)
    w = check.worst_margin(summ)
    k_ci = int(mc["ci_samples"])
    lo, hi = sigma_interval(1.0, k_ci)
    lo2, hi2 = sigma_interval(1.0, int(mc["full_samples"]))
    out = ["# axtrode — datasheet", "",
           f"Generated by `python -m axtrode.datasheet` from {', '.join(sources)}; nothing here is typed by hand. "
           f"min / typ / max are over the corners run (typ = {typ}; the corner that set min and max is in brackets); "
           "'not measured' is a figure that was attempted and failed, 'not run' one no bench has produced yet: both are "
           "FAILs for `make check`. Plots are drawn from the waveforms the benches wrote under `build/sim/` "
           "(PNG copies under `docs/img/`).", "",
           f"**{len(summ)} figures: {len(summ) - n_fail} pass, {n_fail} fail.** "
           + (f"Worst margin relative to its limit {_f(w['margin'])} {w['unit']}: {w['block']} {w['parameter']} ({w['view']}, {w['corner']})."
              if w else ""), "",
           "Corner coverage: " + ("CI corners only (`make characterize` not run: the full "
                                  f"{len(full_corners())}-corner set and {mc['full_samples']}-sample Monte Carlo are missing)"
                                  if not full_recs else
                                  f"the CI corners and `make characterize`: {len({x['corner'] for x in full_recs if not x['corner'].startswith('mc_')})} "
                                  f"of the {len(full_corners())} corners and "
                                  f"{len({x['corner'] for x in full_recs if x['corner'].startswith('mc_')})} Monte Carlo corners "
                                  "measured by at least one bench"), ""]
    if notrun:
        out += [f"Full characterization: {len(notrun)} (row, view, corner) figures of the {len(full_corners())}-corner set "
                "have not been run yet (`make characterize` resumes them).", ""]
    out += ["## Monte Carlo: sample counts and the confidence of σ", "",
            f"Every Monte Carlo row runs with a fixed seed (`spec/corners.yaml` monte_carlo.seed = {mc['seed']}), "
            f"N = {k_ci} samples in CI (`make`, `make test`) and N = {mc['full_samples']} in `make characterize`. "
            f"The two-sided 95 % chi-square interval of the true σ from a sample σ s is "
            f"s·√((N-1)/χ²(0.975, N-1)) .. s·√((N-1)/χ²(0.025, N-1)): at N = {k_ci} that is "
            f"{lo:.3f}·s .. {hi:.3f}·s, at N = {mc['full_samples']} {lo2:.3f}·s .. {hi2:.3f}·s. A CI verdict is "
            "'settled' when the row's figure recomputed at both ends of the interval gives the same PASS/FAIL; "
            "each row then states whether the CI verdict agrees with the 200-sample verdict of the characterization "
            "(where it has run). Yield: the fraction of parts whose own value is inside the limit (|x| for a "
            "3σ / |mean| + 3σ row), Gaussian from mean and σ, and counted over the samples.", ""]
    for block in dict.fromkeys(r.block for r in rows):
        out += [f"## {block} — {BLOCK_TITLE.get(block, block)}", ""]
        if block == "isfet_pixel":
            out += pixel_reset_lines(summ)
        out += ["### Specification rows", ""]
        out += spec_table(block, rows, summ, notrun) + [""]
        mct, imgs = mc_table(block, rows, ci_recs, full_recs)
        if mct:
            out += ["### Monte Carlo rows", ""] + mct + [""] + [f"![{p.stem}](img/{p.name})" for p in imgs] + [""]
        so = signoff_table(block, rows, summ, recs)
        if so:
            out += ["### Sign-off", ""] + so + [""]
        if block == "classab_buffer":
            out += ["### What a buffer user expects beyond the spec (informational, no limit)", "",
                    "Measured by `info_buffer_user` (`axtrode/benchlib/info.py`) at every corner `make` runs; "
                    "records in `build/info/`, not held by `make check`.", ""]
            out += info_table(info_recs, block, BUFFER_USER) + [""]
        if block == "isfet_pixel":
            hold = [(f"hold_drift_{int(t)}C", f"hold drift at {int(t)} °C, tt 3.3 V",
                     "largest |local slope| (<= 1 s windows) of the 30 s hold at constant pH (the leakage bench's deck)") for t in (27, 65, 85)]
            hold.append(("output_noise_spectrum_2mhz_3p5hz", "output noise 2 mHz - 3.5 Hz from the written spectrum",
                         "cross-check of output_noise"))
            hold += [("dynamic_range_1pct_thd", "dynamic range at 1 % THD (output Vpp)",
                      "10 Hz sines on the electrode, 0.5-2.6 Vpp at the output, THD of harmonics 2-10; "
                      "largest swing with THD <= 1 %"),
                     ("thd_at_1p92vpp", "THD at 1.92 Vpp output", "the paper's dynamic range, same bench")]
            out += ["### Informational (no limit)", ""] + info_table(info_recs, block, hold) + [""]
        if block == "isfet_column":
            rt = column_rows_table(recs)
            if rt:
                out += ["### Per row: unselected drift, its law, and mid - fg at the end of reset", "",
                        "From the `column_hold` records: each row's largest |slope| over its windows, the same "
                        "figure from the law slope = -k (V(mid) - V(fg)) with k of the corner's MS1 "
                        "(`axtrode/benchlib/leaklaw.py`), and the row's mid - fg 10 ms after phi1 opens.", ""] + rt + [""]
        out += ["### Plots", ""] + plots(block, recs) + [""]
    out += ["## Against the paper's Table V", "",
            f"The paper's figures quoted from Table V of {PAPER}; ours from the results above "
            "at the typical corner. The paper's noise is measured wet (chemical noise included; Section IV-E), ours "
            "is electronic only.", ""]
    out += table_v(summ, recs, info_recs) + [""]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    from .benchlib import info
    ap = argparse.ArgumentParser(prog="python -m axtrode.datasheet")
    ap.add_argument("--mode", default="ci")
    ap.parse_args(argv)
    rows = spec.load()
    (DOCS / "spec.md").write_text("# Specification table\n\nRendered from `spec/spec.yaml` (the source). "
                                  "Loads, electrolyte model and corner set: `spec/spec.yaml`, `spec/corners.yaml`.\n\n"
                                  + spec.table_markdown(rows) + "\n")
    path = BUILD / "summary.json"
    ci, full = _load_summary(path), _load_summary(CHAR / "summary.json")
    if not ci and not full:
        print(f"datasheet: {path} missing: run `make check` first", file=sys.stderr)
        return 2
    summ, notrun = merged(ci, full)
    ci_recs, full_recs = _records(RESULTS), _records(CHAR / "results")
    try:
        info_recs = info.read_all()
    except ValueError:
        info_recs = []
    for old in IMG.glob("ds_*.png"):          # plots are regenerated; none is left stale
        old.unlink()
    import shutil
    for p in (BUILD / "img").glob("*.png"):   # PNGs benches drew under build/img (buffer Bode of docs/buffer.md)
        shutil.copyfile(p, IMG / p.name)
    sources = ["build/summary.json"] * bool(ci) + ["build/characterize/summary.json"] * bool(full)
    (DOCS / "datasheet.md").write_text(page(rows, summ, notrun, ci_recs + full_recs, ci_recs, full_recs,
                                            info_recs, sources))
    print("datasheet: wrote docs/spec.md and docs/datasheet.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
