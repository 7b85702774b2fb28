"""Issue 43: the guard buffer's own input offset E, which sets the hold's end point.

In hold the pixel's output drifts at -k (mid - fg), k = g(MS1)/Cf (~0.33 /s at 85 C,
benchlib/leaklaw.py); once Cs has relaxed, mid - fg = E, the guard buffer's input offset (nfet pair
MG5 gate fg / MG6 gate vxg, pfet mirror loads MGLa*/MGLb*, tail XMNR). The hold's end point
k (|mean| + 3 sigma of E) must stay within 1 mV/s, so |mean| + 3 sigma of E <= ~3 mV.

E is read as V(vx) - V(fg) of an .op in reset (phi1 high: MS4 closes the guard into unity gain),
schematic view only:

  * decomposition: each MOS's threshold moved by +/-DELTA_VT through BSIM4's instance `delvto`
    (what the kit's *_mm sections draw: sw_mm_vth0 AGAUSS / sqrt(W L mult), axtrode.pdk), one .op
    each, at the process section without mismatch; sigma_i^2 = (dE/dVt_i x sigma_Vt,i)^2 summed by
    group (the pair, the loads, the tail mirror, the rest). The sum is the linear prediction of
    the Monte Carlo variance.
  * Monte Carlo: one deck per (variant, corner), `setseed <seed + i>; mc_source; op` per sample
    (ngspice.mc_control), seed 20261216 of spec/corners.yaml; sample i draws the same numbers in
    every variant whose device list is unchanged (common random numbers), so the variants compare
    sample by sample. Also the ISFET's current per sample (the pixel_bias_current row's
    statistic, mean +/- 3 sigma edge farther from 100 nA) at that row's corner tt_mm 27 C 3.3 V.

Each variant is built from the rendered netlist (build/netlist/isfet_pixel.spice) by text
substitution; names join with '+' (e.g. tail200+pairW22+null). `null` (last) re-sizes MG6 so that
the Monte Carlo MEAN of E, averaged over the corners, is zero: it runs the variant, moves MG6's
width by -mean / (dE/d ln W6) (the nominal sensitivity; with common random numbers the sample mean
moves as the nominal does), and runs again. Every .op runs at reltol 1e-6 after `destroy all`: a
failed one is an error, never a stale value.

    python -m axtrode.benchlib.guard_offset [--samples N] [--corners drift|endpoint] [--sens] [variants...]

    python -m axtrode.benchlib.guard_offset                       # every option, tt_mm/ff_mm 85 C (12 min, 2 cores)
    python -m axtrode.benchlib.guard_offset --corners endpoint    # ENDPOINT_SET at the row's five 85 C corners

--sens prints only the decomposition (no Monte Carlo). Decks run under build/sim/guard_offset_*,
the variants' netlists are written to build/guard_offset/.

What it found (schematic, 200 samples, 2026-12-20; the record is issue 43's report):
  * sigma(E)^2 = 1.30 mV^2: the pair 0.68 (its own dVt, referred 1:1), the loads 0.61 (their
    dVt x gm_load/gm_pair; the drain-end device of each stack carries 70 % of it), the tail and
    everything else < 1e-4. The Monte Carlo gives sigma 1.13 mV, mean +0.04 mV (= the nominal);
    k x (|mean| + 3 sigma) 1.13-1.14 mV/s at every 85 C section.
  * the loads' share falls as 1/I_tail (pair in weak inversion, loads in strong) and as 1/L^2;
    the pair's is fixed by its area. Pair alone: |mean| + 3 sigma >= 2.48 mV (0.82 mV/s).
  * only tail current plus the MG6 re-null and more pair area reach the limit: tail200+null
    0.95-1.00 mV/s over the five 85 C sections (in the present regions), tail200+pairW22+null
    0.93-0.97 (the pair's row 1 um taller), tail200+pairmax+null 0.89-0.93.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import netlist, ngspice, pdk, stats
from ..corners import by_name, monte_carlo
from ..paths import BUILD
from . import leaklaw
from . import pixel as px

OUT = BUILD / "guard_offset"
CORNERS = ("tt_85C_3v3", "ff_85C_3v6")     # the drift corners at 85 C (the hold's end point)
BIAS_CORNER = "tt_27C_3v3"                 # pixel_bias_current's Monte Carlo corner (spec)
DEFAULT_SAMPLES = 200
DELTA_VT = 1e-3                            # V, the threshold step of the decomposition
RELTOL = 1e-6                              # E is a difference of ~2.4 V nodes: resolve it to ~uV
NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
GROUPS = (("pair", ("mg5", "mg6")), ("loads", ("mgl",)), ("tail", ("mnr", "mnb")))


class GuardOffsetError(ValueError):
    pass


# ---------------------------------------------------------------- netlist surgery
_MOS = re.compile(r"(?m)^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__([np])fet_g5v0d10v5) (.*)$")


def _line(text: str, dev: str, where: str) -> re.Match:
    m = re.search(rf"(?m)^X{dev} (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_g5v0d10v5) (.*)$", text)
    if not m:
        raise GuardOffsetError(f"{where}: no device line 'X{dev} d g s b sky130_fd_pr__<n|p>fet_g5v0d10v5 ...'")
    return m


def _param(rest: str, key: str, dev: str, where: str) -> float:
    m = re.search(rf"(?:^|\s){key}=(\S+)", rest)
    if not m:
        raise GuardOffsetError(f"{where}: X{dev} has no {key}=")
    try:
        return float(m.group(1))
    except ValueError:
        raise GuardOffsetError(f"{where}: X{dev} {key}={m.group(1)!r} is not a number") from None


def _set(rest: str, **kv) -> str:
    for k, v in kv.items():
        v = f"{v:g}" if isinstance(v, float) else str(v)
        rest, n = re.subn(rf"(^|\s){k}=\S+", rf"\g<1>{k}={v}", rest)
        if not n:
            rest += f" {k}={v}"
    return rest


def _diff(w, l, cores=1):
    from ..sizing.pixel import _diff as drawn        # the layout generator's diffusion columns
    d = drawn(w, l, cores=cores)
    return {k: d[k] for k in ("ad", "as", "pd", "ps")}


def _replace(text: str, m: re.Match, new: str) -> str:
    return text[:m.start()] + new + text[m.end():]


def resize(text: str, dev: str, where: str, cores: int = 1, **kv) -> str:
    """X<dev>'s line with its parameters kv (w, l, m, mult) changed; AD/AS/PD/PS re-derived from
    the layout generator's one-finger cores (`cores` of them) when W changes."""
    m = _line(text, dev, where)
    rest = m.group(6)
    if "w" in kv:
        rest = _set(rest, **_diff(kv["w"], kv.get("l", _param(rest, "l", dev, where)), cores))
    rest = _set(rest, **kv)
    return _replace(text, m, f"X{dev} {m.group(1)} {m.group(2)} {m.group(3)} {m.group(4)} {m.group(5)} {rest}")


