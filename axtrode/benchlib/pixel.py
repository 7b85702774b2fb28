"""Benches of the isfet_pixel (issue 3). Each bench builds ngspice decks around the rendered
pixel netlist (schematic: netlist/isfet_pixel.spice.in + spec/sizing.yaml; extracted:
build/pex/isfet_pixel.spice), runs the CI corners in parallel processes and returns records.

The electrolyte is the paper's macro-model (eq. 1): reference electrode source `re`
(1.65 V, spec `electrolyte`), in series a Vchem source (42.1 mV/pH, relative to pH 7) and a
trapped-charge Vtc source, then the passivation capacitor Cp (design value from the sizing)
into the pin `fg`. Ideal sources and Cp live only here, in the benches.

Sense-phase small-signal analyses (noise, stability, Monte Carlo gain) need a DC point for
the floating gate, which has no DC path with the switch open. We keep phi1 low (switch open)
and connect fg to out through a 1e19 H inductor (bench only): at DC it is a short, so the
operating point is exactly the reset point (fg = out, ISFET drain = vref), which is the state
the charge on fg holds right after phi1 opens; at 2 mHz its impedance is >400x that of Cf
and the L-C resonance sits at ~0.1 mHz, below the band. A resistor cannot do this: to stay
negligible against Cf at 2 mHz it must exceed ~1e16 Ohm, and then the hot switch junction
(~1e-13 S at 85 C) pins fg instead and the OTA rails. gmin is 1e-20 in these decks.
(Solving the op with the switch closed and pinning fg to the printed value fails too: the
loop's ~1e6 DC gain turns the print's 1 uV rounding into a railed OTA.)
"""
from __future__ import annotations

import math
import re
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import netlist, ngspice, results, spec, stats
from ..bench import Bench
from .. import corners as corners_mod
from ..corners import Corner, by_name, ci_corners, monte_carlo
from ..paths import BUILD, DOCS
from . import leaklaw

BLOCK = "isfet_pixel"
CELL = "isfet_pixel"
PEX = BUILD / "pex" / f"{CELL}.spice"
DEV_P = "msky130_fd_pr__pfet_g5v0d10v5"
WORKERS = max(1, min(4, ngspice.cores()))


# ---------------------------------------------------------------- helpers
def sizes() -> dict:
    s = netlist.sizes().get("pixel")
    if not s:
        raise netlist.NetlistError("spec/sizing.yaml: no section 'pixel' (run python -m axtrode.sizing)")
    return s


def electrolyte() -> dict:
    import yaml
    return yaml.safe_load(spec.SPEC_FILE.read_text())["electrolyte"]


def netlist_for(view: str) -> Path | None:
    if view == "extracted":
        return PEX if PEX.is_file() else None
    return netlist.render(CELL)


def deck_tag(net: Path, cell: str, pex: Path) -> str:
    """Deck-name suffix of a run on `net`: '' for cell's rendered schematic, '_pex' for its
    extracted view, else a hash of the path (faulted copies), so runs on different netlists never
    share a folder (a planted fault beside the flow never writes into the real run's waveforms)."""
    if net == netlist.OUT / f"{cell}.spice":
        return ""
    if net == pex:
        return "_pex"
    import hashlib
    return "_" + hashlib.sha1(str(net).encode()).hexdigest()[:8]


def _tag(net: Path) -> str:
    return deck_tag(net, CELL, PEX)


def _none(param, view, corner, unit, err):
    return results.record(BLOCK, param, view, corner, None, unit, error=err)


def _no_netlist(params, view, corners):
    return [_none(p, view, c, u, "no extracted netlist") for p, u in params for c in corners]


# the extracted wiring R (extresist on fg and out) goes in branch form in every deck that
# integrates charge (ngspice.branch_resistors): in conductance form its sub-ohm straps leak
# ~1e-15 A of solver residual into the floating gate and stall Newton at abstol 1e-18. The noise
# deck (small-signal only) keeps the plain R, whose thermal noise it needs.
def header(c: Corner, net: Path, mismatch=False, gmin=None, r_branch=True, ramp_s: float | None = None) -> str:
    """ramp_s: vdd and vref start at 0 and ramp linearly to their values in ramp_s seconds (the
    power-up bench, benchlib/pixel_powerup); None: DC, as every other bench."""
    g = f".option gmin={gmin:g}\n" if gmin else ""
    inc = ngspice.branch_netlist(net) if r_branch else net
    vref = c.vdd - sizes()['vref_below_vdd_V']
    val = (lambda v: f"{v:g}") if ramp_s is None else (lambda v: f"pwl(0 0 {ramp_s:.9g} {v:g})")
    return (f"* isfet_pixel bench at {c.name}\n{ngspice.corner_header(c, mismatch)}{g}"
            f".include \"{inc}\"\n{_wrappers(net)}"
            f"vdd vdd 0 {val(c.vdd)}\nvss vss 0 0\n"
            f"vref vref 0 {val(vref)}\n")


PINS = ["vdd", "vss", "vref", "ibias", "phi1", "phi1b", "fg", "out"]


# fg(.tN): the gate terminal node when extresist splits fg into its wiring R network
_ISFET = re.compile(r"(?im)^(X\S+)\s+(\S+)\s+fg(?:\.t\d+)?\s+(\S+)\s+vdd\s+sky130_fd_pr__pfet_g5v0d10v5\b")


def isfet_devices(net: Path) -> tuple[list[str], str]:
    """The ISFET's instance(s) (all fingers: pfets with gate on fg, bulk on vdd and one of
    drain/source on vdd -- extraction may swap them) and its drain net, found by connectivity
    so the extracted netlist's own names work too."""
    hits = [(i, s if d.lower() == "vdd" else d) for i, d, s in _ISFET.findall(net.read_text())
            if "vdd" in (d.lower(), s.lower())]
    drains = {d for _, d in hits}
    if not hits or len(drains) != 1:
        raise ngspice.SimError(f"{net}: cannot identify the ISFET (pfet gate=fg, b=vdd, s or d=vdd): {hits}")
    return [i.lower() for i, _ in hits], drains.pop()


def isfet_current(net: Path, k: int = 1) -> tuple[str, str]:
    """(save line, expression) for the ISFET drain current of pixel k, summed over fingers."""
    vecs = [f"@m.x{k}.xw.{i}.{DEV_P}[id]" for i in isfet_devices(net)[0]]
    return "save all " + " ".join(vecs), "(" + " + ".join(f"abs({v})" for v in vecs) + ")"


def _wrappers(net: Path) -> str:
    """Wrap every isfet_pixel* subckt of the netlist in <name>_w with the bench's pin order
    (PINS + any extra pins), connecting by pin NAME: an extracted netlist may order its pins
    differently. A netlist lacking one of PINS is an error, never a silent miswire."""
    out = []
    for m in re.finditer(r"(?im)^\.subckt\s+(isfet_pixel\w*)\s+([^\n]*)$", net.read_text()):
        name, pins = m.group(1), [p for p in m.group(2).split() if "=" not in p]
        low = [p.lower() for p in pins]
        miss = [p for p in PINS if p not in low]
        if miss:
            raise ngspice.SimError(f"{net}: subckt {name} lacks pin(s) {miss}")
        order = PINS + [p for p in low if p not in PINS]
        out.append(f".subckt {name}_w {' '.join(order)}\nxw {' '.join(low)} {name}\n.ends {name}_w\n")
    if not out:
        raise ngspice.SimError(f"{net}: no isfet_pixel subckt")
    return "".join(out)


def cp_scales() -> list[float]:
    """The bench Cp's multiples of the design value the loop rows are held at (spec electrolyte.cp_scales)."""
    v = electrolyte().get("cp_scales")
    if (not isinstance(v, list) or not v or any(isinstance(x, bool) or not isinstance(x, (int, float)) or x <= 0
                                                 for x in v) or 1.0 not in v):
        raise spec.SpecError(f"{spec.SPEC_FILE}: field 'electrolyte.cp_scales': a list of positive multiples "
                             f"of the design Cp that holds 1.0, got {v!r}")
    return [float(x) for x in v]


def pixel(k: int, vchem: str = "0", vtc: float = 0.0, phi1="vphi1", phi1b="vphi1b",
          subckt=CELL, extra_pins="", cp_scale: float = 1.0, ramp_s: float | None = None) -> str:
    """One pixel k with its electrolyte branch: re - Vchem - Vtc - Cp - fg_k (Cp at cp_scale x design).
    ramp_s: the bias current source ramps from 0 to its value in ramp_s seconds (power-up); None: DC."""
    cp = sizes()["cp_fF"] * cp_scale
    ib = sizes()['ibias_nA']
    ibv = f"dc {ib:g}n" if ramp_s is None else f"pwl(0 0 {ramp_s:.9g} {ib:g}n)"
    return (f"vchem{k} re a{k} {vchem}\n"
            f"vtc{k} a{k} e{k} dc {vtc:g}\n"
            f"cp{k} e{k} fg{k} {cp:g}f\n"
            f"ib{k} 0 ibias{k} {ibv}\n"
            f"x{k} vdd vss vref ibias{k} {phi1} {phi1b} fg{k} out{k} {extra_pins} {subckt}_w\n")


