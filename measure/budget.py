"""Settle budget of one budget run: python3 -m measure.budget, in $SIGNOFF_DIR."""

import sys

import numpy as np

from measure import transient
from measure.bench import LINE_WINDOW, SETTLE_START, SETTLED_SPAN, deck_params, run_folder, settle_edges
from measure.errors import MeasureError
from measure.spicedata import read_wrdata

CURRENTS = ("feed_forward", "pull_up", "floor", "source")
LINES = ("vbn", "vbp", "vbc", "vsh", "vg")


def distances(time, columns, edge, following):
    """Largest distance of each column from its final level, from 2 us to 10 us after the edge.

    settle_edges has already checked that the window ends before the span of the final level.
    """
    stop = edge + LINE_WINDOW
    found = {}
    for name, value in columns.items():
        final = transient.settled_before(time, value, following, SETTLED_SPAN)
        found[name] = transient.settle_distance(time, value, edge + SETTLE_START, stop, final)
    return found


def in_dip(time, columns, times):
    """Largest distance of each line from its level before the dip, up to the end of the dip's return.

    vbp is taken as its distance from vin, the gate-source voltage of M_B2, since it follows vin by design.
    """
    start = times["tdip"]
    stop = start + 2 * times["tdip_edge"] + times["tdip_hold"]
    found = {}
    for name in LINES:
        value = columns["v(vin)"] - columns[name] if name == "vbp" else columns[name]
        before = transient.settled_before(time, value, start, SETTLED_SPAN)
        found[name] = transient.settle_distance(time, value, start, stop, before)
    return found


def from_lines(time, columns, times):
    """Largest difference of vout from that of the deck's frozen regulator after the dip's return.

    The frozen regulator's core keeps its lines from SETTLE_START after the return on.
    """
    edge = settle_edges(times)["dip"][0]
    start, stop = edge + SETTLE_START, edge + LINE_WINDOW
    difference = columns["v(vout)"] - columns["v(vout_frozen)"]
    return transient.settle_distance(time, difference, start, stop, 0.0)


def budget(path, deck):
    times = deck_params(deck, ["tup", "tdown", "tmove", "tdip", "tdip_edge", "tdip_hold", "tbrown"])
    data = read_wrdata(path)
    names = ("v(vout)", "v(vout_frozen)", "v(vin)") + CURRENTS + LINES
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    time = data["time"]
    columns = {name: np.real(data[name]) for name in names}
    figures = {}
    for event, (edge, following) in settle_edges(times).items():
        found = distances(time, columns, edge, following)
        figures[f"vout_{event}_mv"] = found["v(vout)"] * 1e3
        figures |= {f"{name}_{event}_ua": found[name] * 1e6 for name in CURRENTS}
        figures |= {f"{name}_{event}_mv": found[name] * 1e3 for name in LINES}
    figures |= {f"{name}_in_dip_mv": value * 1e3 for name, value in in_dip(time, columns, times).items()}
    figures["vout_from_lines_mv"] = from_lines(time, columns, times) * 1e3
    return figures


def main(argv):
    if argv:
        print("usage: python3 -m measure.budget, in the run folder given by SIGNOFF_DIR",
              file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        figures = budget(folder / "budget.dat", "benches/budget.sp")
    except (MeasureError, OSError) as error:
        print(f"error: budget: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
