"""Issue 17: the recorded design attempts on the pixel's hold drift at 85 C under mismatch.

Each attempt is a change of the schematic netlist of isfet_pixel as rendered at a git revision
(`--base REV`: netlist/isfet_pixel.spice.in and spec/sizing.yaml of that commit; default the
work tree), simulated with the project's own
benches: the 30 s (and 60 s) hold Monte Carlo of `pixel.drift_mc` at both drift corners and the
Table IV staircase Monte Carlo of `pixel._staircase_chunk` at tt_mm 85 C, CI form (30 samples,
seed of spec/corners.yaml). Schematic view only: no attempt is drawn (docs/pixel.md, issue 17).

The attempts (docs/pixel.md, "Issue 17: hand analysis and attempts"):

  landed          the netlist as landed (the reference row)
  cs_x2           the landed topology with Cs doubled (six 15.66 um MIM units, 3.0 pF): the
                  storage node's time constant Cs/g_j doubles
  guard_20        the replica pfet MR (a copy of the ISFET, error e = ISFET/replica/mirror
                  mismatch, sigma 2.6 mV) replaced by a unity-gain guard buffer whose input is fg
                  itself: an nfet pair M5 (gate fg) / M6 (gate vxg, the storage node), W/L 20/10
                  each, long pfet mirror loads (four 1/16 devices in series a side), tail = the
                  replica's 100 nA mirror units. Cs, MS3, MS4 unchanged: in reset MS4 closes the
                  buffer into unity gain and Cs stores the buffer's own offset; in hold MS3 ties
                  its output to mid. The uncancelled error is the pair's offset, not e.
  guard_30        as guard_20 with the pair at W/L 30/10
  guard_20_cs_x2  guard_20 with Cs doubled
  guard_30_cs_x2  guard_30 with Cs doubled

The attempts were made on the replica design (revision b58dfc1); the guard buffer of
guard_30_cs_x2 is what landed (with MS4 at L 0.75, the charge-compensating MQ and 2/11 mirror
units), so on the landed tree only `landed` and `cs_x2` apply:

  python -m axtrode.benchlib.pixel_attempts --base b58dfc1      # the table of docs/pixel.md
  python -m axtrode.benchlib.pixel_attempts landed              # the landed design, same benches

Issue 36's attempts change the guard design as it was before the Cs multiplier landed, whose
rendered netlist is the fixture tests/cases/pixel_attempts/guard_pixel.spice: `cs_mult` and
`cs_mult_guard_20`, an active multiplication of Cs (MULT below). The second is what landed, with
beta 0.85 and MG6 re-nulled (spec/sizing.yaml):

  python -m axtrode.benchlib.pixel_attempts --base tests/cases/pixel_attempts/guard_pixel.spice \
      landed cs_mult cs_mult_guard_20
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

import yaml

from .. import netlist, ngspice
from ..corners import by_name, monte_carlo
from ..paths import BUILD, NETLIST, ROOT, SIZING_FILE
from . import pixel as px

OUT = BUILD / "attempts"

# guard buffer devices (attempts guard_*): the pair at W/L given per attempt, loads as below
LOAD_W, LOAD_L, LOAD_SERIES = 1.0, 16.0, 4
DIFF_LEN = 0.285      # um, drain/source diffusion length of the buffer's devices (as the kit's 1-finger cores)

# issue 36: an active multiplication of Cs. An amplifier y = A (mid - vxg) + its own level drives
# `units` of the Cs units' bottom plates instead of mid: while the loop holds vxg, a charge leaking
# across Cs moves mid by q / (Cs_mid + A Cs_y) instead of q / Cs, so tau = Cs/g_j grows by that
# factor. The amplifier: nfet pair MA1 (gate mid, drain a) / MA2 (gate vxg, drain y) on one 20 nA
# mirror unit taken from the guard's tail; pfet diode MA3 on a; MA4 mirrors a into y at ratio
# beta = W4/W3 < 1 (non-inverting: mid up -> y up); the rest of MA2's current flows in the pfet
# diode MA5 (series units), whose low current sets the gain A ~ (1 + beta)/2 x gm(MA1)/gm(MA5).
# Its offset only shifts y's level; its noise reaches mid through the Cs divider, fg not at all
# but through MS1's junction. The attempts are schematic copies; the design that landed draws it
# (docs/pixel.md, issue 36).
MULT = dict(units=3, pair=(2.0, 4.0), ma3=(1.0, 8.0), ma4=(0.8, 8.0), ma5=(0.42, 15.0, 2), tail_units=1)

ATTEMPTS = {
    "landed": dict(cs_units=None, pair=None),
    "cs_x2": dict(cs_units=6, pair=None),
    "guard_20": dict(cs_units=None, pair=(20.0, 10.0)),
    "guard_30": dict(cs_units=None, pair=(30.0, 10.0)),
    "guard_20_cs_x2": dict(cs_units=6, pair=(20.0, 10.0)),
    "guard_30_cs_x2": dict(cs_units=6, pair=(30.0, 10.0)),
    # issue 36 (on the landed guard design): the multiplier with the guard as landed (30/10), and
    # with the guard at 20/10, which frees the height its rows would need
    "cs_mult": dict(cs_units=None, pair=None, mult=MULT),
    "cs_mult_guard_20": dict(cs_units=None, pair=None, mult=MULT, guard=20.0),
}


class AttemptError(ValueError):
    pass


def _mos(name, d, g, s, b, w, l, kind):
    ad, pd = round(w * DIFF_LEN, 4), round(2 * (w + DIFF_LEN), 4)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_g5v0d10v5 w={w:g} l={l:g} "
            f"ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}\n")


def guard_buffer(w: float, l: float) -> str:
    """The unity-gain guard buffer: M5 (gate fg) on the diode side of the pfet mirror, M6 (gate
    vxg) on the output side, output vx; so vx follows fg when MS4 ties vxg to vx."""
    s = _mos("MG5", "o2", "fg", "gt", "vss", w, l, "nfet") + _mos("MG6", "vx", "vxg", "gt", "vss", w, l, "nfet")
    for side, drain in (("a", "o2"), ("b", "vx")):
        nodes = ["vdd"] + [f"l{side}{j}" for j in range(LOAD_SERIES - 1)] + [drain]
        for j in range(LOAD_SERIES):
            s += _mos(f"MGL{side}{j}", nodes[j + 1], "o2", nodes[j], "vdd", LOAD_W, LOAD_L, "pfet")
    return s


def cs_multiplier(text: str, m: dict, where: str, guard_w: float | None = None) -> str:
    """The netlist with the Cs multiplier of `m` (MULT), the guard's tail one mirror unit less and,
    given guard_w, the guard pair MG5 at guard_w (MG6 at the landed MG6/MG5 ratio)."""
    units = re.findall(r"(?m)^XCs_(\d+) vxg mid ", text)
    if len(units) < m["units"] + 1:
        raise AttemptError(f"{where}: {len(units)} offset-storage units 'XCs_<k> vxg mid': the multiplier needs more than {m['units']}")
    for k in units[-m["units"]:]:
        text = re.sub(rf"(?m)^XCs_{k} vxg mid ", f"XCs_{k} vxg y ", text)
    tail = re.search(r"(?m)^XMNR gt ibias vss vss (sky130_fd_pr__nfet_g5v0d10v5 .*) m=(\d+) mult=\d+$", text)
    if not tail or int(tail.group(2)) <= m["tail_units"]:
        raise AttemptError(f"{where}: no guard tail 'XMNR gt ibias vss vss ... m=<n>' with more than {m['tail_units']} units")
    n = int(tail.group(2)) - m["tail_units"]
    text = text.replace(tail.group(0), f"XMNR gt ibias vss vss {tail.group(1)} m={n} mult={n}")
    if guard_w is not None:
        g = {d: re.search(rf"(?m)^XM{d} \S+ \S+ gt vss sky130_fd_pr__nfet_g5v0d10v5 w=(\S+) l=(\S+) ", text) for d in ("G5", "G6")}
        if not all(g.values()):
            raise AttemptError(f"{where}: no guard pair 'XMG5/XMG6 ... gt vss' to resize")
        r = float(g["G6"].group(1)) / float(g["G5"].group(1))
        for d, w in (("G5", guard_w), ("G6", round(guard_w * r / 2, 3) * 2)):
            line = re.search(rf"(?m)^XM{d} .*$", text).group(0)
            text = text.replace(line, _mos(f"M{d}", *line.split()[1:5], w, float(g[d].group(2)), "nfet").strip())
    (pw, pl), (w3, l3), (w4, l4), (w5, l5, n5) = m["pair"], m["ma3"], m["ma4"], m["ma5"]
    amp = (f"* ---- attempt: Cs multiplier, y = A (mid - vxg) on {m['units']} Cs units\n"
           f"XMNA ta ibias vss vss {tail.group(1)} m={m['tail_units']} mult={m['tail_units']}\n"
           + _mos("MA1", "a", "mid", "ta", "vss", pw, pl, "nfet") + _mos("MA2", "y", "vxg", "ta", "vss", pw, pl, "nfet")
           + _mos("MA3", "a", "a", "vdd", "vdd", w3, l3, "pfet") + _mos("MA4", "y", "a", "vdd", "vdd", w4, l4, "pfet")
           + "".join(_mos(f"MA5{j}", "y" if j == n5 - 1 else f"y{j + 1}", "y", "vdd" if j == 0 else f"y{j}", "vdd",
                          w5, l5, "pfet") for j in range(n5)))
    return re.sub(r"(?m)^\.ends isfet_pixel", lambda _: amp + ".ends isfet_pixel", text)


def variant(text: str, name: str, where: str = "isfet_pixel netlist") -> str:
    """The netlist of attempt `name` from the rendered pixel netlist's text."""
    if name not in ATTEMPTS:
        raise AttemptError(f"{where}: unknown attempt '{name}' (one of {sorted(ATTEMPTS)})")
    a = ATTEMPTS[name]
    if a.get("mult"):
        return cs_multiplier(text, a["mult"], where, a.get("guard"))
    cs = re.findall(r"(?m)^XCs_\d+ vxg mid (sky130_fd_pr__cap_mim_m3_1 .*)$", text)
    if not cs:
        raise AttemptError(f"{where}: no offset-storage units 'XCs_<k> vxg mid' to change")
    if a["cs_units"]:
        text = re.sub(r"(?m)^XCs_\d+ vxg mid .*\n", "", text)
        units = "".join(f"XCs_{k + 1} vxg mid {cs[0]}\n" for k in range(a["cs_units"]))
        text = re.sub(r"(?m)^\.ends isfet_pixel", units + ".ends isfet_pixel", text)
    if a["pair"]:
        if not re.search(r"(?m)^XMR vx vxg vdd vdd ", text) or not re.search(r"(?m)^XMNR vx ibias ", text):
            raise AttemptError(f"{where}: no replica 'XMR vx vxg vdd vdd' / its mirror 'XMNR vx ibias' to replace")
        text = re.sub(r"(?m)^XMR vx vxg vdd vdd .*\n", "", text)
        text = re.sub(r"(?m)^XMNR vx ibias ", "XMNR gt ibias ", text)
        text = re.sub(r"(?m)^\.ends isfet_pixel", "* ---- attempt: guard buffer in place of the replica\n"
                      + guard_buffer(*a["pair"]) + ".ends isfet_pixel", text)
    return text


