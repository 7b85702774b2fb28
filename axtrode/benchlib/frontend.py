"""Benches of isfet_frontend (pixel + buffer, end to end), on the rendered front-end netlist
(axtrode.frontend.render: the same pixel and buffer subcircuits the block benches simulate)
and on the extracted one (build/pex/isfet_frontend.spice, coupling + ground C, R on the nets
Magic's extresist splits).

  frontend_quiescent  IDD of pixel + buffer, sense phase, fg held at the reset point (the
                      pixel bench's 1e19 H method), column load only (no DC load current);
                      the bias references (ibias_pix, ibias_buf, vref) come from the bench
  frontend_gain       100 mVpp / 100 Hz tone on the reference electrode, measured at the
                      BUFFER output driving max_load (column + pad), against Cp/Cf design
  frontend_ph_step    the pixel bench's pH 5..9 steps, measured at the buffer output, max load;
                      max time step 5 us (20 us left 0.5..1 mV of step-control error in the
                      linearity figure, half its 2 mV limit)
  frontend_cf         Cf = drawn MIM + parasitic fg-to-pixel-output coupling from the netlist
                      of the view; the gain error it causes, (Cf design / Cf) - 1

The electrolyte (re - Vchem - Cp - fg), clocks, the pH stimulus and figures and the load come
from the pixel and buffer bench helpers.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import frontend as fe
from .. import netlist, ngspice, results
from ..bench import Bench
from .. import corners as corners_mod
from ..corners import Corner, by_name, ci_corners, monte_carlo
from ..paths import BUILD
from . import buffer as bl
from . import pixel as px

BLOCK = fe.CELL
PEX = BUILD / "pex" / f"{fe.CELL}.spice"
PINS = ["vdd", "vss", "vref", "ibias_pix", "ibias_buf", "phi1", "phi1b", "fg", "pix_out", "out"]
# extracted R in branch form on fg only (axtrode/ngspice.py, "branch form"): fg floats, so it
# needs the form to keep its charge; out and pix_out are driven, and at these decks' default
# abstol their sub-ohm straps (down to 3 mOhm) do not stall Newton as they do at the pixel's
# 1e-18. With every net in branch form (4x the elements) the DC op failed gmin and source
# stepping at ff -40 C (ngspice then ran a ~10 min transient op ending 15.6 mV off the reset
# level) and needed source stepping at ff 85 C: the CI decks took 1-12 min each; fg alone,
# 25-40 s, same figures (gain error within 1e-3 %, docs/layout_blocks.md).
BRANCH_NETS = ("fg",)
GMIN = 1e-15      # fg floats in sense: default gmin (1e-12) would pin it; 1e-15 keeps the buffer solvable


def netlist_for(view: str) -> Path | None:
    if view == "extracted":
        return PEX if PEX.is_file() else None
    return fe.render()


def _tag(net: Path) -> str:
    return px.deck_tag(net, fe.CELL, PEX)


def wrapper(net: Path) -> str:
    """Subckt fe_w with the bench's pin order, connected to isfet_frontend by pin NAME."""
    pins = fe.subckt_pins(net.read_text(), fe.CELL)
    low = [p.lower() for p in pins]
    miss = [p for p in PINS if p not in low]
    if miss or len(low) != len(PINS):
        raise ngspice.SimError(f"{net}: isfet_frontend pins {low}, bench expects {PINS}")
    return f".subckt fe_w {' '.join(PINS)}\nxw {' '.join(low)} {fe.CELL}\n.ends fe_w\n"


def header(c: Corner, net: Path, r_branch: bool = True) -> str:
    """r_branch: extracted R in branch form (transients: fg's charge kept, docs/pixel.md); an op
    integrates nothing, so it takes plain R, which converges ~50x faster."""
    ps = px.sizes()
    inc = ngspice.branch_netlist(net, BRANCH_NETS) if r_branch else net
    return (f"* isfet_frontend bench at {c.name}\n{ngspice.corner_header(c)}.option gmin={GMIN:g}\n"
            f".include \"{inc}\"\n{wrapper(net)}"
            f"vdd vdd 0 {c.vdd:g}\nvss vss 0 0\nvmid vmid 0 {c.vdd / 2:g}\n"
            f"vref vref 0 {c.vdd - ps['vref_below_vdd_V']:g}\n"
            f"ibp 0 ibias_pix dc {ps['ibias_nA']:g}n\nibb 0 ibias_buf dc {bl.ibias_A():g}\n")


