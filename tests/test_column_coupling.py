"""The column's clock coupling against the pixel alone (axtrode/benchlib/coupling.py, issue 30):
the gate on the layout before the shields, at and just past its limit for every row, clock and
pixel net, max not min, and unreadable input."""
from pathlib import Path

import pytest

from axtrode import spec
from axtrode.benchlib import coupling as C

CASES = Path(__file__).parent / "cases" / "column_coupling"
BASE = {"fg": 0.29, "mid": 1.78, "vxg": 0.36, "vx": 0.07, "d": 0.96, "out": 0.56}


def _row(name="isfet_column", param="clock_coupling_excess"):
    return next(r for r in spec.load() if r.key == (name, param))


def _pixel_devices(fg, out, tag):
    return (f"XP{tag} d{tag} {fg} vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5\n"
            f"XS{tag} {fg} phi1b m{tag} m{tag} sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1\n"
            f"XQ{tag} g{tag} phi1b x{tag} m{tag} sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.75\n"
            f"XC{tag} g{tag} m{tag} sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66\n")


def _caps(fg, out, tag, extra=None):
    nets = {"fg": fg, "mid": f"m{tag}", "vxg": f"g{tag}", "vx": f"x{tag}", "d": f"d{tag}", "out": out}
    lines = []
    for clk in C.CLOCKS:
        for n, v in BASE.items():
            v += (extra or {}).get((clk, n), 0.0)
            # two lines a pair (Magic splits a pair's C), in both terminal orders
            lines.append(f"C{clk}{n}{tag}a {clk} {nets[n]} {v / 2:.6f}f")
            lines.append(f"C{clk}{n}{tag}b {nets[n]} {clk} {v / 2:.6f}f")
    return "\n".join(lines) + "\n"


def pixel_text():
    return _pixel_devices("fg", "out", "") + _caps("fg", "out", "")


def column_text(plant=None):
    """Eight rows each coupling exactly as the pixel, but `plant` {row: {(clock, net): +fF}}."""
    s = ""
    for k in range(1, 9):
        s += _pixel_devices(f"fg{k}", f"pix{k}", str(k)) + _caps(f"fg{k}", f"pix{k}", str(k), (plant or {}).get(k))
    return s


def test_the_layout_before_the_shields_fails():
    v, det = C.excess((CASES / "column_before_issue30.spice").read_text(),
                      (CASES / "pixel_before_issue30.spice").read_text())
    assert v == pytest.approx(7.145, abs=0.01) and det["worst_at"] == "row 1 phi1b-out"
    assert not _row().holds(v)
    # the phi1 -> mid and phi1b -> vxg of every row too
    assert all(r["phi1-mid"] > 3.0 and r["phi1b-vxg"] > 0.2 for r in det["excess_per_row_fF"].values())


def test_equal_coupling_passes_at_the_limit():
    v, _ = C.excess(column_text(), pixel_text())
    assert v == pytest.approx(0.0, abs=1e-9) and _row().holds(v)


@pytest.mark.parametrize("row", [1, 8])
@pytest.mark.parametrize("clk", C.CLOCKS)
@pytest.mark.parametrize("net", C.NETS)
def test_one_pair_of_one_row_just_past_fails(row, clk, net):
    v, det = C.excess(column_text({row: {(clk, net): 0.001}}), pixel_text())
    assert v == pytest.approx(0.001, abs=1e-6) and not _row().holds(v)
    assert det["worst_at"] == f"row {row} {clk}-{net}"


@pytest.mark.parametrize("order", [(2, 7), (7, 2)])
def test_the_gate_takes_the_largest_excess_not_the_least(order):
    lo, hi = order
    v, det = C.excess(column_text({lo: {("phi1", "fg"): -0.2}, hi: {("phi1b", "vxg"): 0.001}}), pixel_text())
    assert v == pytest.approx(0.001, abs=1e-6) and det["worst_at"] == f"row {hi} phi1b-vxg"
    assert not _row().holds(v)


def test_values_in_farads_and_other_scales_are_read():
    assert C._fF("1.5f", "x") == pytest.approx(1.5)
    assert C._fF("1.5e-15", "x") == pytest.approx(1.5)
    assert C._fF("150a", "x") == pytest.approx(0.15)
    with pytest.raises(C.CouplingError):
        C._fF("1.5fF!", "x")


def test_a_pixel_that_cannot_be_identified_is_an_error():
    bad = column_text().replace("XS3 fg3 phi1b m3 m3", "XS3 fg3 phi1b m3 vdd")
    with pytest.raises(C.CouplingError, match="fg3"):
        C.excess(bad, pixel_text())


def test_the_bench_records_a_missing_netlist_as_unmeasured(tmp_path, monkeypatch):
    monkeypatch.setitem(C.PEX, "column", tmp_path / "none.spice")
    (rec,) = C.bench("ci", "extracted")
    assert rec["value"] is None and "no extracted netlist" in rec["error"]
    assert C.bench("ci", "schematic") == []
