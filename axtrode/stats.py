"""Statistics the benches share: the Monte Carlo figures and the local slope of a hold.

One place, so that two rows that say "abs(mean) + 3 sigma" compute the same thing (sigma with
ddof=1: the sample standard deviation of N draws).
"""
from __future__ import annotations

import math

import numpy as np


def sigma(x) -> float:
    x = np.asarray(x, float)
    if x.size < 2:
        raise ValueError(f"a Monte Carlo statistic needs >= 2 samples, got {x.size}")
    return float(np.std(x, ddof=1))


def abs_mean_3sigma(x) -> float:
    """abs(mean) + 3 sigma: the 3-sigma bound of a signed quantity held to a max on its size."""
    x = np.asarray(x, float)
    return abs(float(np.mean(x))) + 3 * sigma(x)


def mean_plus_3sigma(x) -> float:
    """mean + 3 sigma: the upper 3-sigma edge of a quantity held to a max."""
    x = np.asarray(x, float)
    return float(np.mean(x)) + 3 * sigma(x)


def edge_3sigma(x, centre: float = 0.0) -> float:
    """mean +/- 3 sigma, the edge farther from `centre`: a quantity held inside min..max."""
    x = np.asarray(x, float)
    m, s = float(np.mean(x)), sigma(x)
    lo, hi = m - 3 * s, m + 3 * s
    return lo if abs(lo - centre) > abs(hi - centre) else hi


# ---------------------------------------------------------------- local slope of a hold
def windows(start: float, end: float, width: float) -> list[tuple[float, float]]:
    """[start, end] cut into the fewest equal windows no wider than `width`."""
    if not end > start or not width > 0:
        raise ValueError(f"bad hold window: {start}..{end} s in windows of {width} s")
    n = max(1, math.ceil((end - start) / width - 1e-9))
    w = (end - start) / n
    return [(start + i * w, start + (i + 1) * w) for i in range(n)]


def window_slopes(t, v, wins, edges=(), guard: float = 0.0) -> np.ndarray:
    """Least-squares slope of v(t) (unit of v per unit of t) over each window (a, b) of `wins`,
    leaving out the samples within `guard` of any of `edges` (either side: a switch's injection
    spike is not a drift, and the exclusion stays symmetric about a window centred on it). A
    window with fewer than 10 samples left is an error."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    keep = np.ones(t.shape, bool)
    for e in edges:
        keep[np.abs(t - e) < guard] = False
    out = []
    for a, b in wins:
        m = keep & (t >= a - 1e-12) & (t <= b + 1e-12)
        if m.sum() < 10:
            raise ValueError(f"fit window {a:g}..{b:g} s: {int(m.sum())} samples")
        out.append(np.polyfit(t[m] - (a + b) / 2, v[m], 1)[0])
    return np.array(out)


def local_slopes(t, v, start: float, end: float, width: float = 1.0, grid: float = 1e-3) -> np.ndarray:
    """Slope (unit of v per s) of a least-squares line in each window of windows(start, end,
    width). v may be 1-D (one waveform) or 2-D (one waveform per column, same t). Each window is
    resampled on a uniform grid first: the solver's points bunch at edges and would weight them."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    one = v.ndim == 1
    v = v[:, None] if one else v
    if t[0] > start + grid or t[-1] < end - grid:
        raise ValueError(f"waveform covers {t[0]:g}..{t[-1]:g} s, the hold asks {start:g}..{end:g} s")
    out = []
    for a, b in windows(start, end, width):
        tg = np.arange(a, b + grid / 2, grid)
        out.append([window_slopes(tg, np.interp(tg, t, v[:, k]), [(tg[0], tg[-1])])[0] for k in range(v.shape[1])])
    s = np.array(out)             # windows x waveforms
    return s[:, 0] if one else s


def worst_local(slopes) -> tuple[float, int]:
    """(largest |slope|, its window index) of one waveform's local slopes."""
    s = np.abs(np.asarray(slopes, float))
    i = int(np.argmax(s))
    return float(s[i]), i


def worst_local_mc(slopes) -> tuple[float, int, np.ndarray]:
    """Monte Carlo hold drift at every instant: per window abs(mean) + 3 sigma over the samples
    (slopes: windows x samples); returns (the largest, its window, the per-window figures)."""
    s = np.asarray(slopes, float)
    per = np.array([abs_mean_3sigma(row) for row in s])
    i = int(np.argmax(per))
    return float(per[i]), i, per
