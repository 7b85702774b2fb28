"""The hold-drift law: a second measurement of every hold-drift figure (issue 30).

In hold the only junction on a pixel's floating gate is MS1's fg-side drain, in MS1's own
n-well on `mid`; with MS1 off (phi1b at VDD) its junction and its channel together pass a
current g (V(mid) - V(fg)) onto fg, and the loop holds fg, so the charge lands on Cf:

    d(out)/dt = -k (V(mid) - V(fg)),   k = g / Cf.

g is measured per corner on the netlist's own MS1 alone (found by connectivity: the pfet with
one terminal on fg and its bulk on the other), by one .op of two copies at the bench's fg level
with mid 1 mV above and below it; Cf is the design value (spec/sizing.yaml). A hold bench saves
V(mid) - V(fg) beside its output, `predict` turns the windows' means into slopes, and `check`
holds the bench's figure to the figure the same statistic gives on the predicted slopes. The two
share only the hold waveform: the slope comes from the output, the prediction from the storage
node and a device measured apart. Measured agreement (ff_85C_3v6, 2026-12-17): the column's rows
within 3 % (schematic) and 4 % (extracted); k = 0.329 /s at 85 C in every process section (the
junction model has no process corner), ~1e-3 of that at 27 C.
"""
from __future__ import annotations

import re

import numpy as np

from .. import netlist, ngspice
from ..corners import Corner

DELTA_V = 1e-3        # mid - fg of the two copies (+/-): the junction is linear there (kT/q = 31 mV)
# agreement: within REL of the larger figure, or within FLOOR (mV/s) where both sit at the
# windows' fitting floor (~0.003 mV/s at 27 C and -40 C, where nothing leaks); a factor of 2 off
# (or a sign, or min for max) at any figure above 0.04 mV/s fails
REL = 0.25
FLOOR = 0.02

_PFET = re.compile(r"(?im)^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__pfet_g5v0d10v5\b[^\n]*)$")


def _base(n: str) -> str:
    return n.lower().split(".t")[0]


def ms1(text: str, fg: str = "fg") -> tuple[str, str]:
    """(mid net, the device's model and parameters) of the switch on the floating gate `fg` in
    a netlist text (rendered or extracted names): the one pfet with a drain or source on fg and
    its bulk on its other drain/source. Exactly one, else SimError."""
    hits = []
    for _n, d, _g, s, b, model in _PFET.findall(text):
        for x, y in ((d, s), (s, d)):
            if _base(x) == fg.lower() and _base(y) == _base(b):
                hits.append((y, model.strip()))
    if len(hits) != 1:
        raise ngspice.SimError(f"cannot identify the switch on {fg} (a pfet from {fg} to its own bulk): {hits}")
    return hits[0]


VFG_STEP = 0.01       # fg level rounded to this (V): the decks of one corner (each Monte Carlo
                      # deck's mean fg) become one cached deck. Within 10 mV g moves only by the
                      # .op's resolution, steps of ~4e-16 S (+/-0.5 % at 85 C: 2.70 / 2.71 / 2.72 V
                      # gave 9.389 / 9.346 / 9.302e-14 S, 2026-12-17), far inside REL


def conductance(c: Corner, model: str, vfg: float, name: str) -> float:
    """g (S) of the switch between mid and fg at the corner, phi1b at VDD, fg at vfg (rounded
    to VFG_STEP)."""
    vfg = round(round(vfg / VFG_STEP) * VFG_STEP, 6)
    deck = (f"* MS1 leak conductance at {c.name}\n{ngspice.corner_header(c)}"
            ".option gmin=1e-22 abstol=1e-20 reltol=1e-6\n"
            f"vg g 0 dc {c.vdd:g}\nvfa fa 0 dc {vfg:.6g}\nvfb fb 0 dc {vfg:.6g}\n"
            f"vma ma 0 dc {vfg + DELTA_V:.6g}\nvmb mb 0 dc {vfg - DELTA_V:.6g}\n"
            f"xa fa g ma ma {model}\nxb fb g mb mb {model}\n"
            ".control\nop\nlet law_g = (i(vfa) - i(vfb)) / 2e-3\nprint law_g\n.endc\n.end\n")
    m, _ = ngspice.run(deck, name)
    g = m.get("law_g")
    if g is None:
        raise ngspice.SimError(f"{name}: no conductance printed")
    return float(g)


def k_per_s(c: Corner, model: str, vfg: float, name: str) -> dict:
    """{'k_per_s', 'g_S', 'vfg_V', 'cf_fF'}: k = g/Cf of the switch `model` (ms1's) at corner c,
    fg at vfg, Cf the design value of spec/sizing.yaml."""
    cf = netlist.sizes()["pixel"]["cf_fF"]
    g = conductance(c, model, vfg, name)
    return {"k_per_s": g / (cf * 1e-15), "g_S": g, "vfg_V": round(vfg, 4), "cf_fF": cf}


def window_means(t, v, wins, offset: float = 0.0) -> np.ndarray:
    """Mean of v (any unit) over each window (a, b) of t - offset, on a 1 ms grid."""
    out = []
    for a, b in wins:
        tg = np.arange(a, b, 1e-3) + offset
        out.append(float(np.mean(np.interp(tg, t, v))))
    return np.array(out)


def predict(k: float, dmid_mV) -> np.ndarray:
    """Slopes (mV/s) the law gives for mean(mid - fg) (mV) of each window."""
    return -k * np.asarray(dmid_mV, float)


def check(measured: float | None, predicted: float | None, rel: float = REL, floor: float = FLOOR) -> str | None:
    """None when the figure and the law's agree (|a - b| <= max(rel * max(|a|, |b|), floor));
    else the error a record carries (a figure two methods disagree on is not a measurement)."""
    if measured is None or predicted is None or not np.isfinite(measured) or not np.isfinite(predicted):
        return f"law cross-check not made (figure {measured}, law {predicted})"
    d = abs(measured - predicted)
    if d <= max(rel * max(abs(measured), abs(predicted)), floor):
        return None
    return (f"law cross-check: figure {measured:.4g} mV/s, the law -k (mid - fg) gives {predicted:.4g} mV/s "
            f"(allowed {max(rel * max(abs(measured), abs(predicted)), floor):.3g})")
