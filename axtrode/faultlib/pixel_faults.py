"""Planted faults of the isfet_pixel, generated from the rendered real netlist by a documented
text substitution (never a hand-kept copy). Each plant_and_check runs the real bench on the
real netlist and on the faulted copy at one CI corner and returns True only when the spec
check PASSED on the real netlist and FAILED on the faulted one.

(a) pixel_cf_halved: delete the upper half of the Cf unit instances (XCf_k, k > N/2)
    -> Cf halves, the gain doubles -> gain_error (pixel_gain bench, tt_27C_3v3) must fail.
(b) pixel_switch_diode_<nfet|pfet>_gate_<fg|out>: the brief's fault as written, "the switch
    replaced by a leaky diode-connected device": MS1-MS3 replaced by ONE diode-connected
    g5v0d10v5 between fg and out (four variants). None of them shows as drift at constant pH
    (issue 9); the pH staircase catches each: gate on fg -> ph_sensitivity_error, gate on out
    -> ph_retention (pixel_ph_step, ff_85C_3v6).
(c) pixel_switch_well_to_vdd (extra): the T-switch's fg-side device `XMS1 fg phi1b mid mid <pfet>` loses
    its bootstrapped well: `XMS1 fg phi1b mid vdd <pfet>`. Its drain diode on fg is then a
    reverse-biased (~1 V) leaky junction to vdd, as in a plain switch -> leakage_drift
    (pixel_leakage bench, ff_85C_3v6, the leakage-worst CI corner) must fail.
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


# the brief's fault as written: "the switch replaced by a leaky diode-connected device". The
# T switch (MS1-MS3) goes; one g5v0d10v5 of the switch's size sits between fg and out with
# its gate on one of its channel terminals. (kind, gate net): the other channel terminal is
# the other of fg/out; bulk on the kind's rail.
DIODE_VARIANTS = [("nfet", "fg"), ("nfet", "out"), ("pfet", "fg"), ("pfet", "out")]


def diode_switch(kind: str, gate: str):
    def subst(text: str) -> str:
        sw = re.findall(r"(?im)^XMS[123]\s.*$", text)
        if len(sw) != 3:
            raise ValueError(f"pixel netlist: expected the 3 T-switch devices XMS1-3, found {len(sw)}")
        geo = re.search(r"(?i)\bw=\S+\s+l=\S+.*$", sw[0]).group(0)   # MS1's size and junctions
        other = "out" if gate == "fg" else "fg"
        bulk = "vss" if kind == "nfet" else "vdd"
        dev = f"XMDIODE {gate} {gate} {other} {bulk} sky130_fd_pr__{kind}_g5v0d10v5 {geo}"
        out = re.sub(r"(?im)^XMS[23]\s.*$\n?", "", text)
        return re.sub(r"(?im)^XMS1\s.*$", dev, out)
    return subst


_REAL = {}


def _worst(recs, param):
    """The figure farthest from 0 among the records of `param`; None when any is unmeasured."""
    got = [r for r in recs if r["parameter"] == param]
    if not got or any(r["value"] is None or "error" in r for r in got):
        return None
    return max((r["value"] for r in got), key=abs)


# A row the real pixel does not meet yet (recorded `open` in spec/unmet.yaml; the 30 s hold drift
# at 85 C was one until issue 17's guard buffer) cannot show a fault by pass/fail. Until it is
# met, a hold-drift fault is caught where the real pixel still meets the limit: in some window
# of the hold where the real circuit's figure passes, the faulted one must fail (the row holds every instant; the fault has to break an
# instant the real circuit keeps). A row without per-window figures needs the faulted figure to
# fail at OPEN_ROW_FACTOR x the real one: the fault must stand out of the real miss.
OPEN_ROW_FACTOR = 2.0


def _windows(recs, param):
    """{corner: per-window figures} of a hold-drift row's records (None when a record has none)."""
    out = {}
    for r in recs:
        if r["parameter"] == param:
            d = r.get("detail") or {}
            w = d.get("per_window_mV_per_s") or d.get("local_slopes_mV_per_s")
            if w is None or r["value"] is None:
                return None
            out[r["corner"]] = [abs(x) for x in w]
    return out or None


def open_row_caught(row, real_recs, bad_recs, param) -> tuple[bool, str]:
    """The verdict of a fault on a row the real circuit fails (recorded open), and why."""
    rw, bw = _windows(real_recs, param), _windows(bad_recs, param)
    if rw and bw:
        for corner, r in rw.items():
            for i, (a, b) in enumerate(zip(r, bw.get(corner, []))):
                if row.holds(a) and not row.holds(b):
                    return True, f"{corner} window {i}: real {a:.3g} passes, faulted {b:.3g} fails"
        return False, "no window where the real passes and the faulted fails"
    real_v, bad_v = _worst(real_recs, param), _worst(bad_recs, param)
    if real_v is None or bad_v is None:
        return False, f"unmeasured (real {real_v}, faulted {bad_v})"
    ok = not row.holds(bad_v) and abs(bad_v) >= OPEN_ROW_FACTOR * abs(real_v)
    return ok, f"real {real_v:.4g}, faulted {bad_v:.4g} (caught at >= {OPEN_ROW_FACTOR:g} x)"


