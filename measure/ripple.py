"""Supply-ripple record on the fitted model: python3 -m measure.ripple MODEL_RUN OUT CORNER [SEED]."""

import pathlib
import shutil
import subprocess
import sys

import numpy as np

from measure import checks
from measure.errors import MeasureError
from measure.spicedata import read_wrdata

DECK = pathlib.Path("benches/ripple.sp")
RECORD_S = 1e-3
STEP_S = 1e-9
ACTIVITY_STEP_S = 1e-6
SPUR_FROM_HZ = 100e3

# logic beside the regulator: clock, peak current of a full-activity edge, least activity
DOMAINS = (
    ("core", 100e6, 20e-3, 0.2),
    ("serdes", 40e6, 10e-3, 0.5),
    ("control", 10e6, 5e-3, 0.1),
    ("frame", 1e6, 30e-3, 0.0),
)


def activity(seed, duration=RECORD_S, step=ACTIVITY_STEP_S):
    """Seeded activity of each clock domain, one value a step, as PWL point lists."""
    rng = np.random.default_rng(seed)
    times = np.arange(0, duration + step / 2, step)
    records = {}
    for name, _, _, least in DOMAINS:
        # bursts: a slow random walk through the allowed range
        level = np.cumsum(rng.normal(0, 0.15, times.size)) % 2
        level = np.where(level > 1, 2 - level, level)
        records[name] = least + (1 - least) * level
    return times, records


def pwl_lines(times, records):
    lines = []
    for name, values in records.items():
        points = " ".join(f"{t:.9g} {v:.5f}" for t, v in zip(times, values))
        lines.append(f"vactivity_{name} activity_{name} 0 pwl({points})")
    return lines


def clock_lines():
    lines = []
    for name, frequency, peak, _ in DOMAINS:
        period = 1 / frequency
        lines.append(f"vedge_{name} edge_{name} 0 pulse(0 1 {period / 2:.6g} 0.3n 0.7n 0 {period:.6g})")
        lines.append(f"blogic_{name} rail 0 i = {peak:g} * v(edge_{name}) * v(activity_{name})")
    return lines


def spectrum(time, values):
    """Single-sided amplitude spectrum of a uniformly sampled record, Hann window.

    The amplitude of a sine that falls on a bin is read as its peak value.
    """
    time = checks.axis("time", time)
    values = checks.trace("values", values, time.size, real=True)
    steps = np.diff(time)
    if np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasureError("record is not uniformly sampled")
    window = np.hanning(time.size)
    transform = np.fft.rfft((values - values.mean()) * window)
    amplitude = 2 * np.abs(transform) / window.sum()
    frequency = np.fft.rfftfreq(time.size, steps.mean())
    return frequency, amplitude


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def largest_spur(frequency, amplitude, low_hz=SPUR_FROM_HZ):
    inside = np.flatnonzero(frequency >= low_hz)
    if inside.size == 0:
        raise MeasureError(f"spectrum ends below {low_hz:.3g} Hz")
    peak = inside[np.argmax(amplitude[inside])]
    return float(frequency[peak]), float(amplitude[peak])


def main(model_run, out, corner, seed=1):
    model_run, out = pathlib.Path(model_run), pathlib.Path(out)
    for name in ("donreg_fit.model", "donreg.osdi", "header.spice"):
        if not (model_run / name).exists():
            raise MeasureError(f"{model_run / name} is missing (run the model bench first)")
    out.mkdir(parents=True, exist_ok=True)
    for name in ("donreg_fit.model", "donreg.osdi", "header.spice"):
        shutil.copy(model_run / name, out / name)

    times, records = activity(int(seed))
    (out / "activity.spice").write_text("\n".join(pwl_lines(times, records) + clock_lines()) + "\n")
    lines = DECK.read_text().splitlines()
    deck = [lines[0], ".include header.spice", ".include donreg_fit.model", ".include activity.spice"]
    (out / "ripple.sp").write_text("\n".join(deck + lines[1:]) + "\n")
    with open(out / "ripple.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "ripple.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    text = (out / "ripple.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode or errors:
        raise MeasureError(f"ripple.sp failed (exit {result.returncode}): {errors[0] if errors else 'see ripple.log'}")

    data = read_wrdata(out / "ripple.dat")
    time, vin, vout = data["time"], data["v(vin)"], data["v(vout)"]
    frequency, amplitude = spectrum(time, vout)
    spur_hz, spur_v = largest_spur(frequency, amplitude)
    figures = {"vout_rms_uv": rms(vout) * 1e6, "spur_uv": spur_v * 1e6, "spur_mhz": spur_hz / 1e6,
               "vin_rms_mv": rms(vin) * 1e3}
    (out / "figures.txt").write_text(f"corner = {corner}\n"
                                     + "".join(f"{name} = {value:.4g}\n" for name, value in figures.items()))

    # the whole record, for the datasheet
    np.savetxt(out / "ripple.csv", np.column_stack([time, vin, vout]),
               delimiter=",", header="time_s,vin_v,vout_v", comments="", fmt="%.9g")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (MeasureError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
