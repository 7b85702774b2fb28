"""A row's CI form (spec `ci`, issue 42): CI holds the part of a row its form names, the full run
the whole; the form is checked on load; the benches run it; a planted fault whose check runs at a
named corner still finds that corner in the short form."""
import copy

import pytest
import yaml

from axtrode import spec
from axtrode.paths import SPEC


def _spec_with(tmp_path, key, ci):
    data = yaml.safe_load((SPEC / "spec.yaml").read_text())
    row = next(r for r in data["parameters"] if (r["block"], r["parameter"]) == key)
    if ci is None:
        row.pop("ci", None)
    else:
        row["ci"] = ci
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(data, sort_keys=False))
    return f


HOLD = ("isfet_column", "unselected_drift")
GAIN = ("isfet_pixel", "gain_error")


def test_a_ci_form_holds_its_corners_in_ci_and_the_whole_row_in_the_full_run(tmp_path):
    f = _spec_with(tmp_path, GAIN, {"corners": ["ff_85C_3v6", "mc"], "why": "w"})
    r = next(r for r in spec.load(f) if r.key == GAIN)
    assert r.required_corners("ci") == ["ff_85C_3v6", "mc_tt_27C_3v3"]
    assert len(r.required_corners("full")) == 46 and r.short_in_ci()
    plain = next(r for r in spec.load(_spec_with(tmp_path, GAIN, None)) if r.key == GAIN)
    assert not plain.short_in_ci() and len(plain.required_corners("ci")) == 5


@pytest.mark.parametrize("ci,field", [
    ({"corners": ["ff_85C_3v6"]}, "ci.why"),
    ({"corners": ["ff_85C_3v6"], "why": " "}, "ci.why"),
    ({"corners": [], "why": "w"}, "ci.corners"),
    ({"corners": "ff_85C_3v6", "why": "w"}, "ci.corners"),
    ({"corners": ["ff_85C_3v7"], "why": "w"}, "ci.corners"),
    ({"corners": ["fs_65C_3v3"], "why": "w"}, "ci.corners"),          # not a corner of the row's full form
    ({"corners": ["mc_ff_85C_3v6"], "why": "w"}, "ci.corners"),       # a Monte Carlo the row does not hold
    ({"samples": 29, "why": "w"}, "ci.samples"),
    ({"samples": True, "why": "w"}, "ci.samples"),
    ({"samples": 30.5, "why": "w"}, "ci.samples"),
    ({"views": ["schematic"], "why": "w"}, "'ci'"),
    ("ff_85C_3v6", "'ci'"),
])
def test_a_garbled_ci_form_names_file_row_and_field(tmp_path, ci, field):
    f = _spec_with(tmp_path, GAIN, ci)
    with pytest.raises(spec.SpecError, match=rf"spec.yaml: .*gain_error.*{field}"):
        spec.load(f)


def test_a_ci_form_of_thirty_samples_loads(tmp_path):
    r = next(r for r in spec.load(_spec_with(tmp_path, GAIN, {"samples": 30, "why": "w"})) if r.key == GAIN)
    assert r.ci_samples(60) == 30 and r.required_corners("ci") == r.required_corners("ci")


def test_the_bench_runs_the_ci_form_and_the_full_run_every_corner():
    cs = [c.name for c in spec.bench_corners("ci", "column_hold")]
    row = next(r for r in spec.load() if r.key == HOLD)
    assert cs == row.required_corners("ci") == ["ss_85C_3v0"]
    assert len(spec.bench_corners("full", "column_hold")) == 45
    # a bench whose rows have no CI form runs the CI set
    assert len(spec.bench_corners("ci", "column_powerup")) == 4
    assert [c.name for c in spec.bench_corners("ci", "column_scan")] == ["tt_27C_3v3", "ss_85C_3v0"]


def test_the_hold_monte_carlos_run_their_ci_forms():
    from axtrode.benchlib import column as C
    assert C.mc_corners("ci") == ["ff_85C_3v6"]
    assert C.mc_corners("full") == ["ff_85C_3v6", "tt_85C_3v3"]
    key = ("isfet_diff", "leakage_drift_mc")
    assert spec.row_mc_corners(key, "ci") == ["tt_85C_3v3"]
    assert spec.row_mc_corners(key, "full") == ["ff_85C_3v6", "tt_85C_3v3"]


def test_every_short_row_says_why_and_is_listed_in_docs_spec():
    rows = spec.load()
    short = [r for r in rows if r.ci_form]
    assert short and all(r.ci_form["why"].strip() for r in short)
    md = spec.table_markdown(rows)
    for r in short:
        line = next(l for l in md.splitlines() if f"| {r.block} | {r.parameter} |" in l)
        assert r.forms()["ci"] in line and r.forms()["full"] in line


COLUMN_FAULT_ROWS = ("scan_read_error", "scan_step_error", "row_switch_injection", "powerup_rows_selected")


def _column_fault_corner_left_out(rows) -> list[str]:
    from axtrode.faultlib import column_faults as cf
    by = {r.parameter: r for r in rows if r.block == "isfet_column"}
    return [p for p in COLUMN_FAULT_ROWS if cf.CORNER not in by[p].required_corners("ci")]


def test_the_column_faults_corner_is_in_the_short_form_of_the_rows_they_read():
    """A planted column fault runs its check at one corner: that corner stays in the CI form of
    every row the check reads, so the short form still catches it (its FAIL is measured in CI's
    fault stream, python -m axtrode.faults)."""
    assert _column_fault_corner_left_out(spec.load()) == []


def test_a_short_form_without_the_faults_corner_fails_the_check(tmp_path):
    """The check above on a spec whose column scan CI form leaves the faults' corner out."""
    f = _spec_with(tmp_path, ("isfet_column", "scan_read_error"), {"corners": ["ff_85C_3v6"], "why": "w"})
    assert _column_fault_corner_left_out(spec.load(f)) == ["scan_read_error"]


def test_the_buffer_faults_run_the_ci_form_of_their_benches():
    """The buffer's planted faults run the CI corners of buffer_loopgain and buffer_step (their
    rows' CI forms): a short form there is one the faults are measured against in CI."""
    from axtrode.benchlib import buffer as bb
    for bench in ("buffer_loopgain", "buffer_step"):
        want = {n for r in spec.load() if r.bench == bench for n in r.required_corners("ci")}
        assert {c.name for c in bb.corner_list("ci", bench)} == want
