"""Writes doc/datasheet.md and the README's Results table from the last sign-off run."""

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import bench, loopgain
from measure.ripple import spectrum as windowed_spectrum
from measure.errors import MeasureError
from measure.spicedata import read_wrdata

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
RESIDUAL_COLUMNS = ["quantity", "frequency_hz", "transistor_db", "model_db"]
RESIDUAL_QUANTITIES = ["loop_gain", "supply_gate", "zout", "psrr", "noise"]
RIPPLE_COLUMNS = ["time_s", "vin_v", "vout_v"]
RIPPLE_FIGURES = {
    "vout_rms_uv": ("output ripple, rms", "uV"),
    "spur_uv": ("largest output spur", "uV"),
    "spur_mhz": ("frequency of that spur", "MHz"),
    "vin_rms_mv": ("supply ripple, rms", "mV"),
}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
README_START = "<!-- results: written by make datasheet from the last signoff run -->"
README_END = "<!-- end of results -->"

# relative agreement asked of values.csv against the five digits that table.md prints
TABLE_TOLERANCE = 2e-4

# rows whose run folders give the plots
LOOP_ROW = "phase_margin"
PSRR_ROW = "psrr_100k"
NOISE_ROW = "noise_100k"
STEP_ROW = "undershoot"
MODEL_ROW = "model_psrr"

# psrr figures and the deck parameter that holds their frequency
PSRR_POINTS = {"psrr.psrr_100k_db": "f_low", "psrr.psrr_1m_db": "f_high", "psrr.psrr_10m_db": "f_top"}

PLOT_WIDTH = 7.5


@dataclasses.dataclass
class Sources:
    root: Path
    config: str = "signoff/donreg.toml"
    run: str = "build/signoff/donreg"
    core_config: str = "signoff/core.toml"
    core_run: str = "build/signoff/core"
    netlists: str = "build/netlist"
    ripple: str = "build/ripple"
    pending: str = "signoff/pending"
    template: str = "doc/datasheet.in.md"
    output: str = "doc/datasheet.md"
    readme: str = "README.md"
    plots: str = "doc/plots"

    def path(self, name):
        return self.root / getattr(self, name)


@dataclasses.dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    stretch: bool
    own: bool
    at: dict
    samples: int
    kind: str
    status: str = ""
    points: list = dataclasses.field(default_factory=list)
    worst: tuple | None = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def load_config(root, name):
    """Corners, cells and rows of a configuration, its included files first."""
    path = root / name
    config = read_toml(path)
    included = []
    for include in _as_list(config.get("include", [])):
        included.append(read_toml(root / include))

    corners = [corner for part in included + [config] for corner in part.get("corner", [])]
    if not corners:
        raise MeasureError(f"{path}: no [[corner]] in the configuration or its includes")
    cells = config.get("cell", [])
    if not cells:
        raise MeasureError(f"{path}: no [[cell]]")
    kind = netlist_kind(cells)

    rows = []
    for part, own in [(part, False) for part in included] + [(config, True)]:
        for spec in part.get("spec", []):
            rows.append(_row(path, spec, own, corners, kind))
    if not rows:
        raise MeasureError(f"{path}: no [[spec]] rows")
    return {"corners": corners, "cells": cells, "rows": rows}


def _as_list(value):
    return value if isinstance(value, list) else [value]


def _row(path, spec, own, corners, kind):
    for key in ("name", "figure", "unit", "about"):
        if key not in spec:
            raise MeasureError(f"{path}: a [[spec]] row has no {key} ({spec.get('name', 'unnamed')})")
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise MeasureError(f"{path}: row {spec['name']} has neither min nor max")
    names = [corner["name"] for corner in corners]
    if "corners" in spec:
        wanted = list(spec["corners"])
    elif spec.get("samples"):
        # mismatch samples run at the typical corner only
        wanted = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    else:
        wanted = names
    unknown = [name for name in wanted if name not in names]
    if unknown:
        raise MeasureError(f"{path}: row {spec['name']} names unknown corners {', '.join(unknown)}")
    figure = spec["figure"]
    return Row(name=spec["name"], about=spec["about"], figure=figure, unit=spec["unit"],
               low=low, high=high, corners=wanted, stretch=bool(spec.get("stretch")), own=own,
               at=spec.get("at", {}), samples=int(spec.get("samples", 0)),
               kind="model" if figure.startswith("model.") else kind)


def netlist_kind(cells):
    """What a transistor row was simulated on, from which cells have a layout."""
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    schematic = [cell["name"] for cell in cells if not cell.get("layout")]
    if not drawn:
        return "schematic"
    if not schematic:
        return f"extracted {_join(drawn)}"
    return f"extracted {_join(drawn)}, {_join(schematic)} schematic"


