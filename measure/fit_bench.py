"""Command of the model bench: python3 -m measure.fit_bench, started in the project root."""

import csv
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from measure import fit, noise, psrr
from measure.bench import spice_number
from measure.errors import MeasureError
from measure.spicedata import read_wrdata

BLOCKS = pathlib.Path("benches/model_blocks.sp")
CHECK = pathlib.Path("benches/model_check.sp")
SOURCE = pathlib.Path("model/donreg.va")
SPOT_HZ = 100e3
BAND_HZ = (10e3, 1e6)
RESIDUAL_HZ = (1e3, 10e6)
NOISE_FIT_HZ = (1e3, 2e6)

# the closed-loop model in Python and in the compiled model must agree, or the
# Verilog-A no longer holds the fitted equations
CONSISTENCY_DB = 0.2

# line names in the model, and where each is measured
LINES = {"ref": ("reference", "v(vg)", "v(vref)"), "vg": ("supply", "v(vg)", "v(vin)"),
         "bn": ("supply", "v(vbn)", "v(vin)"), "bp": ("supply", "v(vbp)", "v(vin)")}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_ILOAD", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def write_deck(template, target, includes, params):
    lines = template.read_text().splitlines()
    head = [lines[0]] + [f".include {path}" for path in includes]
    head += [f".param {name}={value}" for name, value in params.items()]
    target.write_text("\n".join(head + lines[1:]) + "\n")


def run_ngspice(folder, deck):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode or errors:
        raise MeasureError(f"{deck.name} failed (exit {result.returncode}): "
                           f"{errors[0] if errors else 'see ' + log.name}")
    return text


