"""Planted faults of the class-AB buffer: the brief's "one buffer output device undersized".

output_{pfet,nfet}_w_div{4,10}: the output pfet (XMOP) or nfet (XMON) at a quarter or a tenth of its width. Planted by a text substitution on a copy of the rendered real netlist
(build/netlist/classab_buffer.spice): in the one line starting `XMOP ` / `XMON `, `W=<w>` becomes
`W=<w/k>` (its AD/AS/PD/PS expressions keep the old width: the fault is the drawn gate width).
The check is the user-facing figures of the buffer at the CI corners (plus the rows' own sf/fs
corners): loop gain (phase margin and gain margin at min and max load, UGF, at every input level) and the step bench (settling, overshoot at
min and max load, source/sink current), held against the spec rows exactly
as `make check` holds them. Caught = every figure passed on the real netlist (every corner) and at
least one failed (or was not measured) on the faulted one; the faulted netlist runs its corners
in batches of the bench's workers and stops after the first batch with a failure (issue 35: the
corners after it cost ~4 CPU-min of CI and cannot change the verdict), the corner it was measured
to fail at first and alone (issue 42: one deck where a batch ran four).
"""
from __future__ import annotations

import json
import re
from functools import lru_cache

from .. import spec
from ..benchlib import buffer as bb
from ..faults import Fault
from ..paths import BUILD

SUBST = r"line `{dev} ...`: W=<w> -> W=<w/{k}> on a copy of build/netlist/classab_buffer.spice"


def plant_w_div(text: str, device: str = "XMOP", k: float = 10) -> str:
    rx = re.compile(rf"^({device}\s.*?\sW=)([0-9.]+)", re.M)
    m = rx.findall(text)
    if len(m) != 1:
        raise ValueError(f"{device}: expected one instance line with W=, found {len(m)}")
    return rx.sub(lambda g: f"{g.group(1)}{float(g.group(2)) / k:g}", text)


def plant_w_div10(text: str, device: str = "XMOP") -> str:
    return plant_w_div(text, device, 10)


def figure_check(net, tag, loop=True, step=True, lg=None, stop=False, first=None) -> tuple[bool, list, list]:
    """Loop gain (unless loop=False) and steps (unless step=False) on `net` at the rows' corners;
    (all held, records, failing descriptions). `lg`: (the open-loop copy to probe, its pins)
    (default: a copy written under build/faults/). stop: the corners in batches of bb.WORKERS, in
    the spec's order, ending after the first batch with a failing figure (a planted fault: one
    failure decides it caught, the corners after it would spend CI time on a settled verdict).
    first: with stop, a (kind, corner name) job run alone before the batches (where the fault was
    measured to fail: one deck instead of a batch); the verdict is the same in any order, since
    every corner still runs until one fails."""
    rows = {r.key: r for r in spec.load()}
    if loop:
        if lg is None:
            lg_text, pins = bb.open_loop_subckt(net)
            lg = BUILD / "faults" / f"{net.stem}_lg.spice"
            lg.parent.mkdir(parents=True, exist_ok=True)
            lg.write_text(lg_text)
        else:
            lg, pins = lg
    jobs = ([("loop", c) for c in bb.corner_list("ci", "buffer_loopgain")] if loop else []) + \
           ([("step", c) for c in bb.corner_list("ci", "buffer_step")] if step else [])

    def one(job):
        kind, c = job
        return bb._loopgain_one(c, lg, pins, tag)[0] if kind == "loop" else bb._step_one(c, net, tag)

    def failing(rs):
        return [f"{r['parameter']}@{r['corner']}={r['value'] if r['value'] is None else round(r['value'], 3)}"
                for r in rs if r.get("error") or not rows[(r["block"], r["parameter"])].holds(r["value"])]

    size = bb.WORKERS if stop else max(1, len(jobs))
    batches = [jobs[i:i + size] for i in range(0, len(jobs), size)]
    if stop and first is not None:
        lead = [j for j in jobs if (j[0], j[1].name) == tuple(first)]
        if not lead:          # a corner the rows no longer hold: an error (the fault is not caught), never a silent reorder
            raise ValueError(f"{first}: not a corner of the {'/'.join(sorted({k for k, _ in jobs}))} rows")
        rest = [j for j in jobs if j not in lead]
        batches = [lead] + [rest[i:i + size] for i in range(0, len(rest), size)]
    recs, fails = [], []
    for batch in batches:
        got = sum(bb.parallel(one, batch), [])
        recs += got
        fails += failing(got)
        if stop and fails:
            break
    return bool(recs) and not fails, recs, fails


