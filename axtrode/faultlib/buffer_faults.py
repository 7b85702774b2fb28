"""Planted faults of the class-AB buffer.

output_pfet_w_div10: the output pfet (XMOP) drawn at a tenth of its width. Planted by a text
substitution on a copy of the rendered real netlist (build/netlist/classab_buffer.spice):
in the one line starting `XMOP `, `W=<w>` becomes `W=<w/10>` (its AD/AS/PD/PS expressions keep
the old width: the fault is the drawn gate width). The check is the load-step bench
(buffer_step: settling, overshoot, peak source/sink current) at the CI corners, held against
the spec rows exactly as `make check` holds them. Caught = every figure passed on the real
netlist and at least one failed (or was not measured) on the faulted one.
"""
from __future__ import annotations

import re

from .. import corners, spec
from ..benchlib import buffer as bb
from ..faults import Fault
from ..paths import BUILD

SUBST = r"line `XMOP ...`: W=<w> -> W=<w/10> on a copy of build/netlist/classab_buffer.spice"


def plant_w_div10(text: str, device: str = "XMOP") -> str:
    rx = re.compile(rf"^({device}\s.*?\sW=)([0-9.]+)", re.M)
    m = rx.findall(text)
    if len(m) != 1:
        raise ValueError(f"{device}: expected one instance line with W=, found {len(m)}")
    return rx.sub(lambda k: f"{k.group(1)}{float(k.group(2)) / 10:g}", text)


def step_check(net, tag) -> tuple[bool, list]:
    """Run buffer_step on `net` at the CI corners; (all held, records)."""
    rows = {r.key: r for r in spec.load()}
    recs = sum(bb.parallel(lambda c: bb._step_one(c, net, tag), corners.ci_corners()), [])
    ok = bool(recs) and all(rows[(r["block"], r["parameter"])].holds(r["value"]) and not r.get("error") for r in recs)
    return ok, recs


def _output_pfet_div10() -> bool:
    real = bb.dut_netlist("schematic")
    bad = BUILD / "faults" / "classab_buffer_outp_div10.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(plant_w_div10(real.read_text(), "XMOP"))
    ok_real, r_real = step_check(real, "fault_real")
    ok_bad, r_bad = step_check(bad, "fault_outp_div10")
    rows = {r.key: r for r in spec.load()}
    fails = [f"{r['parameter']}@{r['corner']}={r['value']}" for r in r_bad
             if r.get("error") or not rows[(r["block"], r["parameter"])].holds(r["value"])]
    print(f"  buffer fault output_pfet_w_div10: real {'PASS' if ok_real else 'FAIL'}, "
          f"faulted {'PASS' if ok_bad else 'FAIL'}; failing on the faulted netlist: {', '.join(fails) or 'none'}")
    return ok_real and not ok_bad


FAULTS = [
    Fault("buffer_output_pfet_w_div10", "buffer_step (load step) vs spec", _output_pfet_div10, SUBST),
]
