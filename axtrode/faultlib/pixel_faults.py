"""Planted faults of the isfet_pixel, generated from the rendered real netlist by a documented
text substitution (never a hand-kept copy). Each plant_and_check runs the real bench on the
real netlist and on the faulted copy at one CI corner and returns True only when the spec
check PASSED on the real netlist and FAILED on the faulted one.

(a) pixel_cf_halved: delete the upper half of the Cf unit instances (XCf_k, k > N/2)
    -> Cf halves, the gain doubles -> gain_error (pixel_gain bench, tt_27C_3v3) must fail.
(b) pixel_switch_leaky_diode: the T-switch's fg-side device `XMS1 fg phi1b mid mid <pfet>` loses
    its bootstrapped well: `XMS1 fg phi1b mid vdd <pfet>`. Its drain diode on fg is then a
    reverse-biased (~1 V) leaky junction to vdd, as in a plain switch -> leakage_drift
    (pixel_leakage bench, ff_85C_3v6, the leakage-worst CI corner) must fail.
    Note: a literally diode-connected device (gate on a channel terminal) between fg and
    out/mid is not a drift fault here: its Vgs ~ 0 channel clamps fg to out/mid and turns the
    pixel into a slow high-pass (tried: 0.0003 mV/s), so the planted fault is the leaky diode
    itself, which is what the drift check exists to catch.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from .. import netlist, spec
from ..benchlib import pixel as P
from ..corners import by_name
from ..faults import Fault


def _row(param):
    return next(r for r in spec.load() if r.key == ("isfet_pixel", param))


def _passes(recs, param):
    row = _row(param)
    got = [r for r in recs if r["parameter"] == param]
    return bool(got) and all(r["value"] is not None and "error" not in r and row.holds(r["value"]) for r in got)


def halve_cf(text: str) -> str:
    n = len(re.findall(r"(?im)^XCf_\d+\s", text))
    if n < 2:
        raise ValueError("pixel netlist: fewer than 2 Cf units, cannot halve Cf")
    keep = n // 2
    out, k = re.subn(rf"(?im)^XCf_(\d+)\s.*$\n?", lambda m: m.group(0) if int(m.group(1)) <= keep else "", text)
    return out


def leaky_switch(text: str) -> str:
    out, k = re.subn(r"(?im)^XMS1\s+fg\s+phi1b\s+mid\s+mid\s",
                     "XMS1 fg phi1b mid vdd ", text)
    if k != 1:
        raise ValueError("pixel netlist: reset-switch device XMS1 not found")
    return out


def _plant(subst, bench, param, corner):
    real = netlist.render("isfet_pixel")
    c = by_name(corner)
    with tempfile.TemporaryDirectory() as d:
        bad = Path(d) / "isfet_pixel.spice"
        bad.write_text(subst(real.read_text()))
        ok_real = _passes(bench("ci", "schematic", net=real, corners=[c]), param)
        ok_bad = _passes(bench("ci", "schematic", net=bad, corners=[c]), param)
    return ok_real and not ok_bad


def _cf():
    return _plant(halve_cf, P.bench_gain_nominal, "gain_error", "tt_27C_3v3")


def _sw():
    return _plant(leaky_switch, P.bench_leakage, "leakage_drift", "ff_85C_3v6")


FAULTS = [
    Fault("pixel_cf_halved", "pixel_gain gain_error", _cf,
          "delete XCf_k for k > N/2 in the rendered isfet_pixel netlist"),
    Fault("pixel_switch_leaky_diode", "pixel_leakage leakage_drift", _sw,
          "XMS1 fg phi1b mid mid pfet -> XMS1 fg phi1b mid vdd pfet (drain diode on fg reverse-biased to vdd)"),
]
