"""The committed record of the full forms (spec/characterization.yaml, axtrode/fullform.py) and how
the unmet list reads it (issue 42): a missing record, a stale one (another design or row form), a
corner never measured and a full-form miss each put a line on the list; a miss fails CI's gate
unless spec/unmet.yaml records it; a record holding every figure passing puts none."""
import copy

import pytest
import yaml

from axtrode import digest, fullform, results, spec, unmet

DESIGN = "d" * 16
OTHER = "e" * 16


@pytest.fixture(scope="module")
def rows():
    return spec.load()


@pytest.fixture(scope="module")
def row_ds():
    return digest.rows()


def _row(rows, key):
    return next(r for r in rows if f"{r.block}/{r.parameter}" == key)


def _stamp(row_ds, design=DESIGN):
    return {"command": "python -m axtrode.characterize", "commit": "abc1234", "date": "2026-12-20",
            "design": design, "rows": {f"{b}/{p}": d for (b, p), d in row_ds.items()}}


def _at(row, value=None, views=None, corners=None, error=None):
    """A record of every full-form figure of `row` at `value` (default: at its limit)."""
    v0 = row.limit_max if row.limit_max is not None else row.limit_min
    return [results.record(row.block, row.parameter, v, c, v0 if value is None else value, row.unit, error=error)
            for v in (views or row.views_in("full")) for c in (corners or row.required_corners("full"))]


def _lines(rows, rec, row_ds, design=DESIGN, keys=None):
    ls = fullform.lines(rows, rec, design, row_ds)
    return [l for l in ls if keys is None or l["key"] in keys]


GAIN = "isfet_pixel/gain_error"         # limits -3 .. 3 %: both sides judged
DRIFT = "isfet_pixel/leakage_drift"     # max only


def test_a_missing_record_is_a_line_for_every_row_with_a_full_form(rows, row_ds, tmp_path):
    rec = fullform.load(tmp_path / "none.yaml")
    ls = _lines(rows, rec, row_ds)
    want = {f"{r.block}/{r.parameter}" for r in rows if fullform.has_full_form(r)}
    assert {l["key"] for l in ls} == want and all(not l["held"] for l in ls)
    assert all("full form not held on this design" in l["error"] for l in ls)
    # rows held at the layout alone have no full form beyond CI's
    assert not any(l["key"].endswith("/drc_magic") for l in ls)


def test_a_record_of_every_figure_at_its_limit_puts_no_line(rows, row_ds):
    r = _row(rows, GAIN)
    rec = fullform.merge({"runs": [], "rows": {}}, _stamp(row_ds), rows, _at(r))
    assert _lines(rows, rec, row_ds, keys={GAIN}) == []
    lo = fullform.merge({"runs": [], "rows": {}}, _stamp(row_ds), rows, _at(r, value=r.limit_min))
    assert _lines(rows, lo, row_ds, keys={GAIN}) == []


@pytest.mark.parametrize("side", ["min", "max"])
def test_one_figure_just_past_a_limit_is_a_full_form_miss(rows, row_ds, side):
    """One corner of one view just past the limit, every other figure at it: one miss line."""
    r = _row(rows, GAIN)
    recs = _at(r)
    bad = next(x for x in recs if x["view"] == "extracted" and x["corner"] == "sf_-40C_3v6")
    bad["value"] = r.limit_min - 1e-6 if side == "min" else r.limit_max + 1e-6
    rec = fullform.merge({"runs": [], "rows": {}}, _stamp(row_ds), rows, recs)
    ls = _lines(rows, rec, row_ds, keys={GAIN})
    assert [(l["view"], l["corner"], l["held"]) for l in ls] == [("extracted", "sf_-40C_3v6", True)]
    assert "full-form miss" in ls[0]["error"] and ls[0]["value"] == bad["value"]


def test_an_unmeasured_full_form_figure_is_a_miss_naming_its_error(rows, row_ds):
    r = _row(rows, DRIFT)
    recs = _at(r)
    recs[3] = dict(recs[3], value=None, error="transient stopped")
    rec = fullform.merge({"runs": [], "rows": {}}, _stamp(row_ds), rows, recs)
    ls = _lines(rows, rec, row_ds, keys={DRIFT})
    assert len(ls) == 1 and ls[0]["held"] and ls[0]["value"] is None and "transient stopped" in ls[0]["error"]


def test_a_record_of_another_design_is_not_held(rows, row_ds):
    r = _row(rows, GAIN)
    rec = fullform.merge({"runs": [], "rows": {}}, _stamp(row_ds, design=OTHER), rows, _at(r))
    ls = _lines(rows, rec, row_ds, keys={GAIN})
    assert ls and all(not l["held"] and OTHER in l["error"] for l in ls)
    assert {l["view"] for l in ls} == set(r.views_in("full"))


def test_a_record_of_another_row_form_is_not_held(rows, row_ds):
    r = _row(rows, GAIN)
    rec = fullform.merge({"runs": [], "rows": {}}, _stamp(row_ds), rows, _at(r))
    changed = {**row_ds, r.key: "f" * 16}
    ls = _lines(rows, rec, changed, keys={GAIN})
    assert len(ls) == 1 and not ls[0]["held"] and "another form of the row" in ls[0]["error"]