def dut(load: str, vchem: str = "0") -> str:
    """The front-end with its electrolyte branch (re - Vchem - Cp - fg) and a `loads:` entry
    on the buffer output."""
    return (f"vchem re a {vchem}\ncp a fg {px.sizes()['cp_fF']:g}f\n"
            f"x1 vdd vss vref ibias_pix ibias_buf vphi1 vphi1b fg pix_out out fe_w\n"
            + bl.load_text("l", "out", load))


def _none(p, view, corner, unit, err):
    return results.record(BLOCK, p, view, corner, None, unit, error=err)


# ---------------------------------------------------------------- quiescent
Q_PARAMS = [("total_quiescent_current", "uA")]


def _quiescent(c: Corner, net: Path, view: str):
    def go():
        deck = (header(c, net, r_branch=False) + px.clocks(c, None, dc_high=False) + "vre re 0 dc 1.65\n" + dut("min_load") +
                "lbig fg pix_out 1e19\n"
                ".control\nop\nlet itot = -i(vdd)*1e6\nlet vpo = v(pix_out)\nlet vo = v(out)\nprint itot vpo vo\n.endc\n.end\n")
        m, _ = ngspice.run(deck, f"fe_quiescent_{c.name}{_tag(net)}")
        v = ngspice.get(m, "itot")
        return [results.record(BLOCK, "total_quiescent_current", view, c.name, v, "uA",
                               error=None if v is not None else "op failed: no supply current",
                               pixel_out_V=ngspice.get(m, "vpo"), out_V=ngspice.get(m, "vo"),
                               note="vdd current of pixel (sense phase) + buffer, column load; references excluded")]
    return px._safe(go, Q_PARAMS, view, c.name, BLOCK)


# ---------------------------------------------------------------- tone gain at the buffer output
G_PARAMS = [("gain_error", "%")]
TONE_F = 100.0


def _gain(c: Corner, net: Path, view: str):
    def go():
        name = f"fe_gain_{c.name}{_tag(net)}"
        gd = px.sizes()["gain_design"]
        deck = (header(c, net) + px.clocks(c, [(0, 0.5e-3)]) + "vre re 0 sin(1.65 0.05 100 1m)\n" +
                dut("max_load") + ".control\nset wr_singlescale\ntran 10u 31m 0 25u\n"
                "linearize v(out) v(re) v(pix_out)\nwrdata tone.txt v(out) v(re) v(pix_out)\n.endc\n.end\n")
        ngspice.run(deck, name)
        data = px._wr(ngspice.SIM / name / "tone.txt")
        sel = data[:, 0] >= 11e-3        # two full periods, 10 ms after the tone starts
        t = data[sel, 0]
        ao, ai, ap = (px._sine_amp(t, data[sel, k], TONE_F) for k in (1, 2, 3))
        g = ao / ai
        return [results.record(BLOCK, "gain_error", view, c.name, 100 * (g / gd - 1), "%",
                               gain=g, gain_design=gd, pixel_gain=ap / ai, buffer_gain=ao / ap,
                               out_amplitude_mV=ao * 1e3, tone_amplitude_mV=ai * 1e3, load="max_load")]
    return px._safe(go, G_PARAMS, view, c.name, BLOCK)


# ---------------------------------------------------------------- pH steps at the buffer output
P_PARAMS = [("ph_sensitivity_error", "%"), ("ph_linearity_error", "mV")]
# one reset-and-settle slot before the first step, so a step is never read against the start-up
# state: with every extracted R in branch form the DC op failed at ff -40 C and the transient op's
# end state sat 15.6 mV below the reset level (-79.5 instead of -104.4 mV for 2 pH). fg-only branch
# form (BRANCH_NETS) removed that cause; the slot stays for the corners of `make characterize`
PH_LEAD = px.PH_WIN


def _ph(c: Corner, net: Path, view: str):
    def go():
        win, pwl, times = px.ph_stimulus(lead=PH_LEAD)
        deck = (header(c, net) + px.clocks(c, win) + "vre re 0 dc 1.65\n" + dut("max_load", f"pwl({pwl})") +
                f".control\ntran 5u {PH_LEAD + len(px.PH_STEPS) * px.PH_WIN:.6g} 0 5u\n" + px.ph_meas("out", times) +
                "\n.endc\n.end\n")
        m, _ = ngspice.run(deck, f"fe_ph_{c.name}{_tag(net)}")
        err, lin, det = px.ph_figures(m)
        det["load"] = "max_load"
        return [results.record(BLOCK, "ph_sensitivity_error", view, c.name, err, "%", **det),
                results.record(BLOCK, "ph_linearity_error", view, c.name, lin, "mV", **det)]
    return px._safe(go, P_PARAMS, view, c.name, BLOCK)