def clocks(c: Corner, pwl_high: list[tuple[float, float]] | None, dc_high: bool = True) -> str:
    """phi1/phi1b sources; pwl_high = [(t_on, t_off), ...] windows where phi1 is high (1 us edges)."""
    if pwl_high is None:
        v = c.vdd if dc_high else 0.0
        return f"vp1 vphi1 0 dc {v:g}\nvp1b vphi1b 0 dc {c.vdd - v:g}\n"
    pts, pts_b = [], []
    tr = 1e-6
    level = 0.0
    t0 = 0.0
    pts.append((0.0, c.vdd if pwl_high[0][0] <= 0 else 0.0))
    for on, off in pwl_high:
        if on > 0:
            pts += [(on, 0.0), (on + tr, c.vdd)]
        pts += [(off, c.vdd), (off + tr, 0.0)]
    a = " ".join(f"{t:.9g} {v:g}" for t, v in pts)
    b = " ".join(f"{t:.9g} {c.vdd - v:g}" for t, v in pts)
    return f"vp1 vphi1 0 pwl({a})\nvp1b vphi1b 0 pwl({b})\n"


def sense_dc(nodes: list[str], c: Corner) -> str:
    """Netlist lines for the sense-phase DC point (see module docstring): switch open (phi1
    low), fg tied to out through a 1e19 H inductor."""
    return "".join(f"lbig{n} fg{n} out{n} 1e19\n" for n in nodes)


_PF = re.compile(r"(?im)^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pfet_g5v0d10v5\b")
_MOS = re.compile(r"(?im)^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet_g5v0d10v5\b")
_MIM = re.compile(r"(?im)^X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b")


def unity_ties(text: str, floating=("fg", "fg_ref"), clocks=("phi1", "phi1b")) -> list[tuple[str, str]]:
    """(vxg, vx) of every offset-storage node in the text, by connectivity (rendered or extracted
    names): a pfet switch (MS4, gate on a clock) between a MIM plate net vxg (Cs, not a floating gate) and a net vx
    where vxg is the gate of a MOS (the guard buffer's MG6) whose drain or source is vx: closing
    the switch closes the buffer into unity gain, its reset state."""
    base = lambda n: n.lower().split(".t")[0]
    mim = {base(n) for pair in _MIM.findall(text) for n in pair} - set(floating)
    gated = {}
    for d, g, s_, _b in _MOS.findall(text):
        gated.setdefault(base(g), set()).update((base(d), base(s_)))
    hits = set()
    for d, g, s_, _b in _PF.findall(text):
        if base(g) not in clocks:       # a switch is clocked (a diode load on a MIM plate is not one)
            continue
        for x, y in ((d, s_), (s_, d)):
            if base(x) in mim and base(y) in gated.get(base(x), ()):
                hits.add((x, y))
    return sorted(hits)


def storage_nodes(text: str) -> tuple[str, str]:
    """(vxg, vx) of one isfet_pixel subckt (unity_ties): exactly one, else an error."""
    hits = unity_ties(text)
    if len(hits) != 1:
        raise ngspice.SimError(f"cannot identify the guard buffer's offset-storage node "
                               f"(a pfet switch from a MIM plate to the drain of the MOS it gates): {hits}")
    return hits[0]


def sense_netlist(net: Path, dest_dir: Path) -> Path:
    """Copy of the pixel netlist for sense-phase small-signal decks (op/ac/noise with the
    switch open): the guard buffer's offset-storage node vxg, like fg, has no DC path in hold, so
    its DC point is its reset value (vxg = vx, MS4 closed: the buffer in unity gain), given by a
    1e19 H inductor inside each isfet_pixel* subckt (a DC short, an open at every analysed
    frequency). Never used for transients: the inductor would carry its DC current through the hold."""
    t = net.read_text()
    out, k = [], 0
    for block in re.split(r"(?im)^(?=\.subckt\s)", t):
        m = re.match(r"(?i)\.subckt\s+(isfet_pixel\w*)", block)
        if m:
            vxg, vx = storage_nodes(block.split("\n.ends")[0] if "\n.ends" in block else block)
            block = re.sub(r"(?im)^\.ends\b", f"lsense_vxg {vxg} {vx} 1e19\n.ends", block, count=1)
            k += 1
        out.append(block)
    if not k:
        raise ngspice.SimError(f"{net}: no isfet_pixel subckt")
    dest_dir.mkdir(parents=True, exist_ok=True)
    return netlist.publish(dest_dir / f"{net.stem}_sense.spice", "".join(out))


def run_corners(fn, corners, *args, workers: int | None = None):
    """fn(corner, *args) -> list of records, the corners in parallel (at most `workers`
    processes; default WORKERS). The one corner runner of the pixel, diff and column benches."""
    workers = WORKERS if workers is None else workers
    if not corners:
        return []
    if len(corners) == 1 or workers == 1:
        return sum((fn(c, *args) for c in corners), [])
    with ProcessPoolExecutor(max_workers=min(workers, len(corners))) as ex:
        futs = [ex.submit(fn, c, *args) for c in corners]
        return sum((f.result() for f in futs), [])


def _safe(fn, params, view, corner_name, block=BLOCK):
    """Run fn(); on a simulator failure return value-None records of `block` for every (param,
    unit). The column and front-end benches pass their own block: a failed column hold was
    recorded as isfet_pixel's, a row the spec does not have (found in issue 17's runs)."""
    try:
        return fn()
    except Exception as e:  # non-convergence, missing measurement, tool error: FAIL, never pass
        return [results.record(block, p, view, corner_name, None, u, error=f"{type(e).__name__}: {e}")
                for p, u in params]


def _wr(path: Path) -> np.ndarray:
    return np.loadtxt(path, ndmin=2)


def _mc_values(m: dict, n: int) -> list:
    """Per-sample values a Monte Carlo deck echoed as `mcv_<i> = <value>` (None where missing),
    kept in the record's detail for the datasheet's histograms."""
    return [m.get(f"mcv_{i}") for i in range(n)]


def _mc_name():
    return "mc_" + monte_carlo()["corner"]


def _samples(mode):
    mc = monte_carlo()
    return mc["full_samples"] if mode == "full" else mc["ci_samples"]


# ---------------------------------------------------------------- 7. quiescent + bias
Q_PARAMS = [("pixel_quiescent_current", "nA"), ("pixel_bias_current", "nA")]


def _quiescent_corner(c: Corner, net: Path, view: str):
    def go():
        sn = sense_netlist(net, SIM_DIR / f"pixel_quiescent_{c.name}{_tag(net)}")
        deck = (header(c, sn, gmin=1e-20) + clocks(c, None, dc_high=False) + "vre re 0 dc 1.65\n" + pixel(1) +
                sense_dc(["1"], c) + f".control\n{isfet_current(net)[0]}\nop\n"
                f"let iq = -i(vdd)*1e9\nlet ib = {isfet_current(net)[1]}*1e9\n"
                f"print iq ib\nprint v(fg1) v(out1) v(x1.xw.vx) v(x1.xw.d)\n.endc\n.end\n")
        m, _ = ngspice.run(deck, f"pixel_quiescent_{c.name}{_tag(net)}")
        out = []
        for (p, u), key in zip(Q_PARAMS, ("iq", "ib")):
            v = ngspice.get(m, key)
            out.append(results.record(BLOCK, p, view, c.name, v, u, error=None if v is not None else f"no {key}",
                                      vfg=ngspice.get(m, "v(fg1)"), vout=ngspice.get(m, "v(out1)")))
        return out
    return _safe(go, Q_PARAMS, view, c.name)


def _bias_mc(net: Path, view: str, mode: str, seed: int):
    c = by_name(monte_carlo()["corner"])
    n = _samples(mode)

    def go():
        loop = "\n".join(
            f"setseed {seed + i}\nmc_source\nop\nlet ibs[{i}] = {isfet_current(net)[1]}*1e9\n"
            f"let lvd[{i}] = v(out1) - v(out2)\nlet ibi = ibs[{i}]\necho mcv_{i} = $&ibi"
            for i in range(n))
        deck = (header(c, net, mismatch=True) + clocks(c, None) + "vre re 0 dc 1.65\n" + pixel(1) +
                pixel(2, vtc=0.020) +
                f".control\n{isfet_current(net)[0]}\nlet ibs = vector({n})\nlet lvd = vector({n})\n{loop}\n"
                "let bmean = mean(ibs)\nlet bdev = sqrt(mean((ibs-bmean)^2))\n"
                "let dmean = mean(lvd)\nlet ddev = sqrt(mean((lvd-dmean)^2))\n"
                "let bmin = vecmin(ibs)\nlet bmax = vecmax(ibs)\n"
                "print bmean bdev bmin bmax dmean ddev\n.endc\n.end\n")
        m, _ = ngspice.run(deck, f"pixel_bias_mc{_tag(net)}")
        return m
    return go


# ---------------------------------------------------------------- benches
def _corners(mode):
    return corners_mod.for_mode(mode)


