"""Draws the supply-event waveforms of the datasheet from the supply bench of a sign-off run."""
import argparse
import sys
from pathlib import Path

import numpy as np

from measure import bench
from measure.errors import MeasureError
from measure.spicedata import read_wrdata

PLOT_WIDTH = 7.5
EVENT_TIMES = ["tup", "tdown", "tline", "tdip", "tdip_edge", "tdip_hold", "tbrown", "tbrown_edge",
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


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff run of signoff/donreg.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default="doc/plots/supply_events.png")
    arguments = parser.parse_args(argv)
    try:
        times = bench.deck_params("benches/supply.sp", EVENT_TIMES)
        step = read_supply(supply_folder(arguments.run, arguments.corner, "5m", "50p"))
        restart = read_supply(supply_folder(arguments.run, arguments.corner, "0.1m", "50p"))
        plot_supply_events(step, restart, times, arguments.output)
    except (MeasureError, OSError) as error:
        print(f"error: plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