# ---------------------------------------------------------------- extracted Cf
MIM = "sky130_fd_pr__cap_mim_m3_1"
_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _val(tok: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnum]?)\w*", tok.lower())
    if not m:
        raise ValueError(f"not a value: {tok}")
    return float(m.group(1)) * _SI.get(m.group(2), 1.0)


def _on(node: str, net: str) -> bool:
    """node belongs to net (extresist splits a net into <net>.<k> sub-nodes)."""
    n = node.lower()
    return n == net or n.startswith(net + ".") or n.endswith("/" + net)


def cf_parts(text: str, cell: str, a: str, b: str):
    """(MIM instance lines between nets a and b, parasitic C in F between them) in `cell`."""
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text)
    if not m:
        raise ngspice.SimError(f"no .subckt {cell}")
    body = re.sub(r"\n\+", " ", m.group(1))
    mims, cpar = [], 0.0
    for line in body.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0][0] in "Xx" and MIM in f:
            k = f.index(MIM)
            n = f[1:k]
            if len(n) == 2 and ((_on(n[0], a) and _on(n[1], b)) or (_on(n[0], b) and _on(n[1], a))):
                mims.append(" ".join(f[k:]))
        elif f[0][0] in "Cc" and len(f) >= 4:
            if (_on(f[1], a) and _on(f[2], b)) or (_on(f[1], b) and _on(f[2], a)):
                cpar += _val(f[3])
    return mims, cpar


def mim_capacitance(c: Corner, mims: list, tag: str) -> float:
    """Total C of MIM instances (model + params as in the netlist), by an AC run at 1 MHz."""
    lines = "".join(f"xc{i} a 0 {m}\n" for i, m in enumerate(mims))
    deck = (f"* Cf units\n{ngspice.corner_header(c)}va a 0 dc 0 ac 1\n{lines}"
            ".control\nac lin 1 1e6 1e6\nlet cmim = abs(imag(i(va)))/(2*pi*1e6)*1e15\nprint cmim\n.endc\n.end\n")
    m, _ = ngspice.run(deck, f"fe_cf{tag}")
    v = ngspice.get(m, "cmim")
    if v is None:
        raise ngspice.SimError("MIM capacitance not measured")
    return v * 1e-15


def bench_cf(mode: str, view: str) -> list:
    c = by_name(monte_carlo()["corner"])     # MIM does not move with the process corners
    if not corners_mod.wanted(c.name):       # a characterize job for another corner
        return []
    net = netlist_for(view)
    if net is None:
        return [_none("cf_gain_error", view, c.name, "%", "no extracted netlist")]
    try:
        text = net.read_text()
        if view == "extracted":          # flat: the front-end's own net names
            mims, cpar = cf_parts(text, fe.CELL, "fg", "pix_out")
        else:                            # the pixel subcircuit the front-end instantiates
            mims, cpar = cf_parts(text, fe.PIXEL, "fg", "out")
        if not mims:
            raise ngspice.SimError(f"{net}: no MIM between fg and the pixel output")
        cd = mim_capacitance(c, mims, _tag(net))
        ps = px.sizes()
        design = ps["cf_fF"] * 1e-15
        cf = cd + cpar
        err = 100 * (design / cf - 1)      # gain = Cp / Cf
        return [results.record(BLOCK, "cf_gain_error", view, c.name, err, "%",
                               cf_total_fF=cf * 1e15, cf_drawn_fF=cd * 1e15, cf_parasitic_fF=cpar * 1e15,
                               cf_design_fF=ps["cf_fF"], mim_units=len(mims),
                               note="Cf = MIM units between fg and the pixel output (model value) + the "
                                    "coupling C Magic extracts between those nets; gain error = Cf_design/Cf - 1")]
    except Exception as e:  # noqa: BLE001
        return [_none("cf_gain_error", view, c.name, "%", f"{type(e).__name__}: {e}")]


# ---------------------------------------------------------------- entry points
def _run(params, fn):
    def run(mode: str, view: str, net: Path | None = None) -> list:
        corners = corners_mod.for_mode(mode)     # CI corners, or the full set (restricted by characterize)
        net = net or netlist_for(view)
        if net is None:
            return [_none(p, view, c.name, u, "no extracted netlist") for p, u in params for c in corners]
        return px.run_corners(fn, corners, net, view)
    return run


bench_quiescent = _run(Q_PARAMS, _quiescent)
bench_gain = _run(G_PARAMS, _gain)
bench_ph = _run(P_PARAMS, _ph)

BENCHES = [
    Bench("frontend_quiescent", BLOCK, bench_quiescent),
    Bench("frontend_gain", BLOCK, bench_gain),
    Bench("frontend_ph_step", BLOCK, bench_ph),
    Bench("frontend_cf", BLOCK, bench_cf),
]