def _join(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def limit_text(row, signoff=False):
    if signoff:
        parts = []
        if row.low is not None:
            parts.append(f"at least {row.low:g}")
        if row.high is not None:
            parts.append(f"at most {row.high:g}")
        return ", ".join(parts)
    if row.low is not None and row.high is not None:
        return f"{row.low:g} {row.unit} to {row.high:g} {row.unit}"
    if row.low is not None:
        return f"at least {row.low:g} {row.unit}"
    return f"at most {row.high:g} {row.unit}"


# results of the run

def read_table(path):
    """Rows of spec/table.md as dicts keyed by its column names."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not cells or cells[0] != TABLE_COLUMNS:
        raise MeasureError(f"{path}: header is not | {' | '.join(TABLE_COLUMNS)} |")
    if len(cells) < 2 or not all(re.fullmatch(r"-+", cell) for cell in cells[1]):
        raise MeasureError(f"{path}: second line is not the separator of a table")
    rows = []
    for number, fields in enumerate(cells[2:], 3):
        if len(fields) != len(TABLE_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} cells where the header has {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, fields)))
    return rows


def read_values(path, rows, corners):
    """values.csv as (where, value) lists, one for each row."""
    known = {row.name: row for row in rows}
    names = {corner["name"] for corner in corners}
    points = {row.name: [] for row in rows}
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames != VALUE_COLUMNS:
                raise MeasureError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
            for number, line in enumerate(reader, 2):
                if None in line or None in line.values():
                    raise MeasureError(f"{path}:{number}: wrong number of fields")
                name, where = line["row"], line["where"].strip()
                if name not in known:
                    raise MeasureError(f"{path}:{number}: row {name!r} is not in the configuration")
                if not where or where.split()[0] not in names:
                    raise MeasureError(f"{path}:{number}: {where!r} does not start with a corner")
                if line["unit"] != known[name].unit:
                    raise MeasureError(
                        f"{path}:{number}: unit {line['unit']!r}, the row {name} is in {known[name].unit}")
                try:
                    value = float(line["value"])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: cannot read the value {line['value']!r}") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}:{number}: value is {value}")
                points[name].append((where, value))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    return points


def margin(row, value):
    """Distance inside the limit, negative outside."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def worst_point(row, points):
    """(where, value) with the least margin, the first of equals."""
    if not points:
        raise MeasureError(f"row {row.name} has no values")
    return min(points, key=lambda point: margin(row, point[1]))


def number_text(value):
    """Five significant digits, trailing zeros kept."""
    return f"{value:#.5g}".rstrip(".")


def corner_of(where):
    return where.split()[0]


def corner_points(row, corner):
    return [point for point in row.points if corner_of(point[0]) == corner]


def corner_cell(row, corner):
    """The worst at one corner in the row's own sense, both ends for a range."""
    if corner not in row.corners:
        return f"{_join(row.corners)} only"
    points = corner_points(row, corner)
    if not points:
        return "not measured"
    values = [value for _, value in points]
    if row.low is not None and row.high is not None:
        return f"{number_text(min(values))} to {number_text(max(values))}"
    if row.low is not None:
        return number_text(min(values))
    return number_text(max(values))


def attach_results(rows, table, points, table_path):
    """Joins the configuration's rows with table.md and values.csv, and checks that they agree."""
    if len(table) != len(rows):
        raise MeasureError(f"{table_path}: {len(table)} rows, the configuration has {len(rows)}")
    for row, printed in zip(rows, table):
        if printed["Row"] != row.about or printed["Limit"] != limit_text(row, signoff=True):
            raise MeasureError(
                f"{table_path}: row {printed['Row']!r} ({printed['Limit']}) is not {row.name} "
                f"({row.about}, {limit_text(row, signoff=True)})")
        row.status = printed["Status"]
        row.points = points[row.name]
        if not row.points:
            if printed["Worst"]:
                raise MeasureError(f"{table_path}: {row.name} has a worst of {printed['Worst']} but no values")
            if not row.status.startswith("not measured"):
                raise MeasureError(f"{row.name} has no values, but signoff printed {row.status!r}")
            continue

        missing = [corner for corner in row.corners if not corner_points(row, corner)]
        if missing:
            raise MeasureError(f"{row.name} has no value at {', '.join(missing)}")
        where, value = worst_point(row, row.points)
        try:
            printed_worst = float(printed["Worst"])
        except ValueError:
            raise MeasureError(f"{table_path}: {row.name} worst {printed['Worst']!r} is not a number") from None
        if abs(value - printed_worst) > TABLE_TOLERANCE * abs(printed_worst) + 1e-12:
            raise MeasureError(
                f"{row.name}: the worst of values.csv is {value:.6g} at {where}, "
                f"but table.md prints {printed['Worst']} at {printed['Where']}")

        # prefer signoff's point among equal values
        for candidate, candidate_value in row.points:
            if candidate == printed["Where"] and abs(candidate_value - value) <= TABLE_TOLERANCE * abs(value):
                where = candidate
        row.worst = (where, value)


def folder_name(where):
    return where.replace("=", "_").replace(" ", "_")


def run_folder(run, row, where):
    folder = run / "spec" / row.bench / folder_name(where)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder for {row.name} at {where}")
    return folder


CONDITIONS = {"iload": "A", "cload": "F", "vdd": "V", "temp": "C"}


def condition_text(key, text):
    unit = CONDITIONS.get(key)
    if unit is None:
        return f"{key}={text}"
    value = bench.spice_number(str(text))
    if unit == "A":
        return f"{value * 1e3:g} mA" if value == 0 or abs(value) >= 1e-4 else f"{value * 1e6:g} uA"
    if unit == "F":
        return f"{value * 1e12:g} pF"
    return f"{value:g} {unit}"


def where_text(where):
    """"ss cload=50p iload=5m" as "ss, 50 pF, 5 mA"."""
    words = where.split()
    parts = [words[0]]
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 2
            continue
        key, equals, value = word.partition("=")
        parts.append(condition_text(key, value) if equals else word)
        index += 1
    return ", ".join(parts)


def at_text(row):
    parts = []
    for key, values in row.at.items():
        parts.append(_join([condition_text(key, value) for value in _as_list(values)]))
    if row.samples:
        parts.append(f"{row.samples} mismatch samples")
    return ", ".join(parts) if parts else "as the corner sets"


# provenance

def check_inputs(root, report_path, command):
    """Fails, naming the files, if a source input of the run differs from the tree."""
    report = read_json(report_path)
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise MeasureError(f"{report_path}: no inputs recorded")
    changed = []
    for name, digest in inputs.items():
        path = os.path.normpath(name)
        if path == "build" or path.startswith("build" + os.sep):
            continue
        try:
            actual = hashlib.sha256((root / path).read_bytes()).hexdigest()
        except FileNotFoundError:
            changed.append(f"{path} (removed)")
            continue
        if actual != digest:
            changed.append(path)
    if changed:
        raise MeasureError(
            f"changed since `{command}` ({report_path}): {', '.join(changed)}; "
            f"rerun it before make datasheet")
    return report


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def head_commit(root):
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"cannot read the commit of {root} ({error})") from None
    return result.stdout.strip()