def guard_loads(text: str, segs: list[tuple[float, float]], where: str) -> str:
    """The guard's loads as a chain of pfets per side, vdd -> ... -> drain (o2 on side a, the
    diode side; vx on side b), `segs` = [(W, L), ...] from the vdd end; gates on o2, wells on vdd.
    The chain replaces the XMGL* lines in place."""
    old = list(re.finditer(r"(?m)^XMGL\S+ .*\n", text))
    if not old:
        raise GuardOffsetError(f"{where}: no guard load lines 'XMGL<side><k> ...' to replace")
    if any(b.start() != a.end() for a, b in zip(old, old[1:])):
        raise GuardOffsetError(f"{where}: the guard load lines 'XMGL*' are not one block")
    if not re.search(r"(?m)^XMG5 o2 fg gt ", text) or not re.search(r"(?m)^XMG6 vx vxg gt ", text):
        raise GuardOffsetError(f"{where}: no guard pair 'XMG5 o2 fg gt' / 'XMG6 vx vxg gt' for the loads' drains")
    lines = []
    for side, drain in (("a", "o2"), ("b", "vx")):
        nodes = ["vdd"] + [f"l{side}{j + 1}" for j in range(len(segs) - 1)] + [drain]
        for j, (w, l) in enumerate(segs):
            d = _diff(w, l)
            lines.append(f"XMGL{side}{j + 1} {nodes[j + 1]} o2 {nodes[j]} vdd sky130_fd_pr__pfet_g5v0d10v5 "
                         f"w={w:g} l={l:g} ad={d['ad']:g} as={d['as']:g} pd={d['pd']:g} ps={d['ps']:g}\n")
    return text[:old[0].start()] + "".join(lines) + text[old[-1].end():]


def mirror_units(text: str, where: str, **m) -> str:
    """The bias mirror's unit counts (m = mult) per device: mirror_units(text, where, MNB=4, ...)."""
    for dev, n in m.items():
        text = resize(text, dev, where, m=int(n), mult=int(n))
    return text


