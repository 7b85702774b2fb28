"""The one unmet list (axtrode/unmet.py), the brief as data (spec/brief.yaml), the record of what
is not met (spec/unmet.yaml) and the release gate (axtrode/release.py)."""
import copy
import functools
import json
import subprocess
from pathlib import Path

import pytest
import yaml

from axtrode import check, release, results, spec, unmet


# the CI digest the tests' records of CI runs carry; the current tree's is made this by the
# fixture below (the digest itself: tests/test_digest.py, and the tests of a run of another tree here)
RUN_DIGEST = "0123456789abcdef"
_TREE_CI_DIGEST = unmet.digest.ci          # the real one, before the fixture replaces it


@pytest.fixture(autouse=True)
def _tree_digest(monkeypatch):
    monkeypatch.setattr(unmet.digest, "ci", lambda *a, **k: RUN_DIGEST)


@pytest.fixture(scope="module")
def names():
    return unmet._names()


@pytest.fixture(scope="module")
def demands(tmp_path_factory):
    """The committed brief, its CI-time demand read from a record of a run within the limit (the
    tests of a figure's verdict hold every other demand met; the committed record has its own)."""
    f = tmp_path_factory.mktemp("ci_runs") / "ci_runs.yaml"
    f.write_text(yaml.safe_dump({"runs": [{"commit": "abc1234", "date": "2026-12-18", "command": "bash .ci/run",
                                           "cores": 2, "fresh_clone": True, "wall_min": 30.0,
                                           "digest": RUN_DIGEST}]}))
    return [dict(d, implemented_by=[(k, str(f) if k == "ci_runs" else n) for k, n in d["implemented_by"]])
            for d in unmet.load_brief()]


def test_every_named_implementation_exists(names):
    """spec/brief.yaml may not name a row, bench, fault, cell or record that does not exist."""
    assert unmet.missing_implementations(unmet.load_brief(), names) == []


def test_brief_table_rows_are_the_spec_rows_of_each_brief_row(demands):
    by_row = {}
    for r in spec.load():
        if "row" in r.brief:
            by_row.setdefault(r.brief["row"], set()).add(f"{r.block}/{r.parameter}")
    got = {int(d["id"].rsplit("_", 1)[1]): {n for k, n in d["implemented_by"]}
           for d in demands if d["group"] == "table"}
    assert got == by_row and set(got) == set(range(1, 9))


def test_brief_names_every_laid_out_cell_and_ci_faults_per_cell(demands):
    from axtrode.layout.blocks import BLOCKS
    cells = {n for d in demands for k, n in d["implemented_by"] if k == "cell"}
    assert cells == set(BLOCKS)
    ci = {d["id"] for d in demands if d["group"] == "ci_faults"}
    for c in BLOCKS:
        for kind in ("missized", "short", "open", "spacing"):
            assert f"ci_fault_{c}_{kind}" in ci


def test_missing_implementation_is_caught(demands, names):
    """A test removes one named implementation and sees it: by the existence test and on the list."""
    gone = dict(names, fault=set(names["fault"]) - {"pixel_cf_halved"})
    bad = unmet.missing_implementations(demands, gone)
    assert any("pixel_cf_halved" in b for b in bad)
    summ = _passing_summary()
    res = unmet.build(summ, demands, _record_for_unbuilt(demands), _all_caught(names), gone)
    line = next(l for l in res["lines"] if l["key"] == "fault_cf_halved")
    assert "does not exist" in line["error"]
    assert line in res["uncovered"]          # not recorded: CI's gate fails


def _at_limits(rows, mode="ci"):
    """One record per required figure, each at its row's limit (a passing result set)."""
    return [results.record(r.block, r.parameter, v, c, r.limit_max if r.limit_max is not None else r.limit_min, r.unit)
            for r in rows for v in r.views for c in r.required_corners(mode)]


@functools.lru_cache(maxsize=None)
def _passing_summary_once(mode):
    rows = spec.load()
    return check.collate(rows, _at_limits(rows, mode), mode)


def _passing_summary(mode="ci"):
    """A summary of every figure at its limit (each call its own copy: tests edit it)."""
    return copy.deepcopy(_passing_summary_once(mode))


