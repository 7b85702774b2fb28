"""Planted fault of the differential read-out (issue 10), that only the differential checks see.

diff_ref_cf_missized: the reference pixel's Cf mis-sized -- one of its N Cf units deleted
(XCf_N in the isfet_refpixel subcircuit of the rendered isfet_diff netlist; the sensing pixel
untouched). Every single-ended check of isfet_pixel (and of the sensing front-end) is blind to it,
since the sensing path is unchanged and the reference pixel is never read alone; its gain
Cp/Cf rises by N/(N-1), so the electrode's common tone no longer cancels:
re_tone_rejection (diff_ac, tt_27C_3v3) must fail. Caught when the check PASSES on the real
netlist and FAILS on the faulted copy.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from .. import diff as dd
from .. import spec
from ..benchlib import diff as D
from ..corners import by_name
from ..faults import Fault


def _row(param):
    return next(r for r in spec.load() if r.key == (dd.CELL, param))


def _passes(recs, param):
    row = _row(param)
    got = [r for r in recs if r["parameter"] == param]
    return bool(got) and all(r["value"] is not None and "error" not in r and row.holds(r["value"]) for r in got)


def missize_ref_cf(text: str) -> str:
    """Delete the last Cf unit of the isfet_refpixel subcircuit only."""
    m = re.search(rf"(?ims)^\.subckt\s+{dd.REFPIXEL}\b.*?^\.ends\s+{dd.REFPIXEL}\s*$", text)
    if not m:
        raise ValueError(f"no .subckt {dd.REFPIXEL} in the read-out netlist")
    body = m.group(0)
    units = re.findall(r"(?im)^XCf_(\d+)\s", body)
    if len(units) < 2:
        raise ValueError("reference pixel: fewer than 2 Cf units")
    last = max(map(int, units))
    new = re.sub(rf"(?im)^XCf_{last}\s.*$\n?", "", body)
    return text[:m.start()] + new + text[m.end():]


def _ref_cf():
    real = dd.render()
    c = by_name("tt_27C_3v3")
    ok_real = _passes(D.bench_ac_nominal("ci", "schematic", net=real, corners=[c]), "re_tone_rejection")
    with tempfile.TemporaryDirectory() as d:
        bad = Path(d) / f"{dd.CELL}.spice"
        bad.write_text(missize_ref_cf(real.read_text()))
        ok_bad = _passes(D.bench_ac_nominal("ci", "schematic", net=bad, corners=[c]), "re_tone_rejection")
    return ok_real and not ok_bad


FAULTS = [
    Fault("diff_ref_cf_missized", "diff_ac re_tone_rejection", _ref_cf,
          "delete the last XCf unit of isfet_refpixel in the rendered isfet_diff netlist (reference Cf x (N-1)/N)"),
]