# the options (issue 43): name -> (what it is, where it sits in the floorplan, text surgery)
IN = "inside its present region"
VARIANTS = {
    "base": ("the pixel as rendered: guard tail 4 x 20 nA, loads 3 x 1/16 a side", "as drawn", lambda t, w: t),
    # a. the guard's tail current. The 16 mirror slots are all used (MNB 5, MN0 5, MNT 1, MNR 4,
    #    MNA 1). A shorter MNR unit in the same slot carries more (I ~ W/L at the diode's Vgs): the
    #    bias row (MNB/MN0), the OTA's and the multiplier's tails are untouched.
    "tail100": ("guard tail ~100 nA: MNR's four units at L 8.8", IN + " (MNR's slots, shorter units)",
                lambda t, w: resize(t, "MNR", w, l=8.8)),
    "tail120": ("guard tail ~120 nA: MNR's four units at L 7.335", IN + " (MNR's slots, shorter units)",
                lambda t, w: resize(t, "MNR", w, l=7.335)),
    "tail160": ("guard tail ~160 nA: MNR's four units at L 5.5", IN + " (MNR's slots, shorter units)",
                lambda t, w: resize(t, "MNR", w, l=5.5)),
    "tail200": ("guard tail ~200 nA: MNR's four units at L 4.4", IN + " (MNR's slots, shorter units)",
                lambda t, w: resize(t, "MNR", w, l=4.4)),
    #    the split the issue suggested: a 25 nA unit (a 4-unit diode), the freed slots to the guard
    "u25": ("25 nA unit: MNB 4, MN0 4, MNR 6 (150 nA); MNT, MNA 1 unit = 25 nA (OTA, multiplier tails +25 %)",
            IN + " (slots re-assigned)", lambda t, w: mirror_units(t, w, MNB=4, MN0=4, MNR=6)),
    "u25k": ("as u25 with MNT and MNA drawn W 1.6 (20 nA: OTA and multiplier tails kept)", IN + " (slots re-assigned)",
             lambda t, w: resize(resize(mirror_units(t, w, MNB=4, MN0=4, MNR=6), "MNT", w, w=1.6), "MNA", w, w=1.6)),
    # b. the loads (two rows of three 1/16 today; 3 x (16 + 0.57) + 2 x 0.7 um gaps + ring = 53.5 um)
    "l17": ("loads 3 x 1/17 a side (L_eff 51)", "loads' ring 56.5 um wide (today 53.5): 3 um past its box",
            lambda t, w: guard_loads(t, [(1.0, 17.0)] * 3, w)),
    "l4x12": ("loads 4 x 1/12 a side (more devices, same L_eff 48)", "loads' ring 54.8 um wide: 1.3 um past its box",
              lambda t, w: guard_loads(t, [(1.0, 12.0)] * 4, w)),
    "ldrain": ("loads 1/14, 1/14, 1/20 a side from vdd (the drain-end device longest)", IN + " (a row: 14 + 14 + 20)",
               lambda t, w: guard_loads(t, [(1.0, 14.0), (1.0, 14.0), (1.0, 20.0)], w)),
    #    ltop: -18 % of the loads' share at tt/ff, but the narrow devices' process shift is not the W 1
    #    device's: the systematic part of E swings -0.82 (sf) .. +0.39 mV (fs) at 85 C (--corners endpoint)
    "ltop": ("loads 0.5/16, 0.5/16, 1/16 a side from vdd (the two triode devices narrower)", IN + " (rows as tall as their W 1 devices)",
             lambda t, w: guard_loads(t, [(0.5, 16.0), (0.5, 16.0), (1.0, 16.0)], w)),
    # d. the pair's area (the other half of the variance), outside the pair's present box
    "pairL11": ("pair MG5/MG6 at L 11 (20/11, MG6 19.84/11)", "pair's ABBA row 4 um longer (ring 56.3 um): x 0.6..57 if moved 1.2 um left",
                lambda t, w: resize(resize(t, "MG5", w, cores=2, l=11.0), "MG6", w, cores=2, l=11.0)),
    "pairW22": ("pair MG5 22/10, MG6 21.82/10 (units W 11)", "pair's row 1 um taller: the pixel 69.8 um of 70",
                lambda t, w: resize(resize(t, "MG5", w, cores=2, w=22.0), "MG6", w, cores=2, w=21.82)),
    "pairmax": ("pair MG5 22/11, MG6 21.82/11: both of the above", "pair's row 1 um taller (pixel 69.8 um) and 4 um longer "
                "(or its end dummies dropped)", lambda t, w: resize(resize(t, "MG5", w, cores=2, w=22.0, l=11.0), "MG6", w,
                                                                    cores=2, w=21.82, l=11.0)),
}
NULL = "null"     # c. MG6's width re-set so the Monte Carlo mean of E is zero (a second pass, in study())
NULL_NOTE = "MG6's width only"
# e. the combinations run by default beside the single options
COMBOS = ["base+null", "tail160+null", "tail200+null", "u25k+null", "tail200+ltop+null", "u25k+ltop+null",
          "tail200+pairW22+null", "u25k+pairW22+null", "tail200+ltop+pairW22+null", "tail200+pairmax+null"]