def _all_caught(names):
    return {f: True for f in names["fault"]}


def _record_for_unbuilt(demands):
    return [{"demand": d["id"], "status": "open", "key": d["id"]} for d in demands if not d["implemented_by"]]


def test_all_met_but_unbuilt_demands(demands, names):
    summ = _passing_summary()
    assert summ and all(s["pass"] for s in summ)
    res = unmet.build(summ, demands, _record_for_unbuilt(demands), _all_caught(names), names)
    assert {l["key"] for l in res["lines"]} == {d["id"] for d in demands if not d["implemented_by"]}
    assert res["uncovered"] == [] and res["stale"] == []


def test_empty_only_when_all_met(demands, names):
    built = [d for d in demands if d["implemented_by"]]
    res = unmet.build(_passing_summary(), built, [], _all_caught(names), names)
    assert res["lines"] == [] and res["uncovered"] == [] and res["stale"] == []


def test_unrecorded_fail_fails_the_gate(demands, names):
    """A planted FAIL that spec/unmet.yaml does not record: CI's check fails."""
    summ = _passing_summary()
    s = next(s for s in summ if (s["block"], s["parameter"]) == ("isfet_pixel", "output_noise"))
    s["value"], s["pass"] = 1.01, False
    rec = _record_for_unbuilt(demands)
    res = unmet.build(summ, demands, rec, _all_caught(names), names)
    # the figure and the demand it implements (brief table row 4), neither recorded
    assert sorted(l["key"] for l in res["uncovered"]) == ["isfet_pixel/output_noise", "table_row_4"]
    # the row recorded open: both on the list (the demand takes the row's status), the gate passes
    rec += [{"block": "isfet_pixel", "parameter": "output_noise", "status": "open", "key": "isfet_pixel/output_noise",
             "issue": 99, "best": {"value": 1.01, "view": "schematic", "corner": "tt_27C_3v3"}}]
    res = unmet.build(summ, demands, rec, _all_caught(names), names)
    assert res["uncovered"] == []
    assert {l["key"]: l["status"] for l in res["lines"] if l["status"] == "open"}.keys() >= {"isfet_pixel/output_noise", "table_row_4"}
    assert next(l for l in res["lines"] if l["key"] == "table_row_4")["issue"] == "99"


def test_unmeasured_figure_is_on_the_list(demands, names):
    summ = _passing_summary()
    s = next(s for s in summ if s["parameter"] == "leakage_drift_mc")
    s["value"], s["pass"], s["error"] = None, False, "transient stopped"
    res = unmet.build(summ, demands, _record_for_unbuilt(demands), _all_caught(names), names)
    assert any(l["key"] == "isfet_pixel/leakage_drift_mc" and l["error"] == "transient stopped" for l in res["uncovered"])


def test_stale_record_fails_the_gate(demands, names):
    rec = _record_for_unbuilt(demands) + [
        {"block": "isfet_pixel", "parameter": "output_noise", "status": "open", "key": "isfet_pixel/output_noise",
         "best": {"value": 1.01, "view": "schematic", "corner": "tt_27C_3v3"}}]
    res = unmet.build(_passing_summary(), demands, rec, _all_caught(names), names)
    assert [r["key"] for r in res["stale"]] == ["isfet_pixel/output_noise"]


def test_uncaught_brief_fault_is_on_the_list(demands, names):
    faults = _all_caught(names)
    faults["pixel_switch_diode_pfet_gate_out"] = False
    res = unmet.build(_passing_summary(), demands, _record_for_unbuilt(demands), faults, names)
    line = next(l for l in res["uncovered"] if l["key"] == "fault_switch_leaky_diode")
    assert "NOT CAUGHT" in line["error"]


def test_faults_not_run_listed_not_gated_unless_required(demands, names, tmp_path, monkeypatch):
    res = unmet.build(_passing_summary(), demands, _record_for_unbuilt(demands), None, names)
    nr = [l for l in res["lines"] if l.get("not_run")]
    assert nr and all(l not in res["uncovered"] for l in nr)
    res = unmet.build(_passing_summary(), demands, _record_for_unbuilt(demands), None, names, require_faults=True)
    assert {l["key"] for l in nr} <= {l["key"] for l in res["uncovered"]}


