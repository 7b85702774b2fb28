"""Planted faults of the isfet_column, from the rendered real column netlist by a documented text
substitution. Each plant_and_check runs the real column bench on the real netlist and on the
faulted copy at tt_27C_3v3 and returns True only when the spec check PASSED on the real netlist
and FAILED on the faulted one.

(a) column_row_switch_open: row 3's switch stuck open, `XRS3 col selb3 pix3 vdd ...` ->
    `XRS3 col vdd pix3 vdd ...` (gate on vdd: never conducts). Row 3's slot then reads whatever
    the column line held (row 4's value, Gray order) -> column_scan scan_read_error /
    scan_step_error must fail.
(b) column_two_rows_selected: a decoder fault, row 4's NAND3 loses its a2 literal,
    `XDEC4 vdd_dec vss ap0 ap1 an2 selb4` -> `... ap0 ap1 vdd_dec selb4`: row 4 is selected at
    address 3 AND at address 7 (with row 8) -> column_powerup powerup_rows_selected (its address-7 power-up)
    must fail, as must column_scan's select_overlap_time.
(c) column_select_couples_to_fg: row 4's select line routed across its pixel's floating gate,
    1 fF from selb4 to fg4 (a met crossing of ~20 um x 1 um), added after `XRS4`. Each select edge
    then moves charge onto fg4 that stays (fg floats): 3.3 V x 1 fF / Cf (285 fF) ~ 12 mV at the
    pixel output -> column_scan row_switch_injection (1 mV) must fail. What the injection row is
    there to see, and a plant that shows it can fail.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from .. import column as colmod
from .. import spec
from ..benchlib import column as C
from ..corners import by_name
from ..faults import Fault

CORNER = "tt_27C_3v3"


def _passes(recs, params):
    rows = {r.parameter: r for r in spec.load() if r.block == colmod.CELL}
    got = [r for r in recs if r["parameter"] in params]
    return bool(got) and all(r["value"] is not None and not r.get("error") and r["parameter"] in rows
                             and rows[r["parameter"]].holds(r["value"]) for r in got)


def switch_open(text: str) -> str:
    out, k = re.subn(r"(?im)^(XRS3\s+col\s+)selb3(\s+pix3\s)", r"\1vdd\2", text)
    if k != 1:
        raise ValueError("column netlist: row switch XRS3 (col selb3 pix3) not found")
    return out


def two_rows(text: str) -> str:
    out, k = re.subn(r"(?im)^(XDEC4\s+vdd_dec\s+vss\s+ap0\s+ap1\s+)an2(\s+selb4\s)", r"\1vdd_dec\2", text)
    if k != 1:
        raise ValueError("column netlist: decoder gate XDEC4 (ap0 ap1 an2) not found")
    return out


def select_couples_fg(text: str) -> str:
    out, k = re.subn(r"(?im)^(XRS4\s+col\s+selb4\s+pix4\s.*)$", r"\1\nCfault_sel4_fg4 selb4 fg4 1f", text)
    if k != 1:
        raise ValueError("column netlist: row switch XRS4 (col selb4 pix4) not found")
    return out


_REAL = {}


def _plant(subst, bench, params):
    real = colmod.render()
    c = by_name(CORNER)
    key = (bench, real.read_text())
    if key not in _REAL:
        _REAL[key] = bench("ci", "schematic", net=real, corners=[c])
    with tempfile.TemporaryDirectory() as d:
        bad = Path(d) / f"{colmod.CELL}.spice"
        bad.write_text(subst(real.read_text()))
        ok_bad = _passes(bench("ci", "schematic", net=bad, corners=[c]), params)
    return _passes(_REAL[key], params) and not ok_bad


FAULTS = [
    Fault("column_row_switch_open", "column_scan scan_read_error + scan_step_error",
          lambda: _plant(switch_open, C.bench_scan_plain, ("scan_read_error", "scan_step_error")),
          "XRS3 col selb3 pix3 vdd -> XRS3 col vdd pix3 vdd (row 3's switch never conducts)"),
    Fault("column_two_rows_selected", "column_powerup powerup_rows_selected",
          lambda: _plant(two_rows, C.bench_powerup, ("powerup_rows_selected",)),
          "XDEC4 ... ap0 ap1 an2 selb4 -> ... ap0 ap1 vdd_dec selb4 (row 4 also selected at address 7)"),
    Fault("column_select_couples_to_fg", "column_scan row_switch_injection",
          lambda: _plant(select_couples_fg, C.bench_scan_plain, ("row_switch_injection",)),
          "after XRS4: Cfault_sel4_fg4 selb4 fg4 1f (row 4's select line across its floating gate)"),
]
