"""The specification table loader, the corner file and `make check`'s contract."""
import json
from pathlib import Path

import pytest
import yaml

from axtrode import check, corners, results, spec

CASES = Path(__file__).parent / "cases" / "spec"


def test_table_loads_with_every_brief_row():
    rows = spec.load()
    brief_rows = {r.brief["row"] for r in rows if "row" in r.brief}
    assert brief_rows == set(range(1, 9))
    for r in rows:
        assert r.brief_text and r.unit in spec.UNITS
        assert r.limit_min is not None or r.limit_max is not None


def test_brief_figures_as_given():
    """The brief's figures are printed beside our limits; they must be the brief's."""
    rows = {r.key: r for r in spec.load()}
    assert rows["isfet_frontend", "total_quiescent_current"].brief["max"] == 2.0
    assert rows["isfet_pixel", "output_noise"].brief["max"] == 1.0
    assert rows["isfet_pixel", "leakage_drift"].brief["max"] == 1.0
    assert rows["classab_buffer", "offset_3sigma"].brief["max"] == 2.0
    assert rows["classab_buffer", "output_swing_low"].brief["max"] == 0.2
    assert rows["classab_buffer", "output_swing_high"].brief["min"] == 3.1
    assert rows["isfet_pixel", "gain_error"].brief["min"] == -3
    assert rows["isfet_pixel", "area"].brief["max"] == 60 * 70


MALFORMED = yaml.safe_load((CASES / "malformed.yaml").read_text())


@pytest.mark.parametrize("case", MALFORMED, ids=[c["case"] for c in MALFORMED])
def test_malformed_table_rejected_naming_row(case, tmp_path):
    data = yaml.safe_load(spec.SPEC_FILE.read_text())
    row = next(r for r in data["parameters"] if r["parameter"] == case["row"])
    if case.get("remove"):
        data["parameters"].remove(row)
    row.update(case.get("set", {}))
    bad = tmp_path / "bad_spec.yaml"
    bad.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(spec.SpecError) as e:
        spec.load(bad)
    assert case["expect"] in str(e.value)
    assert "bad_spec.yaml" in str(e.value)          # the error names the file


def test_check_fails_on_planted_out_of_limit_record(tmp_path):
    rows = spec.load()
    recs = [results.record(r.block, r.parameter, v, c,
                           r.limit_max if r.limit_max is not None else r.limit_min, r.unit)
            for r in rows for v in r.views for c in r.required_corners("ci")]
    results.write("all", recs, tmp_path)
    summ = tmp_path / "summary.json"
    assert check.main(["--results", str(tmp_path), "--summary", str(summ)]) == 0
    recs[0]["value"] = (rows[0].limit_max or 0) * 2 + 1000
    results.write("all", recs, tmp_path)
    assert check.main(["--results", str(tmp_path), "--summary", str(summ)]) == 1
    s = json.loads(summ.read_text())
    assert set(s[0]) >= {"block", "parameter", "view", "corner", "value", "unit",
                         "limit_min", "limit_max", "brief", "pass"}
    assert sum(not x["pass"] for x in s) == 1


def test_check_fails_on_missing_and_unmeasured(tmp_path):
    rows = spec.load()
    r = rows[0]
    results.write("one", [results.record(r.block, r.parameter, "schematic", "tt_27C_3v3", None, r.unit,
                                         error="no convergence")], tmp_path)
    assert check.main(["--results", str(tmp_path), "--summary", str(tmp_path / "s.json")]) == 1
    s = json.loads((tmp_path / "s.json").read_text())
    assert not any(x["pass"] for x in s)
    assert any(x.get("error") == "no convergence" for x in s)
    assert any(x.get("error") == "missing measurement" for x in s)


def test_check_rejects_unknown_parameter(tmp_path):
    results.write("x", [results.record("isfet_pixel", "made_up", "schematic", "tt_27C_3v3", 1.0, "V")], tmp_path)
    summary = check.collate(spec.load(), results.read_all(tmp_path), blocks=["isfet_pixel"])
    bad = [s for s in summary if s["parameter"] == "made_up"]
    assert bad and not bad[0]["pass"]


def test_results_write_is_atomic_on_bad_record(tmp_path):
    results.write("b", [results.record("isfet_pixel", "gain_error", "schematic", "tt_27C_3v3", 0.1, "%")], tmp_path)
    before = (tmp_path / "b.json").read_text()
    with pytest.raises(ValueError):
        results.write("b", [{"block": "isfet_pixel"}], tmp_path)
    assert (tmp_path / "b.json").read_text() == before


def test_corner_sets():
    ci = corners.ci_corners()
    names = [c.name for c in ci]
    assert "tt_27C_3v3" in names and len(ci) >= 3
    assert {c.process for c in ci} >= {"tt", "ss", "ff"}
    assert len(corners.full_corners()) == 5 * 3 * 3
    mc = corners.monte_carlo()
    assert mc["full_samples"] >= 200 and isinstance(mc["seed"], int) and mc["seed"] != 0


def test_corner_file_unknown_process(tmp_path):
    data = yaml.safe_load(corners.CORNERS_FILE.read_text())
    data["process"].append("xx")
    p = tmp_path / "corners.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(corners.CornerError, match="process.*xx"):
        corners.full_corners(p)


