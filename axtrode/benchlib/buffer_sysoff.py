"""The buffer's systematic offset and what sets it (issue 18): a development bench, not a spec row.

    python -m axtrode.benchlib.buffer_sysoff [--set key=value ...] corner [corner ...]
    python -m axtrode.benchlib.buffer_sysoff --sweep-offset N      # the offset row, every corner
    python -m axtrode.benchlib.buffer_sysoff --sweep-loop          # the loop rows, every corner

The sweeps hold the schematic at all process x T x VDD corners of spec/corners.yaml (the offset
with N fixed-seed samples): the sweeps that chose the offset row's mismatch corners and the loop
rows' extra corners (spec/corners.yaml, docs/buffer.md).

For each corner, nominal models (no mismatch), max load: Vout - Vin at the input levels of spec
buffer_inputs (plus 0.1 V from each rail), with and without the load's 10 MOhm DC path, and the
BSIM4 substrate (impact-ionisation) current of every device of the copy at the lowest level, largest
first. `--set` overrides a size of spec/sizing.yaml's buffer section on a rendered copy under
build/sysoff/ (e.g. --set abp_w=2.0 --set abp_l=2.0 --set pd2_w=2.0 --set pd2_l=2.0 --set fsp_w=4.0
--set fsp_l=2.0: the design before issue 18), so an earlier design can be measured beside this one.
"""
from __future__ import annotations

import argparse
import copy
import re
import sys

from .. import corners as corners_mod
from .. import netlist as netlist_mod
from .. import ngspice
from ..paths import BUILD
from . import buffer as bb

OUT = BUILD / "sysoff"


def _netlist(sets: list[str]):
    tree = copy.deepcopy(netlist_mod.sizes())
    for s in sets:
        k, v = s.split("=", 1)
        if k not in tree["buffer"]:
            raise SystemExit(f"--set {s}: spec/sizing.yaml section buffer has no field {k!r}")
        tree["buffer"][k] = float(v) if "." in v else int(v)
    tag = "_".join(s.replace("=", "") for s in sets) or "design"
    return netlist_mod.render(bb.CELL, tree, OUT / tag), tag


def levels(corner):
    lv = [("rail+0.1", 0.1)] + bb.input_levels(corner) + [("rail-0.1", corner.vdd - 0.1)]
    return sorted(lv, key=lambda t: t[1])


def deck(corner, net, load: bool) -> str:
    d = bb.header(corner, net)
    for j, (_, v) in enumerate(levels(corner)):
        d += f"Ib{j} vdd ib{j} {bb.ibias_A():g}\nVin{j} in{j} 0 {v:g}\nX{j} vdd 0 ib{j} in{j} out{j} {bb.CELL}\n"
        d += bb.load_text(f"o{j}", f"out{j}", "max_load") if load else f"Cl{j} out{j} 0 14p\n"
    d += ".control\noption reltol=1e-6\nop\n"
    d += "".join(f"let e{j} = (v(out{j}) - v(in{j}))*1e3\necho sysoff_{j} = $&e{j}\n" for j in range(len(levels(corner))))
    d += "show all : isub id\n" if load else ""
    return d + ".endc\n.end\n"


def run(corner, net, tag):
    out = {}
    for load in (True, False):
        _, o = ngspice.run(deck(corner, net, load), f"sysoff_{tag}_{corner.name}_{'load' if load else 'noload'}")
        got = {int(a): float(b) for a, b in re.findall(r"^sysoff_(\d+) = (\S+)", o, re.M)}
        out[load] = got
        if load:
            isub = _isub(o)
    return out, isub


def _isub(text: str) -> list[tuple[float, str, float]]:
    """(isub A, device, id A) of the copy X0 (lowest level), from `show all : isub id`."""
    rows, cur = [], []
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == "device":
            cur = f[1:]
        elif cur and f and f[0] in ("isub", "id") and len(f) == len(cur) + 1:
            for n, v in zip(cur, f[1:]):
                if n.startswith("m.x0."):
                    rows.append((n.split(".")[2], f[0], v))
    d = {}
    for n, k, v in rows:
        try:
            d.setdefault(n, {})[k] = float(v)
        except ValueError:
            pass
    return sorted(((x.get("isub", 0.0), n, x.get("id", 0.0)) for n, x in d.items()), reverse=True)


def sweep_offset(net, n: int):
    seed = int(corners_mod.monte_carlo()["seed"])
    cs = corners_mod.full_corners()
    def one(c):
        x = bb.offset_samples(c, net, n, seed, f"sysoff_offset{n}_{c.name}")
        return bb.offset_figure(x, bb.input_levels(c))
    for c, (val, worst, det) in zip(cs, bb.parallel(one, cs)):
        print(f"{c.name:12s} |mean| + 3 sigma {val:.3f} mV, worst {det[worst]['level']} "
              f"(mean {det[worst]['mean_mV']:+.3f}, sigma {det[worst]['sigma_mV']:.3f})", flush=True)


def sweep_loop(net):
    lg = OUT / "lg" / f"{bb.CELL}_lg.spice"
    lg.parent.mkdir(parents=True, exist_ok=True)
    text, pins = bb.open_loop_subckt(net)
    netlist_mod.publish(lg, text)
    cs = corners_mod.full_corners()
    worst = {}
    for c, (recs, _) in zip(cs, bb.parallel(lambda c: bb._loopgain_one(c, lg, pins, "sysoff"), cs)):
        for r in recs:
            lab = (r.get("detail") or {}).get("worst_level")
            print(f"{c.name:12s} {r['parameter']:22s} {r['value']} ({lab})" if r["value"] is not None
                  else f"{c.name:12s} {r['parameter']:22s} not measured: {r.get('error')}", flush=True)
            if r["value"] is not None and (r["parameter"] not in worst or r["value"] < worst[r["parameter"]][0]):
                worst[r["parameter"]] = (r["value"], c.name, lab)
    for par, (v, cn, lab) in worst.items():
        print(f"least {par}: {v:.4g} at {cn} ({lab})")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.benchlib.buffer_sysoff")
    ap.add_argument("--set", action="append", default=[], help="key=value of spec/sizing.yaml buffer (repeatable)")
    ap.add_argument("--sweep-offset", type=int, metavar="N", help="the offset row at every corner, N samples")
    ap.add_argument("--sweep-loop", action="store_true", help="the loop rows at every corner")
    ap.add_argument("corners", nargs="*")
    a = ap.parse_args(argv)
    net, tag = _netlist(a.set)
    if a.sweep_offset:
        sweep_offset(net, a.sweep_offset)
    if a.sweep_loop:
        sweep_loop(net)
    if not (a.corners or a.sweep_offset or a.sweep_loop):
        ap.error("name a corner, --sweep-offset N or --sweep-loop")
    for cn in a.corners:
        c = corners_mod.by_name(cn)
        (res, isub) = run(c, net, tag)
        lv = levels(c)
        print(f"{tag} {cn}: Vout - Vin (mV), max load / without its 10 MOhm")
        print("  " + "  ".join(f"{lab} {v:g} V: {res[True].get(j, float('nan')):+.3f} / {res[False].get(j, float('nan')):+.3f}"
                               for j, (lab, v) in enumerate(lv)))
        print("  substrate current at Vin " + f"{lv[0][1]:g} V, largest: " +
              ", ".join(f"{n} {i * 1e12:.3g} pA (id {d * 1e9:.3g} nA)" for i, n, d in isub[:3]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