def _plant(subst, bench, param, corner):
    real = netlist.render("isfet_pixel")
    c = by_name(corner)
    key = (bench, corner, real.read_text())
    if key not in _REAL:      # the real netlist's records, once per bench and corner
        _REAL[key] = bench("ci", "schematic", net=real, corners=[c])
    with tempfile.TemporaryDirectory() as d:
        bad = Path(d) / "isfet_pixel.spice"
        bad.write_text(subst(real.read_text()))
        bad_recs = bench("ci", "schematic", net=bad, corners=[c])
        ok_real = _passes(_REAL[key], param)
        ok_bad = _passes(bad_recs, param)
    if ok_real:
        return not ok_bad
    from ..unmet import load_record
    recorded = {r["key"]: r["status"] for r in load_record()}
    if recorded.get(f"isfet_pixel/{param}") != "open":
        # the real netlist fails a row that is not on the record: nothing is shown; say so
        worst = [(r["corner"], r["value"], r.get("error")) for r in _REAL[key] if r["parameter"] == param]
        print(f"  {param}: the real netlist FAILS here ({worst}), so the fault shows nothing", flush=True)
        return False
    caught, why = open_row_caught(_row(param), _REAL[key], bad_recs, param)
    print(f"  {param} is recorded open (spec/unmet.yaml): {why}", flush=True)
    return caught


def cancel_off(text: str) -> str:
    """The offset cancellation removed: MS4's gate on vss, so the guard buffer stays in unity gain
    in hold too and Cs is shorted (vxg = vx = mid): mid sits at fg plus the buffer's own offset."""
    out, k = re.subn(r"(?im)^(XMS4\s+vxg\s+)phi1b(\s)", r"\1vss\2", text)
    if k != 1:
        raise ValueError("pixel netlist: the guard's unity-gain switch XMS4 not found")
    return out


def _cancel():
    # at ff_85C_3v6 alone, one of the row's two drift corners: measured there (fixed-seed 30-sample
    # Monte Carlo, 2026-12-20) the faulted pixel's figure is 1.45 mV/s against the 1 mV/s limit,
    # the real one's 0.29; the faulted deck at tt_85C_3v3 cost as much again and decided nothing
    return _plant(cancel_off, P.bench_leakage_mc, "leakage_drift_mc", "ff_85C_3v6")


def multiplier_off(text: str) -> str:
    """The Cs multiplier cut off (issue 36): the units on its output y put back on mid, so the
    amplifier drives no plate and the stored offset comes back with Cs/g_j alone."""
    out, k = re.subn(r"(?im)^(XCs_\d+\s+vxg\s+)y(\s)", r"\1mid\2", text)
    if k == 0:
        raise ValueError("pixel netlist: no Cs unit on the multiplier's output y")
    return out


def _mult():
    return _plant(multiplier_off, P.bench_ph, "ph_linearity_error", "tt_85C_3v3")


def _cf():
    return _plant(halve_cf, P.bench_gain_nominal, "gain_error", "tt_27C_3v3")


def _sw():
    return _plant(leaky_switch, P.bench_leakage_nominal, "leakage_drift", "ff_85C_3v6")


# the check of each literal variant (measured at ff_85C_3v6, the leakage-worst CI corner): with
# the gate on fg the device clamps fg to out and the output no longer answers pH (sensitivity
# -100 %); with the gate on out the pixel answers a step and then loses it through the diode
# within the 5 s level (retention 42-50 mV against 5 mV)
DIODE_CHECK = {"fg": "ph_sensitivity_error", "out": "ph_retention"}


def _diode(kind, gate):
    return lambda: _plant(diode_switch(kind, gate), P.bench_ph_nominal, DIODE_CHECK[gate], "ff_85C_3v6")


FAULTS = [
    Fault("pixel_cf_halved", "pixel_gain gain_error", _cf,
          "delete XCf_k for k > N/2 in the rendered isfet_pixel netlist"),
] + [
    Fault(f"pixel_switch_diode_{kind}_gate_{gate}", f"pixel_ph_step {DIODE_CHECK[gate]} at ff_85C_3v6",
          _diode(kind, gate),
          f"XMS1-XMS3 -> one diode-connected {kind}_g5v0d10v5 (MS1's size) between fg and out, gate on {gate}")
    for kind, gate in DIODE_VARIANTS
] + [
    Fault("pixel_offset_cancel_off", "pixel_leakage leakage_drift_mc (Monte Carlo, ff_85C_3v6)", _cancel,
          "XMS4 vxg phi1b vx mid -> XMS4 vxg vss vx mid (guard buffer in unity gain in hold too: no offset cancellation)"),
    Fault("pixel_cs_multiplier_off", "pixel_ph_step ph_linearity_error (Monte Carlo, tt_mm 85 C)", _mult,
          "XCs_k vxg y -> XCs_k vxg mid (issue 36: the Cs multiplier drives no plate)"),
    Fault("pixel_switch_well_to_vdd", "pixel_leakage leakage_drift", _sw,
          "XMS1 fg phi1b mid mid pfet -> XMS1 fg phi1b mid vdd pfet (extra: drain diode on fg reverse-biased to vdd)"),
]