@lru_cache(maxsize=None)
def _real(loop, step):
    """The real netlist through the bench's own decks (its open-loop copy, its step deck): the
    same text as `make benches` runs, so the simulation cache gives the bench's run back instead
    of simulating it again (and a bench deck still running waits and is read, never run twice)."""
    net = bb.dut_netlist("schematic")
    lg = bb.loop_netlist(net, "schematic") if loop else None
    ok, recs, fails = figure_check(net, "fault_real", loop, step, lg)
    (BUILD / "faults" / f"buffer_real{'_loop' * loop}{'_step' * step}.json").write_text(json.dumps(
        [{k: r.get(k) for k in ("parameter", "corner", "value", "unit", "error")} for r in recs], indent=1))
    return ok, tuple(fails)


def _make(device, k, loop=True, step=True, first=None):
    def run() -> bool:
        real = bb.dut_netlist("schematic")
        bad = BUILD / "faults" / f"classab_buffer_{device.lower()}_div{k}.spice"
        bad.parent.mkdir(parents=True, exist_ok=True)
        bad.write_text(plant_w_div(real.read_text(), device, k))
        ok_real, real_fails = _real(loop, step)
        ok_bad, recs, fails = figure_check(bad, f"fault_{device.lower()}_div{k}", loop, step, stop=True, first=first)
        (BUILD / "faults" / f"buffer_{device.lower()}_div{k}.json").write_text(json.dumps(
            [{kk: r.get(kk) for kk in ("parameter", "corner", "value", "unit", "error")} for r in recs], indent=1))
        print(f"  buffer fault {device} W/{k}: real {'PASS' if ok_real else 'FAIL ' + ', '.join(real_fails)}, "
              f"faulted {'PASS' if ok_bad else 'FAIL'} ({len({r['corner'] for r in recs})} corner(s) run; batches of "
              f"{bb.WORKERS}, none after the first with a failure); failing on the faulted netlist: {', '.join(fails) or 'none'}")
        return ok_real and not ok_bad
    return run


# the pfet faults run the step bench only: with the loop bench too, every loop row passed on both
# widths (CI run of d5d1521, 2026-12-18: only peak_source_current failed, at W/4 9.27 / 7.44 /
# 7.52 uA at tt / ss_85C / sf_85C, at W/10 down to 3.81 uA; limit 10 uA), so the loop decks
# spent CI time on figures measured to pass (the nfet faults' reason below, mirrored)
# First, alone: a corner each fault was measured to fail at (2026-12-20, CI corners, batches of 2):
# peak_source_current at tt_27C_3v3 (W/4 9.27 uA, W/10 6.34 uA; limit 10), where the batches ran tt
# and ss_85C_3v0; gain_margin_min_load at sf_-40C_3v0 (W/4 9.33 dB, W/10 8.96 dB; limit 10), the
# corner farthest past the limit, where the batches ran four corners to fail at ff_-40C_3v6 (9.75,
# 9.30 dB). The other corners run only if the fault passes there
FAULTS = [Fault(f"buffer_output_pfet_w_div{k}", "buffer steps vs spec (peak_source_current)",
                _make("XMOP", k, loop=False, first=("step", "tt_27C_3v3")), SUBST.format(dev="XMOP", k=k))
          for k in (4, 10)]
# the nfet faults run the loop-gain bench only: with the step bench too, every step row passed on
# both widths (2026-12-17, at the step rows' corners; only gain_margin_min_load failed), so the
# steps would spend CI time on figures measured to pass
FAULTS += [Fault(f"buffer_output_nfet_w_div{k}", "buffer loop gain vs spec",
                 _make("XMON", k, step=False, first=("loop", "sf_-40C_3v0")), SUBST.format(dev="XMON", k=k))
           for k in (4, 10)]
# The output nfet (XMON) at W/4 or W/10 keeps its drive (peak sink 36-124 uA at W/10 against the 10 uA
# row; a 1 V falling step at max load settles in ~57 us at W, W/4 and W/10 alike: the large-signal
# sink is the class-AB gate drive, not the device width). What it loses is small-signal: at the
# quiescent point the class-AB loop sets MON's gate voltage, not its current, so a narrower MON runs at
# a fraction of its current and gm, the output pole falls, and the gain margin at min load falls
# below the 10 dB of gain_margin_min_load (issue 18): 9.33 dB (W/4) and 8.96 dB (W/10) at
# sf_-40C_3v0, against 10.79 dB on the real netlist (docs/buffer.md "Planted faults"). Its drawn form
# is caught by LVS as well: block_faults.classab_buffer_output_nfet_missized.