def base_text(rev: str | None = None) -> tuple[str, str]:
    """(rendered isfet_pixel netlist text, where) of the work tree, of a rendered netlist file
    `rev` (a committed fixture), or of git revision `rev` (its template and sizing file rendered
    the same way)."""
    if rev is None:
        base = netlist.render(px.CELL)
        return base.read_text(), str(base)
    if rev.endswith(".spice"):
        f = Path(rev) if Path(rev).is_absolute() else ROOT / rev
        if not f.is_file():
            raise AttemptError(f"--base {rev}: no such netlist file")
        return f.read_text(), str(f)
    show = lambda p: subprocess.run(["git", "show", f"{rev}:{p.relative_to(ROOT)}"], cwd=ROOT,
                                    capture_output=True, text=True)
    tpl, sz = show(NETLIST / f"{px.CELL}.spice.in"), show(SIZING_FILE)
    for r, what in ((tpl, "the pixel template"), (sz, "the sizing file")):
        if r.returncode:
            raise AttemptError(f"--base {rev}: cannot read {what}: {r.stderr.strip()}")
    where = f"{rev}:netlist/{px.CELL}.spice.in"
    return netlist.render_text(tpl.stdout, where, yaml.safe_load(sz.stdout)), where


def netlist_of(name: str, rev: str | None = None) -> Path:
    text, where = base_text(rev)
    OUT.mkdir(parents=True, exist_ok=True)
    tag = f"_{Path(rev).stem}" if rev else ""
    return netlist.publish(OUT / f"isfet_pixel_{name}{tag}.spice", variant(text, name, where))


