"""Benches of the class-AB buffer (classab_buffer).

Every bench builds ngspice decks (one per corner, several instances and analyses per deck),
runs the corners in parallel processes (at most 4) and reads the waveforms back with numpy.
A deck that fails, or a figure that cannot be found in its waveforms, gives a record with
value None and the error: nothing passes by default.

Benches (the `bench` field of the spec rows):
  buffer_quiescent   IDD at mid-supply, no load current                         (ci corners)
  buffer_loopgain    Tian two-injection probe in the internal feedback wire, at every
                     input level of spec buffer_inputs; UGF, PM and GM at min and
                     max load, the worst level; Bode PNG at mid-supply          (ci corners)
  buffer_step        1 V input step (max load) settling to 1 mV, 100 mV step (min
                     load) overshoot, +-10 uA load steps and their recovery, DC
                     source/sink current at 100 mV error                         (ci corners)
  buffer_swing       DC input sweep, |Vout-Vin| <= 10 mV range; THD of 1.92 Vpp
                     10 Hz at max load                                          (ci corners)
  buffer_offset      fixed-seed Monte Carlo (*_mm, setseed + mc_source per sample)
                     at every input level of spec buffer_inputs           (mismatch corners)
  (the pixel + buffer benches are in benchlib/frontend.py)
"""
from __future__ import annotations

import os

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import corners as corners_mod
from .. import netlist as netlist_mod
from .. import ngspice, spec, stats
from ..bench import Bench
from ..paths import BUILD, DOCS, NETLIST
from ..results import record

BLOCK = "classab_buffer"
CELL = "classab_buffer"
PEX = BUILD / "pex" / f"{CELL}.spice"
# parallel ngspice decks: half the cores (an offset corner splits again over 2 MC workers);
# AXTRODE_JOBS caps it on a shared machine
WORKERS = int(os.environ.get("AXTRODE_JOBS") or max(2, ngspice.cores() // 2))

# Bench conditions that are not in spec/spec.yaml's conditions text are stated here, once.
SETTLE_BAND_V = 1e-3          # settling_time: "to within 1 mV of final"
STEP_BIG_V = 1.0              # settling_time: "input step 1.0 V"
STEP_SMALL_V = 0.1            # overshoot: "100 mV input step"
STEP_TINY_V = 0.01            # overshoot_max_load: "10 mV input step, max load"
TINY_BAND = 0.01              # its settling to 1 % of the step (0.1 mV), in the record's detail
PEAK_ERR_V = 0.1              # peak currents: "Vout 100 mV below/above Vin"
LOAD_STEP_A = 10e-6           # load steps of the peak-current limit's size (recovery figure)
SWING_ERR_V = 10e-3           # output_swing: "|Vout - Vin| <= 10 mV"
THD_VPP, THD_F = 1.92, 10.0   # thd: "1.92 Vpp sine at 10 Hz around 1.65 V"
SWING_RAMP_S = 0.1            # swing: input ramped 0 -> VDD in 100 ms (33 V/s), sampled every 0.1 ms (3.3 mV)


# ------------------------------------------------------------------ shared pieces
def sizes() -> dict:
    return netlist_mod.sizes().get("buffer", {})


def input_levels(corner) -> list[tuple[str, float]]:
    """(name, V) of the input levels the offset and loop rows are held at (spec buffer_inputs)."""
    return spec.buffer_input_levels(corner.vdd)


def ibias_A() -> float:
    return float(sizes()["ibias_nA"]) * 1e-9


def dut_netlist(view: str) -> Path | None:
    """The netlist of the view: rendered template (schematic) or the PEX netlist (extracted)."""
    if view == "extracted":
        return PEX if PEX.is_file() else None
    return netlist_mod.render(CELL)


def none_records(params, view, corners, error):
    return [record(BLOCK, p, view, c, None, u, error=error) for p, u in params for c in corners]


def load_text(tag: str, node: str, which: str) -> str:
    """The `loads:` entry of spec/spec.yaml (min_load or max_load) hung on `node`."""
    ld = spec.loads()[which]
    lines = [f"Rs_{tag} {node} l_{tag} {ld.get('R_ohm', 0) or 1e-3:g}",
             f"Cl_{tag} l_{tag} 0 {ld['C_pF']:g}p"]
    if ld.get("R_load_Mohm"):
        lines.append(f"Rl_{tag} l_{tag} vmid {ld['R_load_Mohm']:g}meg")
    return "\n".join(lines) + "\n"


def header(corner, netlist: Path, mismatch=False) -> str:
    return (f"* axtrode buffer bench\n{ngspice.corner_header(corner, mismatch)}"
            f".include \"{netlist}\"\n"
            "Vdd vdd 0 {vdd_val}\nVmid vmid 0 {vdd_val/2}\n")


def parallel(fn, items):
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(items) or 1)) as ex:
        return list(ex.map(fn, items))


def corner_list(mode, bench=None):
    """spec.bench_corners: the mode's corners plus those the bench's rows name (sf/fs for the
    stability rows, where phase margin is lowest)."""
    return spec.bench_corners(mode, bench)


