"""isfet_refpixel and isfet_diff (issue 10): the reference pixel is the pixel circuit under its
own name (it follows every change of the pixel template); the read-out netlist holds the pixel,
the reference pixel and the buffer, its instances checked by pin name; the planted fault's
substitution touches the reference pixel only. Benches run in the flow (`make`)."""
import re

import pytest

from axtrode import diff as dd
from axtrode import netlist
from axtrode.faultlib import diff_faults


def _body(text, cell):
    return re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends\s+{cell}", text).group(1)


def test_refpixel_is_the_pixel_under_its_name():
    pix = netlist.render(dd.PIXEL).read_text()
    ref = netlist.render(dd.REFPIXEL).read_text()
    assert _body(pix, dd.PIXEL) == _body(ref, dd.REFPIXEL)
    assert not re.search(rf"(?im)^\.subckt\s+{dd.PIXEL}\b", ref)


def test_refpixel_follows_the_pixel_template(tmp_path, monkeypatch):
    d = tmp_path / "netlist"
    d.mkdir()
    tpl = (netlist.NETLIST / f"{dd.PIXEL}.spice.in").read_text()
    (d / f"{dd.PIXEL}.spice.in").write_text(tpl.replace("XMS3 ", "XMS3X "))
    monkeypatch.setattr(netlist, "NETLIST", d)
    assert "XMS3X " in netlist.render(dd.REFPIXEL, out_dir=tmp_path).read_text()


def test_diff_netlist_has_every_block_and_no_black_box():
    text = dd.render().read_text()
    defined = {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    assert {dd.CELL, *dd.SUBCELLS} <= defined
    top = _body(text, dd.CELL)
    used = [l.split()[-1].lower() for l in top.splitlines() if l[:1] in "Xx" and "=" not in l]
    assert sorted(used) == sorted([dd.PIXEL, dd.REFPIXEL, dd.BUFFER, dd.BUFFER])
    # the front-end's isolation pfet in each path (buffer input behind it)
    iso = [l.split() for l in top.splitlines() if re.match(r"(?i)^XMISO", l)]
    assert sorted((l[1], l[3]) for l in iso) == [("pix_out", "buf_in"), ("ref_out", "buf_in_ref")]


def test_miswired_reference_path_is_caught(tmp_path, monkeypatch):
    tpl = (netlist.NETLIST / f"{dd.CELL}.spice.in").read_text()
    bad = tpl.replace("Xbufr vdd vss ibias_bufr buf_in_ref out_ref", "Xbufr vdd vss ibias_bufr buf_in out_ref")
    assert bad != tpl
    d = tmp_path / "netlist"
    d.mkdir()
    (d / f"{dd.CELL}.spice.in").write_text(bad)
    for c in (dd.PIXEL, dd.BUFFER):
        (d / f"{c}.spice.in").write_text((netlist.NETLIST / f"{c}.spice.in").read_text())
    monkeypatch.setattr(netlist, "NETLIST", d)
    with pytest.raises(netlist.NetlistError, match="Xbufr"):
        dd.render(out_dir=tmp_path)


def test_fault_substitution_touches_only_the_reference_pixel():
    text = dd.render().read_text()
    bad = diff_faults.missize_ref_cf(text)
    n = lambda t, c: len(re.findall(r"(?im)^XCf_\d+\s", _body(t, c)))
    assert n(bad, dd.PIXEL) == n(text, dd.PIXEL)
    assert n(bad, dd.REFPIXEL) == n(text, dd.REFPIXEL) - 1


def test_sense_netlist_ties_both_guards_only():
    from axtrode.benchlib import diff as D
    text = D.sense_netlist(dd.render()).read_text()
    ties = re.findall(r"(?im)^lsense_vxg\d+\s+(\S+)\s+(\S+)\s", text)
    assert sorted(ties) == [("vxg", "vx"), ("vxg", "vx")]       # one in each pixel, none in the buffer


def test_c_only_netlist_merges_resistors(tmp_path):
    from axtrode.benchlib import diff as D
    src = tmp_path / "x.spice"
    src.write_text(".subckt isfet_diff a out\nR0 out out.t1 5\nR1 out.t1 out.n2 7\n"
                   "X0 out.n2 a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\nC0 out.t1 vss 1f\n.ends\n")
    t = D.c_only_netlist(src).read_text()
    assert not re.search(r"(?m)^R", t)
    assert "X0 out a vss vss sky130_fd_pr__nfet_g5v0d10v5" in t and "C0 out vss 1f" in t
