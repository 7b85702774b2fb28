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
from datetime import date
from pathlib import Path

from . import netlist, results, spec
from .corners import ci_corners, full_corners, monte_carlo
from .paths import BUILD, DOCS, RESULTS

PAPER = "../shared/references/000_dd2b563ac0a15be0.txt"
IMG = DOCS / "img"
CHAR = BUILD / "characterize"
BLOCK_TITLE = {"isfet_pixel": "ISFET pixel (capacitive-feedback front-end)",
               "classab_buffer": "class-AB unity-gain buffer", "isfet_frontend": "pixel + buffer",
               "isfet_column": "8-pixel column: row switches, decoder, one buffer"}


def _f(v, nd=4):
    return "—" if v is None or (isinstance(v, float) and math.isnan(v)) else f"{v:.{nd}g}"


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


def mc_stats(row, rec) -> dict | None:
    """Mean and sigma in the row's unit, N, seed and the statistic, from a Monte Carlo record's detail.
    Benches name their detail differently; each case is written out, an unknown one gives None."""
    d = rec.get("detail") or {}
    n, seed = d.get("samples"), d.get("seed")
    if "per_common_mode" in d:                      # buffer offset: worst input level
        pc = d["per_common_mode"]
        if not pc:
            return None
        k = max(pc, key=lambda k: pc[k].get("abs_mean_plus_3sigma_mV", pc[k].get("three_sigma_mV", 0)))
        m, s = pc[k]["mean_mV"], pc[k]["sigma_mV"]
        n = pc[k].get("samples", n)
        stat = ("|mean| + 3 sigma" if "abs_mean_plus_3sigma_mV" in pc[k] else "3 sigma (mean reported, not included)")
        stat += f", worst input level ({k})"
        incl = "abs_mean_plus_3sigma_mV" in pc[k]
    elif "gain_mean" in d:                          # pixel gain: V/V -> % of the design gain
        gd = float(netlist.sizes()["pixel"]["gain_design"])
        m, s = 100 * (d["gain_mean"] / gd - 1), 100 * d["gain_sigma"] / gd
        stat, incl = d.get("statistic", "mean +/- 3 sigma"), True
    elif "mean_mV" in d:
        m, s, stat, incl = d["mean_mV"], d["sigma_mV"], d.get("statistic", "3 sigma (mean not included)"), False
    elif "mean" in d and "sigma" in d:
        m, s, stat, incl = d["mean"], d["sigma"], d.get("statistic", "mean +/- 3 sigma"), True
    else:
        return None
    if m is None or s is None:
        return None
    # yield: the fraction of parts whose own value is inside the limit; for a "3 sigma" row the
    # limit bounds |x| (|offset| <= 2 mV), for the others it bounds x itself. Gaussian from mean, sigma.
    sym = "3sigma" in row.parameter
    lo = row.limit_min if row.limit_min is not None else (-row.limit_max if sym and row.limit_max else -math.inf)
    hi = row.limit_max if row.limit_max is not None else math.inf
    yld = (_phi((hi - m) / s) - _phi((lo - m) / s)) if s > 0 else float(lo <= m <= hi)
    out = dict(n=n, seed=seed, mean=m, sigma=s, three_sigma=3 * s, statistic=stat, yield_=yld)
    if n and n > 2 and s > 0:
        s_lo, s_hi = sigma_interval(s, int(n))
        out.update(sigma_lo=s_lo, sigma_hi=s_hi)
        c = m if incl else 0.0                       # the figure recomputed at the upper sigma bound
        edges = (c - 3 * s_hi, c + 3 * s_hi) if not sym else (0, abs(c) + 3 * s_hi)
        out["robust"] = all(lo <= e <= hi for e in edges)
    return out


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
        if r.block != block or r.views == ["layout"] or r.corners == ["mc"]:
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
        status = "not run" if not allx else ("**FAIL**" if bad else "PASS")
        if bad:
            errs = sorted({x.get("error") or f"{x['corner']} {x['view']}" for x in bad})
            status += f" ({len(bad)}: {'; '.join(e[:60] for e in errs[:2])})"
        cov = f"{nrun}" + (f" (+{nn} not run)" if nn else "")
        out.append(f"| {r.parameter} | {r.conditions} | {r.unit} | {_lim(r)} | {r.brief_text} | "
                   + " | ".join(cells) + f" | {worst} | {cov} | {status} |")
    return out


