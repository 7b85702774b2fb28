"""Every pixel bench, short (ci) form: every record must carry a measured value. The pass/fail
against the specification is `make check`'s job; this fails on a missing measurement."""
from pathlib import Path

import pytest

from axtrode.benchlib import pixel
from axtrode import spec


@pytest.mark.pipeline  # `make benches` runs it and `make check` fails on an unmeasured figure
@pytest.mark.parametrize("bench", pixel.BENCHES, ids=lambda b: b.name)
def test_pixel_bench_measures_everything(bench):
    recs = bench.run("ci", "schematic")
    assert recs, f"{bench.name}: no records"
    bad = [(r["parameter"], r["corner"], r.get("error")) for r in recs if r["value"] is None]
    assert not bad, f"{bench.name}: unmeasured {bad}"
    # every spec row this bench owns is measured at every required schematic corner
    want = {(r.parameter, c) for r in spec.load() if r.block == "isfet_pixel" and r.bench == bench.name
            and "schematic" in r.views for c in r.required_corners("ci")}
    got = {(r["parameter"], r["corner"]) for r in recs}
    assert want <= got, f"{bench.name}: missing {sorted(want - got)}"


def test_extracted_view_without_netlist_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(pixel, "PEX", tmp_path / "absent.spice")
    recs = pixel.bench_noise("ci", "extracted")
    assert recs and all(r["value"] is None and r["error"] == "no extracted netlist" for r in recs)


def test_drift_monte_carlo_is_reproducible(monkeypatch):
    """Same seed and sample count -> the same drifts to the last digit on every run, the decks
    (seed + j each) spread over worker processes (short hold: only the draw matters)."""
    from axtrode.corners import by_name, monte_carlo
    c, net, seed = by_name(monte_carlo()["drift_corners"][0]), pixel.netlist_for("schematic"), monte_carlo()["seed"]
    a, _ = pixel.drift_mc(c, net, 4, seed, hold=0.2)
    monkeypatch.setattr(pixel, "MC_CHUNK", 2)
    b1, _ = pixel.drift_mc(c, net, 4, seed, hold=0.2)
    b2, _ = pixel.drift_mc(c, net, 4, seed, hold=0.2)
    assert b1.shape == (1, 4) and (b1 == b2).all()     # windows x samples, the same to the last digit
    assert (a[:, :2] != a[:, 2:]).any()      # samples differ: mismatch is on


def test_leakage_mc_runs_only_the_corners_asked(monkeypatch):
    """bench_leakage_mc at given corners runs the drift Monte Carlo at those of them that are drift
    corners only (a planted fault names the one it is caught at); without corners, at every one."""
    from axtrode.benchlib import pixel as P
    from axtrode.corners import by_name
    ran = []
    monkeypatch.setattr(P, "mc_jobs", lambda mode: [("tt_85C_3v3", P.MC_ROWS), ("ff_85C_3v6", P.MC_ROWS)])

    def drift(c, *a, **k):
        ran.append(c.name)
        raise RuntimeError("stand-in")          # each corner then gives its rows as unmeasured
    monkeypatch.setattr(P, "drift_mc", drift)
    recs = P.bench_leakage_mc("ci", "schematic", net=Path("x.spice"), corners=[by_name("ff_85C_3v6")])
    assert ran == ["ff_85C_3v6"] and {r["corner"] for r in recs} == {"mc_ff_85C_3v6"}
    ran.clear()
    assert P.bench_leakage_mc("ci", "schematic", net=Path("x.spice"), corners=[by_name("tt_27C_3v3")]) == []
    assert ran == []
    P.bench_leakage_mc("ci", "schematic", net=Path("x.spice"))
    assert ran == ["tt_85C_3v3", "ff_85C_3v6"]