# the options the end-point row's five corners (--corners endpoint) were run for (docs: issue 43)
ENDPOINT_SET = ["base", "tail160+null", "tail200+null", "u25k+null", "tail200+ltop+null", "tail200+pairW22+null",
                "u25k+pairW22+null", "tail200+pairmax+null"]


def area_note(name: str) -> str:
    notes = [VARIANTS[p][1] if p in VARIANTS else NULL_NOTE for p in name.split("+")]
    return "; ".join(notes) if len(notes) > 1 else notes[0]


def build(text: str, name: str, where: str = "isfet_pixel netlist") -> str:
    """The netlist of variant `name` ('+'-joined parts; `null` is left out: study() applies it)."""
    for part in name.split("+"):
        if part == NULL:
            continue
        if part not in VARIANTS:
            raise GuardOffsetError(f"{where}: unknown variant '{part}' (one of {', '.join(VARIANTS)}, {NULL})")
        text = VARIANTS[part][2](text, where)
    return text


# the design the study was made on (issue 36's, before issue 43 took the 25 nA unit and the 150 nA guard)
BASE = "tests/cases/pixel_attempts/issue36_pixel.spice"   # 5279205 rendered (issue 36's design)


def base_text(rev: str | None = BASE) -> tuple[str, str]:
    """The rendered pixel netlist of revision `rev` (None: the work tree), as pixel_attempts renders it."""
    from .pixel_attempts import base_text as rendered
    return rendered(rev)


def publish(name: str, text: str) -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    return netlist.publish(OUT / f"isfet_pixel_{name.replace('+', '_')}.spice", text)


# ---------------------------------------------------------------- decks
E_EXPR = "v(x1.xw.vx) - v(fg1)"
ISFET_ID = "@m.x1.xw.xmp0.msky130_fd_pr__pfet_g5v0d10v5[id]"
PROBE = "IPROBE_O2 o2 vss dc 0"           # the sens deck's copy only: o2's conductance (the mirror pole)
PROBE_I = 1e-10


def devices(text: str) -> list[tuple[str, str, float]]:
    """(name without X, lower case; 'n' or 'p'; sigma_Vt in V) of every MOS of the subckt: the
    kit's mismatch sw_mm_vth0 / sqrt(W L mult)."""
    out = []
    for m in _MOS.finditer(text):
        dev, kind, rest = m.group(1)[1:], m.group(7), m.group(8)
        w, l = _param(rest, "w", dev, "netlist"), _param(rest, "l", dev, "netlist")
        mm = re.search(r"(?:^|\s)mult=(\S+)", rest)
        mult = float(mm.group(1)) if mm else 1.0
        avt = pdk.avt_mV_um(NFET if kind == "n" else PFET) * 1e-3
        out.append((dev.lower(), kind, avt / math.sqrt(w * l * mult)))
    if not out:
        raise GuardOffsetError("netlist: no sky130 g5v0d10v5 MOS lines")
    return out


def _bench(c, net: Path, mismatch: bool) -> str:
    return (px.header(c, net, mismatch=mismatch, gmin=1e-20, r_branch=False) + px.clocks(c, None)
            + "vre re 0 dc 1.65\n" + px.pixel(1))


def _dev(n: str, k: str) -> str:
    return f"@m.x1.xw.x{n}.msky130_fd_pr__{k}fet_g5v0d10v5"


