import numpy as np
import pytest

from measure import fit, fit_bench
from measure.errors import MeasureError

FREQUENCY = np.logspace(3, 9, 121)


def two_pole(frequency, gain, tau1, tau2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s * tau1) * (1 + s * tau2))


def test_line_recovers_two_pole_loop_gain():
    # poles at 15.9 kHz and 15.9 MHz
    measured = two_pole(FREQUENCY, 1000.0, 1e-5, 1e-8)
    gains, error = fit.fit_line(FREQUENCY, measured)
    assert error < 1e-3
    assert np.allclose(fit.line(FREQUENCY, *gains), measured, rtol=1e-3)


def test_line_recovers_a_resonant_pair():
    s = 2j * np.pi * FREQUENCY
    pair = 1 + s * 1e-5 / 1.0 + (s * 1e-5) ** 2
    measured = 3e-4 - 5e-3 / (1 + s * 1e-8) + (2e-3 + 1e-3 * s * 1e-5) / pair
    gains, error = fit.fit_line(FREQUENCY, measured)
    k_inf, r1, tau1, r2, r3, tau2, q2 = gains
    assert error < 1e-4
    assert tau2 == pytest.approx(1e-5, rel=1e-3) and q2 == pytest.approx(1.0, rel=1e-3)
    assert tau1 == pytest.approx(1e-8, rel=1e-3)
    assert (k_inf, r1, r2, r3) == pytest.approx((3e-4, -5e-3, 2e-3, 1e-3), rel=1e-3)


def test_line_with_a_zero():
    s = 2j * np.pi * FREQUENCY
    measured = -0.008 * (1 - s * 2e-4 / 100) / (1 + s * 3.16227766e-5)
    gains, error = fit.fit_line(FREQUENCY, measured)
    assert error < 0.01


