"""Types out the small sign-off run that tests/test_measure_datasheet.py reads: python3 make_case.py."""

import hashlib
import json
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss", "ff"]

# row: (where suffix, values at tt, ss, ff)
VALUES = {
    "iq": ("", {"tt": [62.5]}),
    "vout_accuracy": (None, {"tt": [("iload=0 vdd=1.62", 1.3460), ("iload=0 vdd=1.98", 1.3440)],
                             "ss": [("iload=0 vdd=1.62", 1.3431), ("iload=0 vdd=1.62", 1.34312),
                                    ("iload=0 vdd=1.98", 1.3452)],
                             "ff": [("iload=0 vdd=1.62", 1.3521), ("iload=0 vdd=1.98", 1.3490)]}),
    "phase_margin": ("cload=50p", {"tt": [60.0], "ss": [52.508925], "ff": [70.0]}),
    "undershoot": ("cload=50p", {"tt": [120.0], "ss": [131.5], "ff": [118.2]}),
    "psrr_100k": ("iload=5m vdd=1.62", {"tt": [26.0], "ss": [24.0], "ff": [28.0]}),
    "noise_100k": ("iload=1m", {"tt": [45.0], "ss": [43.0], "ff": [49.5]}),
    "model_psrr": ("iload=5m vdd=1.62", {"tt": [0.8], "ss": [1.7], "ff": [1.1]}),
    "psrr_1m": ("iload=5m vdd=1.62", {"tt": [8.5], "ss": [7.9], "ff": [9.6]}),
    "startup_monotonic": ("cload=50p", {"tt": [0.12], "ss": [0.15], "ff": [0.07]}),
}
UNITS = {"iq": "uA", "vout_accuracy": "V", "phase_margin": "deg", "undershoot": "mV", "psrr_100k": "dB",
         "noise_100k": "nV/rtHz", "model_psrr": "dB", "psrr_1m": "dB", "startup_monotonic": "mV"}

