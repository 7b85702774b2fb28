"""Faults of the results contract itself: the check engine and the spec loader must fail."""
import contextlib
import io
import tempfile
from pathlib import Path

import yaml

from .. import check, results, spec
from ..faults import Fault


def _out_of_limit_record() -> bool:
    """Plant: one record 10 % beyond its row's limit, every other required figure passing."""
    rows = spec.load()
    row = next(r for r in rows if r.key == ("isfet_pixel", "gain_error"))
    recs = []
    for r in rows:
        for v in r.views:
            for c in r.required_corners("ci"):
                good = r.limit_max if r.limit_max is not None else r.limit_min
                recs.append(results.record(r.block, r.parameter, v, c, good, r.unit))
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


FAULTS = [
    Fault("check_out_of_limit_record", "make check", _out_of_limit_record,
          "gain_error record set to 1.1 x its limit in an otherwise passing result set"),
    Fault("spec_limit_moved_without_reason", "spec loader", _limit_moved_silently,
          "leakage_drift limit 1 -> 5 mV/s with revised: no"),
]
