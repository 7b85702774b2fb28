"""Datasheet-only benches: the figures a user of the blocks expects beside the specification
(issue 12), measured honestly but held to no limit, and the waveforms the datasheet plots that
no spec bench writes.

Their records follow the results contract but go to build/info/ (not build/results/), so
`make check` does not hold them to the table (they have no row); the datasheet shows them as
informational rows. A figure that could not be measured is a record with value None and the
error, shown as 'not measured', never filled in.

  info_buffer_user   classab_buffer, every corner of the mode (CI: the four CI corners):
      psrr_dc          -20 log10 |dVout/dVdd|, DC: .dc sweep of VDD +/- 10 mV
      psrr_1k          -20 log10 |vout/vdd| at 1 kHz (.ac on the supply)
      slew_rise/fall   10 %-90 % slope of the output pin for a 2 V input step (0.65 <-> 2.65 V
                       at VDD 3.3 V, centred on VDD/2), 10 ns input edges, max load
      noise_1hz/1k     output noise density at the output pin at 1 Hz and 1 kHz (nV/rtHz), max load
      noise_band       output noise integrated 2 mHz - 3.5 Hz (the pixel's band) and 0.1 Hz -
                       1 MHz (everything the load passes), uVrms
      icmr_low/high    input common-mode range: the input range over which the error
                       Vout - Vin stays within 1 mV of its value at VDD/2, min load (no DC
                       load current: the input pairs, not the output stage, set it), slow ramp
  info_pixel_waves   isfet_pixel, typical corner only (and the two hot tt corners):
      output noise spectrum (sense phase, 2 mHz - 3.5 Hz .noise, spectrum written)
      dynamic range at 1 % THD (paper Table V): 10 Hz sines of 0.5 .. 2.6 Vpp output swing
      thd_at_1p92vpp: THD at the paper's 1.92 Vpp
      hold at constant pH at tt 27/65/85 C, 3.3 V (the leakage bench's deck at those corners;
      65 C is not a corner of the set: a LAMP chamber temperature, spec/corners.yaml)
      (the 60 s hold with mismatch, an info figure before issue 36, is the spec row
      isfet_pixel leakage_drift_mc_60s of the leakage bench now)
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import corners as corners_mod
from .. import ngspice, results
from ..bench import Bench
from ..corners import Corner, by_name, ci_corners, monte_carlo
from ..paths import BUILD
from . import buffer as bl
from . import leaklaw
from . import pixel as px

INFO = BUILD / "info"
WORKERS = 2                       # team rule: at most 2 simulation jobs
SLEW_STEP_V = 2.0
SLEW_EDGE_S = 10e-9
ICMR_BAND_V = 1e-3
ICMR_RAMP_S = 0.1
HOLD_TEMPS = (27.0, 65.0, 85.0)


def write(bench: str, view: str, mode: str, recs: list) -> None:
    """build/info/<bench>__<view>__<tag>.json; tag = the restricted corner in a characterize job."""
    only = corners_mod._ONLY
    tag = "-".join(sorted(only)) if only else mode
    results.write(f"{bench}__{view}__{tag}", recs, INFO)


def read_all() -> list[dict]:
    return results.read_all(INFO) if INFO.is_dir() else []


def _par(fn, items):
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(items) or 1)) as ex:
        return list(ex.map(fn, items))


# ---------------------------------------------------------------- buffer-user figures
B = bl.BLOCK
BU_PARAMS = [("psrr_dc", "dB"), ("psrr_1k", "dB"), ("slew_rise", "V/us"), ("slew_fall", "V/us"),
             ("noise_density_1hz", "nV/rtHz"), ("noise_density_1khz", "nV/rtHz"),
             ("noise_2mhz_3p5hz", "uVrms"), ("noise_0p1hz_1mhz", "uVrms"),
             ("icmr_low", "V"), ("icmr_high", "V")]


def _hdr(c: Corner, net: Path) -> str:
    # the supply as its own source so it can carry the AC / DC perturbation; the input, the load's
    # DC return and the bias reference sit on supply-independent sources
    return (f"* axtrode buffer-user bench\n{ngspice.corner_header(c)}.include \"{net}\"\n"
            f"Vdd vdd 0 dc {c.vdd:g} ac 1\nVmid vmid 0 {c.vdd / 2:g}\n")


def _inst(tag, vin, which):
    return (f"Ib_{tag} vdd ib_{tag} {bl.ibias_A():g}\nVin_{tag} in_{tag} 0 {vin}\n"
            f"X{tag} vdd 0 ib_{tag} in_{tag} o_{tag} {bl.CELL}\n" + bl.load_text(tag, f"o_{tag}", which))


def _small_signal(c, net, name):
    """PSRR (DC, 1 kHz) and output noise, max load, input at VDD/2."""
    vm = c.vdd / 2
    deck = (_hdr(c, net) + _inst("p", f"dc {vm:g} ac 0", "max_load") + ngspice.SPARSE_SOLVER + f"""