def echoed(text, names):
    found = dict(re.findall(r"^(op_\w+) = (\S+)$", text, re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log prints no {', '.join(missing)}")
    return {name: spice_number(found[name]) for name in names}


def bench_inputs(data, load):
    known = {"sense": data["v(vsense)"], "vin": data["v(vin)"], "vg": data["v(vg)"],
             "vbn": data["v(vbn)"], "vbp": data["v(vbp)"]}
    measured = {"a": data["v(xcore.a)"], "gate": data["v(xcore.gate)"], "bc": data["v(vbc)"],
                "out": data["v(vout)"]}
    if "i(vdrive)" in data:
        measured["sense_current"] = -data["i(vdrive)"]
    return known, load, measured


def line_inputs(lines, frequency, source):
    """Line voltages for a unit drive at the supply or the reference."""
    zero = np.zeros(frequency.size, dtype=complex)
    values = {name: fit.line(frequency, *gains) for name, gains in lines.items()}
    if source == "vin":
        return {"vin": np.ones(frequency.size, dtype=complex), "vg": values["vg"],
                "vbn": values["bn"], "vbp": values["bp"]}
    if source == "vref":
        return {"vin": zero, "vg": values["ref"], "vbn": zero, "vbp": zero}
    if source == "vg":
        return {"vin": zero, "vg": np.ones(frequency.size, dtype=complex), "vbn": zero, "vbp": zero}
    if source == "none":
        return {"vin": zero, "vg": zero, "vbn": zero, "vbp": zero}
    raise MeasureError(f"unknown source {source}")


def model_card(params, lines, op):
    values = {"vin0": op["op_vin_v"], "vref0": op["op_vref_v"], "vout0": op["op_vout_v"],
              "ipass0": op["iload"], "iq0": op["op_ground_a"], "iref0": -op["op_iref_a"]}
    values.update({name: value for name, value in params.items() if name != "cload"})
    for name, gains in lines.items():
        for key, value in zip(fit.LINE_GAINS, gains):
            values[f"{name}_{key}"] = value
    body = "\n".join(f"+ {name}={value:.9g}" for name, value in values.items())
    return f".model donreg_fit donreg\n{body}\n", values


def decibel(values):
    return 20 * np.log10(np.abs(values))


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    cload = os.environ.get("SIGNOFF_CLOAD", "0")
    header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    params = {} if re.search(r"^\.param cload\b", header, re.MULTILINE) else {"cload": cload}

    # transistor blocks
    blocks = folder / "blocks.sp"
    write_deck(BLOCKS, blocks, [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]], params)
    log = run_ngspice(folder, blocks)
    op = echoed(log, ["op_vout_v", "op_vref_v", "op_vin_v", "op_ground_a", "op_iref_a"])
    op["iload"] = spice_number(env["SIGNOFF_ILOAD"])
    data = {name: read_wrdata(folder / f"{name}.dat")
            for name in ("sense", "supply", "load", "reference", "psrr", "noise")}
    frequency = data["sense"]["frequency"]
    for name in ("supply", "load", "reference", "psrr"):
        if not np.array_equal(data[name]["frequency"], frequency):
            raise MeasureError(f"{name}.dat has another frequency scale than sense.dat")

    # fit
    measured_lines = {name: data[bench][numerator] / data[bench][denominator]
                      for name, (bench, numerator, denominator) in LINES.items()}
    lines = {name: fit.fit_line(frequency, response)[0] for name, response in measured_lines.items()}
    benches = [bench_inputs(data["sense"], None), bench_inputs(data["supply"], None),
               bench_inputs(data["load"], np.ones(frequency.size))]
    core, worst = fit.fit_core(frequency, benches, cload=spice_number(str(cload)))
    lines, line_errors = fit.refine_lines(core, frequency, lines, measured_lines,
                                          data["psrr"]["v(vout)"] / data["psrr"]["v(vin)"], RESIDUAL_HZ)

    noise_frequency = data["noise"]["frequency"]
    reference = fit.solve(core, noise_frequency, line_inputs(lines, noise_frequency, "vref"), closed=True)["out"]
    direct = fit.solve(core, noise_frequency, line_inputs(lines, noise_frequency, "vg"), closed=True)["out"]
    output = fit.solve(core, noise_frequency, line_inputs(lines, noise_frequency, "none"), closed=True,
                       load=1.0)["out"]
    sources = {"s_ref": (reference, 1.0), "k_ref": (reference, 1 / noise_frequency),
               "s_input": (direct, 1.0), "s_out": (output, 1.0)}
    densities, noise_error = fit.fit_noise(noise_frequency, data["noise"]["onoise_spectrum"], sources,
                                           NOISE_FIT_HZ)
    core.update(densities)
    card, values = model_card(core, lines, op)
    (folder / "donreg_fit.model").write_text(card)

    # compiled model
    compiled = subprocess.run(["openvaf", str(SOURCE.resolve()), "-o", str(folder / "donreg.osdi")],
                              capture_output=True, text=True)
    if compiled.returncode or not (folder / "donreg.osdi").exists():
        raise MeasureError(f"openvaf failed: {compiled.stderr.strip() or compiled.stdout.strip()}")
    check = folder / "check.sp"
    write_deck(CHECK, check, [env["SIGNOFF_HEADER"], "donreg_fit.model"], params)
    run_ngspice(folder, check)
    model_psrr = read_wrdata(folder / "model_psrr.dat")
    model_noise = read_wrdata(folder / "model_noise.dat")

    # figures
    transistor = data["psrr"]
    transistor_db = psrr.psrr_db(transistor["frequency"], transistor["v(vout)"], transistor["v(vin)"], SPOT_HZ)
    model_db = psrr.psrr_db(model_psrr["frequency"], model_psrr["v(vout)"], model_psrr["v(vin)"], SPOT_HZ)
    python = fit.solve(core, frequency, line_inputs(lines, frequency, "vin"), closed=True)["out"]
    python_db = psrr.psrr_db(frequency, python, np.ones(frequency.size), SPOT_HZ)
    if abs(python_db - model_db) > CONSISTENCY_DB:
        raise MeasureError(f"compiled model gives {model_db:.2f} dB at 100 kHz, its fitted equations "
                           f"{python_db:.2f} dB")
    noise_uv = noise.integrate(model_noise["frequency"], model_noise["onoise_spectrum"], *BAND_HZ) * 1e6
    transistor_uv = noise.integrate(data["noise"]["frequency"], data["noise"]["onoise_spectrum"], *BAND_HZ) * 1e6

    # residuals over frequency
    rows = []
    fitted = [fit.solve(core, frequency, known, load=load) for known, load, _ in benches]
    pairs = [("loop_gain", data["sense"]["v(vout)"] / data["sense"]["v(vsense)"],
              fitted[0]["out"] / data["sense"]["v(vsense)"]),
             ("supply_gate", data["supply"]["v(xcore.gate)"] / data["supply"]["v(vin)"],
              fitted[1]["gate"] / data["supply"]["v(vin)"]),
             ("zout", data["load"]["v(vout)"], fitted[2]["out"]),
             ("psrr", transistor["v(vout)"] / transistor["v(vin)"],
              np.interp(transistor["frequency"], model_psrr["frequency"], model_psrr["v(vout)"] / model_psrr["v(vin)"]))]
    for quantity, measured, modelled in pairs:
        for f, a, b in zip(frequency, decibel(measured), decibel(modelled)):
            rows.append((quantity, f, a, b))
    model_density = np.interp(data["noise"]["frequency"], model_noise["frequency"], model_noise["onoise_spectrum"])
    for f, a, b in zip(data["noise"]["frequency"], decibel(data["noise"]["onoise_spectrum"]), decibel(model_density)):
        rows.append(("noise", f, a, b))
    measured, modelled = dict((quantity, (a, b)) for quantity, a, b in pairs)["psrr"]
    inside = (frequency >= RESIDUAL_HZ[0]) & (frequency <= RESIDUAL_HZ[1])
    if inside.sum() < 10:
        raise MeasureError(f"fewer than 10 psrr points between {RESIDUAL_HZ[0]:.3g} and {RESIDUAL_HZ[1]:.3g} Hz")
    residual_db = np.abs(decibel(modelled) - decibel(measured))[inside]
    with open(folder / "residuals.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["quantity", "frequency_hz", "transistor_db", "model_db"])
        writer.writerows((q, f"{f:.6g}", f"{a:.4f}", f"{b:.4f}") for q, f, a, b in rows)

    print(f"psrr_100k_db = {model_db:.4f}")
    print(f"transistor_psrr_100k_db = {transistor_db:.4f}")
    print(f"psrr_error_db = {abs(model_db - transistor_db):.4f}")
    print(f"psrr_residual_db = {residual_db.max():.4f}")
    print(f"psrr_residual_hz = {frequency[inside][residual_db.argmax()]:.6g}")
    print(f"noise_int_uv = {noise_uv:.4f}")
    print(f"transistor_noise_int_uv = {transistor_uv:.4f}")
    print(f"fit_error_pct = {100 * max(worst.values()):.3f}")
    print(f"noise_fit_error_pct = {100 * noise_error:.3f}")
    print(f"line_error_pct = {100 * max(line_errors.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