def test_out_of_reach_needs_analysis_and_three_attempts(tmp_path):
    base = {"block": "isfet_pixel", "parameter": "output_noise", "status": "out_of_reach",
            "best": {"value": 1.01, "view": "schematic", "corner": "tt_27C_3v3"}}
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"unmet": [dict(base, analysis="why", attempts=[{"tried": "a", "gave": "b"}] * 2)]}))
    with pytest.raises(unmet.UnmetError, match="attempts"):
        unmet.load_record(f)
    f.write_text(yaml.safe_dump({"unmet": [dict(base, attempts=[{"tried": "a", "gave": "b"}] * 3)]}))
    with pytest.raises(unmet.UnmetError, match="analysis"):
        unmet.load_record(f)
    f.write_text(yaml.safe_dump({"unmet": [dict(base, analysis="why", attempts=[{"tried": "a", "gave": "b"}] * 3)]}))
    assert unmet.load_record(f)[0]["status"] == "out_of_reach"


@pytest.mark.parametrize("bad,field", [
    ({"block": "isfet_pixel", "parameter": "output_noise", "status": "later",
      "best": {"value": 1, "view": "schematic", "corner": "tt_27C_3v3"}}, "status"),
    ({"block": "isfet_pixel", "parameter": "output_noise", "status": "open"}, "best"),
    ({"block": "isfet_pixel", "parameter": "nokit_row", "status": "open",
      "best": {"value": 1, "view": "schematic", "corner": "tt_27C_3v3"}}, "no row"),
    ({"demand": "no_such_demand", "status": "open"}, "demand"),
    ({"status": "open"}, "needs 'block'"),
])
def test_malformed_record_names_file_and_field(tmp_path, bad, field):
    f = tmp_path / "bad_unmet.yaml"
    f.write_text(yaml.safe_dump({"unmet": [bad]}))
    with pytest.raises(unmet.UnmetError) as e:
        unmet.load_record(f, {d["id"] for d in unmet.load_brief()}, {r.key for r in spec.load()})
    assert "bad_unmet.yaml" in str(e.value) and field in str(e.value)


def test_malformed_brief_names_file_and_field(tmp_path):
    f = tmp_path / "bad_brief.yaml"
    f.write_text(yaml.safe_dump({"table": [{"id": "x", "text": "y", "implemented_by": [{"nokit": "z"}]}]}))
    with pytest.raises(unmet.UnmetError) as e:
        unmet.load_brief(f)
    assert "bad_brief.yaml" in str(e.value) and "implemented_by[0]" in str(e.value)


def test_the_committed_record_loads():
    unmet.load_record(unmet.UNMET_FILE, {d["id"] for d in unmet.load_brief()}, {r.key for r in spec.load()})


def test_main_gate_end_to_end(tmp_path, names):
    """main(): an unrecorded FAIL in a results folder exits 1; the list is written for release."""
    recs = _at_limits(spec.load())
    bad = next(x for x in recs if x["parameter"] == "output_noise")
    bad["value"] = 1.5
    res_dir = tmp_path / "results"
    results.write("all", recs, res_dir)
    faults = tmp_path / "faults.json"
    faults.write_text(json.dumps([{"fault": f, "caught": True} for f in names["fault"]]))
    out = tmp_path / "unmet.json"
    rc = unmet.main(["--results", str(res_dir), "--faults", str(faults), "--gate", "--out", str(out)])
    assert rc == 1
    got = json.loads(out.read_text())
    assert any(l["key"] == "isfet_pixel/output_noise" for l in got["uncovered"])


# ---------------------------------------------------------------- release
def _git_repo(tmp_path):
    repo = tmp_path / "repo"
    repo.mkdir()
    g = lambda *a: subprocess.run(["git", "-C", str(repo), *a], check=True, capture_output=True)
    g("init", "-q")
    g("config", "user.email", "ci@axtrode.invalid")
    g("config", "user.name", "ci")
    (repo / "f").write_text("x")
    g("add", "f")
    g("commit", "-qm", "x")
    return repo