def test_worst_margin_is_relative_and_skips_counts():
    """The one-screen summary's worst margin: relative to the limit, counts (held at 0 or 1) left out."""
    from axtrode.check import worst_margin

    def s(p, unit, value, lo, hi, margin):
        return dict(block="b", parameter=p, view="schematic", corner="tt", unit=unit, value=value,
                    limit_min=lo, limit_max=hi, margin=margin, **{"pass": True})
    summ = [s("drc", "count", 0, None, 0, 0.0), s("rows", "count", 1, 1, 1, 0.0),
            s("offset", "mV", 1.6, None, 2.0, 0.4),            # 20 % of its limit
            s("source", "uA", 19.0, 10.0, None, 9.0)]           # 90 % of its limit
    assert worst_margin(summ)["parameter"] == "offset"
    assert worst_margin(summ[:2]) is None


def test_ci_views_hold_ci_to_those_views_only(tmp_path):
    """A row with ci_views is required at those views in CI and at all of its views in the full run."""
    rows = [r for r in spec.load() if r.key == ("isfet_column", "unselected_drift_mc")]
    r = rows[0]
    recs = [results.record(r.block, r.parameter, "schematic", c, 0.5, r.unit) for c in r.required_corners("ci")]
    ci = check.collate(rows, recs, mode="ci")
    assert ci and all(s["pass"] for s in ci)
    full = check.collate(rows, recs, mode="full")
    assert any(s["view"] == "extracted" and s.get("error") == "missing measurement" for s in full)


# ---------------------------------------------------------------- buffer input levels (issue 18)
def _spec_with_levels(tmp_path, levels):
    data = yaml.safe_load(spec.SPEC_FILE.read_text())
    data["buffer_inputs"]["levels"] = levels
    bad = tmp_path / "bad_spec.yaml"
    bad.write_text(yaml.safe_dump(data, sort_keys=False))
    return bad


def test_buffer_input_levels_span_the_output_swing():
    """The ends are the output swing rows' limits (0.2 V from each rail at every supply, the high one
    referred to the supply as that row holds it); mid is VDD/2."""
    rows = {r.key: r for r in spec.load()}
    lo = rows["classab_buffer", "output_swing_low"].limit_max
    hi = rows["classab_buffer", "output_swing_high"].limit_min
    vnom = corners.by_name(corners.monte_carlo()["corner"]).vdd
    for vdd in sorted({c.vdd for c in corners.full_corners()}):
        lv = dict(spec.buffer_input_levels(vdd))
        assert len(lv) >= 5 and lv["swing_low"] == lo and lv["mid"] == pytest.approx(vdd / 2)
        assert lv["swing_high"] == pytest.approx(vdd - (vnom - hi))
        assert min(lv.values()) == lv["swing_low"] and max(lv.values()) == lv["swing_high"]


@pytest.mark.parametrize("levels, expect", [
    (["swing_low", "vss+0.5", "middle", "swing_high"], "'middle' is not"),
    (["swing_low", "vss+0.8", "vss+0.5", "swing_high"], "not increasing"),
    (["swing_low", "vdd-3.5", "swing_high"], "not increasing inside the supply"),
    (["swing_low", "mid"], "at least 3 levels"),
    ("swing_low", "at least 3 levels"),
])
def test_buffer_input_levels_bad_input_names_file_and_field(tmp_path, levels, expect):
    bad = _spec_with_levels(tmp_path, levels)
    with pytest.raises(spec.SpecError) as e:
        spec.buffer_input_levels(3.0, bad)
    assert expect in str(e.value) and "bad_spec.yaml" in str(e.value) and "buffer_inputs.levels" in str(e.value)


# ---------------------------------------------------------------- the pixel's reset lengths (issue 43)
def _spec_with_reset(tmp_path, fn):
    data = yaml.safe_load(spec.SPEC_FILE.read_text())
    fn(data)
    bad = tmp_path / "bad_spec.yaml"
    bad.write_text(yaml.safe_dump(data, sort_keys=False))
    return bad


def test_pixel_reset_is_read_from_the_one_place():
    raw = yaml.safe_load(spec.SPEC_FILE.read_text())["pixel_reset"]
    got = spec.pixel_reset()
    assert got["powerup_ms"] == raw["powerup_ms"] > 0 and got["between_ms"] == raw["between_ms"] > 0
    assert got["why"].strip()
    # the rows that hold it name it (their digest follows it: tests/test_digest.py)
    readers = [r.parameter for r in spec.load() if "pixel_reset" in r.extra.get("reads", [])]
    assert readers == ["powerup_drift_mc_datasheet_reset", "reset_after_hold_drift_mc_datasheet_reset"]


@pytest.mark.parametrize("edit, field", [
    (lambda d: d.pop("pixel_reset"), "pixel_reset"),
    (lambda d: d.update(pixel_reset="10 ms"), "pixel_reset"),
    (lambda d: d["pixel_reset"].pop("powerup_ms"), "pixel_reset.powerup_ms"),
    (lambda d: d["pixel_reset"].update(powerup_ms="10 ms"), "pixel_reset.powerup_ms"),
    (lambda d: d["pixel_reset"].update(between_ms=0), "pixel_reset.between_ms"),
    (lambda d: d["pixel_reset"].update(between_ms=-1.0), "pixel_reset.between_ms"),
    (lambda d: d["pixel_reset"].update(between_ms=True), "pixel_reset.between_ms"),
    (lambda d: d["pixel_reset"].update(between_ms=float("nan")), "pixel_reset.between_ms"),
    (lambda d: d["pixel_reset"].pop("why"), "pixel_reset.why"),
])
def test_a_garbled_or_missing_pixel_reset_names_the_file_and_field(tmp_path, edit, field):
    bad = _spec_with_reset(tmp_path, edit)
    with pytest.raises(spec.SpecError) as e:
        spec.pixel_reset(bad)
    assert "bad_spec.yaml" in str(e.value) and f"field '{field}'" in str(e.value)