def read_wr(path: Path, ncols: int) -> np.ndarray:
    """wrdata with wr_singlescale: columns scale, v1, v2, ..."""
    if not path.is_file():
        raise ngspice.SimError(f"{path.name}: no waveform written (analysis failed)")
    a = np.loadtxt(path, ndmin=2, skiprows=1)   # first line: vector names
    if a.shape[0] < 2 or a.shape[1] < ncols:
        raise ngspice.SimError(f"{path.name}: waveform has {a.shape} entries, expected >= {ncols} columns")
    return a


def simdir(name):
    return ngspice.SIM / name


# ------------------------------------------------------------------ quiescent
def _quiescent_deck(corner, net):
    h = header(corner, net)
    return h + f"""Ib vdd ib {ibias_A():g}
Vin in 0 {{vdd_val/2}}
Vsup vdd vdut 0
X1 vdut 0 ib in out {CELL}
{load_text('q', 'out', 'max_load')}
.control
op
let iq_total = i(vsup) + {ibias_A():g}
print iq_total
let iq_dut = i(vsup)
print iq_dut
let vout_q = v(out)
print vout_q
.endc
.end
"""


def _quiescent_one(corner, net, view):
    name = f"buf_q_{view}_{corner.name}"
    try:
        m, _ = ngspice.run(_quiescent_deck(corner, net), name)
    except ngspice.SimError as e:
        return record(BLOCK, "buffer_quiescent_current", view, corner.name, None, "uA", error=str(e))
    itot = ngspice.get(m, "iq_total")
    # Vsup's current flows vdd -> vdut: positive i(vsup) is current drawn by the buffer's vdd pin
    # Vsup sits between vdd and the buffer's vdd pin: i(vsup) > 0 is current drawn by the buffer
    val = None if itot is None else ngspice.get(m, "iq_dut") * 1e6 + ibias_A() * 1e6
    return record(BLOCK, "buffer_quiescent_current", view, corner.name, val, "uA",
                  error=None if val is not None else "op failed: no supply current",
                  vdd_pin_uA=None if itot is None else ngspice.get(m, "iq_dut") * 1e6,
                  ibias_uA=ibias_A() * 1e6, vout_V=ngspice.get(m, "vout_q"),
                  note="value = vdd-pin current + the ibias reference current (the reference counted too)")


def run_quiescent(mode, view):
    cs = corner_list(mode)
    net = dut_netlist(view)
    if net is None:
        return none_records([("buffer_quiescent_current", "uA")], view, [c.name for c in cs], "no extracted netlist")
    return parallel(lambda c: _quiescent_one(c, net, view), cs)


# ------------------------------------------------------------------ loop gain (Tian)
def open_loop_subckt(net: Path) -> tuple[str, list[str]]:
    """The DUT with its feedback wire brought out, found by connectivity, never by device name
    (Magic renames devices): the wire is the pin `out` plus every node joined to it through
    resistors (the extracted out net split by extresist); every MOS whose gate is on that wire is
    an inverting input (both pairs' out-side devices) and has its gate moved to a new pin `fb`,
    so the probe sits in the output-to-inverting-input connection. The wire's R between the
    output devices and those gates is thereby left on the driven side of the probe (gates draw
    no DC current; ohms against a kOhm load). Returns the text of subckt <cell>_lg and its pins
    (the netlist's own pins + fb)."""
    text = net.read_text()
    try:
        pins = netlist_mod.subckt_pins(text, CELL)
        wire = netlist_mod.resistive_net(text, CELL, "out")
        text, moved = netlist_mod.break_gates(text, CELL, wire, "fb")
    except netlist_mod.NetlistError as e:
        raise ngspice.SimError(f"{net}: {e}: cannot open the loop") from e
    if "out" not in pins or "fb" in pins:
        raise ngspice.SimError(f"{net}: pins {pins}: need an `out` pin and no `fb` pin")
    if not any("nfet" in m for m in moved) or not any("pfet" in m for m in moved):
        raise ngspice.SimError(f"{net}: gates on the out wire ({len(wire)} nodes) found on {moved or 'no device'}: "
                               "need the n and p inverting inputs to place the probe")
    s0, e0 = netlist_mod.subckt_body(text, CELL)
    lines = text.split("\n")
    lines[s0] = re.sub(rf"(?i)^\.subckt\s+{CELL}\b", f".subckt {CELL}_lg", lines[s0])
    k = s0
    while k + 1 < e0 and lines[k + 1].lstrip().startswith("+"):
        k += 1
    lines[k] += " fb"                      # the new pin, after the last pin line
    lines[e0] = f".ends {CELL}_lg"
    text = "\n".join(lines)
    return text, pins + ["fb"]


LOADS = (("mn", "min_load"), ("mx", "max_load"))


