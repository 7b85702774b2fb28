"""The column hold's tolerance comparison (issue 42 item 5): the deck differs only in reltol, and
a change is judged against the row's margin."""
from axtrode import spec
from axtrode.benchlib import column as cb
from axtrode.benchlib import column_reltol as cr
from axtrode.corners import ci_corners


def test_hold_deck_differs_only_in_reltol():
    c = ci_corners()[0]
    net = cb.netlist_for("schematic")
    a = cb._hold_deck(c, net, cb.H_HOLD_S, cb.H_SLOT)[0]
    b = cb._hold_deck(c, net, cb.H_HOLD_S, cb.H_SLOT, reltol=1e-5)[0]
    assert a.replace(f"reltol={cb.H_RELTOL:g}", "reltol=1e-05") == b and a != b
    assert f"reltol={cb.H_RELTOL:g}" in cb.H_OPTS


def test_change_as_a_fraction_of_the_margin():
    rows = {r.parameter: r for r in spec.load() if r.block == cb.BLOCK}
    run = lambda v, rt, x: dict(view=v, corner="tt_27C_3v3", reltol=rt, value=x, cpu_s=1.0, points=1, step_mV=None)
    (r,) = cr.compare([run("schematic", 1e-5, 0.2), run("schematic", 5e-5, 0.208)], rows, 1e-5, 5e-5)
    assert abs(r["margin"] - 0.8) < 1e-12 and abs(r["pct_of_margin"] - 1.0) < 1e-9
    (r,) = cr.compare([run("extracted", 1e-5, 0.2), run("extracted", 5e-5, None)], rows, 1e-5, 5e-5)
    assert r["pct_of_margin"] is None
