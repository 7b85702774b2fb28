"""The reset clocks' coupling to each row's pixel nets, column against pixel alone (issue 30).

The clocks' edges put charge on every net they couple to; on the floating gate and on the
guard's storage node that charge stays for the whole hold (the mid - fg offset that sets the
hold drift, benchlib/leaklaw). The column may add clock wiring beside a pixel, never coupling:
for every row k, clock phi1/phi1b and pixel net (fg, mid, vxg, vx, d, out), the coupling C in
build/pex/isfet_column.spice must not exceed the same pair's in build/pex/isfet_pixel.spice.

The nets are found by connectivity (the extraction names internal nets by position): fg is the
pin (fg<k> in the column), mid MS1's bulk (the pfet from fg to its own bulk), d the ISFET's
drain (the pfet gated by fg with source and bulk on vdd), vxg/vx MS4's two sides (the other pfet
on mid's well; vxg the one on a MIM plate), out the pin (pix<k>, a label, in the column).
"""
from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path

from .. import column as colmod
from .. import ngspice, results
from ..paths import BUILD
from . import leaklaw

BLOCK = "isfet_column"
PARAM = ("clock_coupling_excess", "fF")
CLOCKS = ("phi1", "phi1b")
NETS = ("fg", "mid", "vxg", "vx", "d", "out")
PEX = {"column": BUILD / "pex" / "isfet_column.spice", "pixel": BUILD / "pex" / "isfet_pixel.spice"}
ROWS = colmod.ROWS

_MOS = re.compile(r"(?im)^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_g5v0d10v5\b")
_MIM = re.compile(r"(?im)^X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b")
_CAP = re.compile(r"(?im)^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_SCALE = {"f": 1.0, "a": 1e-3, "p": 1e3}


class CouplingError(ValueError):
    pass


def _fF(tok: str, where: str) -> float:
    m = re.fullmatch(r"([-+\d.eE]+)([fap]?)", tok)
    if not m:
        raise CouplingError(f"{where}: capacitor value {tok!r} not understood")
    return float(m.group(1)) * (_SCALE[m.group(2)] if m.group(2) else 1e15)


def caps(text: str, where: str = "netlist") -> dict:
    """{frozenset({a, b}): fF} summed over the netlist's two-terminal C lines (extresist's .t/.n
    sub-nodes folded into their net)."""
    base = lambda n: n.lower().split(".t")[0].split(".n")[0]
    c = defaultdict(float)
    for a, b, v in _CAP.findall(text):
        c[frozenset((base(a), base(b)))] += _fF(v, where)
    return c


def pixel_nets(text: str, fg: str, out: str, where: str = "netlist") -> dict:
    """{name: net} of one pixel in a (flat) netlist, by connectivity from its fg and out."""
    low = lambda n: n.lower().split(".t")[0]
    mos = [tuple(low(x) for x in m[:4]) + (m[4],) for m in _MOS.findall(text)]
    fg, out = fg.lower(), out.lower()
    try:
        mid = low(leaklaw.ms1(text, fg)[0])          # MS1's well: the law's own rule
    except ngspice.SimError as e:
        raise CouplingError(f"{where}: {e}") from e
    dd = {(s if d == "vdd" else d) for d, g, s, b, k in mos if k == "p" and g == fg and b == "vdd" and "vdd" in (d, s)}
    if len(dd) != 1:
        raise CouplingError(f"{where}: pixel on {fg}: the ISFET's drain {sorted(dd)}: not exactly one")
    mim = {low(n) for p in _MIM.findall(text) for n in p}
    ms4 = {(d, s) for d, g, s, b, k in mos if k == "p" and b == mid and fg not in (d, s) and mid not in (d, s)}
    side = {(a, b) if a in mim else (b, a) for a, b in ms4 if (a in mim) != (b in mim)}
    if len(side) != 1:
        raise CouplingError(f"{where}: pixel on {fg}: MS4 (the pfet on mid's well from a MIM plate) {sorted(ms4)}")
    vxg, vx = side.pop()
    return {"fg": fg, "mid": mid, "vxg": vxg, "vx": vx, "d": dd.pop(), "out": out}


def table(text: str, rows, where: str = "netlist") -> dict:
    """{row: {(clock, net): fF}} for rows [(row, fg net, out net)]."""
    c = caps(text, where)
    out = {}
    for row, fg, o in rows:
        nets = pixel_nets(text, fg, o, where)
        out[row] = {(clk, n): c.get(frozenset((clk, nets[n])), 0.0) for clk in CLOCKS for n in NETS}
    return out


def excess(column_text: str, pixel_text: str, nrows: int = ROWS) -> tuple[float, dict]:
    """(the largest column - pixel coupling over rows, clocks and nets (fF), detail)."""
    ref = table(pixel_text, [(0, "fg", "out")], "pixel")[0]
    col = table(column_text, [(k, f"fg{k}", f"pix{k}") for k in range(1, nrows + 1)], "column")
    worst, at = None, None
    rows = {}
    for k, pairs in col.items():
        rows[k] = {f"{clk}-{n}": round(v - ref[(clk, n)], 4) for (clk, n), v in pairs.items()}
        for (clk, n), v in pairs.items():
            e = v - ref[(clk, n)]
            if worst is None or e > worst:
                worst, at = e, f"row {k} {clk}-{n}"
    det = dict(worst_at=at, pixel_fF={f"{c}-{n}": round(v, 4) for (c, n), v in ref.items()},
               excess_per_row_fF=rows)
    return worst, det


def bench(mode: str, view: str, net=None, corners=None) -> list:
    """The one record: the largest excess, held at max 0 fF (spec row)."""
    from .. import corners
    # a layout figure, no corner: in make characterize's one-corner jobs only the typical's holds it
    if view != "extracted" or not (corners.wanted("layout") or corners.wanted(corners.ci_corners()[0].name)):
        return []
    try:
        miss = [str(p) for p in PEX.values() if not p.is_file()]
        if miss:
            raise FileNotFoundError(f"no extracted netlist {miss}")
        val, det = excess(PEX["column"].read_text(), PEX["pixel"].read_text())
        return [results.record(BLOCK, PARAM[0], view, "layout", val, PARAM[1], **det)]
    except Exception as e:  # noqa: BLE001  (an unreadable netlist is a FAIL, never a pass)
        return [results.record(BLOCK, PARAM[0], view, "layout", None, PARAM[1], error=f"{type(e).__name__}: {e}")]


from ..bench import Bench  # noqa: E402

BENCHES = [Bench("column_coupling", BLOCK, bench, views=("extracted",))]