def bench_quiescent(mode: str, view: str, net: Path | None = None) -> list:
    corners = _corners(mode)
    net = net or netlist_for(view)
    mcn = _mc_name()
    if net is None:
        return _no_netlist(Q_PARAMS, view, [c.name for c in corners]) + \
            [_none("pixel_bias_current", view, mcn, "nA", "no extracted netlist")] * corners_mod.mc_wanted()
    recs = run_corners(_quiescent_corner, corners, net, view)
    if not corners_mod.mc_wanted():
        return recs
    try:
        m = _bias_mc(net, view, mode, monte_carlo()["seed"])()
        mean, dev = m.get("bmean"), m.get("bdev")
        if mean is None or dev is None:
            raise ngspice.SimError("Monte Carlo gave no bias statistics")
        # the row's limit holds the bias current itself: report the worst 3-sigma edge
        worst = mean + 3 * dev if abs(mean + 3 * dev - 100) > abs(mean - 3 * dev - 100) else mean - 3 * dev
        recs.append(results.record(BLOCK, "pixel_bias_current", view, mcn, worst, "nA",
                                   mean=mean, sigma=dev, samples=_samples(mode), seed=monte_carlo()["seed"],
                                   sample_min=m.get("bmin"), sample_max=m.get("bmax"),
                                   values=_mc_values(m, _samples(mode)),
                                   statistic="mean +/- 3 sigma, the edge farther from 100 nA"))
    except Exception as e:
        recs.append(_none("pixel_bias_current", view, mcn, "nA", f"{type(e).__name__}: {e}"))
    return recs

# ---------------------------------------------------------------- 6. stability (Tian probe)
S_PARAMS = [("reset_phase_margin", "deg"), ("sense_phase_margin", "deg")]


def probe_netlist(net: Path, dest_dir: Path) -> Path:
    """Loop-break copy of the pixel (bench only): subckt isfet_pixel_lp with the ISFET drain net
    and the OTA's input `lp_i` as two extra pins: every nfet whose gate is on the ISFET drain
    (the OTA input device, all fingers) gets its gate moved to lp_i. Found by connectivity, so
    it works on the rendered and on the extracted netlist."""
    t = net.read_text()
    _, dnet = isfet_devices(net)
    t, n1 = re.subn(r"(?im)^\.subckt\s+isfet_pixel\s+(.*)$", lambda m: f".subckt isfet_pixel_lp {m.group(1)} {dnet} lp_i", t)
    t, moved = netlist.move_gates(t, dnet, "lp_i", "sky130_fd_pr__nfet_g5v0d10v5")
    n2 = len(moved)
    if n1 != 1 or n2 < 1:
        raise ngspice.SimError(f"{net}: cannot break the loop at the ISFET drain {dnet} (subckt {n1}, OTA input {n2} matches)")
    dest_dir.mkdir(parents=True, exist_ok=True)
    return netlist.publish(dest_dir / f"{net.stem}_lp.spice", t)


def _pm(f, t):
    """Phase margin (deg), unity-gain frequency and DC gain of loop gain T (complex array)."""
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    if mag[0] <= 1:
        raise ngspice.SimError(f"loop gain below 1 at {f[0]:g} Hz")
    if abs(ph[0]) > 90:
        raise ngspice.SimError(f"loop gain phase {ph[0]:.0f} deg at {f[0]:g} Hz: positive feedback")
    i = int(np.argmax(mag < 1))
    if i == 0:
        raise ngspice.SimError("no unity-gain crossing in the swept band")
    a = (np.log(mag[i - 1])) / (np.log(mag[i - 1]) - np.log(mag[i]))
    fu = f[i - 1] * (f[i] / f[i - 1]) ** a
    phu = ph[i - 1] + a * (ph[i] - ph[i - 1])
    return 180 + phu - 360 * round((ph[0]) / 360), fu, mag[0]


def least_margin(per_scale: dict) -> tuple[float | None, float | None, str | None]:
    """The row's figure over the bench Cp's scales: (least margin, its scale, why unmeasured). A
    scale that gave no margin leaves the figure unmeasured: a loop never passes by a Cp not run."""
    bad = {s: e for s, (pm, e) in per_scale.items() if pm is None}
    if bad or not per_scale:
        return None, None, "; ".join(f"Cp x{s:g}: {e}" for s, e in bad.items()) or "no Cp scale run"
    s = min(per_scale, key=lambda k: per_scale[k][0])
    return per_scale[s][0], s, None


def _stability_corner(c: Corner, net: Path, view: str):
    """Both phases' loop gain (Tian two-injection at the ISFET drain) at every bench Cp of
    cp_scales(), in one deck: pixel 2j+1 in reset, 2j+2 in sense, Cp at scale j."""
    def go():
        d = SIM_DIR / f"pixel_stability_{c.name}{_tag(net)}"
        lp = sense_netlist(probe_netlist(net, d), d)
        sc = cp_scales()
        body, lets, cols = "", "", []
        for j, s in enumerate(sc):
            for k in (2 * j + 1, 2 * j + 2):
                on = k % 2 == 1          # odd: phi1 closed (reset), even: open (sense)
                body += pixel(k, phi1="vdd" if on else "vss", phi1b="vss" if on else "vdd", subckt="isfet_pixel_lp",
                              extra_pins=f"d{k} lp{k}", cp_scale=s)
                body += f"vpr{k} lp{k} d{k} dc 0 ac 1\nipr{k} 0 lp{k} dc 0 ac 0\n"
                lets += (f"let tv{k} = -ac1.v(d{k})/ac1.v(lp{k})\nlet ix{k} = ac2.i(vpr{k})\nlet ti{k} = ix{k}/(1-ix{k})\n"
                         f"let t{k} = (tv{k}*ti{k}-1)/(tv{k}+ti{k}+2)\n")
                cols += [f"real(t{k})", f"imag(t{k})"]
        ks = range(1, 2 * len(sc) + 1)
        deck = (header(c, lp, gmin=1e-20) + "vre re 0 dc 1.65\n" + body + sense_dc([str(k) for k in ks if k % 2 == 0], c) +
                ".control\nset wr_singlescale\nop\nac dec 40 1 1e8\n" +
                "".join(f"alter vpr{k} acmag=0\nalter ipr{k} acmag=1\n" for k in ks) +
                "ac dec 40 1 1e8\n" + lets + f"wrdata loop.txt {' '.join(cols)}\n.endc\n.end\n")
        ngspice.run(deck, f"pixel_stability_{c.name}{_tag(net)}")
        data = _wr(d / "loop.txt")
        f = data[:, 0]
        out = []
        for ph, (p, u) in enumerate(S_PARAMS):          # 0: reset (odd pixels), 1: sense (even)
            per, det = {}, {}
            for j, s in enumerate(sc):
                col = 1 + 2 * (2 * j + ph)
                try:
                    pm, fu, t0 = _pm(f, data[:, col] + 1j * data[:, col + 1])
                    per[s] = (pm, None)
                    det[f"{s:g}"] = dict(phase_margin_deg=float(pm), unity_gain_Hz=float(fu), loop_gain_1Hz=float(t0))
                except Exception as e:
                    per[s] = (None, f"{type(e).__name__}: {e}")
            v, s, err = least_margin(per)
            out.append(results.record(BLOCK, p, view, c.name, None if v is None else float(v), u, error=err, cp_scale_of_least=s,
                                      per_cp_scale=det, cp_fF_design=sizes()["cp_fF"],
                                      probe="Tian two-injection at the ISFET drain"))
        return out
    return _safe(go, S_PARAMS, view, c.name)


# ---------------------------------------------------------------- 5. noise
N_PARAMS = [("output_noise", "mVrms")]


def _noise_corner(c: Corner, net: Path, view: str):
    def go():
        sn = sense_netlist(net, SIM_DIR / f"pixel_noise_{c.name}{_tag(net)}")
        deck = (header(c, sn, gmin=1e-20, r_branch=False) + clocks(c, None, dc_high=False) + "vre re 0 dc 1.65 ac 1\n" + pixel(1) +
                sense_dc(["1"], c) + ngspice.SPARSE_SOLVER + ".control\nop\nnoise v(out1) vre dec 20 2m 3.5\nsetplot noise2\n"
                "let vno = onoise_total*1e3\nprint vno\n.endc\n.end\n")
        m, _ = ngspice.run(deck, f"pixel_noise_{c.name}{_tag(net)}")
        v = ngspice.get(m, "vno")
        return [results.record(BLOCK, "output_noise", view, c.name, v, "mVrms",
                               error=None if v is not None else "no onoise_total", band="2 mHz - 3.5 Hz")]
    return _safe(go, N_PARAMS, view, c.name)


# ---------------------------------------------------------------- 2. gain (100 mVpp 100 Hz tone)
G_PARAMS = [("gain_error", "%")]


def _sine_amp(t, v, f0):
    a = np.column_stack([np.sin(2 * np.pi * f0 * t), np.cos(2 * np.pi * f0 * t), np.ones_like(t), t])
    x, *_ = np.linalg.lstsq(a, v, rcond=None)
    return math.hypot(x[0], x[1])


def _gain_corner(c: Corner, net: Path, view: str):
    def go():
        d = SIM_DIR / f"pixel_gain_{c.name}{_tag(net)}"
        gd = sizes()["gain_design"]
        deck = (header(c, net, gmin=1e-20) + clocks(c, [(0, 0.5e-3)]) +
                "vre re 0 sin(1.65 0.05 100 1m)\n" + pixel(1) +
                ".control\nset wr_singlescale\ntran 10u 31m 0 25u\n"
                "linearize v(out1) v(re)\nwrdata tone.txt v(out1) v(re)\n.endc\n.end\n")
        ngspice.run(deck, f"pixel_gain_{c.name}{_tag(net)}")
        data = _wr(d / "tone.txt")
        sel = data[:, 0] >= 11e-3   # two full periods, 10 ms after the tone starts
        t = data[sel, 0]
        ao, ai = _sine_amp(t, data[sel, 1], 100.0), _sine_amp(t, data[sel, 2], 100.0)
        g = ao / ai
        return [results.record(BLOCK, "gain_error", view, c.name, 100 * (g / gd - 1), "%",
                               gain=g, gain_design=gd, out_amplitude_mV=ao * 1e3, tone_amplitude_mV=ai * 1e3)]
    return _safe(go, G_PARAMS, view, c.name)