def mc_table(block, rows, summ, recs) -> list[str]:
    out = []
    for r in rows:
        if r.block != block or "mc" not in r.corners:
            continue
        for v in r.views:
            s = [x for x in summ if (x["block"], x["parameter"], x["view"]) == (r.block, r.parameter, v)
                 and x["corner"].startswith("mc_")]
            rec = [x for x in recs if (x["block"], x["parameter"], x["view"]) == (r.block, r.parameter, v)
                   and x["corner"].startswith("mc_")]
            for x in s:
                rr = next((y for y in rec if y["corner"] == x["corner"] and y.get("value") == x["value"]), None)
                st = mc_stats(r, rr) if rr and x["value"] is not None else None
                res = "PASS" if x["pass"] else "**FAIL**"
                if st:
                    ci = (f"{_f(st['sigma_lo'], 3)} .. {_f(st['sigma_hi'], 3)}" if "sigma_lo" in st else "—")
                    rob = {True: "yes", False: "**no**"}.get(st.get("robust"), "—")
                    out.append(f"| {r.parameter} | {v} | {x['corner']} | {st['n']} | {st['seed']} | {st['statistic']} | "
                               f"{_f(st['mean'])} | {_f(st['sigma'])} | {_f(st['three_sigma'])} | "
                               f"**{_f(x['value'])}** {r.unit} | {_lim(r)} | {100 * st['yield_']:.4g} % | {ci} | {rob} | {res} |")
                else:
                    why = x.get("error") or "no Monte Carlo detail in the record"
                    out.append(f"| {r.parameter} | {v} | {x['corner']} | — | — | — | — | — | — | {_f(x['value'])} | "
                               f"{_lim(r)} | — | — | — | {res} ({why[:80]}) |")
    if not out:
        return []
    return ["| parameter | view | corner | N | seed | statistic | mean | σ | 3σ | figure | limit | yield (Gaussian, per part) | "
            "σ 95 % interval at N | verdict holds at σ upper bound | status |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"] + out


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
                       f"{'PASS' if x['pass'] else '**FAIL**'} | {(x.get('error') or ds or '').replace('|', '/')} |")
        n += 1
    # extracted Cf (the pixel's feedback cap as laid out), where sign-off recorded it
    for y in recs:
        if y["block"] == block and y["view"] == "layout" and "cf" in y["parameter"].lower() and \
                not any(r.key == (y["block"], y["parameter"]) for r in rows):
            out.append(f"| {y['parameter']} (record only) | {_f(y['value'])} | {y['unit']} | — | — | |")
    return out if n else []


# ---------------------------------------------------------------- plots (cheap: from the benches' waveforms)
def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_offset_hist(view="schematic") -> Path | None:
    outs = sorted((BUILD / "sim").glob(f"buf_offset_{view}*/*.out"))
    xs = []
    for p in outs:
        # mcoff_<level> or mcoff_<sample>_<level>; level 1 is Vin = 1.65 V
        xs += [float(v) * 1e3 for j, v in re.findall(r"^mcoff_(?:\d+_)?(\d+) = (\S+)\s*$", p.read_text(), re.M) if j == "1"]
    if len(xs) < 5:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(4.5, 2.8), dpi=90)
    ax.hist(xs, bins=20, color="tab:blue")
    ax.set_xlabel("Vout - Vin at Vin = 1.65 V (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"buffer offset, {len(xs)} MC samples ({view})", fontsize=9)
    fig.tight_layout()
    dest = IMG / f"ds_buffer_offset_hist_{view}.png"
    fig.savefig(dest)
    plt.close(fig)
    return dest


def plot_waves(pattern, col, xlabel, ylabel, title, dest_name, xscale=1.0, yscale=1.0) -> Path | None:
    """pattern: a path under build/sim/ with {c} for the corner name; one curve per CI corner."""
    files = [p for p in (BUILD / "sim" / pattern.format(c=c.name) for c in ci_corners()) if p.is_file()]
    if not files:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=90)
    for p in files:
        a = _load(p)
        ax.plot(a[:, 0] * xscale, a[:, col] * yscale, lw=1, label=next(c.name for c in ci_corners() if c.name in p.parent.name))
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=6)
    fig.tight_layout()
    dest = IMG / dest_name
    fig.savefig(dest)
    plt.close(fig)
    return dest