def _list(tmp_path, lines, stale=()):
    f = tmp_path / "unmet.json"
    f.write_text(json.dumps({"mode": "ci", "lines": lines, "uncovered": [], "stale": list(stale)}))
    return f


def test_release_refuses_while_an_open_row_is_listed(tmp_path):
    repo = _git_repo(tmp_path)
    f = _list(tmp_path, [{"key": "isfet_pixel/leakage_drift_mc", "status": "open", "view": "schematic", "corner": "mc_x"},
                         {"key": "isfet_pixel/output_noise", "status": "out_of_reach", "view": "schematic", "corner": "x"}])
    ok, why = release.release("v9.9", root=repo, list_file=f, inputs=(), results_dir=tmp_path / "none")
    assert not ok and any("leakage_drift_mc" in w and "open" in w for w in why)
    tags = subprocess.run(["git", "-C", str(repo), "tag"], capture_output=True, text=True).stdout
    assert "v9.9" not in tags


def test_release_refuses_unrecorded_and_stale(tmp_path):
    repo = _git_repo(tmp_path)
    f = _list(tmp_path, [{"key": "a/b", "status": None, "view": "v", "corner": "c"}], stale=[{"key": "c/d"}])
    ok, why = release.release("v9.9", root=repo, list_file=f, inputs=(), results_dir=tmp_path / "none")
    assert not ok and any("not recorded" in w for w in why) and any("stale" in w for w in why)


def test_release_tags_with_only_out_of_reach_rows(tmp_path):
    repo = _git_repo(tmp_path)
    f = _list(tmp_path, [{"key": "isfet_pixel/output_noise", "status": "out_of_reach", "view": "schematic", "corner": "x"}])
    ok, why = release.release("v9.9", root=repo, list_file=f, inputs=(), results_dir=tmp_path / "none")
    assert ok, why
    tags = subprocess.run(["git", "-C", str(repo), "tag"], capture_output=True, text=True).stdout
    assert "v9.9" in tags


def test_release_refuses_a_list_older_than_its_inputs(tmp_path):
    import os
    repo = _git_repo(tmp_path)
    f = _list(tmp_path, [])
    newer = tmp_path / "spec.yaml"
    newer.write_text("x")
    os.utime(f, (1, 1))
    ok, why = release.release("v9.9", root=repo, list_file=f, inputs=(newer,), results_dir=tmp_path / "none")
    assert not ok and "older" in why[0]


# ---------------------------------------------------------------- a fault on a row recorded open
def _drift_rec(per_window):
    return {"parameter": "leakage_drift_mc", "corner": "mc_ff_85C_3v6", "value": max(per_window),
            "detail": {"per_window_mV_per_s": per_window}}


def test_fault_on_an_open_row_must_break_an_instant_the_real_circuit_keeps():
    from axtrode.faultlib.pixel_faults import _row, open_row_caught
    row = _row("leakage_drift_mc")
    real = [_drift_rec([0.15, 0.9, 2.5])]          # meets 1 mV/s for the first two windows only
    assert open_row_caught(row, real, [_drift_rec([3.0, 3.0, 3.0])], "leakage_drift_mc")[0]
    # as bad as the real circuit late in the hold, but no worse where the real one passes: not caught
    assert not open_row_caught(row, real, [_drift_rec([0.2, 0.95, 3.5])], "leakage_drift_mc")[0]
    # at the limit where the real passes: still passing, not caught; just past it: caught
    assert not open_row_caught(row, real, [_drift_rec([1.0, 0.9, 2.5])], "leakage_drift_mc")[0]
    assert open_row_caught(row, real, [_drift_rec([1.001, 0.9, 2.5])], "leakage_drift_mc")[0]
    # an unmeasured faulted run is not a catch
    assert not open_row_caught(row, real, [dict(_drift_rec([3.0, 3.0, 3.0]), value=None)], "leakage_drift_mc")[0]


