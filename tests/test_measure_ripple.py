import numpy as np
import pytest

from measure import ripple
from measure.errors import MeasureError


def record(frequency=10e6, amplitude=1e-3, points=20000, step=1e-9):
    time = np.arange(points) * step
    return time, 1.35 + amplitude * np.sin(2 * np.pi * frequency * time)


def test_sine_on_a_bin_reads_its_peak():
    time, values = record()
    frequency, amplitude = ripple.spectrum(time, values)
    spur_hz, spur_v = ripple.largest_spur(frequency, amplitude)
    assert spur_hz == pytest.approx(10e6)
    assert spur_v == pytest.approx(1e-3, rel=1e-3)
    assert ripple.rms(values) == pytest.approx(1e-3 / np.sqrt(2), rel=1e-3)


def test_largest_of_two_tones():
    time, low = record(2e6, 0.3e-3)
    _, high = record(50e6, 0.5e-3)
    frequency, amplitude = ripple.spectrum(time, low + high)
    assert ripple.largest_spur(frequency, amplitude) == pytest.approx((50e6, 0.5e-3), rel=1e-3)


def test_uneven_record_is_refused():
    time, values = record()
    time[100] += 0.3e-9
    with pytest.raises(MeasureError, match="uniformly"):
        ripple.spectrum(time, values)
    with pytest.raises(MeasureError, match="points"):
        ripple.spectrum(time, values[:-1])


def test_activity_is_seeded_and_bounded():
    times, first = ripple.activity(7, duration=100e-6)
    _, second = ripple.activity(7, duration=100e-6)
    _, other = ripple.activity(8, duration=100e-6)
    assert times.size == 101
    for name, _, _, least in ripple.DOMAINS:
        assert np.array_equal(first[name], second[name])
        assert not np.array_equal(first[name], other[name])
        assert first[name].min() >= least and first[name].max() <= 1