def _load(p):
    import numpy as np
    try:
        return np.loadtxt(p, ndmin=2)
    except ValueError:                      # wr_singlescale files may start with the vector names
        return np.loadtxt(p, ndmin=2, skiprows=1)


def plot_pixel_bode() -> Path | None:
    """Pixel loop gain (Tian probe, reset and sense) at the typical corner, both views."""
    import numpy as np
    typ = ci_corners()[0].name
    files = [p for p in (BUILD / "sim" / f"pixel_stability_{typ}" / "loop.txt",
                         BUILD / "sim" / f"pixel_stability_{typ}_pex" / "loop.txt") if p.is_file()]
    if not files:
        return None
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4), dpi=90, sharex=True)
    for p in files:
        a = _load(p)
        for k, ph in ((1, "reset"), (3, "sense")):
            t = a[:, k] + 1j * a[:, k + 1]
            lab = f"{ph}, {'extracted' if p.parent.name.endswith('_pex') else 'schematic'}"
            a1.semilogx(a[:, 0], 20 * np.log10(np.abs(t)), lw=1, label=lab)
            a2.semilogx(a[:, 0], np.unwrap(np.angle(t)) * 180 / np.pi, lw=1)
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.legend(fontsize=6)
    a1.set_title(f"pixel loop gain at {typ}", fontsize=9)
    fig.tight_layout()
    dest = IMG / "ds_pixel_loopgain.png"
    fig.savefig(dest)
    plt.close(fig)
    return dest


def plots(block) -> list[str]:
    IMG.mkdir(parents=True, exist_ok=True)
    made = []
    try:
        if block == "isfet_pixel":
            made += [plot_waves("pixel_gain_{c}/tone.txt", 1, "time (ms)", "Vout (V)",
                                "100 Hz, 100 mVpp tone on the reference electrode (schematic, CI corners)",
                                "ds_pixel_tone.png", 1e3),
                     plot_waves("pixel_leak_{c}/hold.txt", 1, "time (s)", "Vout (V)",
                                "hold at constant pH (leakage drift), schematic, CI corners", "ds_pixel_hold.png"),
                     plot_pixel_bode()]
        if block == "classab_buffer":
            made += [plot_offset_hist("schematic"),
                     plot_waves("buf_step_schematic_{c}/step.dat", 1, "time (us)", "Vout (V)",
                                "buffer step response, load a (schematic, CI corners)", "ds_buffer_step.png", 1e6)]
    except Exception as e:        # a plot is a courtesy; the tables carry the figures
        print(f"datasheet: plot for {block} skipped: {type(e).__name__}: {e}", file=sys.stderr)
    made = [p for p in made if p]
    pre = {"isfet_pixel": ["layout_isfet_pixel.png", "pixel_reset_track.png", "kit_cf_array.png"],
           "classab_buffer": ["layout_classab_buffer.png", "buffer_loopgain.png"]}.get(block, [])
    made += [IMG / n for n in pre if (IMG / n).is_file()]
    return [f"![{p.stem}](img/{p.name})" for p in made]


# ---------------------------------------------------------------- Table V
def _val(summ, block, param, view="schematic", corner=None):
    corner = corner or ci_corners()[0].name
    x = next((s for s in summ if (s["block"], s["parameter"], s["view"], s["corner"]) == (block, param, view, corner)), None)
    return None if x is None else x["value"]


