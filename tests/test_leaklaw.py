"""The hold-drift law (axtrode/benchlib/leaklaw.py, issue 30): its agreement gate, its sign, the
switch it finds, and its conductance against the kit's junction."""
import math
import shutil

import numpy as np
import pytest

from axtrode import ngspice
from axtrode.benchlib import leaklaw as L
from axtrode.corners import by_name

SCH = """.subckt isfet_pixel vdd vss vref ibias phi1 phi1b fg out
XMP0 d fg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5
XMS1 fg phi1b mid mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS2 mid phi1b out vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMS4 vxg phi1b vx mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.75
.ends
"""
# extracted names: the well by position, the drain and source swapped, fg split by extresist
PEX = """X32 w_99_10# phi1b fg.t2 w_99_10# sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X21 w_99_10# phi1b out vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
"""


def test_check_passes_at_the_bound_and_fails_just_past_it_on_each_side():
    # relative bound: |a - b| <= REL * max(|a|, |b|)
    b = 1.0
    at = b * (1 - L.REL)
    assert L.check(b, at) is None and L.check(at, b) is None
    past = b * (1 - L.REL) - 1e-6
    assert L.check(b, past) and L.check(past, b)          # figure above, and below, the law's
    # floor: both near zero
    assert L.check(0.0, L.FLOOR) is None and L.check(L.FLOOR, 0.0) is None
    assert L.check(0.0, L.FLOOR + 1e-6) and L.check(-(L.FLOOR + 1e-6), 0.0)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
def test_check_without_either_figure_fails(bad):
    assert L.check(bad, 0.5) and L.check(0.5, bad)


def test_check_catches_a_factor_of_two_a_sign_and_min_for_max():
    assert L.check(0.2, 0.1) and L.check(0.1, 0.2)          # factor of 2, both orders
    assert L.check(0.3, -0.3)                              # sign
    slopes = np.array([0.05, 0.3, 0.1])
    assert L.check(float(np.min(np.abs(slopes))), float(np.max(np.abs(slopes))))


def test_predict_sign_mid_above_fg_drives_the_output_down():
    # charge from mid onto the floating gate lands on Cf: the output falls
    assert L.predict(0.33, [1.0])[0] == pytest.approx(-0.33)
    assert L.predict(0.33, [-1.0])[0] == pytest.approx(0.33)


def test_window_means_of_a_ramp_is_its_centre_value():
    t = np.linspace(0, 10, 10001)
    m = L.window_means(t, 2 * t, [(1.0, 2.0), (5.0, 6.0)])
    assert m == pytest.approx([3.0, 11.0], abs=2e-3)
    # the offset shifts the windows (the column's windows count from phi1's opening)
    assert L.window_means(t, 2 * t, [(1.0, 2.0)], offset=1.0)[0] == pytest.approx(5.0, abs=2e-3)


def test_ms1_is_found_on_rendered_and_extracted_names():
    mid, model = L.ms1(SCH)
    assert mid == "mid" and model.startswith("sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=")
    assert L.ms1(PEX)[0] == "w_99_10#"


def test_ms1_missing_or_ambiguous_is_an_error():
    with pytest.raises(ngspice.SimError):
        L.ms1(SCH.replace("fg phi1b mid mid", "fg phi1b mid vdd"))     # no switch from fg to its well
    twice = SCH.replace(".ends", "XMS9 fg phi1b m2 m2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1\n.ends")
    with pytest.raises(ngspice.SimError):
        L.ms1(twice)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_conductance_is_the_junction_and_grows_hot(tmp_path, monkeypatch):
    """g hot is ~1e-13 S (k = g/Cf ~ 0.33 /s on 285 fF, the slope the column's rows follow) and
    at 27 C below a hundredth of it (the .op's resolution there: |g| ~ 2e-16 S)."""
    monkeypatch.setattr(ngspice, "SIM", tmp_path)
    _, model = L.ms1(SCH)
    hot = L.conductance(by_name("ff_85C_3v6"), model, 2.7, "law_hot")
    cold = L.conductance(by_name("tt_27C_3v3"), model, 2.0, "law_cold")
    assert 5e-14 < hot < 2e-13
    law = L.k_per_s(by_name("ff_85C_3v6"), model, 2.7, "law_hot")     # k = g / Cf (design Cf)
    assert law["g_S"] == hot and law["k_per_s"] == pytest.approx(hot / (law["cf_fF"] * 1e-15))
    assert abs(cold) < hot / 100
