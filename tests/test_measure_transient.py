import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.spicedata import read_wrdata
from measure.transient import (largest_fall, mean_between, overshoot, reversals, settle_distance, settled_before,
                               time_to_stay_above, undershoot, worst_error)

CASES = Path(__file__).parent / "cases" / "measure"

# load step at 10 us with a dip and ringing, release at 30 us with a rise and ringing
KNOTS = np.array([0, 10, 10.5, 13, 15, 17, 30, 30.4, 33, 36, 50]) * 1e-6
LEVELS = np.array([1.35, 1.35, 1.30, 1.36, 1.338, 1.35, 1.35, 1.42, 1.345, 1.35, 1.35])


def load_step():
    # uneven steps, denser around the edges, and every knot on the grid
    grid = np.concatenate([np.linspace(KNOTS[k], KNOTS[k + 1], 3 + 7 * (k % 3), endpoint=False)
                           for k in range(KNOTS.size - 1)] + [KNOTS[-1:]])
    return grid, np.interp(grid, KNOTS, LEVELS)


def test_undershoot_on_the_step():
    time, value = load_step()
    assert undershoot(time, value, 10e-6, 30e-6, 1.35) == pytest.approx(0.05, abs=1e-12)
    assert undershoot(time, value, 30e-6, 50e-6, 1.35) == pytest.approx(0.005, abs=1e-12)
    assert undershoot(time, value, 0, 9e-6, 1.35) == 0


def test_overshoot_on_the_release():
    time, value = load_step()
    assert overshoot(time, value, 30e-6, 50e-6, 1.35) == pytest.approx(0.07, abs=1e-12)
    assert overshoot(time, value, 10e-6, 30e-6, 1.35) == pytest.approx(0.01, abs=1e-12)
    assert overshoot(time, value, 0, 9e-6, 1.35) == 0


def test_window_edges_are_interpolated():
    time, value = load_step()
    # the window closes halfway down the dip, at 1.325
    assert undershoot(time, value, 10e-6, 10.25e-6, 1.35) == pytest.approx(0.025, abs=1e-12)


def test_time_to_stay_above_takes_the_last_crossing():
    time, value = load_step()
    # up through 1.34 at 12.17 us, down at 14.67 us, up for good at 15.33 us
    expected = 15e-6 + 2e-6 * (0.002 / 0.012) - 10e-6
    assert time_to_stay_above(time, value, 1.34, 10e-6) == pytest.approx(expected, rel=1e-9)
    assert time_to_stay_above(time, value, 1.2, 0) == 0


def test_time_to_stay_above_never_settles():
    time, value = load_step()
    with pytest.raises(MeasureError, match="never stays above"):
        time_to_stay_above(time, value, 1.36, 10e-6)


def power_up():
    # rises to 0.6 V, falls back to 0.1 V, then climbs to 1.35 V with a 20 mV sag on the way
    knots = np.array([0, 8, 10, 12, 25, 30, 32, 40, 60]) * 1e-6
    levels = np.array([0, 0.6, 0.1, 0.1, 1.0, 0.98, 1.2, 1.35, 1.35])
    time = np.linspace(0, 60e-6, 6001)
    return time, np.interp(time, knots, levels)


def test_largest_fall_after_the_first_rise():
    time, value = power_up()
    assert largest_fall(time, value, 0.3, 60e-6) == pytest.approx(0.5, abs=1e-9)

    # from 0.7 V on only the sag counts, and before 9 us only part of the first fall
    assert largest_fall(time, value, 0.7, 60e-6) == pytest.approx(0.02, abs=1e-9)
    assert largest_fall(time, value, 0.3, 9e-6) == pytest.approx(0.25, abs=1e-9)


def test_largest_fall_of_a_monotonic_rise():
    time = np.linspace(0, 50e-6, 501)
    assert largest_fall(time, 1.35 * np.minimum(1, time / 20e-6), 0.3, 50e-6) == 0


def test_largest_fall_never_rises():
    time, value = power_up()
    with pytest.raises(MeasureError, match="never reaches 1.5"):
        largest_fall(time, value, 1.5, 60e-6)
    with pytest.raises(MeasureError, match="never reaches 0.3"):
        largest_fall(time, value, 0.3, 2e-6)
    with pytest.raises(MeasureError, match="stop = .* outside"):
        largest_fall(time, value, 0.3, 70e-6)


def test_mean_is_time_weighted():
    time = np.concatenate([np.linspace(0, 1, 90, endpoint=False), np.linspace(1, 4, 10)])
    value = 2 * time
    assert mean_between(time, value, 0.5, 3.5) == pytest.approx(4.0, rel=1e-12)
    assert np.mean(value[(time >= 0.5) & (time <= 3.5)]) < 3


