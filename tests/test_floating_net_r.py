"""Wiring R on a floating net (extresist on the pixel's fg) must not leak charge in a transient.

A conductance-form sub-ohm resistor leaves a KCL residual of ~eps*G*|V| (~1e-15 A) on the
floating net's nodes, which the net integrates: the extracted pixel's output ran away by tens of
mV over the 8 s benches. The benches include the netlist with fg's resistors in branch form
(ngspice.branch_resistors); this checks the rewrite and, by simulation, that the branch form
holds the charge, also at the hold benches' tolerances, while the plain form (the planted fault)
drifts."""
from pathlib import Path

import pytest

from axtrode import ngspice
from axtrode.benchlib import pixel
from axtrode.corners import Corner

CASE = Path(__file__).parent / "cases" / "pixel" / "floating_net_r.spice"


def test_branch_form_only_on_the_floating_net():
    text, n = ngspice.branch_resistors(CASE.read_text(), ("fg",))
    assert n == 4
    assert "R4 out out.t1 0.0534258" in text                 # not on fg: plain R kept
    assert ("ER1__e R1__p 0 fg.n0 fg.t1 1" in text and "VR1__s R1__p R1__q 0" in text
            and "R1__k R1__q 0 666020 noisy=0" in text and "FR1__f fg.n0 fg.t1 VR1__s 1e+06" in text)
    assert not any(l.split()[0] in ("R0", "R1", "R2", "R3") for l in text.splitlines() if l.split())
    assert ngspice.branch_resistors(CASE.read_text())[1] == 5      # None: every resistor


def test_pixel_header_includes_the_branch_form(tmp_path):
    h = pixel.header(Corner("tt", 27, 3.3), CASE)
    inc = [l for l in h.splitlines() if l.startswith(".include")]
    assert len(inc) == 1 and "_rbranch.spice" in inc[0]
    assert "FR0__f" in Path(inc[0].split('"')[1]).read_text()
    # the noise deck keeps the plain R (its thermal noise)
    assert f'.include "{CASE}"' in pixel.header(Corner("tt", 27, 3.3), CASE, r_branch=False)


DECK = """* floating net hold
{opts}
.include "{net}"
vdd vdd 0 3.3
vss vss 0 0
vo out 0 pwl(0 2.29 8 2.39)
x1 vdd vss vss vss vss vss fg out isfet_pixel
.ic v(fg)=2.29 v(x1.fg.n0)=2.29 v(x1.fg.t1)=2.29 v(x1.fg.t2)=2.29 v(x1.fg.t3)=2.29
{sparse}.control
tran 1m 8 0 5m uic
meas tran v1 find v(fg) at=1
meas tran v8 find v(fg) at=8
let slope = (v8 - v1) / 7
print slope
.endc
.end
"""


def _slope(net: Path, name: str, opts=".option gmin=1e-20") -> float:
    # the .ic needs the sparse solver (ngspice.SPARSE_SOLVER); the benches' hold decks, which set no
    # .ic, run under KLU and gave the same figures (README "What the flow costs")
    m, _ = ngspice.run(DECK.format(net=net, opts=opts, sparse=ngspice.SPARSE_SOLVER), name)
    s = ngspice.get(m, "slope")
    assert s is not None, name
    return s


def test_floating_net_holds_its_charge():
    # charge conservation: v(fg) follows out by Cf/(Cf + Cg1 + Cg2) = 290/347
    want = 0.1 / 8 * 290 / 347
    fixed = _slope(ngspice.branch_netlist(CASE), "floating_r_branch")
    plain = _slope(CASE, "floating_r_plain")
    assert abs(fixed - want) < 1e-6 * want + 1e-7        # V/s: branch form exact
    tight = _slope(ngspice.branch_netlist(CASE), "floating_r_branch_leakopts", pixel.LEAK_OPTS)
    assert abs(tight - want) < 1e-6 * want + 1e-7
    assert abs(plain - want) > 1e-4                      # planted fault: conductance form drifts
