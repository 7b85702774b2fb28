"""Planted faults of the isfet_frontend netlist (a documented text substitution of the rendered
real netlist, never a hand-kept copy); the real front-end bench must PASS the row on the real
netlist and FAIL it on the faulted one.

frontend_iso_gate_on_vdd: the isolation pfet XMISO's gate tied to vdd instead of vss (a wiring
    slip on a device whose gate goes to a rail): the switch is off, the buffer input floats on
    leakage, and the end-to-end pH sensitivity (frontend_ph_step, tt_27C_3v3) must fail.

Not a fault any more: XMISO deleted and the buffer input put straight on the pixel output
(`no_isolation` below). It stopped a ~37 kHz limit cycle of the first buffer (axtrode/sizing/
frontend.py); the buffer re-sized for area since (smaller input pairs, less input Cgs) no longer
sustains it: measured 2026-12-16 without XMISO, pH linearity 0.0014..0.0026 mV and sensitivity
-0.006..-0.009 % at tt 27, ff -40, ss 85, ff 85 (with it: 0.0003..0.0028 mV, -0.005..-0.007 %).
XMISO stays as margin (0.7..2.3 MOhm in series costs nothing at 3.5 Hz).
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


def iso_gate_on_vdd(text: str) -> str:
    new, k = re.subn(r"(?im)^(XMISO\s+\S+\s+)vss(\s)", r"\1vdd\2", text)
    if k != 1:
        raise ValueError("front-end netlist: XMISO with its gate on vss not found")
    return new


FAULTS = [
    Fault("frontend_iso_gate_on_vdd", "frontend_ph_step ph_sensitivity_error at tt_27C_3v3",
          lambda: _plant(iso_gate_on_vdd, fb._ph, "ph_sensitivity_error", "tt_27C_3v3"),
          "XMISO gate on vdd instead of vss: the buffer input cut off from the pixel output"),
]