def figure_of(report, name, path):
    value = report.get("figures", {}).get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise MeasureError(f"{path}: no figure {name}")
    return float(value)


# pending items

def read_pending(path):
    items = []
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: an item without a reason: {line.strip()!r}")
        items.append((fields[0], fields[1].strip()))
    return items


# mim capacitors

def count_mim(path):
    """(width, length) in um with the number of units of each size, from one netlist."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    text = re.sub(r"\n\+", " ", text)
    units = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] in "*." or MIM_MODEL not in (field.lower() for field in fields):
            continue
        params = {}
        for field in fields:
            key, equals, value = field.partition("=")
            if equals:
                params[key.lower()] = value
        try:
            width, length = float(params["w"]), float(params["l"])
            count = int(params["mf"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: {fields[0]} has no readable W, L and MF") from None
        if "m" in params and params["m"] != params["mf"]:
            raise MeasureError(f"{path}: {fields[0]} has MF={params['mf']} but m={params['m']}")
        if width <= 0 or length <= 0 or count <= 0:
            raise MeasureError(f"{path}: {fields[0]} has W={width:g}, L={length:g}, MF={count}")
        units[(width, length)] = units.get((width, length), 0) + count
    return units


def mim_total(netlists):
    total = {}
    for path in netlists:
        for size, count in count_mim(path).items():
            total[size] = total.get(size, 0) + count
    return total


def mim_text(units):
    sizes = sorted(units, key=lambda size: -size[0] * size[1])
    parts = [f"{units[size]} of {size[0]:g} by {size[1]:g} um" for size in sizes]
    return _join(parts) if parts else "none"


def mim_area(units):
    return sum(width * length * count for (width, length), count in units.items())


def leaf_netlists(sources, cells):
    """The leaf netlists of all cells and of the drawn ones, as listed in the configuration."""
    folder = Path(sources.netlists)
    every, drawn = [], []
    for cell in cells:
        for name in _as_list(cell.get("schematic", [])):
            if Path(name).parent == folder:
                every.append(sources.root / name)
                if cell.get("layout"):
                    drawn.append(sources.root / name)
    if not every:
        raise MeasureError(f"{sources.config}: no cell lists a netlist in {sources.netlists}")
    return every, drawn


# model and ripple outputs

def read_residuals(path):
    """{quantity: (frequency, model_db - transistor_db)} from a model run's residuals.csv."""
    series = {}
    try:
        with open(path, newline="") as file:
            reader = csv.reader(file)
            header = next(reader, None)
            if header != RESIDUAL_COLUMNS:
                raise MeasureError(f"{path}: header is not {','.join(RESIDUAL_COLUMNS)}")
            for number, fields in enumerate(reader, 2):
                if len(fields) != len(RESIDUAL_COLUMNS):
                    raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(RESIDUAL_COLUMNS)}")
                quantity = fields[0]
                if quantity not in RESIDUAL_QUANTITIES:
                    raise MeasureError(f"{path}:{number}: unknown quantity {quantity!r}")
                try:
                    frequency, transistor, model = (float(field) for field in fields[1:])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: cannot read {','.join(fields[1:])}") from None
                if not all(map(math.isfinite, (frequency, transistor, model))) or frequency <= 0:
                    raise MeasureError(f"{path}:{number}: {','.join(fields[1:])} is not a finite point")
                series.setdefault(quantity, []).append((frequency, model - transistor))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if not series:
        raise MeasureError(f"{path}: header but no data rows")
    result = {}
    for quantity, pairs in series.items():
        frequency = np.array([pair[0] for pair in pairs])
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
            raise MeasureError(f"{path}: {quantity} needs two or more points in rising frequency")
        result[quantity] = (frequency, np.array([pair[1] for pair in pairs]))
    return result