def _loopgain_deck(corner, lgfile, pins, levels):
    """One deck, one probed open-loop copy per load; the input stepped through the levels by
    `alter` (a copy per level in one circuit took dynamic gmin stepping at every analysis: 94 s
    against 15 s a corner). At level j: AC with voltage injection (plot ac<2j+1>), then with current
    injection (ac<2j+2>), Tian's T of each copy written to lg<j>.dat as re/im columns."""
    h = header(corner, lgfile)
    inst = f"Vin in 0 {levels[0][1]:g}\n"
    for tag, which in LOADS:
        conn = dict(vdd="vdd", vss="0", ibias=f"ib_{tag}", out=f"o_{tag}", fb=f"fb_{tag}", **{"in": "in"})
        inst += f"""Ib_{tag} vdd ib_{tag} {ibias_A():g}
X{tag} {' '.join(conn[p] for p in pins)} {CELL}_lg
* Tian probe: voltage injection in series in the feedback wire, current injection at its driven end
Vi_{tag} o_{tag} fb_{tag} dc 0 ac 1
Ii_{tag} 0 o_{tag} dc 0 ac 0
{load_text(tag, f'o_{tag}', which)}"""
    ctl = ["set wr_singlescale", "set wr_vecnames"]
    for j, (_, vin) in enumerate(levels):
        a, b = f"ac{2 * j + 1}", f"ac{2 * j + 2}"
        ctl += [f"alter vin dc={vin:g}"]
        ctl += [f"alter vi_{t} acmag=1\nalter ii_{t} acmag=0" for t, _ in LOADS] + ["ac dec 25 1 100meg"]
        ctl += [f"alter vi_{t} acmag=0\nalter ii_{t} acmag=1" for t, _ in LOADS] + ["ac dec 25 1 100meg"]
        cols = []
        for t, _ in LOADS:
            ctl.append(f"let t{t} = -1/(1-1/(2*({a}.i(vi_{t})*{b}.v(o_{t})-{a}.v(o_{t})*{b}.i(vi_{t}))"
                       f"+{a}.v(o_{t})+{b}.i(vi_{t})))\nlet t{t}_re = real(t{t})\nlet t{t}_im = imag(t{t})")
            cols += [f"t{t}_re", f"t{t}_im"]
        ctl.append(f"wrdata lg{j}.dat {' '.join(cols)}")
    return h + inst + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def loop_figures(f, t):
    """UGF (Hz), PM (deg), GM (dB, None when the phase never reaches -180 deg), from T(f)."""
    mag = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph = ph - 360 * np.round(ph[0] / 360)       # start near 0 deg (negative feedback, T > 0 at DC)
    if mag[0] <= 0:
        raise ngspice.SimError(f"loop gain {mag[0]:.1f} dB at {f[0]:g} Hz: no unity crossing")
    idx = np.where((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if not len(idx):
        raise ngspice.SimError("loop gain never crosses 0 dB below 100 MHz")
    i = idx[0]
    k = mag[i] / (mag[i] - mag[i + 1])
    lf = np.log10(f[i]) + k * (np.log10(f[i + 1]) - np.log10(f[i]))
    ugf = 10 ** lf
    pm = 180 + ph[i] + k * (ph[i + 1] - ph[i])
    gm, f180 = None, None
    j = np.where((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    if len(j):
        j = j[0]
        kk = (ph[j] + 180) / (ph[j] - ph[j + 1])
        gm = -(mag[j] + kk * (mag[j + 1] - mag[j]))
        f180 = 10 ** (np.log10(f[j]) + kk * (np.log10(f[j + 1]) - np.log10(f[j])))
    return dict(ugf=ugf, pm=pm, gm=gm, f180=f180, dc_gain_dB=mag[0], mag=mag, ph=ph)


LOOP_PARAMS = [("phase_margin_min_load", "deg"), ("phase_margin_max_load", "deg"), ("gain_margin_min_load", "dB"),
               ("gain_margin_max_load", "dB"), ("unity_gain_frequency", "kHz")]
# each row's figure at one input level: (load tag, key of loop_figures, scale to the row's unit)
LOOP_FIGURE = {"phase_margin_min_load": ("mn", "pm", 1), "phase_margin_max_load": ("mx", "pm", 1),
               "gain_margin_min_load": ("mn", "gm", 1), "gain_margin_max_load": ("mx", "gm", 1),
               "unity_gain_frequency": ("mx", "ugf", 1e-3)}


def worst_level(per_level: dict, key: str):
    """(level, value) of the least `key` over the levels (every loop row is a minimum: phase
    margin, gain margin, UGF); (level, None) when a level has no value: the figure is not measured."""
    missing = [k for k, d in per_level.items() if d.get(key) is None]
    if missing:
        return missing[0], None
    k = min(per_level, key=lambda k: per_level[k][key])
    return k, per_level[k][key]


def _loopgain_one(corner, lgfile, pins, view):
    """Every loop row at `corner`: the worst over the input levels, each level's figures in the
    detail. Returns (records, Bode curves at mid-supply)."""
    name = f"buf_lg_{view}_{corner.name}"
    levels = input_levels(corner)
    try:
        for j in range(len(levels)):
            (simdir(name) / f"lg{j}.dat").unlink(missing_ok=True)
        ngspice.run(_loopgain_deck(corner, lgfile, pins, levels), name)
        figs = {}
        for j, (lab, vin) in enumerate(levels):
            a = read_wr(simdir(name) / f"lg{j}.dat", 5)
            for k, (tag, _) in enumerate(LOADS):
                figs[(lab, tag)] = loop_figures(a[:, 0], a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k])
                figs[(lab, tag)]["f"] = a[:, 0]
    except (ngspice.SimError, ValueError) as e:
        return none_records(LOOP_PARAMS, view, [corner.name], str(e)), None
    per_level = {}
    for lab, vin in levels:
        d = {"vin_V": vin}
        for par, (tag, key, k) in LOOP_FIGURE.items():
            x = figs[(lab, tag)][key]
            d[par] = None if x is None else x * k
        for tag, _ in LOADS:
            fg = figs[(lab, tag)]
            d[f"f_minus180_{tag}_Hz"] = fg["f180"]
            d[f"ugf_{tag}_kHz"] = fg["ugf"] / 1e3
            d[f"dc_loop_gain_{tag}_dB"] = fg["dc_gain_dB"]
        per_level[lab] = d
    recs = []
    for par, unit in LOOP_PARAMS:
        lab, val = worst_level(per_level, par)
        err = None if val is not None else (f"Vin {lab}: phase never reaches -180 deg below 100 MHz: no gain-margin "
                                            "crossing found" if "gain_margin" in par else f"Vin {lab}: not measured")
        recs.append(record(BLOCK, par, view, corner.name, val, unit, error=err, worst_level=lab,
                           worst_vin_V=dict(levels)[lab], per_input_level=per_level,
                           note="the least over the input levels of spec buffer_inputs"))
    mid = "mid" if "mid" in dict(levels) else levels[len(levels) // 2][0]
    return recs, (figs[(mid, "mx")]["f"], figs[(mid, "mn")], figs[(mid, "mx")])


def bode_png(curves: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True, dpi=80)
    for cname, (f, mn, mx) in curves.items():
        for lab, d, ls in (("min load", mn, "--"), ("max load", mx, "-")):
            a1.semilogx(f, d["mag"], ls, lw=1, label=f"{cname} {lab}")
            a2.semilogx(f, d["ph"], ls, lw=1)
    a1.axhline(0, color="k", lw=0.5)
    a2.axhline(-180, color="k", lw=0.5)
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("phase T (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.legend(fontsize=6, ncol=2)
    a1.set_title("classab_buffer loop gain (Tian probe), Vin = VDD/2", fontsize=9)
    a1.grid(True, which="both", lw=0.3)
    a2.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def loop_netlist(net, view) -> tuple[Path, list]:
    """(the open-loop copy of `net` the loop bench probes, build/netlist/classab_buffer_lg_<view>.spice,
    published only when changed; its pins)."""
    lg = BUILD / "netlist" / f"{CELL}_lg_{view}.spice"
    lg.parent.mkdir(parents=True, exist_ok=True)
    text, pins = open_loop_subckt(net)
    return netlist_mod.publish(lg, text), pins


def run_loopgain(mode, view):
    cs = corner_list(mode, "buffer_loopgain")
    params = LOOP_PARAMS
    net = dut_netlist(view)
    if net is None:
        return none_records(params, view, [c.name for c in cs], "no extracted netlist")
    try:
        lg, pins = loop_netlist(net, view)
        if set(pins) != {"vdd", "vss", "ibias", "in", "out", "fb"}:
            raise ngspice.SimError(f"{net}: pins {pins}: this bench connects vdd vss ibias in out")
    except ngspice.SimError as e:
        return none_records(params, view, [c.name for c in cs], str(e))
    outs = parallel(lambda c: _loopgain_one(c, lg, pins, view), cs)
    recs, curves = [], {}
    for c, (r, cur) in zip(cs, outs):
        recs += r
        if cur is not None and mode == "ci":
            curves[c.name] = cur
    if curves and view == "schematic":
        bode_png(curves, BUILD / "img" / "buffer_loopgain.png")   # copied to docs/img by `make datasheet`
    return recs


# ------------------------------------------------------------------ steps and peak currents
T_STEP = 20e-6            # input steps and load steps start here
T_LOAD_OFF = 150e-6       # load steps released here; the peak-current ramps run from here
T_END = 300e-6
EDGE = 1e-6               # rise time of the steps
RAMP_KNEE_A = 300e-6      # peak-current ramps: 0 -> 300 uA slowly (3.75 A/s, quasi-static) ...
T_KNEE = 250e-6
RAMP_A = 5e-3             # ... then on to 5 mA (only the strong corners get there)
RAMP_PTS = 16             # the first segment rises as a parabola (zero slope at its start), so the
                          # loop is not kicked by a slope step: a kink in di/dt into ~14 pF excites
                          # the output ringing the load-step rows already hold; the drive is what
                          # this figure is about


def ramp_points(t0):
    """(t, i) of the peak-current ramp: a parabola 0 -> RAMP_KNEE_A from t0 to T_KNEE, then linear to RAMP_A."""
    ts = [t0 + (T_KNEE - t0) * k / RAMP_PTS for k in range(RAMP_PTS + 1)]
    return ts + [T_END], [RAMP_KNEE_A * (k / RAMP_PTS) ** 2 for k in range(RAMP_PTS + 1)] + [RAMP_A]


def _step_deck(corner):
    vmid = corner.vdd / 2
    lo, hi = vmid - STEP_BIG_V / 2, vmid + STEP_BIG_V / 2
    e = T_STEP + EDGE
    inst = ""
    # a: 1 V input step at max load; b: 100 mV input step at min load; c / d: 10 uA source /
    # sink load steps (max load) released at T_LOAD_OFF, then a slow (quasi-static) ramp of the
    # load current to RAMP_A on the same instance: the current at 100 mV error is the peak.
    for tag, which, vin in (("a", "max_load", f"PWL(0 {lo:g} {T_STEP:g} {lo:g} {e:g} {hi:g})"),
                            ("b", "min_load", f"PWL(0 {vmid:g} {T_STEP:g} {vmid:g} {e:g} {vmid + STEP_SMALL_V:g})"),
                            ("c", "max_load", f"{vmid:g}"), ("d", "max_load", f"{vmid:g}"),
                            ("e", "max_load", f"PWL(0 {vmid:g} {T_STEP:g} {vmid:g} {e:g} {vmid + STEP_TINY_V:g})")):
        inst += f"""Ib_{tag} vdd ib_{tag} {ibias_A():g}
Vin_{tag} in_{tag} 0 {vin}
Vs_{tag} vdd vd_{tag} 0
X{tag} vd_{tag} 0 ib_{tag} in_{tag} o_{tag} {CELL}
{load_text(tag, f'o_{tag}', which)}"""
    off = T_LOAD_OFF
    rt, ri = ramp_points(off + 20e-6)
    pw = (f"PWL(0 0 {T_STEP:g} 0 {e:g} {LOAD_STEP_A:g} {off:g} {LOAD_STEP_A:g} {off + EDGE:g} 0 "
          + " ".join(f"{a:.9g} {b:.9g}" for a, b in zip(rt, ri)) + ")")
    inst += f"Il_c o_c 0 {pw}\nIl_d 0 o_d {pw}\n"
    return inst + f"""
.control
set wr_singlescale
set wr_vecnames
tran 0.5u {T_END:g}
wrdata step.dat v(o_a) v(in_a) v(o_b) v(in_b) v(o_c) v(in_c) v(o_d) v(in_d) i(vs_c) i(vs_d) i(vs_a) v(o_e)
.endc
.end
"""


def settle_time(t, v, t0, band):
    """Time from t0 until v stays within band of its final value (None if never)."""
    final = v[-1]
    out = np.abs(v - final) > band
    after = t >= t0
    bad = np.where(out & after)[0]
    if not len(bad):
        return 0.0
    last = bad[-1]
    if last >= len(t) - 2:
        return None
    return t[last + 1] - t0


STEP_PARAMS = [("settling_time", "us"), ("overshoot", "%"), ("peak_source_current", "uA"), ("peak_sink_current", "uA"),
               ("overshoot_max_load", "%")]


def _step_one(corner, net, view):
    name = f"buf_step_{view}_{corner.name}"
    params = STEP_PARAMS
    c = corner.name
    try:
        (simdir(name) / "step.dat").unlink(missing_ok=True)
        ngspice.run(header(corner, net) + _step_deck(corner), name)
        s = read_wr(simdir(name) / "step.dat", 13)
    except (ngspice.SimError, ValueError) as e:
        return none_records(params, view, [c], str(e))
    t = s[:, 0]
    if t[-1] < T_END * 0.999:
        return none_records(params, view, [c], f"transient stopped at {t[-1]:g} s")
    recs = []
    # settling: 1 V step at max load, to within 1 mV of the final value
    ts = settle_time(t, s[:, 1], T_STEP, SETTLE_BAND_V)
    recs.append(record(BLOCK, "settling_time", view, c, None if ts is None else ts * 1e6, "us",
                       error=None if ts is not None else "output not settled to 1 mV by the end of the run",
                       step_V=STEP_BIG_V, band_mV=SETTLE_BAND_V * 1e3, final_error_mV=(s[-1, 1] - s[-1, 2]) * 1e3,
                       run_us=(T_END - T_STEP) * 1e6))
    # overshoot: 100 mV step at min load
    vb = s[:, 3]
    pre = vb[np.searchsorted(t, T_STEP) - 1]
    fin = vb[-1]
    step = fin - pre
    if abs(step) < 0.5 * STEP_SMALL_V:
        recs.append(record(BLOCK, "overshoot", view, c, None, "%", error=f"output moved {step * 1e3:.1f} mV for a 100 mV step"))
    else:
        ov = max(0.0, (vb[t > T_STEP].max() - fin) / step * 100)
        ts_b = settle_time(t, vb, T_STEP, SETTLE_BAND_V)
        recs.append(record(BLOCK, "overshoot", view, c, ov, "%", settle_1mV_us=None if ts_b is None else ts_b * 1e6))
    # small step at max load: overshoot and settling to 1 % of the step (the column + pad's own ringing)
    ve = s[:, 12]
    pre, fin = ve[np.searchsorted(t, T_STEP) - 1], ve[np.searchsorted(t, T_LOAD_OFF) - 1]
    step = fin - pre
    if abs(step) < 0.5 * STEP_TINY_V:
        recs += none_records(STEP_PARAMS[4:], view, [c], f"output moved {step * 1e3:.2f} mV for a 10 mV step")
    else:
        w = (t > T_STEP) & (t < T_LOAD_OFF)
        ov = max(0.0, (ve[w].max() - fin) / step * 100)
        ts_e = settle_time(t[t < T_LOAD_OFF], ve[t < T_LOAD_OFF], T_STEP, TINY_BAND * STEP_TINY_V)
        recs.append(record(BLOCK, "overshoot_max_load", view, c, ov, "%", step_mV=STEP_TINY_V * 1e3,
                           settle_1pct_us=None if ts_e is None else ts_e * 1e6,
                           settle_band_mV=TINY_BAND * STEP_TINY_V * 1e3))
    # load steps (10 uA, max load): deviation, recovery to 1 mV, recovery after release, and
    # then the quasi-static ramp for the peak current at 100 mV error
    i0 = np.searchsorted(t, T_STEP) - 1
    t_ramp = T_LOAD_OFF + 20e-6
    win = (t >= T_STEP) & (t < T_LOAD_OFF)
    rel = (t >= T_LOAD_OFF) & (t < t_ramp)
    ramp = t >= t_ramp
    for par, col, icol, sign, tag in (("peak_source_current", 5, 10, 1, "source"), ("peak_sink_current", 7, 11, -1, "sink")):
        vo, vi = s[:, col], s[:, col + 1]
        err = vo - vi
        base = err[i0]
        rec = settle_time(t[win], vo[win], T_STEP, SETTLE_BAND_V)
        rec_off = settle_time(t[rel], vo[rel], T_LOAD_OFF, SETTLE_BAND_V)
        det = dict(step_uA=LOAD_STEP_A * 1e6, peak_deviation_mV=float(np.abs(err[win] - base).max() * 1e3),
                   recovery_us=None if rec is None else rec * 1e6,
                   recovery_after_release_us=None if rec_off is None else rec_off * 1e6,
                   dc_error_under_load_mV=float((err[win][-1] - base) * 1e3),
                   idd_quiescent_before_uA=float(s[i0, icol] * 1e6),
                   idd_quiescent_after_release_uA=float(s[rel][-1, icol] * 1e6))
        tr, er = t[ramp], err[ramp]
        cur = np.interp(tr, *ramp_points(t_ramp))
        lost = (er[0] - er) * sign           # output falls when sourcing, rises when sinking
        hit = np.where(lost >= PEAK_ERR_V)[0]
        if not len(hit):
            recs.append(record(BLOCK, par, view, c, None, "uA", load_step=det,
                               error=f"error stayed below {PEAK_ERR_V * 1e3:.0f} mV up to the ramp end ({RAMP_A * 1e6:.0f} uA)"))
            continue
        k = hit[0]
        val = cur[k] if k == 0 else cur[k - 1] + (PEAK_ERR_V - lost[k - 1]) / (lost[k] - lost[k - 1]) * (cur[k] - cur[k - 1])
        recs.append(record(BLOCK, par, view, c, val * 1e6, "uA", load_step=det,
                           note=f"load current ramped 0 -> {RAMP_KNEE_A * 1e6:g} uA in {(T_KNEE - t_ramp) * 1e6:.0f} us "
                                f"(parabolic start, quasi-static), then to {RAMP_A * 1e3:g} mA by {T_END * 1e6:.0f} us; "
                                "error counted from its zero-load value"))
    return recs


def run_step(mode, view):
    cs = corner_list(mode, "buffer_step")
    net = dut_netlist(view)
    if net is None:
        return none_records(STEP_PARAMS, view, [c.name for c in cs], "no extracted netlist")
    return sum(parallel(lambda c: _step_one(c, net, view), cs), [])


# ------------------------------------------------------------------ swing and THD
def _swing_deck(corner):
    """One transient: instance s gets a slow input ramp 0 -> VDD (quasi-static DC sweep: a
    point-by-point .dc needed gmin stepping at every point and took minutes per corner),
    instance h the THD sine. Ramp lag = (dV/dt)/(2 pi UGF), recorded in the detail."""
    vmid = corner.vdd / 2
    per = 1 / THD_F
    t_end = 1.25 * per
    inst = ""
    for tag, vin in (("s", f"PWL(0 0 {SWING_RAMP_S:g} {corner.vdd:g})"), ("h", f"SIN({vmid:g} {THD_VPP / 2:g} {THD_F:g})")):
        inst += f"""Ib_{tag} vdd ib_{tag} {ibias_A():g}
Vin_{tag} in_{tag} 0 {vin}
X{tag} vdd 0 ib_{tag} in_{tag} o_{tag} {CELL}
{load_text(tag, f'o_{tag}', 'max_load')}"""
    return inst + f"""
.control
set wr_singlescale
set wr_vecnames
tran {per / 1000:g} {t_end:g} 0 {per / 1000:g}
let err_s = v(o_s) - v(in_s)
wrdata swing.dat v(in_s) v(o_s) err_s v(o_h)
.endc
.end
"""


def thd_pct(t, v, f0, t_start):
    per = 1 / f0
    n = 4096
    tt = t_start + np.arange(n) * per / n
    y = np.interp(tt, t, v)
    spec_ = np.fft.rfft(y - y.mean()) / n * 2
    h1 = abs(spec_[1])
    hs = np.abs(spec_[2:11])
    return float(np.sqrt((hs ** 2).sum()) / h1 * 100), float(h1)


def _swing_one(corner, net, view):
    name = f"buf_swing_{view}_{corner.name}"
    c = corner.name
    params = [("output_swing_low", "V"), ("output_swing_high", "V"), ("thd", "%")]
    try:
        (simdir(name) / "swing.dat").unlink(missing_ok=True)
        ngspice.run(header(corner, net) + _swing_deck(corner), name)
        a = read_wr(simdir(name) / "swing.dat", 5)
    except (ngspice.SimError, ValueError) as e:
        return none_records(params, view, [c], str(e))
    t = a[:, 0]
    if t[-1] < 1.25 / THD_F * 0.999:
        return none_records(params, view, [c], f"transient stopped at {t[-1]:g} s")
    r = t <= SWING_RAMP_S
    vin, vout, err = a[r, 1], a[r, 2], a[r, 3]
    recs = []
    mid = np.argmin(np.abs(vin - corner.vdd / 2))
    ok = np.abs(err) <= SWING_ERR_V
    lag_mV = corner.vdd / SWING_RAMP_S / (2 * np.pi * 30e3) * 1e3
    if not ok[mid]:
        recs += none_records(params[:2], view, [c], f"|Vout-Vin| = {abs(err[mid]) * 1e3:.1f} mV at mid-supply: no tracking range")
    else:
        lo = mid
        while lo > 0 and ok[lo - 1]:
            lo -= 1
        hi = mid
        while hi < len(ok) - 1 and ok[hi + 1]:
            hi += 1
        note = (f"quasi-static ramp {corner.vdd / SWING_RAMP_S:.0f} V/s: tracking lag about {lag_mV:.2f} mV at a 30 kHz UGF; "
                "limit = last sample inside 10 mV")
        recs.append(record(BLOCK, "output_swing_low", view, c, vout[lo], "V", vin_V=vin[lo],
                           error_mV=err[lo] * 1e3, error_mid_mV=err[mid] * 1e3, vdd=corner.vdd, note=note))
        # The row's conditions: "at 3.0 V supply the top is VDD - 0.2 V", i.e. the limit 3.1 V is
        # a headroom of 0.2 V below the nominal supply. The value is therefore the top referred
        # to the nominal supply, top - (VDD - VDD_nom); the raw top is in the detail.
        vnom = corners_mod.by_name(corners_mod.monte_carlo()["corner"]).vdd
        recs.append(record(BLOCK, "output_swing_high", view, c, vout[hi] - (corner.vdd - vnom), "V",
                           raw_top_V=vout[hi], vin_V=vin[hi], error_mV=err[hi] * 1e3, vdd=corner.vdd,
                           vdd_nominal=vnom, headroom_V=corner.vdd - vout[hi],
                           note=note + "; value = top - (VDD - VDD_nom): the row's 'VDD - 0.2 V' rule at any supply"))
    thd, a1 = thd_pct(t, a[:, 4], THD_F, 0.25 / THD_F)
    recs.append(record(BLOCK, "thd", view, c, thd, "%", fundamental_Vpk=a1, vpp_in=THD_VPP, f_Hz=THD_F,
                       note="the sine starts at its mid value; the period 25..125 ms is analysed (harmonics 2-10)"))
    return recs


def run_swing(mode, view):
    cs = corner_list(mode)
    net = dut_netlist(view)
    if net is None:
        return none_records([("output_swing_low", "V"), ("output_swing_high", "V"), ("thd", "%")],
                            view, [c.name for c in cs], "no extracted netlist")
    return sum(parallel(lambda c: _swing_one(c, net, view), cs), [])


# ------------------------------------------------------------------ offset Monte Carlo
# One buffer copy per input level (copy j on the j-th level of spec buffer_inputs), all drawn by the
# same `setseed seed+i; mc_source` of sample i: the levels' populations are independent draws,
# each level's statistic is what the row holds. Every op starts from a .nodeset taken from the
# deck's own nominal (non-mismatch) operating point, so Newton converges without gmin stepping
# (an op from scratch needed dynamic gmin stepping on every sample: ~4x the time). The nodeset
# is only a starting guess; it is part of the deck text, so every run starts from the same point.
_NODE_LINE = re.compile(r"^\s*([A-Za-z_][\w.\[\]#]*)\s*=\s*(\S+)\s*$", re.M)


def _offset_circuit(corner, net, mismatch):
    h = header(corner, net, mismatch=mismatch)
    inst = "".join(f"Ib{j} vdd ib{j} {ibias_A():g}\nVin{j} in{j} 0 {v:g}\nX{j} vdd 0 ib{j} in{j} out{j} {CELL}\n"
                   + load_text(f"o{j}", f"out{j}", "max_load") for j, (_, v) in enumerate(input_levels(corner)))
    return h + inst


def offset_nodeset(corner, net, name) -> str:
    """`.nodeset` line from the nominal operating point of the offset circuit (section without
    _mm, so deterministic); plain nodes only (no device-internal or branch vectors)."""
    deck = _offset_circuit(corner, net, False) + ".control\noption reltol=1e-5\nop\nprint all\n.endc\n.end\n"
    _, out = ngspice.run(deck, name)
    vals = []
    for k, v in _NODE_LINE.findall(out):
        k = k.lower()
        # device internals (m.*) and branch currents are not nodes; Magic's own net names
        # (x0.a_<x>_<y>#) are, and the extracted buffer's op needs them all in the guess
        if k.startswith("m.") or k.endswith("#branch") or k in ("vdd", "vmid") or k.startswith("in"):
            continue
        try:
            vals.append(f"v({k})={float(v):.6g}")
        except ValueError:
            continue
    if not any(k.startswith("v(out0)") for k in vals):
        raise ngspice.SimError(f"{name}: no operating point for the offset nodeset")
    return "".join(f".nodeset {' '.join(vals[i:i + 8])}\n" for i in range(0, len(vals), 8))


def _offset_deck(corner, net, samples, seed, nodeset):
    """Samples `samples` (indices), sample i drawn with `setseed seed+i; mc_source`; one op each."""
    nlev = len(input_levels(corner))
    body = lambda i: "op\n" + "".join(f"let off = v(out{j}) - v(in{j})\necho mcoff_{i}_{j} = $&off\n"
                                       for j in range(nlev))
    return (_offset_circuit(corner, net, True) + nodeset + ".control\noption reltol=1e-5\n"
            + ngspice.mc_control(seed, samples, body) + ".endc\n.end\n")


def offset_corners(mode="ci"):
    """The mismatch corners of the offset row in `mode` (corners.mismatch_corners: every section's
    *_mm twin, at each supply in the full run, at its worst supply in CI)."""
    return [corners_mod.by_name(c) for c in corners_mod.mismatch_corners(mode) if corners_mod.wanted("mc_" + c)]


def offset_samples(corner, net, n, seed, name, workers=ngspice.MC_WORKERS):
    """Offsets (mV), array [sample, input level]; NaN where a point gave no value."""
    ns = offset_nodeset(corner, net, f"{name}_nodeset")
    outs = ngspice.run_mc(lambda blk: _offset_deck(corner, net, blk, seed, ns), name, n, workers)
    got = {(int(i), int(j)): float(x) for o in outs
           for i, j, x in re.findall(r"^mcoff_(\d+)_(\d+) = (\S+)\s*$", o, re.M)}
    nlev = len(input_levels(corner))
    return np.array([[got.get((i, j), np.nan) * 1e3 for j in range(nlev)] for i in range(n)])


def offset_figure(x, levels):
    """Worst over the input levels (name, V) of |mean| + 3 sigma (ddof=1), and the per-level detail."""
    if x.shape[1] != len(levels):
        raise ValueError(f"offsets for {x.shape[1]} levels, {len(levels)} levels named")
    det = {}
    for j, (lab, v) in enumerate(levels):
        m, s = float(x[:, j].mean()), stats.sigma(x[:, j])
        det[f"vin_{v:g}V"] = dict(level=lab, vin_V=v, mean_mV=m, sigma_mV=s, three_sigma_mV=3 * s,
                                  abs_mean_plus_3sigma_mV=stats.abs_mean_3sigma(x[:, j]),
                                  max_abs_mV=float(np.abs(x[:, j]).max()),
                                  values_mV=[round(float(y), 6) for y in x[:, j]])
    worst = max(det, key=lambda k: det[k]["abs_mean_plus_3sigma_mV"])
    return det[worst]["abs_mean_plus_3sigma_mV"], worst, det


def run_offset(mode, view):
    mc = corners_mod.monte_carlo()
    n = int(mc.get("offset_ci_samples", mc["ci_samples"]) if mode == "ci" else mc["full_samples"])
    seed = int(mc["seed"])
    cs = offset_corners(mode)
    net = dut_netlist(view)
    if net is None:
        return [record(BLOCK, "offset_3sigma", view, "mc_" + c.name, None, "mV", error="no extracted netlist") for c in cs]
    def one(c):       # the corners side by side (the machine's cores), each split over the MC workers;
        try:          # sample i keeps its own seed, so the figure does not depend on this split
            x = offset_samples(c, net, n, seed, f"buf_offset_{view}_{mode}_{c.name}")
        except ngspice.SimError as e:
            return record(BLOCK, "offset_3sigma", view, "mc_" + c.name, None, "mV", error=str(e))
        bad = np.argwhere(np.isnan(x))
        if len(bad):
            return record(BLOCK, "offset_3sigma", view, "mc_" + c.name, None, "mV",
                          error=f"{len(bad)} Monte Carlo points failed (sample, level) {bad[:3].tolist()}")
        val, worst, det = offset_figure(x, input_levels(c))
        return record(BLOCK, "offset_3sigma", view, "mc_" + c.name, val, "mV", worst_vin=worst,
                      seed=seed, samples=n, section=c.lib_section(True), per_input_level=det,
                      note="|mean| + 3 sigma (ddof=1), worst of the input levels of spec buffer_inputs")
    recs = parallel(one, cs)
    return recs


BENCHES = [
    Bench("buffer_quiescent", BLOCK, run_quiescent),
    Bench("buffer_loopgain", BLOCK, run_loopgain),
    Bench("buffer_step", BLOCK, run_step),
    Bench("buffer_swing", BLOCK, run_swing),
    Bench("buffer_offset", BLOCK, run_offset),
]
