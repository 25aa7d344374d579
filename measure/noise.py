import numpy as np

from measure import checks
from measure.errors import MeasureError


def density_at(frequency, spectrum, at_hz):
    """Noise density in V/rtHz at one frequency, interpolated in log-log."""
    frequency, spectrum = _spectrum(frequency, spectrum)
    at_hz = checks.point("at_hz", at_hz, "frequency", frequency)
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(spectrum))))


def peak(frequency, spectrum, low_hz, high_hz):
    """(frequency, density) of the highest point of the spectrum from low_hz to high_hz.

    Only swept points count, and both band edges are included.
    """
    frequency, spectrum = _spectrum(frequency, spectrum)
    low_hz = checks.point("low_hz", low_hz, "frequency", frequency)
    high_hz = checks.point("high_hz", high_hz, "frequency", frequency)
    inside = np.flatnonzero((frequency >= low_hz * (1 - 1e-9)) & (frequency <= high_hz * (1 + 1e-9)))
    if not inside.size:
        raise MeasureError(f"no swept point from {low_hz:.6g} Hz to {high_hz:.6g} Hz")
    top = inside[np.argmax(spectrum[inside])]
    return float(frequency[top]), float(spectrum[top])


def integrate(frequency, spectrum, low_hz, high_hz):
    """Integrated noise in Vrms over a band, from a density in V/rtHz.

    The power density is taken as a power law between neighbouring points,
    so white, 1/f and roll-off regions are integrated exactly on a coarse log
    sweep. The band edges are interpolated the same way. This is also how
    ngspice computes onoise_total.
    """
    frequency, spectrum = _spectrum(frequency, spectrum)
    low_hz = checks.point("low_hz", low_hz, "frequency", frequency)
    high_hz = checks.point("high_hz", high_hz, "frequency", frequency)
    if not low_hz < high_hz:
        raise MeasureError(f"band is empty or reversed: low_hz {low_hz:.6g}, high_hz {high_hz:.6g}")

    log_frequency = np.log(frequency)
    log_power = 2 * np.log(spectrum)
    inside = (frequency > low_hz) & (frequency < high_hz)
    edges = np.log([low_hz, high_hz])
    edge_power = np.interp(edges, log_frequency, log_power)
    x = np.concatenate(([edges[0]], log_frequency[inside], [edges[1]]))
    y = np.concatenate(([edge_power[0]], log_power[inside], [edge_power[1]]))

    # segment integral of P(a) (f/a)^slope from a to b
    width = np.diff(x)
    slope = np.diff(y) / width
    exponent = (slope + 1) * width
    growth = np.ones_like(exponent)
    away = np.abs(exponent) > 1e-12
    growth[away] = np.expm1(exponent[away]) / exponent[away]
    power = np.sum(np.exp(x[:-1] + y[:-1]) * width * growth)
    return float(np.sqrt(power))


def _spectrum(frequency, spectrum):
    frequency = checks.axis("frequency", frequency, positive=True)
    spectrum = checks.trace("spectrum", spectrum, frequency.size, real=True)
    bad = np.flatnonzero(spectrum <= 0)
    if bad.size:
        raise MeasureError(
            f"spectrum must be positive, is {spectrum[bad[0]]:.6g} at {frequency[bad[0]]:.6g} Hz")
    return frequency, spectrum
