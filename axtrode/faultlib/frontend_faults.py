"""Planted faults of the isfet_frontend netlist (a documented text substitution of the rendered
real netlist, never a hand-kept copy); the real front-end bench must PASS the row on the real
netlist and FAIL it on the faulted one.

frontend_no_isolation: the isolation pfet XMISO deleted and the buffer input put straight on
    the pixel output (`buf_in` -> `pix_out`). The buffer's negative input conductance near
    30 kHz then sustains a limit cycle with the pixel in the sense phase (axtrode/sizing/
    frontend.py) -> the end-to-end pH linearity (frontend_ph_step, tt_27C_3v3) must fail.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from .. import frontend as fe
from .. import spec
from ..benchlib import frontend as fb
from ..corners import by_name
from ..faults import Fault


def no_isolation(text: str) -> str:
    top = re.search(rf"(?ims)^\.subckt\s+{fe.CELL}\b.*?^\.ends", text)
    if not top:
        raise ValueError(f"no .subckt {fe.CELL}")
    body, k = re.subn(r"(?im)^XMISO\s.*$\n?", "", top.group(0))
    if k != 1:
        raise ValueError("front-end netlist: isolation pfet XMISO not found")
    body, n = re.subn(r"\bbuf_in\b", "pix_out", body)
    if n < 1:
        raise ValueError("front-end netlist: no buf_in net")
    return text[:top.start()] + body + text[top.end():]


def _passes(recs, param):
    row = next(r for r in spec.load() if r.key == (fe.CELL, param))
    got = [r for r in recs if r["parameter"] == param]
    return bool(got) and all(r["value"] is not None and "error" not in r and row.holds(r["value"]) for r in got)


def _plant(subst, fn, param, corner):
    c = by_name(corner)
    real = fe.render()
    ok_real = _passes(fn(c, real, "schematic"), param)
    with tempfile.TemporaryDirectory() as d:
        bad = Path(d) / f"{fe.CELL}_fault.spice"
        bad.write_text(subst(real.read_text()))
        ok_bad = _passes(fn(c, bad, "schematic"), param)
    return ok_real and not ok_bad


FAULTS = [
    Fault("frontend_no_isolation", "frontend_ph_step ph_linearity_error at tt_27C_3v3",
          lambda: _plant(no_isolation, fb._ph, "ph_linearity_error", "tt_27C_3v3"),
          "XMISO deleted, buffer input on the pixel output (the 37 kHz limit cycle returns)"),
]
