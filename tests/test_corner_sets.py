"""The corner sets a row names beside `ci`: the hold-drift Monte Carlo corners per view and the
offset's mismatch corners at every supply (spec/corners.yaml, issue 16)."""
import pytest
import yaml

from axtrode import corners, spec


def _copy(tmp_path, edit):
    data = yaml.safe_load(corners.CORNERS_FILE.read_text())
    edit(data)
    f = tmp_path / "bad_corners.yaml"
    f.write_text(yaml.safe_dump(data))
    return f


def test_offset_held_at_every_supply_in_full_and_its_short_form_in_ci():
    mc = corners.monte_carlo()
    full = corners.mismatch_corners("full")
    assert len(full) == len(mc["mismatch_corners"]) * len(mc["mismatch_supplies"])
    assert {corners.by_name(n).vdd for n in full} == {3.0, 3.3, 3.6}
    ci = corners.mismatch_corners("ci")
    # CI's short form (issue 42): each view's largest figure of the full form, at its worst supply
    assert ci == ["fs_-40C_3v0", "sf_85C_3v0"]
    assert set(ci) <= set(full)
    row = next(r for r in spec.load() if r.key == ("classab_buffer", "offset_3sigma"))
    assert row.required_corners("full") == ["mc_" + n for n in full]
    assert row.required_corners("ci") == ["mc_" + n for n in ci]


def test_drift_monte_carlo_both_corners_both_views_in_ci():
    mc = corners.monte_carlo()
    row = next(r for r in spec.load() if r.key == ("isfet_pixel", "leakage_drift_mc"))
    want = ["mc_" + n for n in mc["drift_corners"]]
    assert row.required_corners("full") == want and row.required_corners("ci") == want
    assert set(row.views) == {"schematic", "extracted"}


def test_bad_mismatch_ci_names_file_and_field(tmp_path):
    f = _copy(tmp_path, lambda d: d["monte_carlo"].__setitem__("mismatch_ci", ["tt_27C_3v1"]))
    with pytest.raises(corners.CornerError) as e:
        corners.mismatch_corners("ci", path=f)
    assert "bad_corners.yaml" in str(e.value) and "mismatch_ci" in str(e.value)


def test_supply_outside_the_corner_set_is_an_error(tmp_path):
    f = _copy(tmp_path, lambda d: d["monte_carlo"].__setitem__("mismatch_supplies", [3.3, 5.0]))
    with pytest.raises(corners.CornerError):
        corners.mismatch_corners("full", path=f)


def test_staircase_monte_carlo_corner_from_its_rows():
    # issue 43: every process section at 85 C with its supply, tt first (the rows' order)
    want = ["tt_85C_3v3", "ss_85C_3v0", "ff_85C_3v6", "fs_85C_3v6", "sf_85C_3v0"]
    assert spec.literal_mc_corners("pixel_ph_step") == want
    for p in ("ph_sensitivity_error", "ph_linearity_error", "ph_retention"):
        row = next(r for r in spec.load() if r.key == ("isfet_pixel", p))
        assert all("mc_" + c in row.required_corners("full") for c in want)
        # CI's form (issue 43, CI's time): tt and ss; the bench runs what the rows hold
        assert [c for c in row.required_corners("ci") if c.startswith("mc_")] == ["mc_tt_85C_3v3", "mc_ss_85C_3v0"]
    from axtrode.benchlib import pixel as px
    assert px.ph_mc_corners("ci") == ["tt_85C_3v3", "ss_85C_3v0"] and px.ph_mc_corners("full") == want
