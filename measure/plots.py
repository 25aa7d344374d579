"""Draws the supply-event waveforms of the datasheet from the supply bench of a sign-off run."""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from measure import bench
from measure.errors import MeasureError
from measure.spicedata import read_wrdata

PLOT_WIDTH = 7.5
EVENT_TIMES = ["tup", "tdown", "tmove", "tline", "tdip", "tdip_edge", "tdip_hold", "tbrown", "tbrown_edge",
               "tbrown_hold", "tstop"]


def supply_folder(run, corner, iload, cload):
    """The supply bench's folder of a run at one corner and load."""
    folder = Path(run) / "spec" / "supply" / f"{corner}_cload_{cload}_iload_{iload}"
    if not (folder / "supply.dat").is_file():
        raise MeasureError(f"{folder}: no supply.dat")
    return folder


def read_supply(folder):
    data = read_wrdata(Path(folder) / "supply.dat")
    for name in ("time", "v(vout)", "v(vin)"):
        if name not in data:
            raise MeasureError(f"{folder}/supply.dat: no vector {name}")
    return data["time"], data["v(vin)"], data["v(vout)"]


def event_windows(times):
    """(title, start, stop) of each panel, in seconds."""
    dip_return = times["tdip"] + times["tdip_edge"] + times["tdip_hold"]
    brown_return = times["tbrown"] + 2 * times["tbrown_edge"] + times["tbrown_hold"]
    return [("supply up, 100 ns", times["tup"] - 1e-6, times["tup"] + 5e-6),
            ("supply down, 100 ns", times["tdown"] - 1e-6, times["tdown"] + 5e-6),
            ("dip to 1.2 V", times["tdip"] - 1e-6, dip_return + 6e-6),
            ("brown-out restart", brown_return - 3e-6, brown_return + 15e-6)]


def plot_supply_events(step, restart, times, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(PLOT_WIDTH, 5.6))
    windows = event_windows(times)
    for axis, (title, start, stop), record in zip(axes.flat, windows, [step, step, step, restart]):
        time, vin, vout = record
        near = (time >= start) & (time <= stop)
        if np.count_nonzero(near) < 10:
            raise MeasureError(f"{title}: fewer than 10 points between {start * 1e6:g} us and {stop * 1e6:g} us")
        shown = (time[near] - start) * 1e6
        axis.plot(shown, vin[near], color="gray", linewidth=0.8, label="vin")
        axis.plot(shown, vout[near], label="vout")
        axis.set(title=title, xlabel="time (us)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set(ylabel="V")
    axes[1][0].set(ylabel="V")
    axes[0][0].legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def worst_settle(run):
    """(corner, iload, cload, value) of the largest settle figure in the run's table of values."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no table of values")
    worst = None
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != "settle":
                continue
            value = float(record["value"])
            if worst is None or value > worst[3]:
                corner, *pairs = record["where"].split()
                condition = dict(pair.split("=", 1) for pair in pairs)
                if not {"iload", "cload"} <= condition.keys():
                    raise MeasureError(f"{path}: settle row without its load: {record['where']}")
                worst = (corner, condition["iload"], condition["cload"], value)
    if worst is None:
        raise MeasureError(f"{path}: no settle row")
    return worst


def plot_settle(record, times, where, path):
    """vout about its final level after the edge whose settle distance is largest."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, _, vout = record
    distances = {}
    for name, (edge, following) in bench.settle_edges(times).items():
        distances[name] = (*bench.edge_settle(time, vout, edge, following), edge)
    name = max(distances, key=lambda key: distances[key][0])
    distance, final, edge = distances[name]
    near = (time >= edge - 1e-6) & (time <= edge + bench.LINE_WINDOW + 2e-6)
    if np.count_nonzero(near) < 10:
        raise MeasureError(f"fewer than 10 points about the edge at {edge * 1e6:g} us")
    titles = {"up": "rising supply edge", "dn": "falling supply edge", "dip": "return from the dip"}

    figure, axis = plt.subplots(figsize=(PLOT_WIDTH, 3.2))
    axis.axvspan(bench.SETTLE_START * 1e6, bench.LINE_WINDOW * 1e6, color="gray", alpha=0.12)
    axis.plot((time[near] - edge) * 1e6, (vout[near] - final) * 1e3)
    for limit in (-5, 5):
        axis.axhline(limit, color="gray", linestyle="--", linewidth=0.8)
    axis.set(xlabel="time after the edge (us)", ylabel="vout - final (mV)", ylim=(-30, 30),
             title=f"{titles[name]}, {where}: {distance * 1e3:.2f} mV from 2 us to 10 us")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff run of signoff/donreg.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default="doc/plots/supply_events.png")
    parser.add_argument("--settle-output", help="also draw the edge of the largest settle figure")
    arguments = parser.parse_args(argv)
    try:
        times = bench.deck_params("benches/supply.sp", EVENT_TIMES)
        step = read_supply(supply_folder(arguments.run, arguments.corner, "5m", "50p"))
        restart = read_supply(supply_folder(arguments.run, arguments.corner, "0.1m", "50p"))
        plot_supply_events(step, restart, times, arguments.output)
        if arguments.settle_output:
            corner, iload, cload, _ = worst_settle(arguments.run)
            record = read_supply(supply_folder(arguments.run, corner, iload, cload))
            where = f"{corner} iload={iload} cload={cload}"
            plot_settle(record, times, where, arguments.settle_output)
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    if arguments.settle_output:
        print(f"wrote {arguments.settle_output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