def _mc_op_deck(c, net, body_ctl_per_sample, n, seed, prelude_net, post):
    loop = "\n".join(f"setseed {seed + i}\nmc_source\n" + body_ctl_per_sample(i) for i in range(n))
    # op/ac per sample: no charge is integrated, so the plain R is exact here, and the branch
    # form's 1e6 F gains upset the op's gmin stepping (reset_level_difference_3sigma 16.6 mV vs 8.49)
    return (header(c, net, mismatch=True, gmin=1e-20, r_branch=False) + prelude_net + ".control\n" + loop + "\n" + post + "\n.endc\n.end\n")


def _gain_mc(net: Path, view: str, mode: str):
    mc = monte_carlo()
    c = by_name(mc["corner"])
    n = _samples(mode)
    gd = sizes()["gain_design"]
    name = _mc_name()
    try:
        sn = sense_netlist(net, SIM_DIR / f"pixel_gain_mc{_tag(net)}")
        deck = _mc_op_deck(
            c, sn, lambda i: f"ac lin 1 100 100\nlet gs[{i}] = abs(v(out1))\nlet gsi = abs(v(out1))\n"
                            f"echo mcv_{i} = $&gsi", n, mc["seed"],
            clocks(c, None, dc_high=False) + "vre re 0 dc 1.65 ac 1\n" + pixel(1) + sense_dc(["1"], c),
            f"let gs = gs\n")
        deck = deck.replace(".control\n", f".control\nlet gs = vector({n})\n", 1).replace(
            "let gs = gs\n", "let gmean = mean(gs)\nlet gdev = sqrt(mean((gs-gmean)^2))\nprint gmean gdev\n")
        m, _ = ngspice.run(deck, f"pixel_gain_mc{_tag(net)}")
        gm_, gs_ = m.get("gmean"), m.get("gdev")
        if gm_ is None or gs_ is None:
            raise ngspice.SimError("Monte Carlo gave no gain statistics")
        lo, hi = 100 * ((gm_ - 3 * gs_) / gd - 1), 100 * ((gm_ + 3 * gs_) / gd - 1)
        worst = lo if abs(lo) > abs(hi) else hi
        return [results.record(BLOCK, "gain_error", view, name, worst, "%", gain_mean=gm_, gain_sigma=gs_,
                               samples=n, seed=mc["seed"], method="ac 100 Hz in sense phase per sample",
                               values=[None if g is None else 100 * (g / gd - 1) for g in _mc_values(m, n)],
                               values_unit="% (gain error of each sample)",
                               statistic="mean +/- 3 sigma, the edge farther from 0")]
    except Exception as e:
        return [_none("gain_error", view, name, "%", f"{type(e).__name__}: {e}")]


# ---------------------------------------------------------------- 3. pH staircase (Table IV)
P_PARAMS = [("ph_sensitivity_error", "%"), ("ph_linearity_error", "mV"), ("ph_retention", "mV")]
PH_SEQ = (7, 5, 6, 7, 8, 9)   # paper Table IV order, reset at pH 7
PH_LEVEL_S = 5.0              # each level held as a reaction is read (>= 5 s)
PH_RESET = 1e-3               # phi1 high 0..1 ms
PH_SETTLE = 10e-3             # read a level's start 10 ms after its step (loop settled)


def staircase(s_v: float):
    """[(t_start, t_end, pH)] of the levels and the Vchem pwl (10 us edges)."""
    lv, pts = [], [(0.0, 0.0)]
    for i, ph in enumerate(PH_SEQ):
        t0 = PH_RESET + i * PH_LEVEL_S
        lv.append((t0, t0 + PH_LEVEL_S, ph))
        if i:
            pts += [(t0, s_v * (PH_SEQ[i - 1] - 7)), (t0 + 10e-6, s_v * (ph - 7))]
    pts.append((lv[-1][1], s_v * (PH_SEQ[-1] - 7)))
    return lv, " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)


# the front-end's short pH steps (reset before each step; the buffer path, not the hold, is measured)
PH_STEPS = (5, 6, 8, 9)
PH_WIN = 4e-3


def ph_stimulus(lead: float = 0.0):
    """The pH-step stimulus (shared with the front-end bench): reset windows (phi1 high at the
    start of each step slot), the Vchem PWL and the (before, settled) sample times per step.
    lead > 0: a first slot of that length with a reset and no step, so the first measured step
    starts from a settled reset, not from the simulator's initial point (where the DC operating
    point fails to converge, ngspice's transient op leaves a state one 0.2 ms reset does not
    restore: docs/layout_blocks.md, front-end benches)."""
    s = electrolyte()["ph_sensitivity_mV_per_pH"] * 1e-3
    win = [(0.0, 0.2e-3)] * (lead > 0) + [(lead + i * PH_WIN, lead + i * PH_WIN + 0.2e-3) for i in range(len(PH_STEPS))]
    pts = [(0.0, 0.0)]
    times = []
    for i, ph in enumerate(PH_STEPS):
        t0 = lead + i * PH_WIN
        v = s * (ph - 7)
        pts += [(t0 + 0.5e-3, 0.0), (t0 + 0.51e-3, v), (t0 + 3.5e-3, v), (t0 + 3.51e-3, 0.0)]
        times.append((t0 + 0.45e-3, t0 + 3.4e-3))
    return win, " ".join(f"{t:.6g} {v:.6g}" for t, v in pts), times


def ph_meas(node: str, times) -> str:
    return "\n".join(f"meas tran b{i} find v({node}) at={tb:.6g}\nmeas tran s{i} find v({node}) at={ts:.6g}"
                     for i, (tb, ts) in enumerate(times))


def ph_line(x, y) -> tuple[float, float, float, float]:
    """Output (mV) against pH fitted by a line: (slope mV/pH, linearity error = largest residual
    mV, sensitivity error % against 42.1 mV/pH x Cp/Cf design, that expected slope)."""
    want = electrolyte()["ph_sensitivity_mV_per_pH"] * sizes()["gain_design"]
    slope, icpt = np.polyfit(x, y, 1)
    return slope, float(np.max(np.abs(y - (slope * x + icpt)))), 100 * (slope / want - 1), want


def ph_figures(m: dict):
    """(sensitivity error %, linearity error mV, detail) from the b<i>/s<i> measurements."""
    dv = []
    for i in range(len(PH_STEPS)):
        b, e = m.get(f"b{i}"), m.get(f"s{i}")
        if b is None or e is None:
            raise ngspice.SimError(f"pH step {PH_STEPS[i]}: measurement missing")
        dv.append(e - b)
    x = np.array((7,) + PH_STEPS, float)
    y = np.array([0.0] + dv) * 1e3
    slope, lin, err, want = ph_line(x, y)
    det = dict(mV_per_pH=slope, expected_mV_per_pH=want, sign="out rises with pH" if slope > 0 else "INVERTED",
               steps_mV={int(p): round(v * 1e3, 4) for p, v in zip(PH_STEPS, dv)})
    return err, lin, det


def staircase_figures(t, v, lv) -> tuple[float, float, float, dict]:
    """(sensitivity error %, linearity error mV, retention mV, detail) of one pixel's output v(t)
    over the staircase levels lv: each level read at its END (the hold drift is inside the
    figures), output vs pH fitted by a line -> sensitivity error against 42.1 mV/pH x Cp/Cf and
    the largest residual (linearity); retention = the largest change of the output over a level
    that followed a 1 pH step (read PH_SETTLE after the step and at the end), signed in detail."""
    at = lambda x: float(np.interp(x, t, v))
    base = at(PH_RESET + PH_SETTLE)
    x = np.array([ph for _, _, ph in lv], float)
    y = np.array([at(t1 - 1e-3) - base for _, t1, _ in lv]) * 1e3
    slope, lin, err, want = ph_line(x, y)
    ret = [(at(t1 - 1e-3) - at(t0 + PH_SETTLE)) * 1e3 for i, (t0, t1, ph) in enumerate(lv)
           if i and abs(ph - lv[i - 1][2]) == 1]
    worst = max(ret, key=abs)
    det = dict(mV_per_pH=slope, expected_mV_per_pH=want, sign="out rises with pH" if slope > 0 else "INVERTED",
               sequence=list(PH_SEQ), level_s=PH_LEVEL_S, read="end of each level",
               levels_mV=[round(float(a), 4) for a in y], retention_per_1pH_level_mV=[round(r, 4) for r in ret],
               signed_retention_mV=worst)
    return float(err), lin, abs(worst), det