# the table that signoff would print for the values above
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent current | at most 80 | 62.5 | uA | tt | 62.5 | 62.5 | met on the schematic |
| output voltage | at least 1.32, at most 1.38 | 1.3431 | V | ss iload=0 vdd=1.62 | 1.3431 | 1.3521 | met on the schematic |
| loop phase margin | at least 45 | 52.509 | deg | ss cload=50p | 52.509 | 70 | met on the schematic |
| undershoot of the load step | at most 150 | 131.5 | mV | ss cload=50p | 118.2 | 131.5 | met on the schematic |
| supply rejection at 100 kHz | at least 20 | 24 | dB | ss iload=5m vdd=1.62 | 24 | 28 | met on the schematic |
| output noise at 100 kHz | at most 60 | 49.5 | nV/rtHz | ff iload=1m | 43 | 49.5 | met on the schematic |
| model against transistors | at most 3 | 1.7 | dB | ss iload=5m vdd=1.62 | 0.8 | 1.7 | met on the model |
| supply rejection at 1 MHz | at least 15 | 7.9 | dB | ss iload=5m vdd=1.62 | 7.9 | 9.6 | missed on the schematic (stretch) |
| largest fall at power-up | at most 10 | 0.15 | mV | ss cload=50p | 0.07 | 0.15 | met on the schematic |
"""


def write_wrdata(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def values_csv():
    lines = ["row,where,value,unit,netlist"]
    for row, (suffix, corners) in VALUES.items():
        for corner, values in corners.items():
            for value in values:
                if isinstance(value, tuple):
                    where, value = f"{corner} {value[0]}", value[1]
                else:
                    where = f"{corner} {suffix}".strip()
                lines.append(f"{row},{where},{value:g},{UNITS[row]},schematic")
    return "\n".join(lines) + "\n"


def main():
    run = HERE / "run" / "spec"
    shutil.rmtree(HERE / "run", ignore_errors=True)
    run.mkdir(parents=True)
    (run / "table.md").write_text(TABLE)
    (run / "values.csv").write_text(values_csv())

    # loop gain of the worst margin, from the pole-zero case
    stab = run / "stab" / "ss_cload_50p"
    stab.mkdir(parents=True)
    for name in ("tian_v.dat", "tian_i.dat"):
        shutil.copy(HERE.parent / "polezero" / name, stab / name)

    # one pole of rejection and a 1/f corner of noise at each corner
    frequency = np.logspace(3, 8, 41)
    for scale, corner in zip((1.0, 1.25, 0.8), CORNERS):
        vout = 0.02 * scale * (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 1e7)
        vin = np.ones_like(frequency) + 0j
        write_wrdata(run / "psrr" / f"{corner}_iload_5m_vdd_1.62" / "psrr.dat",
                     ["frequency", "v(vout)", "v(vout)", "v(vin)", "v(vin)"],
                     [frequency, vout.real, vout.imag, vin.real, vin.imag])
        density = 45e-9 * scale * np.sqrt(1 + 3e4 / frequency)
        write_wrdata(run / "noise" / f"{corner}_iload_1m" / "noise.dat",
                     ["frequency", "onoise_spectrum"], [frequency, density])

    # power-up, step at 60 us and release at 80 us
    time = np.linspace(0, 100e-6, 1001)
    vout = 1.35 * np.clip((time - 12e-6) / 6e-6, 0, 1)
    vout -= 0.12 * np.exp(-np.clip(time - 60e-6, 0, None) / 0.3e-6) * (time >= 60e-6)
    vout -= 0.13 * np.exp(-np.clip(time - 80.3e-6, 0, None) / 0.3e-6) * (time >= 80.3e-6)
    write_wrdata(run / "top" / "ss_cload_50p" / "top.dat", ["time", "v(vout)"], [time, vout])

    # model residuals at the worst model_psrr point
    lines = ["quantity,frequency_hz,transistor_db,model_db"]
    for offset, quantity in enumerate(["loop_gain", "supply_gate", "zout", "psrr", "noise"]):
        for point, hertz in enumerate((1e3, 1e4, 1e5, 1e6, 1e7)):
            transistor = 40.0 - 10 * point
            lines.append(f"{quantity},{hertz:g},{transistor:g},{transistor + 0.1 * offset * point:g}")
    path = run / "model" / "ss_iload_5m_vdd_1.62" / "residuals.csv"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")

    # supply ripple of 10 mV at 1 MHz, 20 uV at the output
    ripple = HERE / "ripple"
    ripple.mkdir(exist_ok=True)
    time = np.arange(500) * 20e-9
    vin = 1.62 + 10e-3 * np.sin(2 * np.pi * 1e6 * time)
    vout = 1.35 + 20e-6 * np.sin(2 * np.pi * 1e6 * time - 1.0)
    rows = [f"{t:.9e},{a:.9f},{b:.9f}" for t, a, b in zip(time, vin, vout)]
    (ripple / "ripple.csv").write_text("time_s,vin_v,vout_v\n" + "\n".join(rows) + "\n")
    (ripple / "figures.txt").write_text(
        "vout_rms_uv = 14.14\nspur_uv = 20\nspur_mhz = 1\nvin_rms_mv = 7.071\ncorner = ss\n")

    # inputs of both runs, one of them under build/ and left out of the check
    digest = {name: hashlib.sha256((HERE / name).read_bytes()).hexdigest()
              for name in ("benches/top.sp", "benches/psrr.sp")}
    inputs = {"benches/top.sp": digest["benches/top.sp"],
              "netlist/../benches/psrr.sp": digest["benches/psrr.sp"],
              "build/layout/core.gds": "0" * 64}
    (HERE / "run" / "report.json").write_text(json.dumps(
        {"name": "small", "verdict": "OPEN", "inputs": inputs}, indent=1) + "\n")
    (HERE / "core_run").mkdir(exist_ok=True)
    (HERE / "core_run" / "report.json").write_text(json.dumps(
        {"name": "core", "verdict": "PASS", "figures": {"core.area_um2": 2500.0},
         "inputs": {"benches/top.sp": digest["benches/top.sp"]}}, indent=1) + "\n")


if __name__ == "__main__":
    main()