def read_ripple(folder):
    """(figures, time, vin, vout) of build/ripple, or None when the folder is absent."""
    folder = Path(folder)
    if not folder.exists():
        return None
    figures = {}
    path = folder / "figures.txt"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file, though {folder} exists") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip():
            raise MeasureError(f"{path}:{number}: not a line of the form name = value")
        figures[name.strip()] = value.strip()
    missing = [name for name in RIPPLE_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    for name in RIPPLE_FIGURES:
        try:
            figures[name] = float(figures[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {figures[name]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{path}: {name} is {figures[name]}")

    path = folder / "ripple.csv"
    try:
        with open(path, newline="") as file:
            reader = csv.reader(file)
            if next(reader, None) != RIPPLE_COLUMNS:
                raise MeasureError(f"{path}: header is not {','.join(RIPPLE_COLUMNS)}")
            rows = []
            for number, fields in enumerate(reader, 2):
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: cannot read {','.join(fields)}") from None
                if len(rows[-1]) != 3:
                    raise MeasureError(f"{path}:{number}: {len(fields)} fields, not 3")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file, though {folder} exists") from None
    table = np.array(rows)
    if len(rows) < 16:
        raise MeasureError(f"{path}: {len(rows)} samples, too short for a spectrum")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return figures, table[:, 0], table[:, 1], table[:, 2]


def spectrum(time, values):
    """(frequency, amplitude) of a record, resampled evenly and Hann-windowed, without the dc bin."""

    # the csv's time column is rounded to nine digits, so the record is put back on an even grid
    even = np.linspace(time[0], time[-1], time.size)
    frequency, amplitude = windowed_spectrum(even, np.interp(even, time, values))
    return frequency[1:], amplitude[1:]


# plots

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def matplotlib_ticker():
    import matplotlib.ticker

    return matplotlib.ticker


def _save(figure, path):
    for axis in figure.axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    _pyplot().close(figure)


def plot_loop_gain(folder, path):
    plt = _pyplot()
    frequency, gain = loopgain.run_loop_gain(folder)
    found = loopgain.margins(frequency, gain)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(PLOT_WIDTH, 4.5), sharex=True)
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.axvline(found.ugf_hz, color="gray", linestyle=":")
    magnitude.set(ylabel="|T| (dB)")
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    phase.axhline(-180, color="gray", linewidth=0.8)
    phase.axvline(found.ugf_hz, color="gray", linestyle=":")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    _save(figure, path)
    return found


def plot_psrr(folders, limits, path):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(PLOT_WIDTH, 3.4))
    for corner, _, folder in folders:
        data = read_wrdata(folder / "psrr.dat")
        for name in ("v(vin)", "v(vout)"):
            if name not in data:
                raise MeasureError(f"{folder / 'psrr.dat'}: no vector {name}")
        axis.semilogx(data["frequency"], 20 * np.log10(np.abs(data["v(vin)"] / data["v(vout)"])), label=corner)
    for frequency, limit in limits:
        axis.plot([frequency], [limit], "kv")
    axis.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)")
    axis.legend()
    _save(figure, path)


def plot_noise(folders, limit, path):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(PLOT_WIDTH, 3.4))
    for corner, _, folder in folders:
        data = read_wrdata(folder / "noise.dat")
        if "onoise_spectrum" not in data:
            raise MeasureError(f"{folder / 'noise.dat'}: no vector onoise_spectrum")
        axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, label=corner)
    axis.plot([limit[0]], [limit[1]], "kv")
    ticker = matplotlib_ticker()
    axis.yaxis.set_major_locator(ticker.LogLocator(base=10, subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)")
    axis.legend()
    _save(figure, path)


def read_top(folder):
    data = read_wrdata(folder / "top.dat")
    if "time" not in data or "v(vout)" not in data:
        raise MeasureError(f"{folder / 'top.dat'}: no time or v(vout)")
    return data["time"], data["v(vout)"]


def plot_power_up(folder, times, path):
    plt = _pyplot()
    time, vout = read_top(folder)
    early = time <= times["tstep"]
    figure, axis = plt.subplots(figsize=(PLOT_WIDTH, 3.2))
    axis.plot(time[early] * 1e6, vout[early])
    axis.axvline(times["tramp"] * 1e6, color="gray", linestyle=":")
    axis.set(xlabel="time (us)", ylabel="vout (V)")
    _save(figure, path)


def plot_load_step(folder, times, path):
    plt = _pyplot()
    time, vout = read_top(folder)
    figure, axes = plt.subplots(1, 2, figsize=(PLOT_WIDTH, 3.2), sharey=True)
    for axis, start, title in ((axes[0], times["tstep"], "0.1 to 5 mA"), (axes[1], times["trelease"], "5 to 0.1 mA")):
        near = (time > start - 1e-6) & (time < start + 4e-6)
        axis.plot((time[near] - start) * 1e6, vout[near] * 1e3)
        axis.set(xlabel="time from the edge (us)", title=title)
    axes[0].set(ylabel="vout (mV)")
    _save(figure, path)


def plot_residuals(series, path):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(PLOT_WIDTH, 3.4))
    for quantity in RESIDUAL_QUANTITIES:
        if quantity in series:
            frequency, residual = series[quantity]
            axis.semilogx(frequency, residual, label=quantity)
    for level in (-3, 3):
        axis.axhline(level, color="gray", linestyle="--", linewidth=0.8)
    axis.set(xlabel="frequency (Hz)", ylabel="model - transistors (dB)")
    axis.legend(fontsize="small")
    _save(figure, path)