def _staircase_deck(c: Corner, net: Path, n: int = 1, seed: int | None = None, solver: str = "") -> tuple[str, list, float]:
    """The staircase deck: reset at pH 7, then 7 -> 5 -> 6 -> 7 -> 8 -> 9, PH_LEVEL_S a level,
    with the hold bench's leakage settings (gmin 1e-22); n pixels, mismatched when seed is given
    (`*_mm`, `.option seed`: each instance draws its own threshold shifts). solver: an option line
    before .control (ngspice.SPARSE_SOLVER for the single pixel, _ph_corner)."""
    s = electrolyte()["ph_sensitivity_mV_per_pH"] * 1e-3
    lv, pwl = staircase(s)
    te = lv[-1][1]
    mm = seed is not None
    outs = " ".join(f"v(out{k})" for k in range(1, n + 1))
    deck = (header(c, net, mismatch=mm) + LEAK_OPTS_ROBUST + (f".option seed={seed}\n" if mm else "") +
            clocks(c, [(0, PH_RESET)]) + "vre re 0 dc 1.65\n" +
            "".join(pixel(k, vchem=f"pwl({pwl})") for k in range(1, n + 1)) +
            solver + f".control\nset wr_singlescale\ntran 100u {te:g} 0 20m\nwrdata ph.txt {outs}\n.endc\n.end\n")
    return deck, lv, te


def _run_staircase(deck, name, te):
    ngspice.run(deck, name)
    data = _wr(SIM_DIR / name / "ph.txt")
    if data[-1, 0] < te * 0.999:
        raise ngspice.SimError(f"{name}: staircase stopped at {data[-1, 0]:g} s")
    return data


def _ph_corner(c: Corner, net: Path, view: str):
    """One pixel without mismatch through the staircase (staircase_figures)."""
    def go():
        # the sparse solver: under KLU the hot corners' figures moved by up to 3.5 % of their margin
        # (extracted ss_85C_3v0 ph_sensitivity_error -0.338 -> -0.245 %, a figure that also moved
        # with the order Magic wrote the same parasitics in); the Monte Carlo decks agreed, and keep KLU
        deck, lv, te = _staircase_deck(c, net, solver=ngspice.SPARSE_SOLVER)
        data = _run_staircase(deck, f"pixel_ph_{c.name}{_tag(net)}", te)
        err, lin, ret, det = staircase_figures(data[:, 0], data[:, 1], lv)
        return [results.record(BLOCK, "ph_sensitivity_error", view, c.name, err, "%", **det),
                results.record(BLOCK, "ph_linearity_error", view, c.name, lin, "mV", **det),
                results.record(BLOCK, "ph_retention", view, c.name, ret, "mV", signed_mV=det["signed_retention_mV"], **det)]
    return _safe(go, P_PARAMS, view, c.name)


def ph_mc_corners(mode: str = "ci", view: str | None = None) -> list[str]:
    """The staircase's Monte Carlo corners: the literal mc_<corner> names its spec rows hold in
    `mode` (in CI their `ci` form: issue 43 holds tt and ss there, the five at 85 C in the full run)."""
    full = spec.literal_mc_corners("pixel_ph_step")
    held = {c[3:] for r in spec.load() if r.bench == "pixel_ph_step" for c in r.required_corners(mode)}
    return [c for c in full if c in held]


# the staircase's three figures over a Monte Carlo: (parameter, statistic, its words)
PH_MC_STAT = {"ph_sensitivity_error": (lambda x: stats.edge_3sigma(x), "mean +/- 3 sigma (ddof=1), the edge farther from 0"),
              "ph_linearity_error": (stats.mean_plus_3sigma, "mean + 3 sigma (ddof=1)"),
              "ph_retention": (stats.mean_plus_3sigma, "mean + 3 sigma (ddof=1) of each sample's largest abs(change)")}


def _staircase_chunk(c: Corner, net: Path, m: int, seed: int) -> dict:
    """m mismatched pixels through the staircase in one deck seeded `seed`: {parameter: [figures]}."""
    deck, lv, te = _staircase_deck(c, net, m, seed)
    data = _run_staircase(deck, f"pixel_ph_mc_{c.name}_{seed}_{m}{_tag(net)}", te)
    figs = [staircase_figures(data[:, 0], data[:, k], lv)[:3] for k in range(1, m + 1)]
    return {p: [f[i] for f in figs] for i, (p, _) in enumerate(P_PARAMS)}


def run_keyed(fn, jobs: list) -> tuple[dict, dict]:
    """Run fn(*args) for every (key, args) of `jobs`, MC_WORKERS at a time: ({key: [results]},
    {key: the first error}). A deck that did not run is no figure: its key's error is kept."""
    done: dict = {k: [] for k, _ in jobs}
    failed: dict = {}
    if len(jobs) == 1:
        try:
            done[jobs[0][0]].append(fn(*jobs[0][1]))
        except Exception as e:  # noqa: BLE001
            failed[jobs[0][0]] = f"{type(e).__name__}: {e}"
    elif jobs:
        with ProcessPoolExecutor(max_workers=min(MC_WORKERS, len(jobs))) as ex:
            futs = [(k, ex.submit(fn, *a)) for k, a in jobs]
            for k, f in futs:
                try:
                    done[k].append(f.result())
                except Exception as e:  # noqa: BLE001
                    failed.setdefault(k, f"{type(e).__name__}: {e}")
    return done, failed


def _ph_mc(net: Path, view: str, mode: str, only=None):
    """The staircase over the fixed-seed Monte Carlo (issue 16: the hold drift under mismatch at
    85 C is inside these figures) at each of its corners (issue 43: every process section at 85 C):
    decks of MC_CHUNK pixels, deck j seeded seed + j; every corner's decks MC_WORKERS at a time."""
    mc = monte_carlo()
    n = _samples(mode)
    names = [k for k in ph_mc_corners(mode, view) if corners_mod.wanted("mc_" + k) and (only is None or k in only)]
    jobs = [(cn, (by_name(cn), net, min(MC_CHUNK, n - i0), mc["seed"] + j))
            for cn in names for j, i0 in enumerate(range(0, n, MC_CHUNK))]
    parts, failed = run_keyed(_staircase_chunk, jobs)
    out = []
    for cn in names:
        name = "mc_" + cn
        if cn in failed:
            out += [_none(p, view, name, u, failed[cn]) for p, u in P_PARAMS]
            continue
        per = {p: [f for part in parts[cn] for f in part[p]] for p, _ in P_PARAMS}
        for p, u in P_PARAMS:
            fn, words = PH_MC_STAT[p]
            x = np.array(per[p])
            out.append(results.record(BLOCK, p, view, name, fn(x), u, statistic=words, samples=n, seed=mc["seed"],
                                      mean=float(np.mean(x)), sigma=stats.sigma(x), worst_sample=float(x[np.argmax(np.abs(x))]),
                                      values=[round(float(v), 5) for v in x], values_unit=f"{u} (each sample)",
                                      sequence=list(PH_SEQ), level_s=PH_LEVEL_S))
    return out


# ---------------------------------------------------------------- 4. leakage hold
L_PARAMS = [("leakage_drift", "mV/s")]
# A reaction is read for tens of seconds after one reset (the Table IV staircase alone is 30 s),
# and the drift grows during a hold at 85 C (the T-switch's middle node walks away from fg, issue
# 16/17): the figure is the LARGEST LOCAL SLOPE over a >= 30 s hold, never a fit over the whole
# hold or its first seconds, which averages the late drift away.
HOLD_S = 30.001   # end of the hold (s): phi1 opens at 1 ms, so every pixel holds a full 30 s
FIT_FROM_S = 0.01   # from 9 ms after the switch opens (the charge-injection pedestal settles in us)
WINDOW_S = 1.0      # local-slope fit windows: the hold cut into equal windows no wider than this
LEAK_OPTS = ".option gmin=1e-22 abstol=1e-18 reltol=1e-5 vntol=1e-9 method=gear\n"
# many pixels in one deck (Monte Carlo), and the staircase with the diode faults, fail the
# initial point or a clock edge at abstol 1e-18; 1e-16 A still resolves the aA-level slopes
# (the single-pixel hold gives the same slope to 4 digits at 1e-15)
LEAK_OPTS_ROBUST = LEAK_OPTS.replace("abstol=1e-18", "abstol=1e-16")
# max timestep of the single-pixel hold (leakage_drift). At 20 ms the extracted hold at ss_85C_3v0
# had a step near 14-15 s that no physics makes (one window low, the next high: 0.1287 and 0.1478
# mV/s on two extractions of one layout whose parasitics Magic wrote in another order, 0.1001 and
# 0.1235 on earlier trees, the leak law 0.1022 each time), so the verdict of the law cross-check
# depended on that order. At 10 ms the slopes rise smoothly and both orders give 0.1029 / 0.1028
# (5 ms 0.1027, 1 ms 0.1041, 0.5 ms 0.1044 mV/s; issue 18, 2026-12-18)
LEAK_TMAX_S = 10e-3


def hold_slopes(t, v, hold: float = HOLD_S):
    """Local slopes (mV/s) of the hold's windows (windows x waveforms, or windows for one)."""
    return stats.local_slopes(t, np.asarray(v) * 1e3, FIT_FROM_S, hold, WINDOW_S)


def hold_windows(hold: float = HOLD_S):
    return stats.windows(FIT_FROM_S, hold, WINDOW_S)


