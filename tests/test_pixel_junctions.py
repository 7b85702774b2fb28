"""The schematic carries the junction areas the layout draws (issue 9): the hold drift is set
by the fg-side diffusion of the reset switch, so the schematic's AD/PD there must be the
extracted ones, and every device's AD/AS/PD/PS must agree in total per device kind and size."""
import re
from collections import defaultdict

import pytest

from axtrode import netlist
from axtrode.benchlib import pixel as P

DEV = re.compile(r"(?im)^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_g5v0d10v5\s+(.*)$")


def _devices(text):
    out = []
    for d, g, s, b, kind, params in DEV.findall(text):
        p = dict(re.findall(r"(\w+)=(\S+)", params.lower()))
        out.append(dict(d=d.lower(), g=g.lower(), s=s.lower(), b=b.lower(), kind=kind,
                        **{k: float(p.get(k, 0)) for k in ("w", "l", "ad", "as", "pd", "ps")},
                        m=float(p.get("m", 1))))
    return out


def _fg_switch_side(devs):
    """(area, perimeter) of the diffusion on fg of the device gated by phi1b."""
    fg = lambda n: n.split(".")[0] == "fg"      # extresist splits fg into fg, fg.t<n>, ...
    for x in devs:
        if x["g"].split(".")[0] == "phi1b" and (fg(x["d"]) or fg(x["s"])):
            return (x["ad"], x["pd"]) if fg(x["d"]) else (x["as"], x["ps"])
    raise AssertionError("no phi1b-gated device on fg")


@pytest.fixture(scope="module")
def views():
    if not P.PEX.is_file():
        pytest.skip("no extracted netlist (run make layout signoff)")
    return _devices(netlist.render("isfet_pixel").read_text()), _devices(P.PEX.read_text())


def test_fg_switch_junction_is_the_drawn_one(views):
    sch, ext = views
    assert _fg_switch_side(sch) == pytest.approx(_fg_switch_side(ext), rel=1e-3)


def test_junction_totals_per_kind_and_size(views):
    def totals(devs):
        t = defaultdict(lambda: [0.0, 0.0])
        for x in devs:
            if len({x["d"], x["g"], x["s"]}) == 1:      # layout dummies: every terminal on one net
                continue
            if x["d"] == x["s"]:
                # drain and source on one net (MQ, issue 17): Magic gives the drain its column and
                # the source the whole node's diffusion again (AS = 2 x AD for one finger), so only
                # the drain side is compared; the source side is the drain's twin as drawn
                t[x["kind"], x["l"]][0] += x["m"] * 2 * x["ad"]
                t[x["kind"], x["l"]][1] += x["m"] * 2 * x["pd"]
                continue
            t[x["kind"], x["l"]][0] += x["m"] * (x["ad"] + x["as"])
            t[x["kind"], x["l"]][1] += x["m"] * (x["pd"] + x["ps"])
        return {k: tuple(round(v, 3) for v in vals) for k, vals in t.items()}
    assert totals(views[0]) == totals(views[1])