def plot_ripple(time, vin, vout, path):
    plt = _pyplot()
    frequency, amplitude = spectrum(time, vout)
    supply_frequency, supply_amplitude = spectrum(time, vin)
    period = 1 / supply_frequency[np.argmax(supply_amplitude)]
    window = time <= time[0] + min(5 * period, (time[-1] - time[0]) / 4)

    figure, (record, spread) = plt.subplots(1, 2, figsize=(PLOT_WIDTH, 3.2))
    shown = (time[window] - time[0]) * 1e6
    record.plot(shown, (vin[window] - vin.mean()) * 1e3, label="vin (mV)")
    record.plot(shown, (vout[window] - vout.mean()) * 1e6, label="vout (uV)")
    record.set(xlabel="time (us)", ylabel="ripple")
    record.legend(fontsize="small")
    # 80 dB below the largest line is enough to show the spurs
    peak = amplitude.max() * 1e6
    if not peak > 0:
        raise MeasureError("the ripple record has a flat vout, so it has no spectrum to plot")
    spread.semilogy(frequency / 1e6, np.maximum(amplitude * 1e6, peak * 1e-4))
    spread.set(xlabel="frequency (MHz)", ylabel="vout (uV)", ylim=(peak * 1e-4, peak * 2))
    _save(figure, path)


# document

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def row_label(row):
    if row.stretch:
        return f"{row.name} (stretch)"
    if row.own:
        return f"{row.name} (own row)"
    return row.name


def worst_cells(row):
    if row.worst is None:
        return "not measured", ""
    where, value = row.worst
    return f"{number_text(value)} {row.unit}", where_text(where)