def _leak_corner(c: Corner, net: Path, view: str):
    """Hold at constant pH: reset until 1 ms, then open and hold HOLD_S s. gmin 1e-22 S (far
    below the ~1e-16..1e-13 S of the real junctions), abstol 1e-18 A so aA currents are resolved
    (1e-15 gives the same slope to 4 digits), every device has AD/AS/PD/PS (sizing).
    Drift = the largest |local slope| (least-squares line in each window of <= WINDOW_S over
    FIT_FROM_S..HOLD_S). A stuck (railed) output would show no drift, so after the hold a pH step
    worth 100 mV of output is applied and the drift is only reported if the pixel answers it
    within 20 %."""
    def go():
        gd = sizes()["gain_design"]
        step = 0.1 / gd
        te = HOLD_S + 0.3
        mid, model = leaklaw.ms1(net.read_text())
        vecs = f"v(out1) v(x1.xw.{mid}) v(fg1)"        # the law's nodes beside the output
        deck = lambda opts: (header(c, net) + opts + clocks(c, [(0, 1e-3)]) + "vre re 0 dc 1.65\n" +
                             pixel(1, vchem=f"pwl(0 0 {HOLD_S + 0.01:g} 0 {HOLD_S + 0.011:g} {step:.6g})") +
                             f".control\nset wr_singlescale\ntran 100u {te:g} 0 {LEAK_TMAX_S:g}\n"
                             f"meas tran vbefore find v(out1) at={HOLD_S:g}\nmeas tran vafter find v(out1) at={te - 0.01:g}\n"
                             f"linearize {vecs}\nwrdata hold.txt {vecs}\n.endc\n.end\n")
        name, abstol = f"pixel_leak_{c.name}{_tag(net)}", 1e-18
        try:
            m, _ = ngspice.run(deck(LEAK_OPTS), name)
        except ngspice.SimError as e:
            # the extracted pixel at sf 27 C 3.3 V (make characterize) stalls in the first
            # 0.3 us at 1e-18 ("Timestep too small", vp1b#branch); rerun once at the Monte
            # Carlo's 1e-16 (same slope to 4 digits), stated in the record
            if "Timestep too small" not in str(e):
                raise
            name, abstol = name + "_abstol16", 1e-16
            m, _ = ngspice.run(deck(LEAK_OPTS_ROBUST), name)
        data = _wr(SIM_DIR / name / "hold.txt")
        sl = hold_slopes(data[:, 0], data[:, 1])
        worst, i = stats.worst_local(sl)
        win = hold_windows()
        b, a = m.get("vbefore"), m.get("vafter")
        resp = None if a is None or b is None else (a - b) * 1e3
        det = dict(signed_mV_per_s=float(sl[i]), worst_window_s=[round(x, 4) for x in win[i]],
                   window_s=round(win[0][1] - win[0][0], 4), hold_s=HOLD_S - 1e-3,
                   local_slopes_mV_per_s=[round(float(x), 4) for x in sl],
                   whole_hold_fit_mV_per_s=float(np.polyfit(*_grid(data, FIT_FROM_S, HOLD_S), 1)[0] * 1e3),
                   gmin=1e-22, abstol=abstol, tmax_ms=LEAK_TMAX_S * 1e3, step_response_mV=resp,
                   step_expected_mV=100.0, v_hold=b)
        # the law: the same windows' mean(mid - fg) through k of this corner's MS1
        hold = (data[:, 0] > 1e-3) & (data[:, 0] < HOLD_S)
        law = leaklaw.k_per_s(c, model, float(np.mean(data[hold, 3])), f"pixel_law_{c.name}{_tag(net)}")
        dm = leaklaw.window_means(data[:, 0], (data[:, 2] - data[:, 3]) * 1e3, win)
        pred = leaklaw.predict(law["k_per_s"], dm)
        det["law"] = dict(law, figure_mV_per_s=float(np.max(np.abs(pred))),
                          mid_fg_first_last_window_mV=[round(float(dm[0]), 4), round(float(dm[-1]), 4)],
                          statement="slope = -k (V(mid) - V(fg)), k = g/Cf (benchlib/leaklaw)")
        if resp is None or abs(resp - 100.0) > 20.0:
            return [results.record(BLOCK, "leakage_drift", view, c.name, None, "mV/s",
                                   error=f"pixel not tracking after the hold (100 mV step gave {resp} mV)", **det)]
        return [results.record(BLOCK, "leakage_drift", view, c.name, worst, "mV/s",
                               error=leaklaw.check(worst, det["law"]["figure_mV_per_s"]), **det)]
    return _safe(go, L_PARAMS, view, c.name)


def _grid(data, a, b, col=1, step=1e-3):
    tg = np.arange(a, b, step)
    return tg, np.interp(tg, data[:, 0], data[:, col])


# ---------------------------------------------------------------- 4b. leakage hold, Monte Carlo
MC_PARAM = ("leakage_drift_mc", "mV/s")
MC_CHUNK = 50         # pixels (samples) per deck: the model load is paid once per deck
MC_WORKERS = max(1, min(2, ngspice.cores()))
MC_OPTS = LEAK_OPTS_ROBUST
STEP_MV = 100.0


def _hold_chunk(c: Corner, net: Path, n: int, seed: int, hold: float = HOLD_S, ends: tuple = ()):
    """n mismatched pixels in one deck (`*_mm` section, `.option seed`, each instance draws its
    own threshold shifts): reset until 1 ms, hold `hold` s at pH 7, then a 100 mV-worth pH step.
    Returns (local slopes mV/s: windows x pixels, step response mV per pixel, the windows' mean
    mid - fg mV: windows x pixels, mean fg level V); with `ends`, a fifth item: {end: (slopes,
    mid - fg)} of the windows that cut 10 ms..end of the same hold (the 30 s row from a 60 s deck)."""
    if any(not FIT_FROM_S + WINDOW_S <= e <= hold for e in ends):
        raise ValueError(f"hold windows ending at {ends} s: each end must lie in {FIT_FROM_S + WINDOW_S:g}..{hold:g} s")
    gd = sizes()["gain_design"]
    step = STEP_MV * 1e-3 / gd
    te = hold + 0.3
    pwl = f"pwl(0 0 {hold + 0.01:g} 0 {hold + 0.011:g} {step:.6g})"
    name = f"pixel_leak_mc_{c.name}_{seed}_{n}_{hold:g}s{_tag(net)}"
    mid = leaklaw.ms1(net.read_text())[0]
    outs = " ".join([f"v(out{k})" for k in range(1, n + 1)] + [f"v(x{k}.xw.{mid})" for k in range(1, n + 1)]
                    + [f"v(fg{k})" for k in range(1, n + 1)])
    deck = (header(c, net, mismatch=True) + MC_OPTS + f".option seed={seed}\n" + clocks(c, [(0, 1e-3)]) +
            "vre re 0 dc 1.65\n" + "".join(pixel(k, vchem=pwl) for k in range(1, n + 1)) +
            f".control\nset wr_singlescale\ntran 100u {te:g} 0 20m\nwrdata hold.txt {outs}\n.endc\n.end\n")
    ngspice.run(deck, name)
    data = _wr(SIM_DIR / name / "hold.txt")
    t = data[:, 0]
    if t[-1] < te * 0.99:
        raise ngspice.SimError(f"{name}: transient stopped at {t[-1]:g} s")
    slopes = hold_slopes(t, data[:, 1:n + 1], hold)
    resp = np.array([(np.interp(te - 0.01, t, data[:, k]) - np.interp(hold, t, data[:, k])) * 1e3
                     for k in range(1, n + 1)])
    win = hold_windows(hold)
    dmid = np.array([leaklaw.window_means(t, (data[:, n + k] - data[:, 2 * n + k]) * 1e3, win)
                     for k in range(1, n + 1)]).T
    vfg = float(np.mean(data[(t > 1e-3) & (t < hold), 2 * n + 1:3 * n + 1]))
    if not ends:
        return slopes, resp, dmid, vfg
    sub = {}
    for e in ends:
        if e == hold:             # the deck's own windows: computed above
            sub[e] = (slopes, dmid)
            continue
        dm = np.array([leaklaw.window_means(t, (data[:, n + k] - data[:, 2 * n + k]) * 1e3, hold_windows(e))
                       for k in range(1, n + 1)]).T
        sub[e] = (hold_slopes(t, data[:, 1:n + 1], e), dm)
    return slopes, resp, dmid, vfg, sub


def drift_mc(c: Corner, net: Path, n: int, seed: int, hold: float = HOLD_S, with_mid: bool = False,
             ends: tuple = ()):
    """Local slopes (windows x samples) and step responses of n samples: decks of MC_CHUNK
    pixels, deck j seeded seed + j, so a run is reproducible whatever the number of workers.
    with_mid: also the windows' mean mid - fg (mV, windows x samples) and the mean fg level (V).
    ends: also {end: (slopes, mid - fg)} of the windows 10 ms..end of the same decks (last item)."""
    sizes_ = [min(MC_CHUNK, n - i) for i in range(0, n, MC_CHUNK)]
    args = [(c, net, m, seed + j, hold, tuple(ends)) for j, m in enumerate(sizes_)]
    if len(args) == 1:
        parts = [_hold_chunk(*args[0])]
    else:
        with ProcessPoolExecutor(max_workers=MC_WORKERS) as ex:
            parts = list(ex.map(_hold_chunk, *zip(*args)))
    sl, r = np.concatenate([p[0] for p in parts], axis=1), np.concatenate([p[1] for p in parts])
    out = (sl, r)
    if with_mid:
        out += (np.concatenate([p[2] for p in parts], axis=1), float(np.mean([p[3] for p in parts])))
    if ends:
        out += ({e: tuple(np.concatenate([p[4][e][i] for p in parts], axis=1) for i in (0, 1)) for e in ends},)
    return out


