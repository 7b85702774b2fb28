"""isfet_column: the composed netlist (the same pixel and buffer subcircuits, instances checked
by pin name), the decoder's truth table as drawn in the template, the scan schedule, and the
scan figures' arithmetic on a synthetic waveform. The benches themselves run in the flow
(`make benches`, pass/fail by `make check`)."""
import re

import numpy as np
import pytest

from axtrode import column as colmod
from axtrode import netlist
from axtrode.benchlib import column as cb
from axtrode.corners import ci_corners


def _top(text):
    return re.search(rf"(?ims)^\.subckt\s+{colmod.CELL}\b.*?^\.ends", text).group(0)


def test_netlist_has_both_blocks_and_eight_rows():
    text = colmod.render().read_text()
    for c in (colmod.PIXEL, colmod.BUFFER):
        assert netlist.render(c).read_text() in text
    top = _top(text)
    cells = [l.split()[-1].lower() for l in top.splitlines() if l[:1] in "Xx" and "sky130" not in l]
    assert cells.count(colmod.PIXEL) == 8 and cells.count(colmod.BUFFER) == 1
    assert cells.count("column_nand3") == 8 and cells.count("column_inv") == 6
    assert len(re.findall(r"(?im)^XRS\d\s+col\s+selb\d\s+pix\d\s+vdd\s+sky130_fd_pr__pfet_g5v0d10v5", top)) == 8


def test_decoder_selects_exactly_one_row_per_address():
    """Evaluate the template's NAND3 literals: address a selects row a+1 and no other."""
    top = _top(colmod.render().read_text())
    gates = {int(m.group(4)): m.group(1, 2, 3) for m in
             re.finditer(r"(?im)^XDEC\d\s+vdd_dec\s+vss\s+(\S+)\s+(\S+)\s+(\S+)\s+selb(\d)\s+column_nand3", top)}
    assert sorted(gates) == list(range(1, 9))
    for a in range(8):
        lit = {f"ap{b}": (a >> b) & 1 for b in range(3)} | {f"an{b}": 1 - ((a >> b) & 1) for b in range(3)}
        sel = [k for k, ins in gates.items() if all(lit[i] for i in ins)]
        assert sel == [a + 1]


def test_miswired_pixel_instance_is_caught(tmp_path, monkeypatch):
    tpl = (netlist.NETLIST / f"{colmod.CELL}.spice.in").read_text()
    bad = tpl.replace("Xpix5 vdd vss vref ibias_pix phi1 phi1b fg5 pix5", "Xpix5 vdd vss vref ibias_pix phi1b phi1 fg5 pix5")
    assert bad != tpl
    d = tmp_path / "netlist"
    d.mkdir()
    (d / f"{colmod.CELL}.spice.in").write_text(bad)
    for c in (colmod.PIXEL, colmod.BUFFER):
        (d / f"{c}.spice.in").write_text((netlist.NETLIST / f"{c}.spice.in").read_text())
    monkeypatch.setattr(netlist, "NETLIST", d)
    with pytest.raises(netlist.NetlistError, match="Xpix5"):
        colmod.render(out_dir=tmp_path)


def test_schedule_gray_order_and_frames():
    seg, steps, tend = cb.schedule()
    for f in range(3 + cb.EXTRA_FRAMES):
        rows = [r for _, _, r, tag in seg if tag == f"F{f}"]
        assert sorted(rows) == list(range(1, 9))
        addr = [r - 1 for r in rows]
        assert all(bin(a ^ b).count("1") == 1 for a, b in zip(addr, addr[1:]))   # one bit a slot
        slots = [(t1 - t0) for t0, t1, _, tag in seg if tag == f"F{f}"]
        assert np.allclose(slots, cb.SLOT) and abs(sum(slots) - 10e-3) < 1e-12      # 100 frames/s
    assert steps[1] < min(t0 for t0, _, _, tag in seg if tag == "F1")
    assert steps[2] < min(t0 for t0, _, _, tag in seg if tag == "F2")


def test_overlap_time_upper_bound():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    on = np.array([1, 1, 2, 2, 1, 1])
    assert cb.overlap_time(t, on, np.ones_like(t, bool)) == 3.0
    assert cb.overlap_time(t, np.ones(6), np.ones_like(t, bool)) == 0.0


def test_extracted_view_without_netlist_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(cb, "PEX", tmp_path / "absent.spice")
    recs = cb.bench_powerup("ci", "extracted")
    assert recs and all(r["value"] is None and r["error"] == "no extracted netlist" for r in recs)


@pytest.mark.pipeline   # `make benches` runs it and `make check` fails on an unmeasured figure
def test_powerup_bench_measures():
    recs = cb._powerup(ci_corners()[0], cb.netlist_for("schematic"), "schematic")
    assert recs and all(r["value"] is not None for r in recs), recs