def spec_table(rows, corners):
    names = [corner["name"] for corner in corners]
    lines = []
    for row in rows:
        worst, where = worst_cells(row)
        lines.append([row_label(row), limit_text(row)] + [corner_cell(row, name) for name in names]
                     + [worst, where, row.status, row.kind])
    return table(["Row", "Limit"] + names + ["Worst", "Where", "Status", "Netlist"], lines)


def conditions_table(rows):
    lines = [[row_label(row), row.about, f"`{row.figure}`", at_text(row), _join(row.corners)] for row in rows]
    return table(["Row", "Description", "Bench figure", "Conditions", "Corners"], lines)


def corners_table(corners):
    lines = []
    for corner in corners:
        passives = corner.get("res", "typical") + " R, " + corner.get("cap", "typical") + " C"
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


def image(path, base, alt, caption):
    return f"![{alt}]({os.path.relpath(path, base)})\n\n{caption}"


def fill(template, sections):
    """Replaces every {{name}} of the template, each of which must have a section."""
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    unknown = sorted(used - set(sections))
    if unknown:
        raise MeasureError(f"the template asks for unknown sections: {', '.join(unknown)}")
    unused = sorted(set(sections) - used)
    if unused:
        raise MeasureError(f"the template leaves out the sections: {', '.join(unused)}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: sections[match[1]], template)


def replace_block(text, block, path):
    """Puts block between the README's two result markers."""
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < 0 or end < start or text.count(README_START) != 1:
        raise MeasureError(f"{path}: needs exactly one pair of lines {README_START} and {README_END}")
    return text[:start + len(README_START)] + "\n\n" + block + "\n\n" + text[end:]


def find_row(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise MeasureError(f"the configuration has no row {name}")


class Figures:
    """Draws plots into one folder and keeps the list of files written."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.written = []

    def draw(self, name, function, *arguments):
        path = self.folder / name
        result = function(*arguments, path)
        self.written.append(path)
        return path, result


def curves(root, run, rows, corners, figures):
    """{section: (png, alt text, caption)} of the main curves."""
    found = {}

    # loop gain at the worst margin
    loop = find_row(rows, LOOP_ROW)
    where, value = _measured(loop)
    path, margins = figures.draw("loop_gain.png", plot_loop_gain, run_folder(run, loop, where))
    if abs(margins.pm_deg - value) > 0.01:
        raise MeasureError(
            f"{LOOP_ROW}: the run folder at {where} gives {margins.pm_deg:.4g} deg, the run {value:.4g} deg")
    found["plot_loop_gain"] = (path, "loop gain", (
        f"Loop gain of the {loop.bench} bench at {where_text(where)}, the point of the lowest phase margin "
        f"({value:.4g} deg, crossover at {margins.ugf_hz / 1e6:.3g} MHz)."))

    # rejection and noise at each corner
    psrr = find_row(rows, PSRR_ROW)
    folders = _corner_folders(run, psrr, corners)
    marked = [row for row in rows if row.figure in PSRR_POINTS]
    frequencies = bench.deck_params(root / "benches/psrr.sp", [PSRR_POINTS[row.figure] for row in marked])
    limits = [(frequencies[PSRR_POINTS[row.figure]], row.low) for row in marked]
    path, _ = figures.draw("psrr.png", plot_psrr, folders, limits)
    found["plot_psrr"] = (path, "supply rejection", (
        f"Supply rejection, 20 log10 |v(vin)/v(vout)|, of the {psrr.bench} bench at {_points_text(folders)}. "
        f"The triangles are the limits of {_join(map(row_label, marked))}."))

    noise = find_row(rows, NOISE_ROW)
    folders = _corner_folders(run, noise, corners)
    spot = bench.deck_params(root / "benches/noise.sp", ["f_spot"])["f_spot"]
    path, _ = figures.draw("noise.png", plot_noise, folders, (spot, noise.high))
    found["plot_noise"] = (path, "output noise", (
        f"Output noise density from .noise in the {noise.bench} bench at {_points_text(folders)}. "
        f"The triangle is the limit at {spot / 1e3:g} kHz."))

    # load step and power-up at the worst undershoot
    step = find_row(rows, STEP_ROW)
    where, value = _measured(step)
    folder = run_folder(run, step, where)
    times = bench.deck_params(root / "benches/top.sp", ["tramp", "tstep", "trelease"])
    path, _ = figures.draw("load_step.png", plot_load_step, folder, times)
    found["plot_load_step"] = (path, "load step", (
        f"Load step of the {step.bench} bench at {where_text(where)}, the point of the largest undershoot "
        f"({value:.4g} mV), at the step ({times['tstep'] * 1e6:g} us) and at the release "
        f"({times['trelease'] * 1e6:g} us)."))
    path, _ = figures.draw("power_up.png", plot_power_up, folder, times)
    found["plot_power_up"] = (path, "power-up", (
        f"Power-up in the same run of the {step.bench} bench at {where_text(where)}. The supply ramps "
        f"from 0 V in {times['tramp'] * 1e6:g} us (dotted line)."))
    return found


def model_section(run, rows, figures, base):
    model = find_row(rows, MODEL_ROW)
    if model.worst is None:
        return (f"The model has not been run, so {model.name} has no value ({model.status}) "
                f"and no residuals are plotted.")
    where = model.worst[0]
    folder = run_folder(run, model, where)
    path, _ = figures.draw("model_residuals.png", plot_residuals, read_residuals(folder / "residuals.csv"))
    return image(path, base, "model residuals", (
        f"Model against transistors, model_db - transistor_db from residuals.csv of the {model.bench} bench "
        f"at {where_text(where)}, the worst point of {model.name}. The dashed lines are 3 dB either side."))


def ripple_section(folder_name, folder, figures, base):
    ripple = read_ripple(folder)
    if ripple is None:
        return (f"The supply-ripple record was not run, so there is no {folder_name} "
                f"(`make ripple CORNER=ss` writes it from the model).")
    values, time, vin, vout = ripple
    command = f"make ripple CORNER={values['corner']}" if "corner" in values else "make ripple"
    path, _ = figures.draw("ripple.png", plot_ripple, time, vin, vout)
    lines = [[label, f"{values[name]:.4g} {unit}"] for name, (label, unit) in RIPPLE_FIGURES.items()]
    return (f"The record is simulated on the model by `{command}`, which writes {folder_name}/ripple.csv "
            f"and {folder_name}/figures.txt.\n\n"
            + table(["Figure", "Value"], lines) + "\n\n"
            + image(path, base, "supply ripple", (
                f"Supply-ripple record of the model from `{command}`, the first periods of vin and vout "
                f"and the spectrum of vout over the whole record.")))


def area_sections(sources, cells, core_report, core_command):
    every, drawn = leaf_netlists(sources, cells)
    whole, core = mim_total(every), mim_total(drawn)
    report_path = sources.path("core_run") / "report.json"
    area = figure_of(core_report, "core.area_um2", report_path)
    names = _join(cell["name"] for cell in cells if cell.get("layout"))
    lines = [[f"area of the drawn {names} (core.area_um2, `{core_command}`)", f"{area:,.0f} um2"],
             [f"MIM in the {names}", f"{mim_text(core)}, {mim_area(core):,.0f} um2"],
             ["MIM in the whole regulator",
              f"{mim_text(whole)}, {mim_area(whole):,.0f} um2 ({mim_area(whole) / 1e6:.3f} mm2)"]]
    if "core.wiring_fF" in core_report.get("figures", {}):
        wiring = figure_of(core_report, "core.wiring_fF", report_path)
        lines.append([f"wiring capacitance of the drawn {names} (core.wiring_fF)", f"{wiring:,.0f} fF"])
    source = (f"The MIM capacitors are counted from the netlists in {sources.netlists} "
              f"({', '.join(path.name for path in every)}), W times L times MF for each {MIM_MODEL}.")
    return {"area": table(["Figure", "Value"], lines), "area_source": source}, every


def drawing_sections(plots, netlists, base, plots_name):
    layout = plots / "core_layout.png"
    if layout.exists():
        sections = {"layout": image(layout, base, "core layout",
                                    "The drawn core, plotted from its GDS by `make layout-plot`.")}
    else:
        sections = {"layout": f"The layout plot is missing from {plots_name} (`make layout-plot` draws it)."}
    parts, missing = [], []
    for path in netlists:
        png = plots / f"sch_{path.stem}.png"
        if png.exists():
            parts.append(image(png, base, f"{path.stem} schematic",
                               f"Schematic of {path.stem}, drawn by `make schematic-png`."))
        else:
            missing.append(path.stem)
    if missing:
        parts.append(f"The schematic plots of {_join(missing)} are missing from {plots_name} "
                     f"(`make schematic-png` draws them).")
    sections["schematics"] = "\n\n".join(parts)
    return sections


def readme_block(rows, run_command, commit, verdict, found, base):
    lines = []
    for row in rows:
        worst, where = worst_cells(row)
        lines.append([row_label(row), limit_text(row), worst, where, row.status, row.kind])
    return (f"Written by `make datasheet` from `{run_command}` at commit {commit} (SIGNOFF {verdict}). "
            f"The datasheet, doc/datasheet.md, gives every row at every corner.\n\n"
            + table(["Row", "Limit", "Worst", "Where", "Status", "Netlist"], lines) + "\n\n"
            + "\n\n".join(image(path, base, alt, caption)
                          for path, alt, caption in (found["plot_load_step"], found["plot_loop_gain"])))


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None


def build(sources, commit=None):
    """Writes the datasheet, its plots and the README's results, and returns what it wrote."""
    root = sources.root
    config = load_config(root, sources.config)
    rows, corners = config["rows"], config["corners"]
    run = sources.path("run")
    output, readme = sources.path("output"), sources.path("readme")
    template = read_text(sources.path("template"))
    readme_text = read_text(readme)

    # the run, its inputs and its results
    run_command = f"signoff run {sources.config}"
    core_command = f"signoff run {sources.core_config}"
    report = check_inputs(root, run / "report.json", run_command)
    core_report = check_inputs(root, sources.path("core_run") / "report.json", core_command)
    verdict, core_verdict = report.get("verdict"), core_report.get("verdict")
    if not verdict or not core_verdict:
        raise MeasureError("a report.json has no verdict")
    commit = commit or head_commit(root)
    table_path = run / "spec" / "table.md"
    points = read_values(run / "spec" / "values.csv", rows, corners)
    attach_results(rows, read_table(table_path), points, table_path)
    pending = read_pending(sources.path("pending"))
    sections, netlists = area_sections(sources, config["cells"], core_report, core_command)

    # plots
    figures = Figures(sources.path("plots"))
    found = curves(root, run, rows, corners, figures)
    for name, (path, alt, caption) in found.items():
        sections[name] = image(path, output.parent, alt, caption)
    sections["model"] = model_section(run, rows, figures, output.parent)
    sections["ripple"] = ripple_section(sources.ripple, sources.path("ripple"), figures, output.parent)
    sections |= drawing_sections(figures.folder, netlists, output.parent, sources.plots)

    # tables
    sections["run"] = (f"Every figure below is from `{run_command}` (SIGNOFF {verdict}) and the area from "
                       f"`{core_command}` (SIGNOFF {core_verdict}), both at commit {commit}, whose source files "
                       f"match the inputs recorded by both runs.")
    sections["corners"] = corners_table(corners)
    sections["spec_table"] = spec_table(rows, corners)
    sections["conditions"] = conditions_table(rows)
    sections["netlist_note"] = _netlist_note(rows, config["cells"])
    sections["pending"] = table(["Item", "Reason"], pending)

    # documents
    header = f"<!-- generated by `make datasheet` from {sources.template}: edit the template, not this file -->\n"
    output.write_text(header + fill(template, sections))
    block = readme_block(rows, run_command, commit, verdict, found, readme.parent)
    readme.write_text(replace_block(readme_text, block, readme))
    return figures.written + [output, readme]


def _measured(row):
    if row.worst is None:
        raise MeasureError(f"{row.name} has no value, so its plot cannot be drawn")
    return row.worst


def _corner_folders(run, row, corners):
    """(corner, where, folder) of the row's worst point at each corner."""
    folders = []
    for corner in corners:
        points = corner_points(row, corner["name"])
        if points:
            where, _ = worst_point(row, points)
            folders.append((corner["name"], where, run_folder(run, row, where)))
    if not folders:
        raise MeasureError(f"{row.name} has no values, so its plot cannot be drawn")
    return folders


def _points_text(folders):
    return ", ".join(f"{corner} ({where_text(where).split(', ', 1)[1]})" if " " in where else corner
                     for corner, where, _ in folders)


def _netlist_note(rows, cells):
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    plain = [cell["name"] for cell in cells if not cell.get("layout")]
    models = [row.name for row in rows if row.kind == "model"]
    text = []
    if drawn and plain:
        schematics = "its schematic" if len(plain) == 1 else "their schematics"
        text.append(f"signoff labels a row \"on the schematic\" whenever any cell is simulated from its "
                    f"schematic. In this run {_join(drawn)} is simulated from its drawn layout, extracted, and "
                    f"{_join(plain)} from {schematics}, which the Netlist column says.")
    if len(models) == 1:
        text.append(f"The row {models[0]} comes from the model bench.")
    elif models:
        text.append(f"The rows {_join(models)} come from the model bench.")
    return " ".join(text)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        written = build(Sources(root=Path(arguments.root)))
    except (MeasureError, OSError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