def table_v(summ, view) -> list[str]:
    """Our figures beside the paper's Table V (figures quoted from that table, see PAPER)."""
    sz = netlist.sizes()
    px = sz.get("pixel", {})
    el = spec.electrolyte()
    gd = px.get("gain_design")
    ge = _val(summ, "isfet_pixel", "gain_error", view)
    gain = gd * (1 + ge / 100) if gd and ge is not None else None
    iq = _val(summ, "isfet_frontend", "total_quiescent_current", view)
    ipix = _val(summ, "isfet_pixel", "pixel_quiescent_current", view)
    noise = _val(summ, "isfet_pixel", "output_noise", view)
    sens_out = el["ph_sensitivity_mV_per_pH"] * gain if gain else None
    res = noise / sens_out if noise and sens_out else None
    lo, hi = (_val(summ, "classab_buffer", p, view) for p in ("output_swing_low", "output_swing_high"))
    area = _val(summ, "isfet_pixel", "area", "layout", "layout")
    w, h = (_val(summ, "isfet_pixel", p, "layout", "layout") for p in ("pixel_width", "pixel_height"))
    t = ci_corners()[0]
    rows = [
        ("Technology", "AMS 0.35 µm", "SKY130 (g5v0d10v5 devices, MIM cap)", "design"),
        ("Supply voltage", "3.3 V", f"{t.vdd:g} V (3.0-3.6 V characterized)", "corners.yaml"),
        ("ISFET bias current", "100 nA", f"{_f(_val(summ, 'isfet_pixel', 'pixel_bias_current', view))} nA", "pixel_bias_current"),
        ("Feedback cap Cf", "100 fF", f"{_f(px.get('cf_fF'))} fF (design; Cp {_f(px.get('cp_fF'))} fF)", "spec/sizing.yaml"),
        ("Area", "60 × 70 µm²", f"{_f(w)} × {_f(h)} µm² = {_f(area)} µm² (pixel)" if area else "not measured", "layout"),
        ("Amplification", "1.257", f"{_f(gain)} (design {_f(gd)})" if gain else "not measured", "gain_error at typ"),
        ("Power", "848.1 nW", (f"{_f(iq * t.vdd * 1e3)} nW pixel + buffer; pixel alone {_f(ipix * t.vdd)} nW"
                               if iq and ipix else (f"pixel alone {_f(ipix * t.vdd)} nW; pixel + buffer not measured"
                                                    if ipix else "not measured")), "quiescent currents × VDD"),
        ("GBP", "85.8k", "not measured (no GBP bench; loop-gain figures in the spec rows)", "—"),
        ("pH sensitivity", "42.1 mV/pH", f"{el['ph_sensitivity_mV_per_pH']:g} mV/pH input (the paper's, a bench input); "
                                         f"{_f(sens_out)} mV/pH at the output" if sens_out else "not measured", "electrolyte model × gain"),
        ("Output noise (2 mHz - 3.5 Hz)", "0.348 mVrms", f"{_f(noise)} mVrms (electronic only)" if noise else "not measured", "output_noise"),
        ("pH resolution", "0.06 pH (at 53.1 mV/pH)", f"{_f(res)} pH (noise rms / output sensitivity)" if res else "not measured", "derived"),
        ("Dynamic range (1 % THD)", "1.92 V", (f"buffer swing {_f(lo)} .. {_f(hi)} V (pixel's own 1 % THD range not measured)"
                                               if lo is not None and hi is not None else "not measured"), "buffer swing rows"),
    ]
    out = [f"| figure | paper (Table V of `{PAPER}`) | axtrode ({view}, {t.name}) | source |", "|---|---|---|---|"]
    out += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in rows]
    return out


