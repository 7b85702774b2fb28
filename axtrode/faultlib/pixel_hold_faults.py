"""Planted faults for the pixel's hold rows of issue 43, each a documented text substitution of
the rendered real netlist, caught by its row's measured FAIL (pixel_faults._plant: the real
netlist passes there and the faulted copy fails; on a row recorded open in spec/unmet.yaml the
faulted figure must fail where the real one passes, or at >= 2x the real miss).

(a) pixel_guard_tail_starved: the guard buffer's tail mirror XMNR keeps 2 of its units (an open
    finger connection in the array would do the same): the guard's gm falls ~3x and its hold loop,
    whose margin rests on that gm outrunning MG5's coupling of the tail node into fg, loses its
    margin -> hold_loop_phase_margin (pixel_hold_loop, ff_-40C_3v6) must fail.
(b) pixel_reset_switch_missized: MS1, the reset switch's fg-side device, drawn 4x wide (W 0.42 ->
    1.68 um, its drain diffusion with it): its junction on fg, which sets k in the end point's
    k E, leaks ~3x more -> hold_endpoint_drift_mc (pixel_hold_endpoint, ff_mm 85 C 3.6 V) at >= 2x
    the real figure (the row is recorded open): 3.08 against 1.03 mV/s (schematic, 30 samples,
    2026-12-20). A guard pair mis-sized instead (MG6 0.9x or 0.85x MG5) moves E by 4-8 mV, and the
    600 s cross-check's fitted asymptote then no longer meets the op's E (the multiplier stretches
    the relaxation past the transient): the record is unmeasured, not a FAIL.
(c) pixel_multiplier_tail_missized: the Cs multiplier's tail XMNA drawn at W/L 0.42/20 (the
    least width, the longest length the kit's bins take) instead of its unit's 2/11: its current
    falls ~9x and its output y settles ~9x slower, so a 60 s hold's charge is not cleared by the
    next 100 us reset -> reset_after_hold_drift_mc (pixel_powerup, tt_mm 85 C 3.3 V, where the
    real pixel meets it on the schematic: 0.95 mV/s, 30 samples, 2026-12-20; faulted 2.80).
    The rows at the datasheet's 3 ms reset do not catch it (0.68 / 0.99 mV/s at tt / ff): 3 ms
    covers a multiplier 9x slower; no single fault of the multiplier tried here fails them
    (spec/unmet.yaml, demand fault_datasheet_reset).
"""
from __future__ import annotations

import re

from ..benchlib import pixel_holdloop as HL
from ..benchlib import pixel_powerup as PU
from ..faults import Fault
from .pixel_faults import _plant

TAIL_KEPT = 2
MS1_W_TIMES = 4
DIFF_LEN = 0.285      # um: the drawn drain/source length of the pixel's one-finger cores (sizing._diff)
AMP_TAIL_WL = (0.42, 20.0)


def tail_starved(text: str) -> str:
    out, k = re.subn(r"(?im)^(XMNR\s+gt\s+ibias\s+vss\s+vss\s.*)\bm=\d+\s+mult=\d+\s*$",
                     rf"\1m={TAIL_KEPT} mult={TAIL_KEPT}", text)
    if k != 1:
        raise ValueError("pixel netlist: the guard's tail mirror 'XMNR gt ibias vss vss ... m=<n> mult=<n>' not found")
    return out


def switch_missized(text: str) -> str:
    m = re.search(r"(?im)^(XMS1\s+fg\s+phi1b\s+mid\s+mid\s+sky130_fd_pr__pfet_g5v0d10v5)\s+w=(\S+)\s+l=(\S+)\s.*$", text)
    if not m:
        raise ValueError("pixel netlist: the reset switch 'XMS1 fg phi1b mid mid <pfet> w=<w> l=<l>' not found")
    w = round(float(m.group(2)) * MS1_W_TIMES, 3)
    ad, pd = round(w * DIFF_LEN, 4), round(2 * (w + DIFF_LEN), 4)
    return text.replace(m.group(0), f"{m.group(1)} w={w:g} l={m.group(3)} ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}", 1)


def amp_tail_missized(text: str) -> str:
    out, k = re.subn(r"(?im)^(XMNA\s+ta\s+ibias\s+vss\s+vss\s+\S+\s+)w=\S+\s+l=\S+",
                     rf"\g<1>w={AMP_TAIL_WL[0]:g} l={AMP_TAIL_WL[1]:g}", text)
    if k != 1:
        raise ValueError("pixel netlist: the multiplier's tail 'XMNA ta ibias vss vss ... w=<w> l=<l>' not found")
    return out


def _window_decks(mode, view, net=None, corners=None):
    """pixel_powerup's 100 us decks alone (the fault's row is one of theirs)."""
    return PU.bench_powerup(mode, view, net, corners, keys=("window",))


FAULTS = [
    Fault("pixel_guard_tail_starved", "pixel_hold_loop hold_loop_phase_margin at ff_-40C_3v6",
          lambda: _plant(tail_starved, HL.bench_hold_loop, "hold_loop_phase_margin", "ff_-40C_3v6"),
          f"XMNR gt ibias ... m=<n> -> m={TAIL_KEPT} (the guard's tail keeps {TAIL_KEPT} units)"),
    Fault("pixel_reset_switch_missized", "pixel_hold_endpoint hold_endpoint_drift_mc (Monte Carlo, ff_mm 85 C)",
          lambda: _plant(switch_missized, HL.bench_hold_endpoint, "hold_endpoint_drift_mc", "ff_85C_3v6"),
          f"XMS1 fg phi1b mid mid pfet w=<w> -> w={MS1_W_TIMES} x <w>, AD/AS/PD/PS of the drawn diffusion (the reset switch mis-sized)"),
    Fault("pixel_multiplier_tail_missized", "pixel_powerup reset_after_hold_drift_mc (Monte Carlo, tt_mm 85 C)",
          lambda: _plant(amp_tail_missized, _window_decks, "reset_after_hold_drift_mc", "tt_85C_3v3"),
          f"XMNA ta ibias ... w=2 l=11 -> w={AMP_TAIL_WL[0]:g} l={AMP_TAIL_WL[1]:g} (the multiplier's tail mis-sized)"),
]