def sens_deck(c, net: Path, devs) -> str:
    """Nominal .op in reset (E, the ISFET current, IDD, the pair's gm and the tail, o2's conductance
    and the loads' gate capacitance), then each device's delvto at +/-DELTA_VT (and back), one
    .op each. `net` carries the PROBE current source on o2."""
    e = f"let e = {E_EXPR}\n"
    loads = [(n, k) for n, k, _ in devs if n.startswith("mgl")]
    op = "destroy all\nop"
    ctl = [f"option reltol={RELTOL:g}", op, e + "echo gs_base = $&e",
           f"let q = {ISFET_ID}", "echo gs_isfet = $&q", "let q = -i(vdd)", "echo gs_idd = $&q",
           "let q = " + " + ".join(f"{_dev(n, k)}[cgg]" for n, k in loads), "echo gs_cgg_loads = $&q",
           "let q = v(x1.xw.o2)", 'set o2_s = "$&q"']
    for n in ("mg5", "mg6"):
        for q in ("id", "gm"):
            ctl += [f"let q = {_dev(n, 'n')}[{q}]", f"echo gs_{n}_{q} = $&q"]
    ctl += [f"alter @i.x1.xw.iprobe_o2[dc] = {PROBE_I:g}", op, "let q = v(x1.xw.o2) - $o2_s", "echo gs_do2 = $&q",
            "alter @i.x1.xw.iprobe_o2[dc] = 0"]
    for n, k, _ in devs:
        p = f"{_dev(n, k)}[delvto]"
        ctl += [f"let b = {p}", f"let bp = b + {DELTA_VT:g}", f"let bm = b - {DELTA_VT:g}",
                'set b_s = "$&b"', 'set bp_s = "$&bp"', 'set bm_s = "$&bm"',
                f"alter {p} = $bp_s", op, e + f"echo gs_{n}_p = $&e",
                f"alter {p} = $bm_s", op, e + f"echo gs_{n}_m = $&e", f"alter {p} = $b_s"]
    ctl += [op, e + "echo gs_back = $&e"]
    return _bench(c, net, False) + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def mc_deck(c, net: Path, samples, seed: int) -> str:
    body = lambda i: (f"destroy all\nop\nlet e = {E_EXPR}\necho mce_{i} = $&e\nlet q = {ISFET_ID}\necho mci_{i} = $&q\n"
                      "remcirc")
    return (_bench(c, net, True) + f".control\noption reltol={RELTOL:g}\n"
            + ngspice.mc_control(seed, samples, body) + ".endc\n.end\n")


# an .op that failed: its last resort (source stepping) failed, or the analysis was aborted. A
# "singular matrix" warning on the way, which gmin stepping then gets past, is not one. Every .op
# of these decks runs after `destroy all`, so a failed one leaves no vector to read (no stale value
# of the sample before): its E is missing, which is an error too.
_FAIL = re.compile(r"(?i)(source stepping failed|simulation\(s\) aborted|iteration limit reached|timestep too small)")


def _check_out(out: str, name: str):
    bad = sorted(set(m.group(1).lower() for m in _FAIL.finditer(out)))
    if bad:
        raise ngspice.SimError(f"{name}: an .op did not converge ({', '.join(bad)})")


def group_of(dev: str) -> str:
    for g, prefixes in GROUPS:
        if any(dev.startswith(p) for p in prefixes):
            return g
    return "other"


def with_probe(text: str, where: str) -> str:
    if not re.search(r"(?m)^\.ends isfet_pixel\b", text):
        raise GuardOffsetError(f"{where}: no '.ends isfet_pixel'")
    return re.sub(r"(?m)^\.ends isfet_pixel\b", lambda _: PROBE + "\n.ends isfet_pixel", text, count=1)


def decompose(corner: str, net: Path, tag: str) -> dict:
    """Nominal E (mV), per-device dE/dVt and variance (mV^2), the groups' variances, op facts."""
    c = by_name(corner)
    text = net.read_text()
    devs = devices(text)
    pnet = netlist.publish(net.with_name(net.stem + "_probe.spice"), with_probe(text, str(net)))
    name = f"guard_offset_sens_{tag}_{corner}"
    m, out = ngspice.run(sens_deck(c, pnet, devs), name)
    _check_out(out, name)
    base = m.get("gs_base")
    if base is None or m.get("gs_back") is None or abs(m["gs_back"] - base) > 1e-7:
        raise ngspice.SimError(f"{name}: no nominal E, or the restored circuit gave another ({base}, {m.get('gs_back')})")
    per, groups = {}, {g: 0.0 for g, _ in GROUPS} | {"other": 0.0}
    for n, k, sig in devs:
        sp, sm = m.get(f"gs_{n}_p"), m.get(f"gs_{n}_m")
        if sp is None or sm is None:
            raise ngspice.SimError(f"{name}: no E for {n} at +/-{DELTA_VT:g} V")
        s = (sp - sm) / (2 * DELTA_VT)
        var = (s * sig * 1e3) ** 2
        per[n] = {"dE_dVt": s, "sigma_vt_mV": sig * 1e3, "var_mV2": var,
                  "mean_shift_mV": (sp + sm - 2 * base) / (2 * DELTA_VT ** 2) * sig ** 2 * 1e3}
        groups[group_of(n)] += var
    tot = sum(groups.values())
    # o2's conductance in reset: the injected current splits half into the diode stack (the unity-gain
    # loop returns the other half through MG5), so g(diode) = PROBE_I / 2 / |dV(o2)|
    g_o2 = PROBE_I / 2 / abs(m["gs_do2"]) if m.get("gs_do2") else math.nan
    cgg = m.get("gs_cgg_loads", math.nan)
    return {"corner": corner, "E_nominal_mV": base * 1e3, "per_device": per, "groups_mV2": groups,
            "sigma_pred_mV": math.sqrt(tot), "mean_shift_pred_mV": sum(p["mean_shift_mV"] for p in per.values()),
            "isfet_nA": abs(m.get("gs_isfet", math.nan)) * 1e9, "idd_nA": m.get("gs_idd", math.nan) * 1e9,
            "guard_tail_nA": (m.get("gs_mg5_id", math.nan) + m.get("gs_mg6_id", math.nan)) * 1e9,
            "gm_mg5_uS": m.get("gs_mg5_gm", math.nan) * 1e6, "g_o2_uS": g_o2 * 1e6, "cgg_loads_fF": cgg * 1e15,
            "f_o2_kHz": g_o2 / (2 * math.pi * cgg) * 1e-3}