def _drift(args):
    name, net, corner, hold = args
    c = by_name(corner)
    sl, r = px.drift_mc(c, net, monte_carlo()["ci_samples"], monte_carlo()["seed"], hold)
    st = px.drift_stats(sl, hold)
    per = st["per_window_mV_per_s"]
    return name, f"drift_{corner}_{hold:.0f}s", st["figure_mV_per_s"], [per[0], per[len(per) // 2], per[-1]], float(np.min(r))


def _stair(args):
    name, net, corner = args
    out = px._staircase_chunk(by_name(corner), net, monte_carlo()["ci_samples"], monte_carlo()["seed"])
    return name, {p: float(px.PH_MC_STAT[p][0](np.array(v))) for p, v in out.items()}


def run(names, rev=None, holds=(30.001,), workers=None):
    """{attempt: {figure: value}} over the drift corners and the staircase Monte Carlo corner."""
    workers = workers or max(1, ngspice.cores())
    nets = {n: netlist_of(n, rev) for n in names}      # every variant built once, before anything runs
    dj = [(n, nets[n], c, h) for n in names for c in monte_carlo()["drift_corners"] for h in holds]
    sj = [(n, nets[n], c) for n in names for c in px.ph_mc_corners()]
    res = {n: {} for n in names}
    with ProcessPoolExecutor(max_workers=workers) as ex:
        for n, key, fig, per, step in ex.map(_drift, dj):
            res[n][key] = fig
            res[n][key + "_windows_first_mid_last"] = per
            res[n][key + "_step_min_mV"] = step
        for n, figs in ex.map(_stair, sj):
            res[n].update(figs)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.benchlib.pixel_attempts")
    ap.add_argument("names", nargs="*", help=f"attempts (default all): {', '.join(ATTEMPTS)}")
    ap.add_argument("--base", help="git revision, or a rendered netlist file (*.spice), whose pixel "
                    "netlist the attempts change (default: the work tree)")
    a = ap.parse_args(argv)
    try:
        res = run(a.names or list(ATTEMPTS), a.base, holds=(30.001, 60.001))
    except AttemptError as e:
        print(f"pixel_attempts: {e}", file=sys.stderr)
        return 2
    for n, r in res.items():
        print(n, {k: (round(v, 3) if isinstance(v, float) else [round(x, 3) for x in v]) for k, v in r.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