def test_a_fail_at_a_corner_the_record_does_not_name_is_new(demands, names):
    summ = _passing_summary()
    for s in summ:
        if (s["block"], s["parameter"]) == ("isfet_pixel", "leakage_drift_mc"):
            s["value"], s["pass"] = 2.5, False
    rec = _record_for_unbuilt(demands) + [
        {"block": "isfet_pixel", "parameter": "leakage_drift_mc", "status": "open", "key": "isfet_pixel/leakage_drift_mc",
         "fails_at": ["mc_ff_85C_3v6"], "best": {"value": 2.5, "view": "schematic", "corner": "mc_ff_85C_3v6"}}]
    res = unmet.build(summ, demands, rec, _all_caught(names), names)
    assert {l["corner"] for l in res["uncovered"] if l["kind"] == "figure"} == {"mc_tt_85C_3v3"}
    rec[-1]["fails_at"].append("mc_tt_85C_3v3")
    res = unmet.build(summ, demands, rec, _all_caught(names), names)
    assert res["uncovered"] == []


# ---------------------------------------------------------------- the CI time (spec/ci_runs.yaml)
def _ci_demand(path, limit=60):
    return {"id": "ci_time", "group": "ci", "text": "CI ends within 60 minutes (2 cores)", "limit_max": float(limit),
            "unit": "min", "implemented_by": [("ci_runs", str(path))]}


def _runs_file(tmp_path, runs, name="ci_runs.yaml"):
    f = tmp_path / name
    f.write_text(yaml.safe_dump({"runs": runs}))
    return f


def _run(wall, date="2026-12-18", commit="abc1234", digest=RUN_DIGEST):
    return {"commit": commit, "date": date, "command": "bash .ci/run", "cores": 2, "fresh_clone": True,
            "wall_min": wall, "digest": digest}


def _ci_lines(path, names):
    res = unmet.build(_passing_summary(), [_ci_demand(path)], [], _all_caught(names), names)
    return res, [l for l in res["lines"] if l["key"] == "ci_time"]


def test_the_brief_holds_the_ci_time_demand_on_the_committed_record():
    d = next(d for d in unmet.load_brief() if d["id"] == "ci_time")
    assert d["limit_max"] == 60 and d["implemented_by"] == [("ci_runs", "spec/ci_runs.yaml")]
    unmet.load_ci_runs()                      # the committed record loads


@pytest.mark.parametrize("wall,met", [(60.0, True), (60.01, False), (59.99, True), (0.5, True)])
def test_ci_time_passes_at_its_limit_and_fails_just_past(tmp_path, names, wall, met):
    res, lines = _ci_lines(_runs_file(tmp_path, [_run(wall)]), names)
    if met:
        assert lines == [] and any("ci_time" in m and "met" in m and "abc1234" in m for m in res["met"])
    else:
        assert lines and lines[0]["value"] == wall and lines[0]["limit_max"] == 60 and lines[0] in res["uncovered"]
        assert "abc1234" in lines[0]["error"] and res["met"] == []


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("old,new,met", [(30.0, 61.0, False), (61.0, 30.0, True)])
def test_ci_time_is_the_latest_run_whatever_the_order(tmp_path, names, order, old, new, met):
    """The figure is the latest run: not the least nor the greatest of the record, in either order."""
    runs = [_run(old, "2026-12-17", "aaaaaaa"), _run(new, "2026-12-18", "bbbbbbb")]
    res, lines = _ci_lines(_runs_file(tmp_path, runs[::-1] if order else runs), names)
    assert (lines == []) == met
    assert unmet.last_ci_run(runs[::-1] if order else runs)["commit"] == "bbbbbbb"
    if not met:
        assert lines[0]["value"] == new


def test_ci_time_on_one_date_is_the_run_recorded_last(tmp_path, names):
    runs = [_run(61.0, commit="aaaaaaa"), _run(30.0, commit="bbbbbbb")]
    assert unmet.last_ci_run(runs)["commit"] == "bbbbbbb"
    assert unmet.last_ci_run(runs[::-1])["commit"] == "aaaaaaa"


@pytest.mark.parametrize("field,bad", [("commit", "xyz"), ("date", "18.12.2026"), ("cores", 4), ("cores", True),
                                       ("fresh_clone", False), ("wall_min", None), ("wall_min", "40"),
                                       ("wall_min", 0), ("command", "")])
