"""Every pixel bench, short (ci) form: every record must carry a measured value. The pass/fail
against the specification is `make check`'s job; this fails on a missing measurement."""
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