def monte_carlo_E(corner: str, net: Path, n: int, seed: int, tag: str) -> tuple[np.ndarray, np.ndarray]:
    """(E mV, ISFET current nA) per sample; a sample with no value is an error."""
    c = by_name(corner)
    name = f"guard_offset_mc_{tag}_{corner}_{n}"
    _, out = ngspice.run(mc_deck(c, net, range(n), seed), name)
    _check_out(out, name)
    e = {int(i): float(v) for i, v in re.findall(r"^mce_(\d+) = (\S+)\s*$", out, re.M)}
    i_ = {int(i): float(v) for i, v in re.findall(r"^mci_(\d+) = (\S+)\s*$", out, re.M)}
    miss = [i for i in range(n) if i not in e or i not in i_]
    if miss:
        raise ngspice.SimError(f"{name}: no E / ISFET current for samples {miss[:10]}")
    return np.array([e[i] * 1e3 for i in range(n)]), np.array([abs(i_[i]) * 1e9 for i in range(n)])


def k_of(corner: str, text: str, vfg: float) -> float:
    """k = g(MS1)/Cf (1/s) at the corner (benchlib/leaklaw.py), fg at its nominal reset level."""
    _, model = leaklaw.ms1(text)
    return leaklaw.k_per_s(by_name(corner), model, vfg, f"guard_offset_k_{corner}")["k_per_s"]


def _vfg(corner: str, net: Path) -> float:
    m, _ = ngspice.run(_bench(by_name(corner), net, False) + ".control\nop\nlet q = v(fg1)\necho vfg = $&q\n.endc\n.end\n",
                       f"guard_offset_vfg_{corner}")
    return m["vfg"]


def s_lnw6(corner: str, text: str, tag: str) -> float:
    """dE/d ln W(MG6) in mV, nominal, by +/-1 % of W6."""
    w6 = _param(_line(text, "MG6", "netlist").group(6), "w", "MG6", "netlist")
    e = []
    for f in (1.01, 1 / 1.01):
        net = publish(f"{tag}_w6_{f:.4f}", resize(text, "MG6", "netlist", cores=2, w=round(w6 * f, 4)))
        m, _ = ngspice.run(_bench(by_name(corner), net, False) + f".control\noption reltol={RELTOL:g}\nop\n"
                           f"let e = {E_EXPR}\necho gs_e = $&e\n.endc\n.end\n", f"guard_offset_w6_{tag}_{corner}_{f:.4f}")
        e.append(m["gs_e"] * 1e3)
    return (e[0] - e[1]) / (2 * math.log(1.01))


def null_shift(text: str, means_mV: list[float], s6_mV: float, where: str) -> tuple[str, float]:
    """MG6's width moved so the mean of E (mean of `means_mV`) goes to zero, dE/d ln W6 = s6_mV;
    on a 10 nm grid (two one-finger cores of W6/2 on the 5 nm grid)."""
    w6 = _param(_line(text, "MG6", where).group(6), "w", "MG6", where)
    new = round(round(w6 * math.exp(-float(np.mean(means_mV)) / s6_mV) / 0.01) * 0.01, 3)
    return resize(text, "MG6", where, cores=2, w=new), new


# ---------------------------------------------------------------- the study
def _job(args):
    kind, name, corner, net, n, seed = args
    if kind == "sens":
        return kind, name, corner, decompose(corner, net, name.replace("+", "_"))
    return kind, name, corner, monte_carlo_E(corner, net, n, seed, name.replace("+", "_"))


def _run_jobs(jobs, workers):
    if workers <= 1 or len(jobs) <= 1:
        return [_job(j) for j in jobs]
    with ProcessPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(_job, jobs))


