"""Table of the headroom bench's runs: python3 -m measure.headroom RUNS CONFIG."""

import pathlib
import re
import sys
import tomllib

from measure import checks
from measure.bench import deck_params
from measure.errors import MeasureError

FIGURE = re.compile(r"headroom_(\w+) = (\S+)")


def read_run(folder):
    """(supply, load, {device: headroom}) of one run folder, devices in the order printed."""
    log = pathlib.Path(folder) / "run.log"
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    devices = {}
    for line in log.read_text().splitlines():
        line = line.strip()
        if line.lower().startswith("error"):
            raise MeasureError(f"{log}: ngspice says {line!r}")
        if not line.startswith("headroom_"):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise MeasureError(f"{log}: cannot read the line {line!r}")
        if match[1] in devices:
            raise MeasureError(f"{log} gives headroom_{match[1]} twice")
        try:
            devices[match[1]] = checks.number(f"{log}: headroom_{match[1]}", float(match[2]))
        except ValueError:
            raise MeasureError(f"{log}: cannot read the line {line!r}") from None
    if not devices:
        raise MeasureError(f"{log} has no headroom figures")
    params = deck_params(pathlib.Path(folder) / "run.sp", ["vdd", "iload"])
    return params["vdd"], params["iload"], devices


def corner_of(name, corners):
    """The corner whose name starts the run folder's name."""
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not found:
        raise MeasureError(f"run {name} belongs to none of the corners {', '.join(corners)}")
    return max(found, key=len)


def table(runs, config):
    """Markdown table of every run under runs, in the configuration's corner order, in V."""
    corners = [corner["name"] for corner in tomllib.loads(pathlib.Path(config).read_text())["corner"]]
    rows = []
    for folder in sorted(path for path in pathlib.Path(runs).iterdir() if path.is_dir()):
        corner = corner_of(folder.name, corners)
        supply, load, devices = read_run(folder)
        rows.append((corners.index(corner), load, corner, supply, devices))
    if not rows:
        raise MeasureError(f"{runs} holds no runs")

    first, names = rows[0][2], list(rows[0][4])
    for _, _, corner, _, devices in rows:
        if list(devices) != names:
            raise MeasureError(f"the runs give different devices: {', '.join(names)} at {first}, "
                               f"{', '.join(devices)} at {corner}")
    lines = ["| Corner | Load | Supply | " + " | ".join(names) + " |", "|---" * (len(names) + 3) + "|"]
    for _, load, corner, supply, devices in sorted(rows, key=lambda row: row[:2]):
        values = " | ".join(f"{devices[name]:.3f}" for name in names)
        lines.append(f"| {corner} | {load * 1e3:g} mA | {supply:g} V | {values} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.headroom RUNS CONFIG", file=sys.stderr)
        return 2
    try:
        print(table(*argv), end="")
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
