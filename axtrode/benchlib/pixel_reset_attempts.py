"""Issue 43: the recorded design attempts on the pixel's reset (power-up and after a hold).

After the 100 us reset window the next hold drifts 4.5-6.7 mV/s (power-up) and 1.6-3.6 mV/s
(after a 60 s hold), CI form, against 1 mV/s (rows powerup_drift_mc, reset_after_hold_drift_mc).
The cause is the Cs multiplier's output `y`: Cs_y (1.5 pF) must hold vxg - y_eq at the end of the
reset, y_eq = y0 - A E the multiplier's own output for the guard's offset E, and a charge left
wrong there comes back on mid as (y_end - y_eq) / (1 + A) in the hold. During the supply ramp y
rises above y_eq; it comes down by the small current MA2 draws beyond MA4 and MA5, (1 - beta) x 10
nA ~ 1.5 nA, ~1 mV/us on 1.5 pF, and then settles with tau ~ A Cs_y / gm ~ A x 12 us.

Each attempt is a change of the rendered schematic netlist of isfet_pixel (text surgery, as
pixel_attempts does), measured with the project's own benches, schematic, CI form (30 samples,
seed of spec/corners.yaml) at tt_mm 85 C 3.3 V:
  - the two rows' figures from pixel_powerup's deck (power-up, 100 us reset, 60 s hold, 100 us
    reset, 30 s hold);
  - the Table IV staircase over the same Monte Carlo (pixel._staircase_chunk), which the
    multiplier is there for (issue 36);
  - `ring_mV`: one nominal pixel (tt 85 C) from power-up (pixel_powerup's ramp and 100 us reset),
    the peak-to-peak of the guard's output vx over 0.5..1 ms of the hold: a loop that rings in hold
    shows here (a settled loop gives ~0); one that rings is not held further.

  landed            the netlist as landed (the reference row)
  no_multiplier     every Cs unit on mid, MA1..MA5 and their tail removed, the tail unit back to
                    the guard (issue 17's storage with the 20/10 guard): y is gone
  mult_tail_x2      the multiplier's tail two units, one taken from the guard (3 units, 60 nA):
                    twice the slew and gm at the same quiescent current
  mult_tail_x5      the multiplier's tail five units (100 nA, +80 nA: no mirror slot is free, a
                    schematic-only bound on what current buys)
  beta_070          MA4 0.70/8 (beta 0.70): MA2's excess over MA4 doubles, A halves
  beta_050_ma5      MA4 0.50/8 and MA5 two 1/8 (beta 0.50, a wider diode): A ~ 2
  y_follower        an nfet source follower (2/4, gate y, drain vdd, its own 20 nA unit taken
                    from the guard's tail) drives Cs_y, so y itself carries only its parasitics

  python -m axtrode.benchlib.pixel_reset_attempts [names...]
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import netlist, ngspice
from ..corners import by_name, monte_carlo
from ..paths import BUILD
from . import pixel as px
from . import pixel_powerup as pu

OUT = BUILD / "attempts"
CORNER = "tt_85C_3v3"
RING_DECK_S = 1e-3


class AttemptError(ValueError):
    pass


def _sub(text: str, pat: str, rep: str, where: str, what: str) -> str:
    new, n = re.subn(pat, rep, text, flags=re.M)
    if n == 0:
        raise AttemptError(f"{where}: no {what} to change")
    return new


def _units(text: str, dev: str, m: int, where: str) -> str:
    return _sub(text, rf"^(X{dev} \S+ ibias vss vss .*) m=\d+ mult=\d+$", rf"\g<1> m={m} mult={m}", where,
                f"mirror 'X{dev} ... m=<n> mult=<n>'")


def _tail_of(text: str, dev: str, where: str) -> int:
    m = re.search(rf"(?m)^X{dev} \S+ ibias vss vss .* m=(\d+) mult=\d+$", text)
    if not m:
        raise AttemptError(f"{where}: no mirror 'X{dev} ... m=<n>'")
    return int(m.group(1))


def variant(text: str, name: str, where: str = "isfet_pixel netlist") -> str:
    g = _tail_of(text, "MNR", where)
    if name == "landed":
        return text
    if name == "no_multiplier":
        text = _sub(text, r"^(XCs_\d+) vxg y ", r"\1 vxg mid ", where, "multiplied Cs unit 'XCs_<k> vxg y'")
        text = _sub(text, r"^XMA\d+ .*\n", "", where, "multiplier device 'XMA<k>'")
        text = _sub(text, r"^XMNA .*\n", "", where, "multiplier tail 'XMNA'")
        return _units(text, "MNR", g + 1, where)
    if name == "mult_tail_x2":
        return _units(_units(text, "MNA", 2, where), "MNR", g - 1, where)
    if name == "mult_tail_x5":
        return _units(text, "MNA", 5, where)
    if name == "beta_070":
        return _sub(text, r"^(XMA4 y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5) w=\S+", r"\1 w=0.7", where, "MA4")
    if name == "beta_050_ma5":
        text = _sub(text, r"^(XMA4 y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5) w=\S+", r"\1 w=0.5", where, "MA4")
        return _sub(text, r"^(XMA5\d .*sky130_fd_pr__pfet_g5v0d10v5) w=\S+ l=\S+", r"\1 w=1 l=8", where, "MA5")
    if name == "y_follower":
        text = _sub(text, r"^(XCs_\d+) vxg y ", r"\1 vxg yf ", where, "multiplied Cs unit 'XCs_<k> vxg y'")
        mna = re.search(r"(?m)^XMNA ta ibias vss vss (\S+ .*) m=\d+ mult=\d+$", text)
        if not mna:
            raise AttemptError(f"{where}: no multiplier tail 'XMNA' to copy")
        add = (f"XMNF yf ibias vss vss {mna.group(1)} m=1 mult=1\n"
               "XMF vdd y yf vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57\n")
        text = _units(text, "MNR", g - 1, where)
        return text.replace(".ends isfet_pixel", add + ".ends isfet_pixel")
    raise AttemptError(f"{where}: unknown attempt '{name}' (one of {NAMES})")


NAMES = ["landed", "no_multiplier", "mult_tail_x2", "mult_tail_x5", "beta_070", "beta_050_ma5", "y_follower"]


def netlist_of(name: str, rev: str | None = None) -> Path:
    """The attempt's netlist from revision `rev` (a git revision or a rendered netlist file, as
    pixel_attempts.base_text; None: the work tree)."""
    from .pixel_attempts import base_text
    text, where = base_text(rev)
    OUT.mkdir(parents=True, exist_ok=True)
    tag = f"_{Path(rev).stem}" if rev else ""
    return netlist.publish(OUT / f"isfet_pixel_reset_{name}{tag}.spice", variant(text, name, where))


def _powerup(args):
    name, net = args
    mc = monte_carlo()
    got = pu.chunk(by_name(CORNER), net, mc["ci_samples"], mc["seed"])
    figs = {}
    for (param, _), hold in zip(pu.PARAMS, ("first", "second")):
        st = px.drift_stats(got[hold][0], pu.ROW_END)
        figs[param] = st["figure_mV_per_s"]
        figs[param + "_first_window"] = st["per_window_mV_per_s"][0]
    figs["step_response_min_mV"] = float(np.min(got["resp"]))
    return name, figs


def _stair(args):
    name, net = args
    mc = monte_carlo()
    out = px._staircase_chunk(by_name(CORNER), net, mc["ci_samples"], mc["seed"])
    return name, {p: float(px.PH_MC_STAT[p][0](np.array(v))) for p, v in out.items()}


def _ring(args):
    """Peak-to-peak of vx over 0.5..1 ms of a hold that follows power-up (pixel_powerup's ramp:
    supplies, ibias and re 0 -> value in 10 us, phi1 high until 110 us): a loop that rings there
    would make the Monte Carlo decks crawl at the ringing's time step."""
    name, net = args
    c = by_name(CORNER)
    run = f"pixel_reset_ring_pu_{name}{px._tag(net)}"
    t_open = pu.RAMP_S + pu.RESET_S
    clk = (f"vp1 vphi1 0 pwl(0 0 {pu.RAMP_S:g} {c.vdd:g} {t_open:g} {c.vdd:g} {t_open + pu.EDGE_S:g} 0)\n"
           f"vp1b vphi1b 0 pwl(0 0 {t_open:g} 0 {t_open + pu.EDGE_S:g} {c.vdd:g})\n")
    deck = (px.header(c, net, ramp_s=pu.RAMP_S) + px.LEAK_OPTS_ROBUST + clk +
            f"vre re 0 pwl(0 0 {pu.RAMP_S:g} {pu.RE_V:g})\n" + px.pixel(1, ramp_s=pu.RAMP_S) +
            f".control\nset wr_singlescale\ntran 0.1u {RING_DECK_S:g} 0 1u\nwrdata ring.txt v(x1.xw.vx)\n.endc\n.end\n")
    ngspice.run(deck, run)
    d = px._wr(px.SIM_DIR / run / "ring.txt")
    if d[-1, 0] < RING_DECK_S * 0.999:
        raise ngspice.SimError(f"{run}: transient stopped at {d[-1, 0]:g} s")
    m = d[:, 0] > 0.5e-3
    return name, {"ring_mV": float((d[m, 1].max() - d[m, 1].min()) * 1e3)}