def test_line_rejects_garbled_input():
    measured = two_pole(FREQUENCY, 10.0, 1e-5, 1e-8)
    measured[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        fit.fit_line(FREQUENCY, measured)
    with pytest.raises(MeasureError, match="points"):
        fit.fit_line(FREQUENCY, two_pole(FREQUENCY[:50], 10.0, 1e-5, 1e-8))
    with pytest.raises(MeasureError, match="zero"):
        fit.fit_line(FREQUENCY, np.zeros(FREQUENCY.size, dtype=complex))


def known_params():
    params = {name: value * factor for (name, value), factor
              in zip(fit.START.items(), np.linspace(0.7, 1.4, len(fit.START)))}
    params["cload"] = 0.0
    return params


def open_loop_benches(params):
    size = FREQUENCY.size
    zero = np.zeros(size, dtype=complex)
    one = np.ones(size, dtype=complex)
    lines = {"vg": 1e-3 * one, "vbn": 2e-3 * one, "vbp": 0.99 * one}
    benches = []
    for sense, vin, load in ((one, zero, None), (zero, one, None), (zero, zero, one)):
        known = {"sense": sense, "vin": vin, **{name: value * vin for name, value in lines.items()}}
        voltages = fit.solve(params, FREQUENCY, known, load=load)
        measured = {name: voltages[name] for name in ("a", "gate", "bc", "out")}
        if sense is one:
            measured["sense_current"] = fit.current(params, FREQUENCY, known, voltages, "sense")
        benches.append((known, load, measured))
    return benches


def test_core_fit_reproduces_a_known_model():
    params = known_params()
    fitted, worst = fit.fit_core(FREQUENCY, open_loop_benches(params))
    assert max(worst.values()) < 0.01

    # elements that the benches see directly
    for name in ("gm_ea", "c_c", "c_m", "r_m", "gm_p", "gds_p"):
        assert fitted[name] == pytest.approx(params[name], rel=0.02), name


def test_core_fit_rejects_garbled_bench():
    benches = open_loop_benches(known_params())
    known, load, measured = benches[0]
    measured = dict(measured, out=measured["out"][:-3])
    with pytest.raises(MeasureError, match="out has 118 points"):
        fit.fit_core(FREQUENCY, [(known, load, measured)] + benches[1:])


def test_closed_loop_ties_sense_to_output():
    params = known_params()
    zero = np.zeros(FREQUENCY.size, dtype=complex)
    known = {"vin": np.ones(FREQUENCY.size, dtype=complex), "vg": zero, "vbn": zero, "vbp": zero}
    closed = fit.solve(params, FREQUENCY, known, closed=True)

    # the open loop with its sense port held at the closed-loop output, and the sense
    # line's current drawn from vout as the wire would, gives the same output
    sense = dict(known, sense=closed["out"])
    drawn = fit.current(params, FREQUENCY, sense, closed, "sense")
    opened = fit.solve(params, FREQUENCY, sense, load=drawn)
    assert np.allclose(opened["out"], closed["out"], rtol=1e-9)
    assert np.allclose(opened["gate"], closed["gate"], rtol=1e-9)


def test_noise_fit_recovers_known_spectrum():
    frequency = np.logspace(3, 7, 81)
    s = 2j * np.pi * frequency
    reference = 1 / (1 + s * 6e-6)
    direct = 1 / (1 + s * 2e-8)
    output = 1e3 * s * 1e-7 / (1 + s * 1e-7)
    densities = {"s_ref": 1e-14, "k_ref": 2e-10, "s_input": 1.5e-15, "s_out": 8e-17}
    sources = {"s_ref": (reference, 1.0), "k_ref": (reference, 1 / frequency),
               "s_input": (direct, 1.0), "s_out": (output, 1.0)}
    power = sum(densities[name] * np.abs(gain) ** 2 * shape for name, (gain, shape) in sources.items())
    fitted, error = fit.fit_noise(frequency, np.sqrt(power), sources, (1e3, 1e7))
    assert error < 1e-6
    for name, value in densities.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name


def test_noise_fit_rejects_bad_spectrum():
    frequency = np.logspace(3, 7, 81)
    sources = {"s_ref": (np.ones(81), 1.0)}
    with pytest.raises(MeasureError, match="positive"):
        fit.fit_noise(frequency, -np.ones(81), sources, (1e3, 1e7))
    with pytest.raises(MeasureError, match="too few"):
        fit.fit_noise(frequency, np.ones(81), sources, (2e7, 3e7))


def test_operating_point_lines_must_all_be_printed():
    text = "op_vout_v = 1.34527\nop_vin_v = 1.61899\n"
    assert fit_bench.echoed(text, ["op_vout_v"]) == {"op_vout_v": 1.34527}
    with pytest.raises(MeasureError, match="op_ground_a"):
        fit_bench.echoed(text, ["op_vout_v", "op_ground_a"])


def test_line_refinement_recovers_the_closed_loop():
    params = known_params()
    true = {"vg": (1e-4, -5e-3, 1e-5, 1e-3, 2e-4, 3e-6, 0.8),
            "bn": (3e-4, 6e-3, 1e-5, -1e-4, 1e-3, 1e-8, 0.3),
            "bp": (1.0, 0.0, 1e-6, 0.0, 0.0, 1e-9, 0.5)}
    known = {"vin": np.ones(FREQUENCY.size, dtype=complex), "vg": fit.line(FREQUENCY, *true["vg"]),
             "vbn": fit.line(FREQUENCY, *true["bn"]), "vbp": fit.line(FREQUENCY, *true["bp"])}
    closed = fit.solve(params, FREQUENCY, known, closed=True)["out"]
    measured = {"vg": known["vg"], "bn": known["vbn"]}

    # gains off by a fifth, time constants right
    start = dict(true)
    for name in ("vg", "bn"):
        k_inf, r1, tau1, r2, r3, tau2, q2 = true[name]
        start[name] = (1.2 * k_inf, 0.8 * r1, tau1, 1.2 * r2, 0.8 * r3, tau2, q2)
    refined, errors = fit.refine_lines(params, FREQUENCY, start, measured, closed, (1e3, 1e7))
    assert max(errors.values()) < 1e-6
    for name in ("vg", "bn"):
        assert refined[name] == pytest.approx(true[name], rel=1e-6)
    assert refined["bp"] == true["bp"]