def test_a_garbled_ci_record_names_file_and_field_and_is_unmet(tmp_path, names, field, bad):
    run = _run(30.0)
    run[field] = bad
    f = _runs_file(tmp_path, [_run(20.0, "2026-12-17"), run])
    with pytest.raises(unmet.UnmetError, match=rf"ci_runs.yaml: runs\[1\]: field '{field}'"):
        unmet.load_ci_runs(f)
    res, lines = _ci_lines(f, names)
    assert lines and lines[0] in res["uncovered"] and lines[0]["value"] is None


@pytest.mark.parametrize("text", [None, "runs: []\n", "runs: {a: 1}\n", "- not a mapping\n", "runs: [\n"])
def test_a_missing_or_empty_ci_record_is_unmet(tmp_path, names, text):
    f = tmp_path / "ci_runs.yaml"
    if text is not None:
        f.write_text(text)
    res, lines = _ci_lines(f, names)
    assert lines and lines[0] in res["uncovered"] and "ci_runs.yaml" in lines[0]["error"]


@pytest.mark.parametrize("lim", [None, "60", 0, True])
def test_a_ci_time_demand_needs_its_limit(tmp_path, lim):
    f = tmp_path / "brief.yaml"
    d = {"id": "ci_time", "text": "CI time", "implemented_by": [{"ci_runs": "spec/ci_runs.yaml"}]}
    if lim is not None:
        d["limit_max"] = lim
    f.write_text(yaml.safe_dump({"ci": [d]}))
    with pytest.raises(unmet.UnmetError, match=r"brief.yaml: ci\[0\] \(ci_time\): field 'limit_max'"):
        unmet.load_brief(f)


# ---------------------------------------------------------------- the CI time: only a run of this tree (issue 42)
def test_a_run_of_another_tree_is_not_this_designs_ci_time(tmp_path, names):
    """The record's only run is of another CI digest: the demand is listed as not measured on
    this design (never met, not gated), whatever its wall time."""
    res, lines = _ci_lines(_runs_file(tmp_path, [_run(30.0, digest="f" * 16)]), names)
    assert len(lines) == 1 and lines[0]["status"] == unmet.NOT_HELD and lines[0]["value"] is None
    assert "not measured on this design" in lines[0]["error"] and "f" * 16 in lines[0]["error"]
    assert lines[0] not in res["uncovered"] and res["met"] == []


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("mine,other,met", [(30.0, 61.0, True), (61.0, 30.0, False)])
def test_the_ci_time_is_the_latest_run_of_this_tree_not_the_latest_run(tmp_path, names, order, mine, other, met):
    """An earlier run of this tree and a later one of another: the figure is this tree's, in
    either order of the record."""
    runs = [_run(mine, "2026-12-17", "aaaaaaa"), _run(other, "2026-12-18", "bbbbbbb", digest="f" * 16)]
    res, lines = _ci_lines(_runs_file(tmp_path, runs[::-1] if order else runs), names)
    assert (lines == []) == met
    if met:
        assert any("aaaaaaa" in m for m in res["met"])
    else:
        assert lines[0]["value"] == mine and lines[0] in res["uncovered"]


@pytest.mark.parametrize("bad", [None, "", "0123456789abcde", "0123456789abcdefa", "0123456789ABCDEF", 1234])
def test_a_ci_run_without_its_digest_names_the_field(tmp_path, names, bad):
    run = _run(30.0)
    if bad is None:
        run.pop("digest")
    else:
        run["digest"] = bad
    f = _runs_file(tmp_path, [run])
    with pytest.raises(unmet.UnmetError, match=r"ci_runs.yaml: runs\[0\]: field 'digest'"):
        unmet.load_ci_runs(f)
    res, lines = _ci_lines(f, names)
    assert lines and lines[0] in res["uncovered"]


def test_the_committed_runs_carry_the_digest_of_their_commit():
    """Each recorded run's digest is its commit's CI digest (git ls-tree of that commit), where
    the commit is in this clone's history."""
    from axtrode import digest
    for r in unmet.load_ci_runs():
        try:
            files = digest.committed(rev=r["commit"])
        except digest.DigestError:
            continue          # a shallow clone without that commit
        assert _TREE_CI_DIGEST(files=files) == r["digest"], r["commit"]