def law_figure(c: Corner, net: Path, dmid, vfg: float, tag: str) -> dict:
    """The Monte Carlo's figure by the law: the same statistic on -k (mid - fg) of each sample
    and window, k of the corner's MS1 (benchlib/leaklaw)."""
    law = leaklaw.k_per_s(c, leaklaw.ms1(net.read_text())[1], vfg, f"pixel_law_{tag}")
    fig, _, _ = stats.worst_local_mc(leaklaw.predict(law["k_per_s"], dmid))
    return dict(law, figure_mV_per_s=float(fig), statement="slope = -k (V(mid) - V(fg)), k = g/Cf (benchlib/leaklaw)")


def drift_stats(slopes, hold: float = HOLD_S) -> dict:
    """The hold drift at every instant over a Monte Carlo: per window abs(mean) + 3 sigma of the
    signed local slopes (ddof=1), the largest of them the figure; and where and how it grows."""
    s = np.asarray(slopes, float)
    fig, i, per = stats.worst_local_mc(s)
    win = hold_windows(hold)
    w = s[i]
    return dict(figure_mV_per_s=fig, worst_window_s=[round(x, 4) for x in win[i]],
                window_s=round(win[0][1] - win[0][0], 4), hold_s=round(hold - 1e-3, 4),
                per_window_mV_per_s=[round(float(x), 4) for x in per],
                mean_mV_per_s=float(np.mean(w)), sigma_mV_per_s=stats.sigma(w),
                max_abs_mV_per_s=float(np.max(np.abs(s))), samples=s.shape[1],
                samples_over_1mV_per_s=int(np.sum(np.max(np.abs(s), axis=0) > 1.0)))


# the rows of the hold-drift Monte Carlo: (parameter, where its windows end, the deck's hold).
# One 60 s deck a drift corner gives both 85 C rows: the 30 s row is its windows 10 ms..30 s
# (issue 36). The LAMP row (10 minutes at 65 C) runs in make characterize only (spec `modes`).
HOLD_60_S = 60.001
LAMP_HOLD_S = 600.001
MC_ROWS = (("leakage_drift_mc", HOLD_S, HOLD_60_S), ("leakage_drift_mc_60s", HOLD_60_S, HOLD_60_S))
LAMP_ROW = ("leakage_drift_mc_10min", LAMP_HOLD_S, LAMP_HOLD_S)


def mc_row_record(param: str, view: str, name: str, sl, r, law: dict, seed: int, end: float) -> dict:
    """One hold-drift Monte Carlo row from its windows' signed slopes (windows x samples) and the
    samples' step responses: the figure, or unmeasured when a sample did not follow the step."""
    st = drift_stats(sl, end)
    i = int(np.argmax(st["per_window_mV_per_s"]))
    det = dict(st, seed=seed, statistic="max over the hold's windows of abs(mean) + 3 sigma "
               "(ddof=1) of the signed local slope",
               values=[round(float(x), 6) for x in sl[i]],
               values_unit="mV/s (signed local slope of each sample in the worst window)",
               step_response_min_mV=float(np.min(r)), step_response_max_mV=float(np.max(r)), law=law)
    bad = int(np.sum(np.abs(r - STEP_MV) > 0.2 * STEP_MV))
    if bad:
        return results.record(BLOCK, param, view, name, None, MC_PARAM[1],
                              error=f"{bad} sample(s) not tracking a {STEP_MV:g} mV step after the hold", **det)
    return results.record(BLOCK, param, view, name, st["figure_mV_per_s"], MC_PARAM[1],
                          error=leaklaw.check(st["figure_mV_per_s"], law["figure_mV_per_s"]), **det)


def _leak_mc(net: Path, view: str, mode: str, only=None):
    """only: the corner names to run (None: every one of mc_jobs)."""
    mc = monte_carlo()
    n = _samples(mode)
    out = []
    for cn, rows in mc_jobs(mode):
        if only is not None and cn not in only:
            continue
        name = "mc_" + cn
        try:
            hold = rows[0][2]
            _, r, _, vfg, sub = drift_mc(by_name(cn), net, n, mc["seed"], hold, with_mid=True,
                                         ends=tuple(e for _, e, _ in rows))
            for param, end, _ in rows:
                sl, dmid = sub[end]
                law = law_figure(by_name(cn), net, dmid, vfg, f"mc_{cn}_{end:g}s{_tag(net)}")
                out.append(mc_row_record(param, view, name, sl, r, law, mc["seed"], end))
        except Exception as e:
            out += [_none(p, view, name, MC_PARAM[1], f"{type(e).__name__}: {e}") for p, _, _ in rows]
    return out


def mc_jobs(mode: str) -> list[tuple[str, tuple]]:
    """(corner, its rows) of the hold-drift Monte Carlo in `mode`, as restricted by make characterize's job."""
    return [(cn, MC_ROWS) for cn in drift_mc_corners()] + [(cn, (LAMP_ROW,)) for cn in lamp_mc_corners(mode)]


def drift_mc_corners() -> list[str]:
    """The hold-drift Monte Carlo corners (spec/corners.yaml: both, in CI and the full run, on both
    views), as restricted by make characterize's job."""
    return [k for k in monte_carlo()["drift_corners"] if corners_mod.wanted("mc_" + k)]


def lamp_mc_corners(mode: str) -> list[str]:
    """The LAMP chamber corners of the 10-minute row (spec/corners.yaml lamp): the full run only."""
    if mode != "full":
        return []
    return [k.name for k in corners_mod.lamp_corners() if corners_mod.wanted("mc_" + k.name)]


# ---------------------------------------------------------------- 1. reset and track
R_PARAMS = [("reset_settling_time", "us"), ("reset_level_difference", "mV"), ("tracking_error", "mV")]
T_OPEN, T_RESET, T_RESET_END, T_REACT = 0.2e-3, 1.0e-3, 1.2e-3, 1.5e-3
REACT_S, REACT_PH = 8.0, 2.6


def _reaction(s_v: float) -> str:
    """Paper Fig. 16: pH falls 2.6 over 8 s along a sigmoid (amplification reaction)."""
    ts = np.linspace(0, REACT_S, 41)
    ph = -REACT_PH / (1 + np.exp(-(ts - REACT_S / 2) / (REACT_S / 10)))
    ph -= ph[0]
    ph *= REACT_PH / abs(ph[-1])
    return ts, ph


def _reset_corner(c: Corner, net: Path, view: str, png: bool = False):
    def go():
        d = SIM_DIR / f"pixel_reset_{c.name}{_tag(net)}"
        s = electrolyte()["ph_sensitivity_mV_per_pH"] * 1e-3
        gd = sizes()["gain_design"]
        dist = 0.1 / gd                       # a pH step that moves the output by 100 mV
        ts, ph = _reaction(s)
        pts = [(0, 0), (0.3e-3, 0), (0.31e-3, dist), (T_REACT, dist)]
        pts += [(T_REACT + t, dist + s * p) for t, p in zip(ts[1:], ph[1:])]
        pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)
        tend = T_REACT + REACT_S
        deck = (header(c, net, gmin=1e-20) + clocks(c, [(0, T_OPEN), (T_RESET, T_RESET_END)]) + "vre re 0 dc 1.65\n" +
                pixel(1, vchem=f"pwl({pwl})") + pixel(2, vchem=f"pwl({pwl})", vtc=0.020) +
                f".control\nset wr_singlescale\ntran 1u {tend:.9g} 0 5m\n"
                f"wrdata rt.txt v(out1) v(out2) v(vphi1)\n.endc\n.end\n")
        deck = deck.replace("tran 1u", "tran 1u", 1)
        ngspice.run(deck, f"pixel_reset_{c.name}{_tag(net)}")
        data = _wr(d / "rt.txt")
        t, v1, v2 = data[:, 0], data[:, 1], data[:, 2]
        iend = int(np.searchsorted(t, T_RESET_END - 1e-6)) - 1
        r1, r2 = v1[iend], v2[iend]
        w = (t >= T_RESET) & (t <= T_RESET_END - 1e-6)
        settle = []
        for v, r in ((v1, r1), (v2, r2)):
            bad = np.nonzero(w & (np.abs(v - r) > 1e-3))[0]
            settle.append((t[bad[-1]] - T_RESET) * 1e6 if len(bad) else 0.0)
        tr = t >= T_REACT
        terr = float(np.max(np.abs((v1[tr] - r1) - (v2[tr] - r2)))) * 1e3
        swing = float(np.max(np.abs(v1[tr] - r1))) * 1e3
        if png:
            _plot(t, v1, v2, r1, r2, c)
        return [results.record(BLOCK, "reset_settling_time", view, c.name, max(settle), "us",
                               window_us=(T_RESET_END - T_RESET) * 1e6, disturbance_mV=100),
                results.record(BLOCK, "reset_level_difference", view, c.name, abs(r1 - r2) * 1e3, "mV",
                               reset_level_V=r1, vtc_difference_mV=20),
                results.record(BLOCK, "tracking_error", view, c.name, terr, "mV", output_swing_mV=swing,
                               reaction=f"{REACT_PH} pH in {REACT_S:g} s")]
    return _safe(go, R_PARAMS, view, c.name)