def study(names: list[str], n: int, seed: int, workers: int, corners=CORNERS, sens_only: bool = False,
          base: str | None = BASE) -> dict:
    """{variant: {'sens': {corner: decompose()}, 'mc': {corner: (E, I_isfet)}, 'k_per_s': {corner: k},
    'null': {...}}} over `corners` (and BIAS_CORNER's Monte Carlo for the bias row)."""
    text, where = base_text(base)
    names = list(dict.fromkeys(["base"] + list(names)))          # base: the reference of the speed ratios
    texts = {nm: build(text, nm, where) for nm in names}          # every variant built before anything runs
    nets = {nm: publish(nm, t) for nm, t in texts.items()}
    mc_corners = list(corners) + ([] if sens_only or BIAS_CORNER in corners else [BIAS_CORNER])
    res = {nm: {"sens": {}, "mc": {}, "corners": list(corners)} for nm in names}

    def go(sel, with_mc):
        jobs = [("sens", nm, c, nets[nm], 0, seed) for nm in sel for c in corners]
        jobs += [("mc", nm, c, nets[nm], n, seed) for nm in sel for c in mc_corners] if with_mc else []
        for kind, nm, c, r in _run_jobs(jobs, workers):
            res[nm][kind][c] = r

    go(names, not sens_only)
    if sens_only:
        return res
    nulls = [nm for nm in names if nm.split("+")[-1] == NULL]
    for nm in nulls:               # `null`'s second pass: MG6 moved by the first pass's Monte Carlo mean
        s6 = float(np.mean([s_lnw6(c, texts[nm], nm.replace("+", "_")) for c in corners]))
        means = [float(np.mean(res[nm]["mc"][c][0])) for c in corners]
        texts[nm], w6 = null_shift(texts[nm], means, s6, where)
        res[nm]["null"] = {"w6_um": w6, "dE_dlnW6_mV": s6, "first_pass_means_mV": means}
        nets[nm] = publish(nm, texts[nm])
    if nulls:
        go(nulls, True)
    k = {c: k_of(c, text, _vfg(c, nets[names[0]])) for c in corners}
    for nm in names:
        res[nm]["k_per_s"] = k
    return res


BIAS_FIRST = 30        # the bias row's CI sample count: its figure on the first 30 samples as well


def summary(res: dict) -> list[dict]:
    rows = []
    base = res["base"]
    for nm, r in res.items():
        for c in r["corners"]:
            s = r["sens"][c]
            row = {"variant": nm, "corner": c, "E_nominal_mV": s["E_nominal_mV"], "sigma_pred_mV": s["sigma_pred_mV"],
                   "groups_mV2": s["groups_mV2"], "idd_nA": s["idd_nA"], "guard_tail_nA": s["guard_tail_nA"],
                   "gm_mg5_uS": s["gm_mg5_uS"], "f_o2_kHz": s["f_o2_kHz"], "area": area_note(nm),
                   "ugf_x": s["gm_mg5_uS"] / base["sens"][c]["gm_mg5_uS"] if c in base["sens"] else math.nan,
                   "f_o2_x": s["f_o2_kHz"] / base["sens"][c]["f_o2_kHz"] if c in base["sens"] else math.nan}
            if c in r["mc"]:
                e = r["mc"][c][0]
                a = stats.abs_mean_3sigma(e)
                row |= {"samples": len(e), "mean_mV": float(np.mean(e)), "sigma_mV": stats.sigma(e),
                        "abs_mean_3sigma_mV": a, "k_per_s": r["k_per_s"][c], "k_times_mV_per_s": r["k_per_s"][c] * a}
            if BIAS_CORNER in r["mc"]:
                i_ = r["mc"][BIAS_CORNER][1]
                row["bias_edge_nA"] = stats.edge_3sigma(i_, 100.0)
                row["bias_edge_first_nA"] = stats.edge_3sigma(i_[:BIAS_FIRST], 100.0)
            if "null" in r:
                row["w6_um"] = r["null"]["w6_um"]
            rows.append(row)
    return rows