.control
set wr_singlescale
set wr_vecnames
dc vdd {c.vdd - 0.01:g} {c.vdd + 0.01:g} 0.01
let dvo_dvdd = (v(o_p)[2] - v(o_p)[0]) / 0.02
print dvo_dvdd
ac dec 20 1 1meg
let psr = vdb(o_p)
wrdata psrr.dat mag(v(o_p))
noise v(o_p) vin_p dec 20 1m 1meg
setplot previous
let nd = onoise_spectrum
wrdata noise.dat nd
.endc
.end
""")
    m, _ = ngspice.run(deck, name)
    return bl.simdir(name), m


def _tran(c, net, name):
    """Slew (max load) and the input common-mode ramp (min load) in one transient deck pair."""
    vm = c.vdd / 2
    lo, hi = vm - SLEW_STEP_V / 2, vm + SLEW_STEP_V / 2
    e = SLEW_EDGE_S
    pw = f"PWL(0 {lo:g} 10u {lo:g} {10e-6 + e:g} {hi:g} 110u {hi:g} {110e-6 + e:g} {lo:g})"
    slew = (_hdr(c, net) + _inst("s", pw, "max_load") +
            ".control\nset wr_singlescale\nset wr_vecnames\ntran 100n 210u 0 100n\nwrdata slew.dat v(o_s) v(in_s)\n"
            ".endc\n.end\n")
    ramp = (_hdr(c, net) + _inst("r", f"PWL(0 0 {ICMR_RAMP_S:g} {c.vdd:g})", "min_load") +
            f".control\nset wr_singlescale\nset wr_vecnames\ntran 50u {ICMR_RAMP_S:g} 0 50u\n"
            "let err = v(o_r) - v(in_r)\nwrdata ramp.dat v(in_r) err\n.endc\n.end\n")
    ngspice.run(slew, name + "_slew")
    ngspice.run(ramp, name + "_icmr")
    return bl.simdir(name + "_slew"), bl.simdir(name + "_icmr")


_trap = getattr(np, "trapezoid", None) or np.trapz


def _band_rms(f, nd, f1, f2):
    """rms of the density nd (V/rtHz) over f1..f2: the band's edges interpolated (log-log) onto the
    spectrum, trapezoids in between; None if the band is not inside the spectrum."""
    if f1 < f[0] * 0.999 or f2 > f[-1] * 1.001:
        return None
    f1, f2 = max(f1, f[0]), min(f2, f[-1])
    edge = lambda x: float(10 ** np.interp(np.log10(x), np.log10(f), np.log10(nd)))
    inner = (f > f1) & (f < f2)
    ff = np.concatenate([[f1], f[inner], [f2]])
    nn = np.concatenate([[edge(f1)], nd[inner], [edge(f2)]])
    return float(np.sqrt(_trap(nn ** 2, ff)))


def slew_figures(t, v, t_edge, v0, v1):
    """10-90 % slope (V/us) of v after t_edge from v0 to v1, and the peak |dv/dt|; None if it never gets there."""
    w = t >= t_edge
    tt, vv = t[w], v[w]
    d = v1 - v0
    a, b = v0 + 0.1 * d, v0 + 0.9 * d
    s = np.sign(d)
    i10 = np.argmax(s * (vv - a) >= 0)
    i90 = np.argmax(s * (vv - b) >= 0)
    if s * (vv[i90] - b) < 0 or i90 <= i10:
        return None, None
    sr = abs(0.8 * d) / (tt[i90] - tt[i10]) * 1e-6
    dv = np.abs(np.diff(vv) / np.diff(tt))
    return float(sr), float(dv.max() * 1e-6)


def _buffer_user_one(c: Corner, net: Path, view: str) -> list:
    name = f"info_bu_{view}_{c.name}"
    out = []
    cn = c.name
    try:
        d, meas = _small_signal(c, net, name)
        k = ngspice.get(meas, "dvo_dvdd")
        out.append(results.record(B, "psrr_dc", view, cn, None if not k else -20 * np.log10(abs(k)), "dB",
                                  error=None if k else "no DC supply sensitivity", dvout_dvdd=k,
                                  method="DC sweep of VDD +/- 10 mV, input fixed, max load"))
        a = bl.read_wr(d / "psrr.dat", 2)
        g = float(np.interp(3.0, np.log10(a[:, 0]), a[:, 1]))
        out.append(results.record(B, "psrr_1k", view, cn, -20 * np.log10(g), "dB", vout_per_vdd=g,
                                  method=".ac with 1 V on the supply, |vout| at 1 kHz, max load"))
        nz = bl.read_wr(d / "noise.dat", 2)
        f, nd = nz[:, 0], nz[:, 1]
        at = lambda x: float(10 ** np.interp(np.log10(x), np.log10(f), np.log10(nd))) * 1e9
        out += [results.record(B, "noise_density_1hz", view, cn, at(1.0), "nV/rtHz"),
                results.record(B, "noise_density_1khz", view, cn, at(1e3), "nV/rtHz")]
        for p, f1, f2 in (("noise_2mhz_3p5hz", 2e-3, 3.5), ("noise_0p1hz_1mhz", 0.1, 1e6)):
            v = _band_rms(f, nd, f1, f2)
            out.append(results.record(B, p, view, cn, None if v is None else v * 1e6, "uVrms",
                                      error=None if v is not None else "band outside the spectrum",
                                      band_Hz=[f1, f2], load="max_load"))
    except Exception as e:        # a bench that cannot measure records the error, never passes
        have = {r["parameter"] for r in out}
        out += [results.record(B, p, view, cn, None, u, error=f"{type(e).__name__}: {e}")
                for p, u in BU_PARAMS[:2] + BU_PARAMS[4:8] if p not in have]
    try:
        ds, di = _tran(c, net, name)
        s = bl.read_wr(ds / "slew.dat", 3)
        vm = c.vdd / 2
        lo, hi = vm - SLEW_STEP_V / 2, vm + SLEW_STEP_V / 2
        for p, te, v0, v1 in (("slew_rise", 10e-6, lo, hi), ("slew_fall", 110e-6, hi, lo)):
            seg = s[(s[:, 0] >= te) & (s[:, 0] < te + 100e-6)]
            sr, pk = slew_figures(seg[:, 0], seg[:, 1], te, v0, v1)
            out.append(results.record(B, p, view, cn, sr, "V/us",
                                      error=None if sr is not None else "output never reached 90 % of the step in 100 us",
                                      step_V=SLEW_STEP_V, edge_ns=SLEW_EDGE_S * 1e9,
                                      load="max_load", method="10 %-90 % of the output swing"))
        r = bl.read_wr(di / "ramp.dat", 3)
        vin, err = r[:, 1], r[:, 2]
        mid = int(np.argmin(np.abs(vin - vm)))
        ok = np.abs(err - err[mid]) <= ICMR_BAND_V
        lo_i = mid
        while lo_i > 0 and ok[lo_i - 1]:
            lo_i -= 1
        hi_i = mid
        while hi_i < len(ok) - 1 and ok[hi_i + 1]:
            hi_i += 1
        det = dict(error_at_mid_mV=float(err[mid] * 1e3), band_mV=ICMR_BAND_V * 1e3, load="min_load",
                   ramp_V_per_s=c.vdd / ICMR_RAMP_S)
        out += [results.record(B, "icmr_low", view, cn, float(vin[lo_i]), "V", **det),
                results.record(B, "icmr_high", view, cn, float(vin[hi_i]), "V", **det)]
    except Exception as e:
        have = {r["parameter"] for r in out}
        out += [results.record(B, p, view, cn, None, u, error=f"{type(e).__name__}: {e}")
                for p, u in BU_PARAMS if p not in have]
    return out


def enabled() -> bool:
    """AXTRODE_INFO=0 skips these benches (`make test` sets it: CI builds no datasheet)."""
    return os.environ.get("AXTRODE_INFO", "1") != "0"


def run_buffer_user(mode: str, view: str) -> list:
    if not enabled():
        return []
    cs = corners_mod.for_mode(mode)
    net = bl.dut_netlist(view)
    if not cs:
        return []
    if net is None:
        recs = [results.record(B, p, view, c.name, None, u, error="no extracted netlist") for p, u in BU_PARAMS for c in cs]
    else:
        recs = sum(_par(lambda c: _buffer_user_one(c, net, view), cs), [])
    write("info_buffer_user", view, mode, recs)
    return []          # datasheet-only: nothing for `make check`


# ---------------------------------------------------------------- pixel waveforms for the datasheet
P = px.BLOCK


def _pixel_noise_spectrum(c: Corner, net: Path, view: str) -> list:
    name = f"info_pixel_noise_{c.name}{px._tag(net)}"
    try:
        deck = (px.header(c, net, gmin=1e-20) + px.clocks(c, None, dc_high=False) + "vre re 0 dc 1.65 ac 1\n"
                + px.pixel(1) + px.sense_dc(["1"], c) + ngspice.SPARSE_SOLVER +
                ".control\nset wr_singlescale\nset wr_vecnames\nop\nnoise v(out1) vre dec 20 2m 1k\nsetplot previous\n"
                "let nd = onoise_spectrum\nwrdata noise.dat nd\n.endc\n.end\n")
        ngspice.run(deck, name)
        a = bl.read_wr(ngspice.SIM / name / "noise.dat", 2)
        v = _band_rms(a[:, 0], a[:, 1], 2e-3, 3.5)
        return [results.record(P, "output_noise_spectrum_2mhz_3p5hz", view, c.name, None if v is None else v * 1e3,
                               "mVrms", error=None if v is not None else "band outside the spectrum",
                               spectrum=str((ngspice.SIM / name / "noise.dat").relative_to(BUILD)),
                               note="integral of the written spectrum; cross-check of output_noise")]
    except (ngspice.SimError, OSError, ValueError) as e:
        return [results.record(P, "output_noise_spectrum_2mhz_3p5hz", view, c.name, None, "mVrms",
                               error=f"{type(e).__name__}: {e}")]


THD_F = 10.0
THD_VPP_OUT = (0.5, 1.0, 1.5, 1.92, 2.2, 2.6)     # target output swings; the input is this / design gain


def _pixel_thd(c: Corner, net: Path, view: str) -> list:
    """The pixel's own dynamic range at 1 % THD (paper Table V, 1.92 V): one pixel per amplitude,
    reset until 1 ms, then a 10 Hz sine on the reference electrode whose amplitude is the target
    output swing / the design gain; THD (harmonics 2-10) over the second period; the range is the
    largest output swing (Vpp, measured) with THD <= 1 %, interpolated between the amplitudes."""
    name = f"info_pixel_thd_{c.name}{px._tag(net)}"
    gd = px.sizes()["gain_design"]
    per = 1 / THD_F
    try:
        lines = ""
        for k, vpp in enumerate(THD_VPP_OUT, 1):
            amp = vpp / 2 / gd
            lines += (f"vre{k} re{k} 0 sin(1.65 {amp:.6g} {THD_F:g} 1m)\n" +
                      px.pixel(k).replace("vchem{0} re ".format(k), f"vchem{k} re{k} "))
        outs = " ".join(f"v(out{k})" for k in range(1, len(THD_VPP_OUT) + 1))
        deck = (px.header(c, net, gmin=1e-20) + px.clocks(c, [(0, 0.5e-3)]) + lines +
                f".control\nset wr_singlescale\ntran 20u {1e-3 + 2 * per:g} 0 20u\nlinearize {outs}\n"
                f"wrdata thd.txt {outs}\n.endc\n.end\n")
        ngspice.run(deck, name)
        a = np.loadtxt(ngspice.SIM / name / "thd.txt", ndmin=2)
        t = a[:, 0]
        if t[-1] < 1e-3 + 2 * per - 1e-4:
            raise ngspice.SimError(f"transient stopped at {t[-1]:g} s")
        thd, vpp = [], []
        for k in range(len(THD_VPP_OUT)):
            v = a[:, 1 + 2 * k] if a.shape[1] > 1 + len(THD_VPP_OUT) else a[:, 1 + k]
            h, a1 = bl.thd_pct(t, v, THD_F, 1e-3 + per)
            thd.append(h)
            vpp.append(2 * a1)
        det = dict(out_vpp=[round(x, 4) for x in vpp], thd_pct=[round(x, 4) for x in thd], f_Hz=THD_F,
                   harmonics="2-10")
        ok = [i for i, h in enumerate(thd) if h <= 1.0]
        if not ok:
            dr, err = None, "THD above 1 % at the smallest amplitude"
        elif ok[-1] == len(thd) - 1:
            dr, err = vpp[-1], None
            det["note"] = f"THD <= 1 % at every amplitude: the range is at least {vpp[-1]:.3g} Vpp"
        else:
            i = ok[-1]
            # log-THD interpolation between the last passing and the first failing amplitude
            x0, x1, y0, y1 = vpp[i], vpp[i + 1], np.log10(thd[i]), np.log10(thd[i + 1])
            dr, err = float(x0 + (0 - y0) / (y1 - y0) * (x1 - x0)), None
        i192 = THD_VPP_OUT.index(1.92)
        return [results.record(P, "dynamic_range_1pct_thd", view, c.name, dr, "V", error=err, **det),
                results.record(P, "thd_at_1p92vpp", view, c.name, thd[i192], "%", out_vpp=vpp[i192])]
    except Exception as e:
        return [results.record(P, p, view, c.name, None, u, error=f"{type(e).__name__}: {e}")
                for p, u in (("dynamic_range_1pct_thd", "V"), ("thd_at_1p92vpp", "%"))]


def hold_corners() -> list[Corner]:
    typ = ci_corners()[0]
    return [Corner(typ.process, t, typ.vdd) for t in HOLD_TEMPS]


def run_pixel_waves(mode: str, view: str) -> list:
    if not enabled():
        return []
    typ = ci_corners()[0]
    if not corners_mod.wanted(typ.name):
        return []
    net = px.netlist_for(view)
    if net is None:
        write("info_pixel_waves", view, mode, [results.record(P, "output_noise_spectrum_2mhz_3p5hz", view, typ.name,
                                                              None, "mVrms", error="no extracted netlist")])
        return []
    jobs = [lambda: _pixel_noise_spectrum(typ, net, view), lambda: _pixel_thd(typ, net, view)]
    for c in hold_corners():
        # the leakage bench's own deck (pixel._leak_corner) at tt 27/65/85 C: hold.txt under build/sim
        jobs.append(lambda c=c: [dict(r, parameter="hold_drift_" + f"{int(c.temp)}C") for r in px._leak_corner(c, net, view)])
    recs = sum(_par(lambda j: j(), jobs), [])
    write("info_pixel_waves", view, mode, recs)
    return []


BENCHES = [
    Bench("info_buffer_user", bl.BLOCK, run_buffer_user),
    Bench("info_pixel_waves", px.BLOCK, run_pixel_waves),
]