def _plot(t, v1, v2, r1, r2, c):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(8, 3), dpi=80, gridspec_kw={"width_ratios": [1, 2]})
    z = t < T_REACT
    ax[0].plot(t[z] * 1e3, v1[z], label="pixel 1 (Vtc 0)")
    ax[0].plot(t[z] * 1e3, v2[z], "--", label="pixel 2 (Vtc +20 mV)")
    ax[0].axvspan(0, T_OPEN * 1e3, color="0.9")
    ax[0].axvspan(T_RESET * 1e3, T_RESET_END * 1e3, color="0.9")
    ax[0].set_xlabel("time (ms)"); ax[0].set_ylabel("Vout (V)"); ax[0].set_title("reset (grey = phi1)", fontsize=9)
    ax[0].legend(fontsize=7)
    r = t >= T_REACT
    ax[1].plot(t[r] - T_REACT, v1[r], label="pixel 1")
    ax[1].plot(t[r] - T_REACT, v2[r], "--", label="pixel 2")
    ax[1].set_xlabel("time after reset (s)"); ax[1].set_title(f"tracking {REACT_PH} pH in {REACT_S:g} s, {c.name}", fontsize=9)
    ax[1].legend(fontsize=7)
    fig.tight_layout()
    out = DOCS / "img" / "pixel_reset_track.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def _reset_mc(net: Path, view: str, mode: str):
    mc = monte_carlo()
    c = by_name(mc["corner"])
    n = _samples(mode)
    name = _mc_name()
    try:
        deck = _mc_op_deck(c, net, lambda i: f"op\nlet lvd[{i}] = v(out1) - v(out2)\nlet lvi = (v(out1) - v(out2))*1e3\n"
                                                  f"echo mcv_{i} = $&lvi", n, mc["seed"],
                           clocks(c, None) + "vre re 0 dc 1.65\n" + pixel(1) + pixel(2, vtc=0.020), "POST")
        deck = deck.replace(".control\n", f".control\nlet lvd = vector({n})\n", 1).replace(
            "POST", "let dmean = mean(lvd)\nlet ddev = sqrt(mean((lvd-dmean)^2))\nprint dmean ddev\n")
        m, _ = ngspice.run(deck, f"pixel_reset_mc{_tag(net)}")
        dev = m.get("ddev")
        if dev is None:
            raise ngspice.SimError("Monte Carlo gave no reset-level statistics")
        return [results.record(BLOCK, "reset_level_difference_3sigma", view, name, 3 * dev * 1e3, "mV",
                               mean_mV=m.get("dmean", math.nan) * 1e3, sigma_mV=dev * 1e3, samples=n, seed=mc["seed"],
                               values=_mc_values(m, n), values_unit="mV (Vout1 - Vout2 of each sample)",
                               method="op in reset (phi1 closed) per sample; charge injection not sampled")]
    except Exception as e:
        return [_none("reset_level_difference_3sigma", view, name, "mV", f"{type(e).__name__}: {e}")]


SIM_DIR = ngspice.SIM


# ---------------------------------------------------------------- bench entry points
def _simple(params, corner_fn, mc_fn=None, mc_param=None, extra=None, bench=None, mc_corners=None,
            mc_by_corner=False):
    """A bench over its corners (spec.bench_corners: the mode's, plus those its rows name when
    `bench` is given), plus its Monte Carlo part (mc_param: (parameter, unit) or a list of them;
    mc_corners(mode, view): its Monte Carlo corners, default the main MC corner)."""
    mc_params = [mc_param] if isinstance(mc_param, tuple) else list(mc_param or ())
    mc_corners = mc_corners or (lambda mode, view: [monte_carlo()["corner"]])

    def run(mode: str, view: str, net: Path | None = None, corners=None) -> list:
        explicit = corners is not None
        corners = spec.bench_corners(mode, bench) if corners is None else corners
        net = net or netlist_for(view)
        if net is None:
            recs = _no_netlist(params, view, [c.name for c in corners])
            if mc_fn:
                names = ["mc_" + n for n in mc_corners(mode, view)]
                recs += [_none(p, view, nm, u, "no extracted netlist") for p, u in mc_params for nm in names
                         if corners_mod.wanted(nm)]
            return recs
        recs = run_corners(corner_fn, corners, net, view, *(extra or ()))
        if mc_fn and corners_mod.mc_wanted(mc_corners(mode, view)):
            # mc_by_corner: explicit corners (a planted fault's) also pick the Monte Carlo corners
            recs += (mc_fn(net, view, mode, only={c.name for c in corners}) if mc_by_corner and explicit
                     else mc_fn(net, view, mode))
        return recs
    return run


def _reset_corner_png(c, net, view):
    return _reset_corner(c, net, view, png=(c.name == ci_corners()[0].name and view == "schematic"))


bench_gain = _simple(G_PARAMS, _gain_corner, _gain_mc, ("gain_error", "%"))
bench_gain_nominal = _simple(G_PARAMS, _gain_corner)  # no Monte Carlo (used by the planted faults)
bench_noise = _simple(N_PARAMS, _noise_corner)
def bench_leakage(mode: str, view: str, net: Path | None = None, corners=None) -> list:
    """The single-pixel hold at the mode's corners and the hold-drift Monte Carlo rows (mc_jobs)."""
    corners = spec.bench_corners(mode, None) if corners is None else corners
    net = net or netlist_for(view)
    if net is None:
        return (_no_netlist(L_PARAMS, view, [c.name for c in corners]) +
                [_none(p, view, "mc_" + cn, MC_PARAM[1], "no extracted netlist") for cn, rows in mc_jobs(mode) for p, _, _ in rows])
    recs = run_corners(_leak_corner, corners, net, view)
    return recs + (_leak_mc(net, view, mode) if mc_jobs(mode) else [])
bench_leakage_nominal = _simple(L_PARAMS, _leak_corner)  # no Monte Carlo (planted faults)


def bench_leakage_mc(mode: str, view: str, net: Path | None = None, corners=None) -> list:
    """Only the hold-drift Monte Carlo rows (planted faults) at `corners` among the drift corners of
    spec/corners.yaml (None: all of them); a corner that is not one gives no record."""
    only = None if corners is None else [c.name for c in corners]
    return _leak_mc(net or netlist_for(view), view, mode, only)
bench_stability = _simple(S_PARAMS, _stability_corner)
bench_ph = _simple(P_PARAMS, _ph_corner, _ph_mc, P_PARAMS, bench="pixel_ph_step", mc_corners=ph_mc_corners,
                   mc_by_corner=True)
bench_ph_nominal = _simple(P_PARAMS, _ph_corner, bench="pixel_ph_step")  # no Monte Carlo (planted faults)
bench_reset = _simple(R_PARAMS, _reset_corner_png, _reset_mc, ("reset_level_difference_3sigma", "mV"))

BENCHES = [
    Bench("pixel_quiescent", BLOCK, bench_quiescent),
    Bench("pixel_gain", BLOCK, bench_gain),
    Bench("pixel_noise", BLOCK, bench_noise),
    Bench("pixel_leakage", BLOCK, bench_leakage),
    Bench("pixel_stability", BLOCK, bench_stability),
    Bench("pixel_reset_track", BLOCK, bench_reset),
    Bench("pixel_ph_step", BLOCK, bench_ph),
]


def summary_table(path: Path = BUILD / "summary.json") -> str:
    """Markdown table of the isfet_pixel rows of build/summary.json (for docs/pixel.md)."""
    import json
    rows = [r for r in json.loads(Path(path).read_text())
            if r["block"] == BLOCK and r["view"] in ("schematic", "extracted")]
    f = lambda v: "-" if v is None else f"{v:.4g}"
    out = ["| parameter | view | corner | measured | unit | limit | brief | margin | result |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['parameter']} | {r['view']} | {r['corner']} | {f(r['value'])} | {r['unit']} | "
                   f"{f(r['limit_min'])}..{f(r['limit_max'])} | {r['brief']} | {f(r.get('margin'))} | "
                   f"{'PASS' if r['pass'] else 'FAIL'}{' (' + r['error'] + ')' if r.get('error') else ''} |")
    return "\n".join(out)


def drift_distribution(n: int, net: Path, temps=(85.0, 65.0)) -> list[str]:
    """Rows of the hold-drift Monte Carlo distribution (docs/pixel.md) for a netlist: the drift
    corners' process and supply at each temperature, fixed seed, n samples, HOLD_S holds."""
    seed = monte_carlo()["seed"]
    rows = []
    for cn in monte_carlo()["drift_corners"]:
        for temp in temps:
            b = by_name(cn)
            c = Corner(b.process, temp, b.vdd)
            st = drift_stats(drift_mc(c, net, n, seed)[0])
            rows.append(f"| {net.name} | {c.process}_mm {temp:g} C {c.vdd:g} V | {st['worst_window_s']} | "
                        f"{st['mean_mV_per_s']:.3f} | {st['sigma_mV_per_s']:.3f} | {st['max_abs_mV_per_s']:.3f} | "
                        f"{st['samples_over_1mV_per_s']} | {st['figure_mV_per_s']:.2f} |")
    return rows


if __name__ == "__main__":
    # python -m axtrode.benchlib.pixel                      -> the table for docs/pixel.md
    # python -m axtrode.benchlib.pixel drift N [netlist]    -> hold-drift MC distribution rows
    import sys
    if sys.argv[1:2] == ["drift"]:
        net = Path(sys.argv[3]) if len(sys.argv) > 3 else netlist.render(CELL)
        print("\n".join(drift_distribution(int(sys.argv[2]), net)))
    else:
        print(summary_table())
