"""Issue 43: the recorded attempts on the guard buffer's hold loop margin and its offset.

In hold the guard buffer (MG5 gate fg / MG6 gate vxg, 80 nA tail on issue 36's design) drives mid
through MS3; Cs and the Cs multiplier close its loop onto vxg. Its margin (hold_loop_phase_margin,
limit 45 deg) was 41.9 deg at ff -40 C 3.6 V with Cp 0.8x (schematic), and the hold's end point
(hold_endpoint_drift_mc, k x (|mean| + 3 sigma) of the guard's offset E, limit 1 mV/s) 1.17 mV/s.
Each attempt is a text change of the rendered schematic netlist of a revision (`--base`, default
5279205, issue 36's design), measured with the project's benches: the hold loop's least margin over
Cp 0.8/1/1.2 x at ff_-40C_3v6 (pixel_holdloop.bench_hold_loop) and E over 100 Monte Carlo samples at
tt_mm 85 C 3.3 V (pixel_holdloop.endpoint_samples, seed of spec/corners.yaml), k = 0.33 /s.

  landed          the base as it is
  tail_60         the guard's tail 3 units (60 nA)
  tail_100/120/160  the guard's tail 5/6/8 units of 20 nA (schematic only: the mirror's 16 slots are full)
  pair_20_7       the pair at W/L 20/7 (0.7 x the gate area)
  pair_20_5       the pair at W/L 20/5
  pair_40_5       the pair at W/L 40/5 (the gate area of 20/10)
  loads_w05       the pfet loads at W 0.5 (the mirror node's pole 2x higher; same offset share)
  gt_cap_0.3p     an ideal 0.3 pF from the tail node gt to vss (concept only: no such element is drawn)
  d1              what landed (issue 43): unit 25 nA, reference and ISFET load 4 units, OTA tail 1,
                  guard tail 6 (150 nA), multiplier tail 1; MG6 as the base
  d1_null         d1 with MG6 at 19.76 um (the Monte Carlo mean of E nulled)

  python -m axtrode.benchlib.pixel_guard_attempts [--base REV] [names...]
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import netlist, stats
from ..corners import by_name, monte_carlo
from ..paths import BUILD
from . import pixel_attempts as pa
from . import pixel_holdloop as hl

OUT = BUILD / "attempts"
BASE = "tests/cases/pixel_attempts/issue36_pixel.spice"   # 5279205 rendered (issue 36's design)
PM_CORNER, E_CORNER, E_SAMPLES, K = "ff_-40C_3v6", "tt_85C_3v3", 100, 0.33


class AttemptError(ValueError):
    pass


def _units(t, dev, m, where):
    new, n = re.subn(rf"(?m)^(X{dev} \S+ ibias vss vss .*) m=\d+ mult=\d+$", rf"\g<1> m={m} mult={m}", t)
    if n != 1:
        raise AttemptError(f"{where}: no mirror 'X{dev} ... m=<n> mult=<n>'")
    return new


def _pair(t, w5, w6, l, where):
    for d, w in (("MG5", w5), ("MG6", w6)):
        t, n = re.subn(rf"(?m)^(X{d} \S+ \S+ gt vss sky130_fd_pr__nfet_g5v0d10v5) w=\S+ l=\S+ ", rf"\g<1> w={w:g} l={l:g} ", t)
        if n != 1:
            raise AttemptError(f"{where}: no guard device 'X{d} ... gt vss'")
    return t


def _w6(t, where):
    m = re.search(r"(?m)^XMG6 .*\bw=(\S+)", t)
    if not m:
        raise AttemptError(f"{where}: no guard device 'XMG6'")
    return float(m.group(1))


def variant(text: str, name: str, where: str = "isfet_pixel netlist") -> str:
    t = text
    if name == "landed":
        return t
    if name.startswith("tail_"):
        return _units(t, "MNR", int(name.split("_")[1]) // 20, where)
    if name.startswith("pair_"):
        _, w, l = name.split("_")
        r = _w6(t, where) / 20.0
        return _pair(t, float(w), round(float(w) * r, 3), float(l), where)
    if name == "loads_w05":
        new, n = re.subn(r"(?m)^(XMGL\S+ .*sky130_fd_pr__pfet_g5v0d10v5) w=\S+ ", r"\1 w=0.5 ", t)
        if n == 0:
            raise AttemptError(f"{where}: no guard loads 'XMGL...'")
        return new
    if name == "gt_cap_0.3p":
        return t.replace(".ends isfet_pixel", "* concept only: an ideal capacitor\ncgtx gt vss 0.3p\n.ends isfet_pixel")
    if name in ("d1", "d1_null"):
        for dev, m in (("MNB", 4), ("MN0", 4), ("MNT", 1), ("MNR", 6), ("MNA", 1)):
            t = _units(t, dev, m, where)
        if name == "d1_null":
            t, n = re.subn(r"(?m)^(XMG6 \S+ \S+ gt vss sky130_fd_pr__nfet_g5v0d10v5) w=\S+ ", r"\1 w=19.76 ", t)
            if n != 1:
                raise AttemptError(f"{where}: no guard device 'XMG6'")
        return t
    raise AttemptError(f"{where}: unknown attempt '{name}' (one of {NAMES})")


NAMES = ["landed", "tail_60", "tail_100", "tail_120", "tail_160", "pair_20_7", "pair_20_5", "pair_40_5",
         "loads_w05", "gt_cap_0.3p", "d1", "d1_null"]


def _one(args):
    name, net = args
    pm = hl.bench_hold_loop("ci", "schematic", net, [by_name(PM_CORNER)])
    e, _ = hl.endpoint_samples(by_name(E_CORNER), net, E_SAMPLES, monte_carlo()["seed"], workers=1)
    return name, dict(hold_pm_deg=pm[0]["value"], e_mean_mV=float(np.mean(e)), e_sigma_mV=stats.sigma(e),
                      endpoint_mV_per_s=K * stats.abs_mean_3sigma(e))


def run(names, rev=BASE, workers=2):
    text, where = pa.base_text(rev)
    OUT.mkdir(parents=True, exist_ok=True)
    nets = {n: netlist.publish(OUT / f"isfet_pixel_guard_{n}_{Path(rev).stem}.spice", variant(text, n, where)) for n in names}
    with ProcessPoolExecutor(max_workers=workers) as ex:
        return dict(ex.map(_one, [(n, nets[n]) for n in names]))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.benchlib.pixel_guard_attempts")
    ap.add_argument("names", nargs="*", help=f"attempts (default all): {', '.join(NAMES)}")
    ap.add_argument("--base", default=BASE, help="git revision or rendered netlist whose pixel the attempts change")
    a = ap.parse_args(argv)
    try:
        res = run(a.names or NAMES, a.base)
    except (AttemptError, pa.AttemptError) as e:
        print(f"pixel_guard_attempts: {e}", file=sys.stderr)
        return 2
    for n, r in res.items():
        print(n, {k: (None if v is None else round(v, 3)) for k, v in r.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
