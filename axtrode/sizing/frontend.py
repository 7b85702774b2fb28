"""Sizing of what isfet_frontend adds between its two blocks: the isolation resistor on the
buffer input (netlist/isfet_frontend.spice.in, XMISO).

Why it exists: a unity-gain follower's input admittance is jwCgs(1 - A(jw)); with the loop
gain A falling above a few kHz the bootstrap of the input pairs' Cgs lags and the real part
turns NEGATIVE. The class-AB buffer, its input pairs sized large for offset (docs/buffer.md),
shows G_in down to about -0.5 uS near 30 kHz (C_in 1..4 pF) at every CI corner and load. On the
pixel output, whose closed-loop output impedance there is not low enough, that negative
conductance sustained a ~37 kHz, 20..40 mVpp limit cycle in the sense phase (tt, at the pixel
output levels below reset: pH 5 and 6 steps), which spoiled the end-to-end pH figures
(sensitivity +6 %, linearity 6..19 mV) while the pixel alone and the buffer alone were stable.
A series resistance between the pixel output and the buffer input adds a positive real part:
at tt the oscillation stops from about 0.2..0.3 MOhm (an ideal R swept 0.2 / 0.5 / 1 / 2 / 5
MOhm in the front-end pH bench; 0.3 MOhm already clean at ff -40 C 3.6 V). The buffer input is
a gate (no DC current), so the resistor adds no offset, and its thermal noise
(sqrt(4kTR) ~ 0.1..0.2 uV/rtHz at 1 MOhm) over the 3.5 Hz band is negligible; the pole it makes
with the buffer's ~1..4 pF input is above 30 kHz.

It is drawn as a real device (no ideal element in a signed-off block): one long pfet
(g5v0d10v5) with its gate on vss, body on vdd, always on for pixel levels 2.0..2.7 V. Its
resistance is measured here at every CI corner at the two ends of that range and must stay
above R_NEED_MOHM (about twice the worst onset seen).
"""
from __future__ import annotations

from .. import ngspice
from ..corners import ci_corners
from .pixel import _diff

SECTION = "frontend"

ISO_W, ISO_L = 0.42, 20.0       # narrowest, longest 5 V pfet of the kit range: the most R per area
R_NEED_MOHM = 0.5               # >= ~2x the ideal-R onset (0.2..0.3 MOhm) of the limit cycle
V_LEVELS = (2.0, 2.7)           # pixel output range over the corners (reset level, pH 5..9 steps)


def iso_resistance(c, v: float, w=ISO_W, l=ISO_L) -> float:
    """Small-signal channel resistance (MOhm) of the isolation pfet at level v, gate on 0 V,
    body on vdd, 1 mV across."""
    deck = (f"* isolation pfet R\n{ngspice.corner_header(c)}vdd vdd 0 {c.vdd:g}\nva a 0 {v:g}\n"
            f"vb b 0 {v - 1e-3:g}\nxm a 0 b vdd sky130_fd_pr__pfet_g5v0d10v5 w={w:g} l={l:g}\n"
            ".control\nop\nlet r = 0.001/abs(i(vb))/1e6\nprint r\n.endc\n.end\n")
    m, _ = ngspice.run(deck, f"sizing_iso_{c.name}_{v:g}")
    r = ngspice.get(m, "r")
    if r is None:
        raise RuntimeError(f"isolation pfet R not measured at {c.name}, {v} V")
    return r


def size(rows, earlier):
    table = [(c.name, v, iso_resistance(c, v)) for c in ci_corners() for v in V_LEVELS]
    rmin = min(r for _, _, r in table)
    rmax = max(r for _, _, r in table)
    if rmin < R_NEED_MOHM:
        raise SystemExit(f"sizing frontend: isolation pfet {ISO_W}/{ISO_L} gives {rmin:.3g} MOhm "
                         f"< {R_NEED_MOHM} MOhm")
    v = {"iso_w": ISO_W, "iso_l": ISO_L, **{f"iso_{k}": x for k, x in _diff(ISO_W, ISO_L).items()},
         "iso_r_min_MOhm": round(rmin, 3), "iso_r_max_MOhm": round(rmax, 3)}
    rep = ["## isfet_frontend: isolation resistor on the buffer input", "",
           "The class-AB buffer's input admittance has a negative real part (about -0.5 uS near "
           "30 kHz: the follower's bootstrap of the large input pairs' Cgs lags above a few kHz). "
           "On the pixel output it sustained a ~37 kHz limit cycle in the sense phase (pH 5/6 steps "
           "+6 % / 6..19 mV off) although each block alone is stable. A series resistance of "
           "0.2..0.3 MOhm stops it (ideal-R sweep in the front-end pH bench); it is drawn as one "
           f"pfet W={ISO_W:g} L={ISO_L:g} um, gate on vss, body on vdd (XMISO), required >= "
           f"{R_NEED_MOHM} MOhm. The buffer input is a gate: no DC drop, noise negligible.", "",
           "| corner | pixel level V | R MOhm |", "|---|---|---|"]
    rep += [f"| {n} | {lv:g} | {r:.3g} |" for n, lv, r in table]
    rep += ["", f"Smallest {rmin:.3g} MOhm: {rmin / R_NEED_MOHM:.2g}x the requirement."]
    return _sized(v, "\n".join(rep))


def _sized(values, report):
    from .__main__ import Sized
    return Sized(values, report, [])