def print_tables(res: dict, n: int, seed: int):
    print("\n## Decomposition of sigma(E)^2 (mV^2): sum over devices of (dE/dVt x sigma_Vt)^2, by group\n")
    print("| variant | corner | E nominal (mV) | pair MG5/MG6 | loads MGL* | tail MNR, MNB | other | sum | sigma pred. (mV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for nm, r in res.items():
        for c in r["corners"]:
            s = r["sens"][c]
            g = s["groups_mV2"]
            print(f"| {nm} | {c} | {s['E_nominal_mV']:+.3f} | {g['pair']:.3f} | {g['loads']:.3f} | {g['tail']:.1e} | "
                  f"{g['other']:.1e} | {sum(g.values()):.3f} | {s['sigma_pred_mV']:.3f} |")
    name0, r0 = next(iter(res.items()))
    for c in r0["corners"]:
        per = r0["sens"][c]["per_device"]
        top = sorted(per, key=lambda d: -per[d]["var_mV2"])[:9]
        print(f"\n{name0} at {c}, per device (mV^2; dE/dVt; sigma_Vt mV): " + ", ".join(
            f"{d} {per[d]['var_mV2']:.3f} ({per[d]['dE_dVt']:+.3f}; {per[d]['sigma_vt_mV']:.2f})" for d in top))
    rows = summary(res)
    if not rows or "mean_mV" not in rows[0]:
        return
    print(f"\n## Monte Carlo of E, {n} samples, seed {seed} (sample i: setseed {seed}+i; mc_source; op in reset)\n")
    print("| variant | corner | abs(mean)+3 sigma (mV) | k x it (mV/s) | sigma (mV) | mean (mV) | nominal (mV) | "
          "guard tail (nA) | pixel IDD (nA) | UGF x base (gm MG5) | o2 pole x base | bias edge (nA) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for w in rows:
        v = w["variant"] + (f" (W6 {w['w6_um']:g})" if "w6_um" in w else "")
        be = (f"{w['bias_edge_nA']:.1f} ({w['bias_edge_first_nA']:.1f} at {BIAS_FIRST})" if "bias_edge_nA" in w else "-")
        print(f"| {v} | {w['corner']} | {w['abs_mean_3sigma_mV']:.3f} | {w['k_times_mV_per_s']:.3f} | {w['sigma_mV']:.3f} | "
              f"{w['mean_mV']:+.3f} | {w['E_nominal_mV']:+.3f} | {w['guard_tail_nA']:.1f} | {w['idd_nA']:.1f} | "
              f"{w['ugf_x']:.2f} | {w['f_o2_x']:.2f} | {be} |")
    k = next(iter(res.values()))["k_per_s"]
    print("\nk = g(MS1)/Cf (benchlib/leaklaw.py): " + ", ".join(f"{c} {v:.4f} /s" for c, v in k.items()))
    print(f"bias edge: the ISFET current's mean +/- 3 sigma edge farther from 100 nA at {BIAS_CORNER} (the "
          "pixel_bias_current row's statistic, limit 90..110 nA)")
    print("\nArea (the floorplan of docs/layout_blocks.md):")
    for nm in res:
        print(f"  {nm}: {area_note(nm)}")


CORNER_SETS = {"drift": list(CORNERS),
               # the hold_endpoint_drift_mc row's corners: every section at 85 C with its supply
               "endpoint": ["tt_85C_3v3", "ss_85C_3v0", "ff_85C_3v6", "fs_85C_3v6", "sf_85C_3v0"]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.benchlib.guard_offset")
    ap.add_argument("names", nargs="*", help=f"variants, parts joined by '+' (default: every single option and "
                    f"{', '.join(COMBOS)}; with --corners endpoint: {', '.join(ENDPOINT_SET)}): {', '.join(VARIANTS)}; "
                    f"'{NULL}' as the last part re-nulls MG6")
    ap.add_argument("--samples", type=int, default=DEFAULT_SAMPLES, help=f"Monte Carlo samples (default {DEFAULT_SAMPLES})")
    ap.add_argument("--corners", choices=sorted(CORNER_SETS), default="drift",
                    help="drift: tt_85C_3v3, ff_85C_3v6 (default); endpoint: the five 85 C corners of hold_endpoint_drift_mc")
    ap.add_argument("--sens", action="store_true", help="the decomposition only (no Monte Carlo)")
    ap.add_argument("--workers", type=int, default=0, help="parallel decks (default: the cores this process may use)")
    ap.add_argument("--base", default=BASE, help=f"git revision or rendered netlist whose pixel the variants change "
                    f"(default {BASE}, the design the study was made on)")
    a = ap.parse_args(argv)
    if a.samples < 2:
        ap.error("--samples must be >= 2")
    names = a.names or (ENDPOINT_SET if a.corners == "endpoint" else list(VARIANTS) + COMBOS)
    seed = int(monte_carlo()["seed"])
    try:
        res = study(names, a.samples, seed, a.workers or ngspice.cores(), CORNER_SETS[a.corners], a.sens, a.base)
    except GuardOffsetError as e:
        print(f"guard_offset: {e}", file=sys.stderr)
        return 2
    print_tables(res, a.samples, seed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
