"""make characterize's job list and corner restriction; the datasheet's statistics and its honesty
about FAILs and figures not measured. No simulation."""
import pytest

from axtrode import characterize, corners, datasheet, spec
from axtrode.bench import discover


@pytest.fixture(autouse=True)
def _unrestricted():
    yield
    corners.only(None)


def test_jobs_cover_full_set_and_mc():
    jobs = characterize.job_list(["extracted"])
    assert len(jobs) == len(set(jobs))
    mc = corners.monte_carlo()
    for b in discover():
        if "extracted" not in b.views:
            continue
        mine = {c for n, _, c in jobs if n == b.name}
        assert mine >= {c.name for c in corners.full_corners()}
        assert {c for c in mine if c.startswith("mc_")} == set(characterize.mc_corners_of(b.name))
    by = lambda name: {c for n, _, c in jobs if n == name}
    assert by("buffer_offset") >= {"mc_" + c for c in mc["mismatch_corners"]}
    assert by("pixel_leakage") >= {"mc_" + c for c in mc["drift_corners"]}
    assert "mc_" + mc["corner"] in by("pixel_gain") and not any(c.startswith("mc_") for c in by("buffer_step"))


def test_only_restricts_corner_lists():
    corners.only(["ss_-40C_3v6"])
    assert [c.name for c in corners.for_mode("full")] == ["ss_-40C_3v6"]
    assert corners.for_mode("ci") == [] and not corners.mc_wanted()
    corners.only(["mc_" + corners.monte_carlo()["corner"]])
    assert corners.for_mode("full") == [] and corners.mc_wanted()
    corners.only(None)
    assert len(corners.for_mode("full")) == 45 and corners.mc_wanted()


def test_sigma_interval_chi_square():
    lo, hi = datasheet.sigma_interval(1.0, 30)      # tables: chi2(0.975, 29) = 45.72, chi2(0.025, 29) = 16.05
    assert lo == pytest.approx((29 / 45.72) ** 0.5, rel=2e-3) and hi == pytest.approx((29 / 16.05) ** 0.5, rel=2e-3)


def _row(key):
    return next(r for r in spec.load() if r.key == key)


def test_mc_stats_yield_and_robustness():
    r = _row(("classab_buffer", "offset_3sigma"))
    rec = {"detail": {"samples": 30, "seed": 1, "per_input_level": {
        "vin_1.65V": {"mean_mV": 0.0, "sigma_mV": 0.5, "three_sigma_mV": 1.5, "abs_mean_plus_3sigma_mV": 1.5}}}}
    st = datasheet.mc_stats(r, rec)
    assert st["three_sigma"] == pytest.approx(1.5) and st["yield_"] == pytest.approx(0.99994, abs=1e-4)
    assert st["robust"] is False                  # 3 x sigma_hi(30) = 2.02 mV > 2 mV: 30 samples cannot settle it
    rec["detail"]["samples"] = 200
    rec["detail"]["per_input_level"]["vin_1.65V"]["sigma_mV"] = 0.4
    assert datasheet.mc_stats(r, rec)["robust"] is True


def test_page_shows_fail_and_missing():
    rows = spec.load()
    r = _row(("isfet_pixel", "output_noise"))
    summ = [{"block": r.block, "parameter": r.parameter, "view": "schematic", "corner": "tt_27C_3v3",
             "value": 1.5, "unit": r.unit, "limit_min": None, "limit_max": 1.0, "brief": "", "pass": False,
             "margin": -0.5},
            {"block": r.block, "parameter": r.parameter, "view": "extracted", "corner": "tt_27C_3v3",
             "value": None, "unit": r.unit, "limit_min": None, "limit_max": 1.0, "brief": "", "pass": False,
             "margin": None, "error": "missing measurement"}]
    text = "\n".join(datasheet.spec_table("isfet_pixel", rows, summ, {}))
    line = next(l for l in text.splitlines() if l.startswith("| output_noise"))
    assert "**FAIL**" in line and "not measured" in line and "-0.5 (tt_27C_3v3, schematic)" in line
    assert "| leakage_drift |" in text and "not run" in text.split("| leakage_drift |")[1].splitlines()[0]