def test_a_corner_never_measured_is_not_held_and_a_later_subset_run_completes_it(rows, row_ds):
    r = _row(rows, GAIN)
    recs = _at(r)
    first = [x for x in recs if x["corner"] != "ss_85C_3v6"]
    rec = fullform.merge({"runs": [], "rows": {}}, _stamp(row_ds), rows, first)
    ls = _lines(rows, rec, row_ds, keys={GAIN})
    assert len(ls) == 2 and all(not l["held"] and "1 of" in l["error"] and "ss_85C_3v6" in l["error"] for l in ls)
    rec = fullform.merge(rec, _stamp(row_ds), rows, [x for x in recs if x["corner"] == "ss_85C_3v6"])
    assert _lines(rows, rec, row_ds, keys={GAIN}) == []
    assert [x["id"] for x in rec["runs"]] == [1, 2]


def test_a_rerun_that_passes_clears_a_recorded_miss_and_a_new_design_replaces_the_entry(rows, row_ds):
    r = _row(rows, DRIFT)
    recs = _at(r)
    bad = copy.deepcopy(recs)
    bad[0]["value"] = r.limit_max * 2
    rec = fullform.merge({"runs": [], "rows": {}}, _stamp(row_ds), rows, bad)
    assert len(_lines(rows, rec, row_ds, keys={DRIFT})) == 1
    rec = fullform.merge(rec, _stamp(row_ds), rows, recs[:1])
    assert _lines(rows, rec, row_ds, keys={DRIFT}) == []
    # a run on another design: its figures only, the earlier design's are gone
    rec = fullform.merge(rec, _stamp(row_ds, design=OTHER), rows, recs[:1])
    ls = _lines(rows, rec, row_ds, design=OTHER, keys={DRIFT})
    assert len(ls) == 2 and all(not l["held"] for l in ls)
    assert "never measured" in ls[0]["error"] and f"recorded on design {DESIGN}" in ls[1]["error"]


def test_the_record_round_trips_and_garbled_records_name_file_and_field(rows, row_ds, tmp_path):
    r = _row(rows, GAIN)
    f = tmp_path / "characterization.yaml"
    fullform.record_run(_stamp(row_ds), _at(r), rows, f, wall_min=1.0)
    back = fullform.load(f)
    assert _lines(rows, back, row_ds, keys={GAIN}) == [] and back["runs"][0]["wall_min"] == 1.0
    data = yaml.safe_load(f.read_text())
    for mutate, field in [(lambda d: d.pop("runs"), "runs"),
                          (lambda d: d["runs"][0].pop("design"), "design"),
                          (lambda d: d["rows"][GAIN]["views"]["schematic"].update(run=99), "run"),
                          (lambda d: d["rows"][GAIN]["views"]["schematic"]["values"].update(tt_27C_3v3="x"), "values"),
                          (lambda d: d["rows"][GAIN]["views"]["schematic"].update(fail=["nowhere"]), "fail"),
                          (lambda d: d["rows"][GAIN].pop("row"), "row")]:
        g = copy.deepcopy(data)
        mutate(g)
        f.write_text(yaml.safe_dump(g))
        with pytest.raises(fullform.RecordError, match=rf"characterization.yaml.*{field}"):
            fullform.load(f)
    f.write_text("rows: [\n")
    with pytest.raises(fullform.RecordError, match="characterization.yaml"):
        fullform.load(f)


# ---------------------------------------------------------------- on the unmet list and its gate
@pytest.fixture(scope="module")
def names():
    return unmet._names()


def _gate(rows, rec, row_ds, names, record=()):
    full = fullform.lines(rows, rec, DESIGN, row_ds)
    demands = [d for d in unmet.load_brief() if d["id"] == "table_row_3"]
    summ = [dict(s, **{"pass": True}) for s in []]
    return unmet.build(summ, demands, list(record), {}, names, full=full, ci_digest="0" * 16)


def test_not_held_is_listed_and_does_not_fail_the_gate(rows, row_ds, names):
    res = _gate(rows, {"runs": [], "rows": {}}, row_ds, names)
    nh = [l for l in res["lines"] if l["kind"] == "full_form"]
    assert nh and all(l["status"] == unmet.NOT_HELD for l in nh)
    assert not any(l["kind"] == "full_form" for l in res["uncovered"])


def test_a_full_form_miss_fails_the_gate_unless_recorded_where_it_fails(rows, row_ds, names):
    r = _row(rows, GAIN)
    recs = _at(r)
    next(x for x in recs if x["corner"] == "fs_85C_3v0")["value"] = r.limit_max + 0.01
    rec = fullform.merge({"runs": [], "rows": {}}, _stamp(row_ds), rows, recs)
    res = _gate(rows, rec, row_ds, names)
    miss = [l for l in res["uncovered"] if l["kind"] == "full_form"]
    assert [(l["view"], l["corner"]) for l in miss] == [(recs[0]["view"], "fs_85C_3v0")]
    ok = {"key": GAIN, "block": r.block, "parameter": r.parameter, "status": "open", "issue": 42,
          "fails_at": ["fs_85C_3v0"], "best": {"value": 3.01, "view": "schematic", "corner": "fs_85C_3v0"}}
    res = _gate(rows, rec, row_ds, names, [ok])
    assert not [l for l in res["uncovered"] if l["kind"] == "full_form"] and res["stale"] == []
    elsewhere = dict(ok, fails_at=["tt_27C_3v3"])
    res = _gate(rows, rec, row_ds, names, [elsewhere])
    assert len([l for l in res["uncovered"] if l["kind"] == "full_form"]) == 1


def test_the_committed_record_loads_and_names_only_runs_it_holds():
    rec = fullform.load()
    ids = {r["id"] for r in rec["runs"]}
    assert all(ve["run"] in ids for e in rec["rows"].values() for ve in e["views"].values())
