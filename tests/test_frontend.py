"""isfet_frontend: the composed netlist (the same pixel and buffer subcircuits, no black
boxes, instances checked by pin name), and the short form of its benches on the schematic
view at the typical corner (the ci corners run in `make`). Pass/fail against the table is
`make check`'s job; here a missing measurement fails."""
import re

import pytest

from axtrode import frontend as fe
from axtrode import netlist
from axtrode.benchlib import frontend as fb
from axtrode.corners import ci_corners


def test_netlist_has_both_blocks_and_no_black_box():
    text = fe.render().read_text()
    defined = {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    assert {fe.CELL, fe.PIXEL, fe.BUFFER} <= defined
    # every subcircuit instance of the top resolves to a subcircuit defined in the file
    top = re.search(rf"(?ims)^\.subckt\s+{fe.CELL}\b.*?^\.ends", text).group(0)
    used = {l.split()[-1].lower() for l in top.splitlines() if l[:1] in "Xx" and "=" not in l.split()[-1]}
    assert used == {fe.PIXEL, fe.BUFFER}
    # the only other element is the isolation pfet, a kit device (no ideal element)
    prims = [l.split() for l in top.splitlines() if l[:1] in "Xx" and "=" in l.split()[-1]]
    assert [p[5] for p in prims] == ["sky130_fd_pr__pfet_g5v0d10v5"]
    assert not any(l[:1] in "RrCcLlEeGgVvIi" for l in top.splitlines())
    # the subcircuits are the ones the block benches render
    for c in (fe.PIXEL, fe.BUFFER):
        assert netlist.render(c).read_text() in text


def test_miswired_instance_is_caught(tmp_path, monkeypatch):
    tpl = (netlist.NETLIST / f"{fe.CELL}.spice.in").read_text()
    bad = tpl.replace("Xbuf vdd vss ibias_buf buf_in out", "Xbuf vdd vss ibias_buf out buf_in")
    assert bad != tpl
    d = tmp_path / "netlist"
    d.mkdir()
    (d / f"{fe.CELL}.spice.in").write_text(bad)
    for c in (fe.PIXEL, fe.BUFFER):
        (d / f"{c}.spice.in").write_text((netlist.NETLIST / f"{c}.spice.in").read_text())
    monkeypatch.setattr(netlist, "NETLIST", d)
    with pytest.raises(netlist.NetlistError, match="Xbuf"):
        fe.render(out_dir=tmp_path)


@pytest.mark.parametrize("fn", [fb._quiescent, fb._gain, fb._ph], ids=["quiescent", "gain", "ph_step"])
def test_frontend_bench_measures(fn):
    c = ci_corners()[0]
    recs = fn(c, fb.netlist_for("schematic"), "schematic")
    bad = [(r["parameter"], r.get("error")) for r in recs if r["value"] is None]
    assert recs and not bad, bad


def test_cf_bench_measures_the_drawn_cf():
    (r,) = fb.bench_cf("ci", "schematic")
    assert r["value"] is not None, r.get("error")
    assert r["detail"]["mim_units"] >= 1 and r["detail"]["cf_parasitic_fF"] == 0.0


def test_extracted_view_without_netlist_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(fb, "PEX", tmp_path / "absent.spice")
    recs = fb.bench_gain("ci", "extracted") + fb.bench_cf("ci", "extracted")
    assert recs and all(r["value"] is None and r["error"] == "no extracted netlist" for r in recs)