def test_ngspice_rc_step():
    data = read_wrdata(CASES / "rc_step.txt")
    time, out = data["time"], data["v(out)"]
    assert mean_between(time, data["v(in)"], 2e-6, 4e-6) == pytest.approx(1.0, abs=1e-12)

    # 1 kohm and 1 nF reach 90 % after tau ln 10, counted from the middle of the 10 ns edge
    expected = 1.005e-6 + 1e-6 * math.log(10) - 1e-6
    assert time_to_stay_above(time[time < 5e-6], out[time < 5e-6], 0.9, 1e-6) == pytest.approx(
        expected, rel=5e-3)


def test_worst_error_in_either_order():
    target = 1.35
    assert worst_error({"ss": 1.338, "tt": 1.351, "ff": 1.356}, target) == pytest.approx(
        ("ss", 1.338, 0.012))
    assert worst_error({"tt": 1.351, "ff": 1.356, "ss": 1.338}, target) == pytest.approx(
        ("ss", 1.338, 0.012))
    assert worst_error([1.36, 1.335], target) == pytest.approx((1, 1.335, 0.015))
    assert worst_error([1.335, 1.36], target) == pytest.approx((0, 1.335, 0.015))


def test_garbled_waveform():
    time, value = load_step()
    with pytest.raises(MeasureError, match="start = .* outside the time data"):
        undershoot(time, value, -1e-6, 20e-6, 1.35)
    with pytest.raises(MeasureError, match="stop = .* outside the time data"):
        overshoot(time, value, 30e-6, 60e-6, 1.35)
    with pytest.raises(MeasureError, match="reversed"):
        mean_between(time, value, 20e-6, 10e-6)
    broken = value.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        undershoot(time, broken, 10e-6, 20e-6, 1.35)
    with pytest.raises(MeasureError, match="strictly increasing"):
        mean_between(np.concatenate([time[:5], time[4:]]), np.append(value, 1.35), 0, 5e-6)
    with pytest.raises(MeasureError, match="value has"):
        mean_between(time, value[:-1], 0, 5e-6)


def test_garbled_levels():
    with pytest.raises(MeasureError, match="no levels"):
        worst_error({}, 1.35)
    with pytest.raises(MeasureError, match="level 'ss' must be finite"):
        worst_error({"tt": 1.35, "ss": float("nan")}, 1.35)
    with pytest.raises(MeasureError, match="target must be a real number"):
        worst_error([1.35], None)


def test_settled_before_an_event():
    time, value = load_step()
    assert settled_before(time, value, 10e-6, 1e-6) == pytest.approx(1.35, abs=1e-12)
    # the span reaches back over the release's tail, which falls from 1.345 to 1.35
    assert settled_before(time, value, 36e-6, 3e-6) == pytest.approx(1.3475, abs=1e-12)
    with pytest.raises(MeasureError, match="span must be positive"):
        settled_before(time, value, 10e-6, 0)
    with pytest.raises(MeasureError, match="outside the time data"):
        settled_before(time, value, 0.5e-6, 1e-6)



def ring(extremes, first=0.5e-6, spacing=1e-6, level=1.35):
    """vout that leaves level at 0, swings through the extremes (mV) and comes back to rest."""
    times = [0.0] + [first + k * spacing for k in range(len(extremes) + 1)] + [30e-6]
    levels = [level] + [level + extreme * 1e-3 for extreme in extremes] + [level, level]
    grid = np.union1d(np.linspace(0, 30e-6, 3001), times)
    return grid, np.interp(grid, times, levels)


def test_damped_ring_settles():
    # extremes at 0.5, 1.5, 2.5 ... us, so from 2 us on the worst is the 10 mV swing at 2.5 us
    time, value = ring([40, -20, 10, -4, 2, -1])
    assert settle_distance(time, value, 2e-6, 10e-6, 1.35) == pytest.approx(0.010, abs=1e-12)
    assert settle_distance(time, value, 3e-6, 10e-6, 1.35) == pytest.approx(0.004, abs=1e-12)
    assert settle_distance(time, value, 7e-6, 10e-6, 1.35) == 0

    # 40 to -20, -20 to 10, 10 to -4 and -4 to 2 turn back by more than 5 mV, 2 to -1 does not
    assert reversals(time, value, 0, 10e-6, 5e-3) == 4
    assert reversals(time, value, 0, 10e-6, 2.5e-3) == 5
    assert reversals(time, value, 2e-6, 10e-6, 5e-3) == 2


