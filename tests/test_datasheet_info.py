"""The datasheet-only figures (axtrode/benchlib/info.py) and the datasheet's Monte Carlo and
informational tables, on synthetic inputs. No simulation."""
import numpy as np
import pytest

from axtrode import datasheet, spec
from axtrode.benchlib import info


def test_slew_is_the_10_90_slope():
    t = np.linspace(0, 100e-6, 10001)
    v = np.clip(0.65 + 0.05e6 * (t - 10e-6), 0.65, 2.65)        # 0.05 V/us ramp from 10 us
    sr, _ = info.slew_figures(t, v, 10e-6, 0.65, 2.65)
    assert sr == pytest.approx(0.05, rel=1e-3)
    sr, _ = info.slew_figures(t, 3.3 - v, 10e-6, 2.65, 0.65)      # falling
    assert sr == pytest.approx(0.05, rel=1e-3)


def test_slew_that_never_arrives_is_not_measured():
    t = np.linspace(0, 100e-6, 1001)
    v = 0.65 + 0.5 * (t > 10e-6)                                   # stops at 1.15 V of a 2 V step
    assert info.slew_figures(t, v, 10e-6, 0.65, 2.65) == (None, None)


def test_band_rms_of_a_flat_spectrum():
    f = np.logspace(-3, 6, 400)
    nd = np.full_like(f, 100e-9)
    assert info._band_rms(f, nd, 1.0, 1e4) == pytest.approx(100e-9 * np.sqrt(1e4 - 1), rel=1e-3)
    assert info._band_rms(f, nd, 1e7, 1e8) is None


def _row(key):
    return next(r for r in spec.load() if r.key == key)


def test_mc_stats_reads_per_input_level_and_counts_yield():
    r = _row(("classab_buffer", "offset_3sigma"))
    vals = list(np.random.default_rng(1).normal(0.1, 0.4, 200))
    m, s = float(np.mean(vals)), float(np.std(vals, ddof=1))
    rec = {"detail": {"samples": 200, "seed": 1, "per_input_level": {
        "vin_1.65V": {"mean_mV": m, "sigma_mV": s, "abs_mean_plus_3sigma_mV": abs(m) + 3 * s, "values_mV": vals},
        "vin_0.4V": {"mean_mV": 0.0, "sigma_mV": 0.1, "abs_mean_plus_3sigma_mV": 0.3}}}}
    st = datasheet.mc_stats(r, rec)
    assert st["mean"] == pytest.approx(m) and st["n"] == 200 and "vin_1.65V" in st["statistic"]
    assert st["count_yield"] == pytest.approx(np.mean(np.abs(vals) <= 2.0))
    assert st["sigma_lo"] < s < st["sigma_hi"]


def test_mc_stats_drift_record():
    r = _row(("isfet_pixel", "leakage_drift_mc"))
    rec = {"detail": {"samples": 30, "seed": 5, "mean_mV_per_s": 0.2, "sigma_mV_per_s": 0.1,
                      "statistic": "abs(mean) + 3 sigma of the signed drift", "values": [0.1, 0.2, 0.3]}}
    st = datasheet.mc_stats(r, rec)
    assert st["sym"] and st["incl"] and st["statistic"].startswith("abs(mean)")
    assert st["robust"] is True                    # 0.2 + 3 x 0.1 x 1.34 = 0.60 < 1 mV/s


def test_mc_table_states_agreement_with_the_full_run():
    r = _row(("isfet_pixel", "reset_level_difference_3sigma"))
    mk = lambda n, v: {"block": r.block, "parameter": r.parameter, "view": "schematic", "corner": "mc_tt_27C_3v3",
                       "value": v, "unit": "mV", "detail": {"samples": n, "seed": 1, "mean_mV": 0.0, "sigma_mV": v / 3,
                                                            "statistic": "3 sigma"}}
    lines, _ = datasheet.mc_table(r.block, [r], [mk(30, 6.0)], [])
    assert any("not done yet" in l for l in lines) and any("not run yet" in l for l in lines)
    lines, _ = datasheet.mc_table(r.block, [r], [mk(30, 6.0)], [mk(200, 25.0)])
    ci = next(l for l in lines if "| CI |" in l)
    assert "**no** (full: FAIL)" in ci


def test_info_table_shows_unmeasured():
    recs = [{"block": "classab_buffer", "parameter": "psrr_dc", "view": "schematic", "corner": "tt_27C_3v3",
             "value": None, "unit": "dB", "error": "no DC supply sensitivity"}]
    text = "\n".join(datasheet.info_table(recs, "classab_buffer", datasheet.BUFFER_USER[:1]))
    assert "not measured: no DC supply sensitivity" in text and "not run" in text


def test_every_monte_carlo_row_states_its_statistic():
    rows = spec.load()
    mc = [r for r in rows if any(c in ("mc", "mismatch", "mc_drift") for c in r.corners)]
    assert mc and all(str(r.extra.get("statistic", "")).strip() for r in mc), \
        [r.key for r in mc if not r.extra.get("statistic")]


