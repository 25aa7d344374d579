import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import density_at, integrate, peak
from measure.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"

# rc_noise.cir: 1 kohm into 1 nF at 27 C, with ngspice's Boltzmann constant
THERMAL = 4 * 1.38064852e-23 * 300.15 * 1e3
CORNER = 1 / (2 * math.pi * 1e3 * 1e-9)


def test_white_noise():
    frequency = np.logspace(3, 7, 9)
    spectrum = np.full(frequency.size, 10e-9)
    assert integrate(frequency, spectrum, 1e4, 1e6) == pytest.approx(9.95e-6, rel=1e-3)
    assert integrate(frequency, spectrum, 2e4, 5e5) == pytest.approx(
        math.sqrt(1e-16 * 4.8e5), rel=1e-12)
    assert density_at(frequency, spectrum, 4.2e4) == pytest.approx(10e-9, rel=1e-12)


def test_flicker_noise_on_a_coarse_sweep():
    # two points a decade, where a trapezoid would be several percent high
    frequency = np.logspace(0, 6, 13)
    spectrum = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(7e3 / 15))
    assert integrate(frequency, spectrum, 15, 7e3) == pytest.approx(expected, rel=1e-9)
    assert density_at(frequency, spectrum, 15) == pytest.approx(math.sqrt(1e-12 / 15), rel=1e-9)


def test_roll_off():
    # power falling as 1/f^2, the exponent where the segment integral turns into a log
    frequency = np.logspace(2, 6, 9)
    spectrum = 1e-6 / frequency
    expected = math.sqrt(1e-12 * (1 / 250 - 1 / 9e5))
    assert integrate(frequency, spectrum, 250, 9e5) == pytest.approx(expected, rel=1e-9)


def test_ngspice_resistor_noise():
    data = read_wrdata(CASES / "rc_noise.txt")
    frequency, spectrum = data["frequency"], data["onoise_spectrum"]

    def analytic(f):
        return math.sqrt(THERMAL / (1 + (f / CORNER) ** 2))

    for at_hz in (1e3, 1.5e5, 7.7e6):
        assert density_at(frequency, spectrum, at_hz) == pytest.approx(analytic(at_hz), rel=2e-3)

    band = THERMAL * CORNER * (math.atan(1e8 / CORNER) - math.atan(1e3 / CORNER))
    total = integrate(frequency, spectrum, 1e3, 1e8)
    assert total == pytest.approx(math.sqrt(band), rel=2e-3)
    # ngspice printed onoise_total = 2.030013522772e-06 for the same run
    assert total == pytest.approx(2.030013522772e-06, rel=1e-9)


def test_band_outside_data():
    frequency = np.logspace(3, 7, 9)
    spectrum = np.full(frequency.size, 10e-9)
    with pytest.raises(MeasureError, match="low_hz .* outside"):
        integrate(frequency, spectrum, 100, 1e6)
    with pytest.raises(MeasureError, match="high_hz .* outside"):
        integrate(frequency, spectrum, 1e4, 1e8)
    with pytest.raises(MeasureError, match="at_hz .* outside"):
        density_at(frequency, spectrum, 2e7)


def test_reversed_band():
    frequency = np.logspace(3, 7, 9)
    spectrum = np.full(frequency.size, 10e-9)
    with pytest.raises(MeasureError, match="reversed"):
        integrate(frequency, spectrum, 1e6, 1e4)
    with pytest.raises(MeasureError, match="reversed"):
        integrate(frequency, spectrum, 1e5, 1e5)


def test_garbled_spectrum():
    frequency = np.logspace(3, 7, 9)
    spectrum = np.full(frequency.size, 10e-9)
    with pytest.raises(MeasureError, match="must be positive"):
        integrate(frequency, np.where(frequency > 1e5, 0, spectrum), 1e4, 1e6)
    broken = spectrum.copy()
    broken[2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        density_at(frequency, broken, 1e4)
    with pytest.raises(MeasureError, match="must be real"):
        integrate(frequency, spectrum + 0j, 1e4, 1e6)
    with pytest.raises(MeasureError, match="strictly increasing"):
        integrate(frequency[::-1], spectrum, 1e4, 1e6)


def test_peak_of_a_band():
    frequency = np.logspace(3, 7, 41)
    spectrum = 40e-9 * (1 + np.exp(-(np.log10(frequency / 2.5e6) / 0.2) ** 2)) + 200e-9 * (frequency < 2e4)
    peak_hz, density = peak(frequency, spectrum, 1e5, 1e7)
    assert peak_hz == pytest.approx(2.511886e6, rel=1e-6)
    assert density == pytest.approx(80e-9, rel=1e-3)
    # the flicker region wins once the band reaches it
    assert peak(frequency, spectrum, 1e3, 1e7) == pytest.approx((1e3, 240e-9), rel=1e-9)
    # the band edges are swept points and count, on a rising and on a falling slope
    assert peak(frequency, 1e-15 * frequency, 1e5, 1e6) == pytest.approx((1e6, 1e-9), rel=1e-9)
    assert peak(frequency, 1e-3 / frequency, 1e5, 1e6) == pytest.approx((1e5, 1e-8), rel=1e-9)


def test_peak_of_a_garbled_band():
    frequency = np.logspace(3, 7, 5)
    spectrum = np.full(5, 1e-8)
    with pytest.raises(MeasureError, match="no swept point"):
        peak(frequency, spectrum, 2e3, 5e3)
    with pytest.raises(MeasureError, match="outside the frequency data"):
        peak(frequency, spectrum, 1e5, 1e8)
    with pytest.raises(MeasureError, match="positive"):
        peak(frequency, -spectrum, 1e5, 1e6)