def test_steady_oscillation_never_settles():
    # 30 mV triangle at 2 MHz, extremes every 0.25 us from 0.125 us, and each one turns back
    time = np.linspace(0, 12e-6, 24001)
    phase = (time / 0.5e-6) % 1
    value = 1.35 + 0.03 * np.interp(phase, [0, 0.25, 0.75, 1], [0, 1, -1, 0])
    assert settle_distance(time, value, 2e-6, 10e-6, 1.35) == pytest.approx(0.03, abs=1e-9)
    assert reversals(time, value, 0, 10e-6, 5e-3) == 40


def test_worst_point_at_the_window_edges():
    # the 16 mV extreme at 2.01 us counts; at 1.99 us only the edge value, 0.48 mV lower, is left
    inside = ring([40, -24, 16, -8, 4], first=1.01e-6, spacing=0.5e-6)
    outside = ring([40, -24, 16, -8, 4], first=0.99e-6, spacing=0.5e-6)
    assert settle_distance(*inside, 2e-6, 10e-6, 1.35) == pytest.approx(0.016, abs=1e-12)
    assert settle_distance(*outside, 2e-6, 10e-6, 1.35) == pytest.approx(0.01552, abs=1e-12)

    # a growing ring whose 12 mV extreme lands at 9.99 us or at 10.01 us
    inside = ring([1, -2, 3, -6, 12], first=7.99e-6, spacing=0.5e-6)
    outside = ring([1, -2, 3, -6, 12], first=8.01e-6, spacing=0.5e-6)
    assert settle_distance(*inside, 2e-6, 10e-6, 1.35) == pytest.approx(0.012, abs=1e-12)
    assert settle_distance(*outside, 2e-6, 10e-6, 1.35) == pytest.approx(0.01164, abs=1e-12)

    # the turn at -6 mV counts in both, the 12 mV one has not come back 5 mV when the window closes
    assert reversals(*inside, 0, 10e-6, 5e-3) == 1
    assert reversals(*outside, 0, 10e-6, 5e-3) == 1
    assert reversals(*inside, 0, 10.3e-6, 5e-3) == 2


def test_settle_from_below_and_above():
    time = np.linspace(0, 20e-6, 2001)
    tail = 0.02 * np.exp(-time / 2e-6)
    for value in (1.35 - tail, 1.35 + tail):
        assert settle_distance(time, value, 2e-6, 10e-6, 1.35) == pytest.approx(0.02 * math.exp(-1), rel=1e-12)
        assert reversals(time, value, 0, 10e-6, 5e-3) == 0

    time, value = ring([-40, 20, -10, 4, -2, 1])
    assert settle_distance(time, value, 2e-6, 10e-6, 1.35) == pytest.approx(0.010, abs=1e-12)
    assert reversals(time, value, 0, 10e-6, 5e-3) == 4


def test_twice_the_ring():
    time, value = ring([40, -20, 10, -4, 2, -1])
    double = 1.35 + 2 * (value - 1.35)
    assert settle_distance(time, double, 2e-6, 10e-6, 1.35) == pytest.approx(
        2 * settle_distance(time, value, 2e-6, 10e-6, 1.35), rel=1e-9)
    assert reversals(time, double, 0, 10e-6, 10e-3) == reversals(time, value, 0, 10e-6, 5e-3)
    assert reversals(time, double, 0, 10e-6, 5e-3) == 5


def test_ripple_counts_no_reversal():
    time = np.linspace(0, 10e-6, 2001)
    value = 1.35 + np.random.default_rng(7).uniform(-2e-3, 2e-3, time.size)
    assert reversals(time, value, 0, 10e-6, 5e-3) == 0
    assert settle_distance(time, value, 2e-6, 10e-6, 1.35) <= 2e-3


def test_garbled_settling():
    time, value = ring([40, -20, 10, -4, 2, -1])
    with pytest.raises(MeasureError, match="empty or reversed"):
        settle_distance(time, value, 5e-6, 5e-6, 1.35)
    with pytest.raises(MeasureError, match="empty or reversed"):
        reversals(time, value, 10e-6, 2e-6, 5e-3)
    with pytest.raises(MeasureError, match="stop = .* outside the time data"):
        reversals(time, value, 25e-6, 35e-6, 5e-3)
    with pytest.raises(MeasureError, match="threshold must be positive"):
        reversals(time, value, 0, 10e-6, 0)
    with pytest.raises(MeasureError, match="level must be finite"):
        settle_distance(time, value, 2e-6, 10e-6, float("nan"))
    broken = value.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        settle_distance(time, broken, 2e-6, 10e-6, 1.35)
    with pytest.raises(MeasureError, match="non-finite"):
        reversals(time, broken, 0, 10e-6, 5e-3)