def test_plots_come_from_bench_waveforms_and_skip_failed_runs(tmp_path, monkeypatch):
    """A plot is drawn from a waveform under build/sim/ and copied to docs/img; a run whose output
    shows a failed analysis is not plotted (its partial points are no result)."""
    monkeypatch.setattr(datasheet, "SIM", tmp_path / "sim")
    monkeypatch.setattr(datasheet, "DS_IMG", tmp_path / "ds")
    monkeypatch.setattr(datasheet, "IMG", tmp_path / "img")
    assert datasheet.plot_pixel_hold() is None                     # nothing simulated: no plot
    t = np.linspace(0, 5.3, 200)
    for c in info.hold_corners():
        d = tmp_path / "sim" / f"pixel_leak_{c.name}"
        d.mkdir(parents=True)
        np.savetxt(d / "hold.txt", np.column_stack([t, 2.3 + 1e-4 * t]))
        (d / f"pixel_leak_{c.name}.out").write_text("ok\n")
    bad = tmp_path / "sim" / f"pixel_leak_{info.hold_corners()[0].name}_pex"
    bad.mkdir()
    np.savetxt(bad / "hold.txt", np.column_stack([t[:3], t[:3]]))
    (bad / "x.out").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert datasheet._have(bad.name, "hold.txt") is None
    p = datasheet.plot_pixel_hold()
    assert p == tmp_path / "img" / "ds_pixel_hold.png" and p.is_file() and (tmp_path / "ds" / p.name).is_file()




# ---------------------------------------------------------------- the pixel's reset length (issue 43)
def _s(param, view, corner, value, ok):
    return {"block": "isfet_pixel", "parameter": param, "view": view, "corner": corner, "value": value, "pass": ok}


def test_the_pixel_section_states_the_reset_length_from_the_spec_and_the_results():
    rl = spec.pixel_reset()
    summ = [_s("reset_settling_time", "schematic", "tt_27C_3v3", 6.36, True),
            _s("reset_settling_time", "extracted", "ss_85C_3v0", 6.216, True),
            _s("powerup_drift_mc_datasheet_reset", "schematic", "mc_tt_85C_3v3", 0.3236, True),
            _s("powerup_drift_mc_datasheet_reset", "extracted", "mc_ff_85C_3v6", 0.229, True),
            _s("reset_after_hold_drift_mc_datasheet_reset", "schematic", "mc_tt_85C_3v3", 0.3127, True),
            _s("powerup_drift_mc", "extracted", "mc_ff_85C_3v6", 6.67, False),
            _s("powerup_drift_mc", "schematic", "mc_tt_85C_3v3", 4.55, False),
            _s("reset_after_hold_drift_mc", "extracted", "mc_ff_85C_3v6", 3.55, False)]
    text = "\n".join(datasheet.pixel_reset_lines(summ))
    assert f"**{rl['powerup_ms']:g} ms**" in text and f"**{rl['between_ms']:g} ms**" in text and "pixel_reset" in text
    assert "The output settles within 6.36 us (schematic, tt_27C_3v3; reset_settling_time), but the Cs multiplier" in text
    assert "0.324 mV/s (schematic, mc_tt_85C_3v3)" in text and "0.313 mV/s (schematic, mc_tt_85C_3v3)" in text
    assert "limit 1 mV/s: PASS" in text
    assert ("with a 100 us reset it drifts 6.67 mV/s (extracted, mc_ff_85C_3v6) after power-up and "
            "3.55 mV/s (extracted, mc_ff_85C_3v6) after a hold") in text
    assert "**FAIL**, unmet" in text
    # nothing measured: said so, never filled in
    text = "\n".join(datasheet.pixel_reset_lines([]))
    assert "reset_settling_time) is not run" in text and "PASS" not in text and "mV/s (" not in text


def test_a_failing_or_unmeasured_datasheet_reset_row_is_a_fail_on_the_page():
    summ = [_s("powerup_drift_mc_datasheet_reset", "schematic", "mc_tt_85C_3v3", 0.3, True),
            _s("powerup_drift_mc_datasheet_reset", "extracted", "mc_ff_85C_3v6", None, False),
            _s("reset_after_hold_drift_mc_datasheet_reset", "schematic", "mc_tt_85C_3v3", 1.2, False)]
    text = "\n".join(datasheet.pixel_reset_lines(summ))
    assert "1 of 2 figures not measured" in text and "limit 1 mV/s: **FAIL**" in text


def test_a_garbled_pixel_reset_stops_the_page_naming_the_field(monkeypatch, tmp_path):
    import yaml
    data = yaml.safe_load(spec.SPEC_FILE.read_text())
    data["pixel_reset"].pop("powerup_ms")
    bad = tmp_path / "bad_spec.yaml"
    bad.write_text(yaml.safe_dump(data, sort_keys=False))
    real = spec.pixel_reset
    monkeypatch.setattr(spec, "pixel_reset", lambda path=bad: real(path))
    with pytest.raises(spec.SpecError, match=r"bad_spec\.yaml: field 'pixel_reset\.powerup_ms'"):
        datasheet.pixel_reset_lines([])
