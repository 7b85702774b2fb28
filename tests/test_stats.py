"""Shared statistics (axtrode/stats.py): the Monte Carlo figures and the hold's local slope."""
import numpy as np
import pytest

from axtrode import stats


def test_sigma_is_the_sample_deviation():
    x = np.array([1.0, 2.0, 3.0, 4.0])
    assert stats.sigma(x) == pytest.approx(np.std(x, ddof=1))
    assert stats.abs_mean_3sigma(-x) == pytest.approx(2.5 + 3 * np.std(x, ddof=1))
    assert stats.mean_plus_3sigma(x) == pytest.approx(2.5 + 3 * np.std(x, ddof=1))
    with pytest.raises(ValueError):
        stats.sigma([1.0])


def test_edge_is_the_one_farther_from_the_centre():
    x = np.array([-1.0, -2.0, -3.0])
    assert stats.edge_3sigma(x) == pytest.approx(-2 - 3 * 1.0)
    assert stats.edge_3sigma(-x) == pytest.approx(2 + 3 * 1.0)


def test_windows_no_wider_than_asked():
    w = stats.windows(0.01, 30.001, 1.0)
    assert len(w) == 30 and all(b - a <= 1.0 for a, b in w)
    assert w[0][0] == 0.01 and w[-1][1] == pytest.approx(30.001)
    with pytest.raises(ValueError):
        stats.windows(1.0, 1.0, 1.0)


def test_local_slope_finds_the_late_drift_a_whole_fit_averages_away():
    """A hold whose drift grows from 0.1 to 2 mV/s: the whole-hold fit reads ~1, the last window ~2."""
    t = np.linspace(0, 30, 30001)
    rate = 0.1 + (2.0 - 0.1) * t / 30            # mV/s
    v = np.cumsum(rate) * (t[1] - t[0])           # mV
    sl = stats.local_slopes(t, v, 0.01, 30.0, 1.0)
    worst, i = stats.worst_local(sl)
    assert i == len(sl) - 1 and worst == pytest.approx(1.97, abs=0.02)
    assert np.polyfit(t, v, 1)[0] < 1.2


def test_local_slope_sign_and_two_dimensional():
    t = np.linspace(0, 4, 4001)
    v = np.stack([-0.5 * t, 0.25 * t], axis=1)
    s = stats.local_slopes(t, v, 0.0, 4.0, 1.0)
    assert s.shape == (4, 2)
    assert np.allclose(s[:, 0], -0.5) and np.allclose(s[:, 1], 0.25)


def test_monte_carlo_drift_at_every_instant():
    # two windows x four samples: window 2 spreads more, so it sets the figure
    s = np.array([[0.1, 0.1, 0.1, 0.1], [0.0, 1.0, -1.0, 0.0]])
    fig, i, per = stats.worst_local_mc(s)
    assert i == 1 and fig == pytest.approx(3 * np.std([0, 1, -1, 0], ddof=1))
    assert per[0] == pytest.approx(0.1)


def test_waveform_shorter_than_the_hold_is_an_error():
    t = np.linspace(0, 5, 501)
    with pytest.raises(ValueError, match="hold asks"):
        stats.local_slopes(t, t, 0.01, 30.0, 1.0)