RING_MAX_MV = 10.0   # a variant whose guard output rings more than this in hold is not held further:
                    # its Monte Carlo decks would crawl at the ringing's time step (y_follower: 332 mV)


def run(names, workers=None, rev=None):
    """{attempt: {figure: value}}: the ring deck of every attempt first; the hold and staircase
    Monte Carlo of those that do not ring. A deck that fails is written under `errors`."""
    workers = workers or max(1, ngspice.cores())
    nets = {n: netlist_of(n, rev) for n in names}
    res = {n: {} for n in names}
    errors = []

    def collect(jobs):
        for n, j in jobs:
            try:
                res[n].update(j.result()[1])
            except Exception as e:  # noqa: BLE001 -- an attempt that does not run is written so
                errors.append(f"{n}: {type(e).__name__}: {e}")
    with ProcessPoolExecutor(max_workers=workers) as ex:
        collect([(n, ex.submit(_ring, (n, nets[n]))) for n in names])
        calm = [n for n in names if res[n].get("ring_mV", 1e9) <= RING_MAX_MV]
        for n in names:
            if n not in calm:
                res[n]["not_held"] = f"guard output rings in hold ({res[n].get('ring_mV')} mV p-p > {RING_MAX_MV:g})"
        collect([(n, ex.submit(f, (n, nets[n]))) for f in (_powerup, _stair) for n in calm])
    if errors:
        res["errors"] = errors
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.benchlib.pixel_reset_attempts")
    ap.add_argument("names", nargs="*", help=f"attempts (default all): {', '.join(NAMES)}")
    ap.add_argument("--base", help="git revision or rendered netlist whose pixel the attempts change (default: "
                    "the work tree); the table of docs/pixel.md: tests/cases/pixel_attempts/issue36_pixel.spice")
    a = ap.parse_args(argv)
    try:
        res = run(a.names or NAMES, rev=a.base)
    except AttemptError as e:
        print(f"pixel_reset_attempts: {e}", file=sys.stderr)
        return 2
    for n, r in res.items():
        if n == "errors":
            print("errors:", *r, sep="\n  ")
            continue
        print(n, {k: (round(v, 3) if isinstance(v, float) else v) for k, v in r.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
