"""Faults of the results contract itself: the check engine and the spec loader must fail."""
import contextlib
import io
import json
import tempfile
from pathlib import Path

import yaml

from .. import check, results, spec
from ..faults import Fault


def _out_of_limit_record() -> bool:
    """Plant: one record 10 % beyond its row's limit, every other required figure passing."""
    rows = spec.load()
    row = next(r for r in rows if r.key == ("isfet_pixel", "gain_error"))
    recs = _recorded_state(rows, [])      # nothing recorded unmet: every figure at its limit
    with tempfile.TemporaryDirectory() as d:
        results.write("good", recs, Path(d))
        with contextlib.redirect_stdout(io.StringIO()):
            clean = check.main(["--results", d, "--summary", str(Path(d) / "s.json")])
        bad = [dict(x) for x in recs]
        bad[[i for i, x in enumerate(bad) if (x["block"], x["parameter"]) == row.key][0]]["value"] = row.limit_max * 1.1
        results.write("good", bad, Path(d))
        with contextlib.redirect_stdout(io.StringIO()):
            faulted = check.main(["--results", d, "--summary", str(Path(d) / "s.json")])
    return clean == 0 and faulted != 0


def _limit_moved_silently() -> bool:
    """Plant: the leakage-drift limit loosened to 5 mV/s with no written reason."""
    data = yaml.safe_load(spec.SPEC_FILE.read_text())
    for r in data["parameters"]:
        if r["parameter"] == "leakage_drift":
            r["limit"] = {"max": 5.0}
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "spec.yaml"
        p.write_text(yaml.safe_dump(data))
        try:
            spec.load(p)
        except spec.SpecError as e:
            return "leakage_drift" in str(e)
    return False


def _recorded_state(rows, record):
    """Records of a run that meets every row but those spec/unmet.yaml records, which fail (10 %
    past the limit) exactly at the corners the record names: the state the record describes."""
    fails = {(r["block"], r["parameter"]): r.get("fails_at") for r in record if not r.get("demand")}
    recs = []
    for r in rows:
        for v in r.views:
            for c in r.required_corners("ci"):
                val = r.limit_max if r.limit_max is not None else r.limit_min
                where = fails.get(r.key, ())
                if r.key in fails and (where is None or c in where):
                    val = r.limit_max * 1.1 + 1 if r.limit_max is not None else r.limit_min - 0.1 * abs(r.limit_min) - 1
                recs.append(results.record(r.block, r.parameter, v, c, val, r.unit))
    return recs


def _gate(recs, d: Path, faults: list) -> int:
    from .. import unmet
    results.write("all", recs, d / "results")
    (d / "faults.json").write_text(json.dumps([{"fault": f, "caught": True} for f in faults]))
    with contextlib.redirect_stdout(io.StringIO()):
        return unmet.main(["--results", str(d / "results"), "--faults", str(d / "faults.json"), "--gate",
                           "--require-faults", "--out", str(d / "unmet.json")])


def _unmet_gate(plant) -> bool:
    """The unmet gate passes the state spec/unmet.yaml records and fails it with `plant` applied."""
    from .. import unmet
    from ..faults import discover
    rows, record = spec.load(), unmet.load_record()
    faults = [f.name for f in discover()]
    with tempfile.TemporaryDirectory() as d:
        recs = _recorded_state(rows, record)
        clean = _gate(recs, Path(d), faults)
        faulted = _gate(plant(rows, record, [dict(x) for x in recs]), Path(d), faults)
    return clean == 0 and faulted != 0


def _plant_unrecorded_fail(rows, record, recs):
    """output_noise (not on the record) 1 % past its limit at one corner."""
    x = next(x for x in recs if (x["block"], x["parameter"]) == ("isfet_pixel", "output_noise"))
    x["value"] = 1.01 * next(r for r in rows if r.key == ("isfet_pixel", "output_noise")).limit_max
    return recs


def _plant_stale_record(rows, record, recs):
    """The first recorded row measured inside its limit everywhere: its record is stale."""
    key = next((r["block"], r["parameter"]) for r in record if not r.get("demand"))
    row = next(r for r in rows if r.key == key)
    for x in recs:
        if (x["block"], x["parameter"]) == key:
            x["value"] = row.limit_max if row.limit_max is not None else row.limit_min
    return recs


FAULTS = [
    Fault("check_out_of_limit_record", "make check", _out_of_limit_record,
          "gain_error record set to 1.1 x its limit in an otherwise passing result set"),
    Fault("spec_limit_moved_without_reason", "spec loader", _limit_moved_silently,
          "leakage_drift limit 1 -> 5 mV/s with revised: no"),
    Fault("unmet_unrecorded_fail", "make unmet --gate (CI's last step)", lambda: _unmet_gate(_plant_unrecorded_fail),
          "output_noise 1 % past its limit at one corner in a result set that is otherwise what spec/unmet.yaml records"),
    Fault("unmet_stale_record", "make unmet --gate (CI's last step)", lambda: _unmet_gate(_plant_stale_record),
          "the first row spec/unmet.yaml records measured at its limit everywhere (the record is stale)"),
]
