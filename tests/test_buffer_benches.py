"""Every buffer bench, short (ci) form: every record must carry a measured value and every spec
row the bench owns must be measured at every required schematic corner. Pass/fail against the
specification is `make check`'s job; a missing measurement fails here."""
import numpy as np
import pytest

from axtrode import spec
from axtrode.benchlib import buffer as bb
from axtrode.faultlib import buffer_faults


@pytest.mark.pipeline  # `make benches` runs it and `make check` fails on an unmeasured figure
@pytest.mark.parametrize("bench", bb.BENCHES, ids=lambda b: b.name)
def test_buffer_bench_measures_everything(bench):
    recs = bench.run("ci", "schematic")
    assert recs, f"{bench.name}: no records"
    bad = [(r["parameter"], r["corner"], r.get("error")) for r in recs if r["value"] is None]
    assert not bad, f"{bench.name}: unmeasured {bad}"
    want = {(r.parameter, c) for r in spec.load() if r.bench == bench.name
            and "schematic" in r.views for c in r.required_corners("ci")}
    got = {(r["parameter"], r["corner"]) for r in recs}
    assert want and want <= got, f"{bench.name}: missing {sorted(want - got)}"


@pytest.mark.parametrize("bench", [b for b in bb.BENCHES if b.block == "classab_buffer"], ids=lambda b: b.name)
def test_extracted_view_without_netlist_fails_loudly(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(bb, "PEX", tmp_path / "absent.spice")
    recs = bench.run("ci", "extracted")
    assert recs and all(r["value"] is None and r["error"] == "no extracted netlist" for r in recs)


def test_loop_figures_single_pole_plus_two():
    # T = A / ((1 + s/p1)(1 + s/p2)^2): known UGF, PM and GM from the closed form
    f = np.logspace(0, 8, 4000)
    s = 2j * np.pi * f
    a0, p1, p2 = 1e5, 2 * np.pi * 1.0, 2 * np.pi * 1e6
    t = a0 / ((1 + s / p1) * (1 + s / p2) ** 2)
    fig = bb.loop_figures(f, t)
    ugf = f[np.argmin(np.abs(np.abs(t) - 1))]
    assert fig["ugf"] == pytest.approx(ugf, rel=5e-3)
    pm = 180 + np.degrees(np.angle(t[np.argmin(np.abs(np.abs(t) - 1))]))
    assert fig["pm"] == pytest.approx(pm, abs=0.5)
    assert fig["gm"] is not None and fig["gm"] > 0


def test_fault_substitution_touches_one_width():
    text = bb.dut_netlist("schematic").read_text()
    bad = buffer_faults.plant_w_div10(text, "XMOP")
    diff = [(a, b) for a, b in zip(text.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 1 and diff[0][0].startswith("XMOP ")
    w = float(diff[0][0].split(" W=")[1].split()[0])
    assert f" W={w / 10:g} " in diff[0][1]