# ---------------------------------------------------------------- page
def buffer_user(summ, view) -> list[str]:
    have = {p: _val(summ, "classab_buffer", p, view) for p in
            ("peak_source_current", "peak_sink_current", "settling_time", "overshoot", "thd",
             "output_swing_low", "output_swing_high", "unity_gain_frequency")}
    u = {"peak_source_current": "uA", "peak_sink_current": "uA", "settling_time": "us", "overshoot": "%", "thd": "%",
         "output_swing_low": "V", "output_swing_high": "V", "unity_gain_frequency": "kHz"}
    out = ["| figure | value (typ) | note |", "|---|---|---|"]
    for k in ("PSRR at DC", "PSRR at 1 kHz", "slew rate, rising, max load", "slew rate, falling, max load",
              "input common-mode range"):
        out.append(f"| {k} | not measured | no bench yet |")
    out.append(f"| output noise | not measured | no buffer noise bench yet |")
    for k, v in have.items():
        out.append(f"| {k} | {_f(v)} {u[k]} | from the spec rows |")
    return out


def page(rows, summ, notrun, recs, mode, sources) -> str:
    typ = ci_corners()[0].name
    n_fail = sum(not s["pass"] for s in summ)
    w = min((s for s in summ if s.get("margin") is not None), key=lambda s: s["margin"], default=None)
    out = ["# axtrode — datasheet", "",
           f"Generated by `python -m axtrode.datasheet` on {date.today()} from {', '.join(sources)}; nothing here "
           "is typed by hand. min / typ / max are over the corners run (typ = "
           f"{typ}; the corner that set min and max is in brackets); a dash or 'not measured' is a figure "
           "that was attempted and failed, 'not run' one no bench has produced yet: both are FAILs for `make check`.",
           "",
           f"**{len(summ)} figures: {len(summ) - n_fail} pass, {n_fail} fail.** "
           + (f"Worst margin {_f(w['margin'])} {w['unit']}: {w['block']} {w['parameter']} ({w['view']}, {w['corner']})."
              if w else ""), ""]
    cov_full = len(full_corners())
    if notrun:
        out += [f"Full characterization: {len(notrun)} (row, view, corner) figures of the {cov_full}-corner set "
                "have not been run yet (`make characterize` resumes them).", ""]
    for block in dict.fromkeys(r.block for r in rows):
        out += [f"## {block} — {BLOCK_TITLE.get(block, '')}", "", "### Specification rows", ""]
        out += spec_table(block, rows, summ, notrun) + [""]
        mc = mc_table(block, rows, summ, recs)
        if mc:
            out += ["### Monte Carlo rows", "",
                    "Fixed seed (`spec/corners.yaml`: `monte_carlo`); σ with the sample convention the bench states. "
                    "Yield: fraction of parts whose own value is inside the limit (|x| ≤ limit for a 3σ row), "
                    "Gaussian from mean and σ. The σ interval is the two-sided 95 % chi-square interval at N; "
                    "'verdict holds' = the figure recomputed with the upper σ bound still meets the limit, i.e. a "
                    "larger sample would not turn this PASS into a FAIL (or the converse).", ""] + mc + [""]
        so = signoff_table(block, rows, summ, recs)
        if so:
            out += ["### Sign-off", ""] + so + [""]
        if block == "classab_buffer":
            out += ["### What a buffer user expects beyond the spec", ""] + buffer_user(summ, "schematic") + [""]
        pl = plots(block)
        if pl:
            out += ["### Plots", ""] + pl + [""]
    out += ["## Against the paper's Table V", "",
            f"Figures of the paper quoted from Table V of `{PAPER}` (Hu & Georgiou); ours from the results above.", ""]
    out += table_v(summ, "schematic") + [""]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.datasheet")
    ap.add_argument("--mode", default="ci")
    a = ap.parse_args(argv)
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
    recs = _records(RESULTS) + _records(CHAR / "results")
    sources = ["build/summary.json"] * bool(ci) + ["build/characterize/summary.json"] * bool(full)
    (DOCS / "datasheet.md").write_text(page(rows, summ, notrun, recs, a.mode, sources))
    print("datasheet: wrote docs/spec.md and docs/datasheet.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
