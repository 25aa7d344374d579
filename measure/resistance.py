"""Resistance of the drawn core's wires: python -m measure.resistance export GDS NETS, then solve NETS.

export needs KLayout's module and solve needs SciPy, so the two may run in different interpreters.
"""

import json
import sys

import numpy as np

from measure.errors import MeasureError

SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
METALS = ["met1", "met2", "met3", "met4", "met5"]
VIAS = ["via1", "via2", "via3", "via4"]
STEP = 0.05

# a point on the met3 line of each net
PROBES = {
    "gate": (66.38, 150.0),
    "vsense": (98.18, 150.0),
    "a": (78.23, 150.0),
    "ul": (67.83, 150.0),
    "cm_top": (93.43, 133.0),
    "vout": (96.03, 125.0),
    "vin": (64.73, 150.0),
}

# pass units: first centre, pitch, and the gate fingers at L 0.15 um, which the kit's generator
# contacts alternately on the band under the unit (even) and over it (odd)
PASS_X, PASS_Y, PITCH_X, PITCH_Y = 30.66, 136.9, 3.06, 6.66
FINGERS = [(-0.72, -2.75), (-0.24, 2.75), (0.24, -2.75), (0.72, 2.75)]


def export(gds, output):
    """Shapes of the nets of PROBES in a flattened copy of gds, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(-1, True)
    unit = layout.dbu
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(68 + k, 20), name) for k, name in enumerate(METALS)}
    cuts = {name: extractor.make_layer(layout.layer(68 + k, 44), name) for k, name in enumerate(VIAS)}
    capm = extractor.make_layer(layout.layer(89, 44), "capm")

    # a via3 on capm is a top-plate contact and must not join the bottom plate's met3
    plate_cuts = cuts["via3"] & capm
    cuts["via3"] = cuts["via3"] - capm
    extractor.register(plate_cuts, "via3_plate")
    extractor.register(cuts["via3"], "via3_metal")
    for region in list(layers.values()) + list(cuts.values()) + [capm, plate_cuts]:
        extractor.connect(region)
    for k, via in enumerate(VIAS):
        extractor.connect(layers[METALS[k]], cuts[via])
        extractor.connect(cuts[via], layers[METALS[k + 1]])
    extractor.connect(capm, plate_cuts)
    extractor.connect(plate_cuts, layers["met4"])
    extractor.extract_netlist()

    nets = {}
    for name, (x, y) in PROBES.items():
        net = extractor.probe_net(layers["met3"], db.DPoint(x, y))
        if net is None:
            raise MeasureError(f"no met3 of {name} at {x}, {y}")
        shapes = {}
        for metal, region in layers.items():
            boxes = []
            for polygon in extractor.shapes_of_net(net, region, True).merged().each():
                for piece in polygon.decompose_trapezoids():
                    box = piece.bbox()
                    boxes.append([box.left * unit, box.bottom * unit, box.right * unit, box.top * unit])
            shapes[metal] = boxes
        for via, region in cuts.items():
            centres = (polygon.bbox().center() for polygon in extractor.shapes_of_net(net, region, True).each())
            shapes[via] = [[centre.x * unit, centre.y * unit] for centre in centres]
        nets[name] = shapes
    with open(output, "w") as stream:
        json.dump(nets, stream)


class Net:
    """One net's shapes within window (x1, y1, x2, y2) as a conductance matrix: the metal cut into
    square cells of side step, and each via cut joining the cells above and below it."""

    def __init__(self, shapes, window, step=STEP):
        import scipy.sparse as sparse

        self.shapes = shapes
        self.step = step
        self.x0, self.y0 = window[0], window[1]
        columns = int(round((window[2] - window[0]) / step))
        rows = int(round((window[3] - window[1]) / step))
        self.index = {}
        count = 0
        first, second, values = [], [], []
        for metal in METALS:
            filled = np.zeros((columns, rows), bool)
            for x1, y1, x2, y2 in shapes.get(metal, []):
                i1, i2 = self._span(x1, x2, self.x0, columns)
                j1, j2 = self._span(y1, y2, self.y0, rows)
                if i1 <= i2 and j1 <= j2:
                    filled[i1:i2 + 1, j1:j2 + 1] = True
            index = -np.ones((columns, rows), np.int64)
            index[filled] = np.arange(count, count + filled.sum())
            count += int(filled.sum())
            self.index[metal] = index
            for near, far in ((index[:-1, :], index[1:, :]), (index[:, :-1], index[:, 1:])):
                joined = (near >= 0) & (far >= 0)
                first.append(near[joined])
                second.append(far[joined])
                values.append(np.full(joined.sum(), 1.0 / SHEET[metal]))
        self.placed = {}
        for k, via in enumerate(VIAS):
            placed = 0
            for x, y in shapes.get(via, []):
                below = self.node(METALS[k], x, y)
                above = self.node(METALS[k + 1], x, y)
                if below is None or above is None:
                    continue
                first.append(np.array([below]))
                second.append(np.array([above]))
                values.append(np.array([1.0 / CUT[via]]))
                placed += 1
            self.placed[via] = placed
        if not count:
            raise MeasureError("no metal of the net in the window")
        links = sparse.coo_matrix((np.concatenate(values), (np.concatenate(first), np.concatenate(second))),
                                  shape=(count, count))
        links = links + links.T
        self.matrix = (sparse.diags(np.asarray(links.sum(axis=1)).ravel()) - links).tocsc()
        self.count = count

    def _span(self, low, high, origin, size):
        """Cells whose centres lie from low to high."""
        first = int(np.ceil((low - origin) / self.step - 0.5 - 1e-9))
        last = int(np.floor((high - origin) / self.step - 0.5 + 1e-9))
        return max(first, 0), min(last, size - 1)

    def node(self, metal, x, y, reach=3):
        """The filled cell of metal nearest to x y, within reach cells."""
        index = self.index[metal]
        i = int(np.floor((x - self.x0) / self.step))
        j = int(np.floor((y - self.y0) / self.step))
        best = None
        for di in range(-reach, reach + 1):
            for dj in range(-reach, reach + 1):
                ii, jj = i + di, j + dj
                if 0 <= ii < index.shape[0] and 0 <= jj < index.shape[1] and index[ii, jj] >= 0:
                    distance = di * di + dj * dj
                    if best is None or distance < best[0]:
                        best = (distance, int(index[ii, jj]))
        return None if best is None else best[1]

    def area(self, metal, x1, y1, x2, y2):
        i1, i2 = self._span(x1, x2, self.x0, self.index[metal].shape[0])
        j1, j2 = self._span(y1, y2, self.y0, self.index[metal].shape[1])
        cells = self.index[metal][i1:i2 + 1, j1:j2 + 1]
        return cells[cells >= 0].ravel()

    def cuts(self, via, x1, y1, x2, y2, expected=None):
        """Cut centres of via in a window; a count other than expected means the drawing moved."""
        found = [(x, y) for x, y in self.shapes.get(via, []) if x1 <= x <= x2 and y1 <= y <= y2]
        if expected is not None and len(found) != expected:
            raise MeasureError(f"{len(found)} {via} cuts at {x1}, {y1} to {x2}, {y2}, not {expected}")
        return found

    def at(self, metal, points):
        nodes = [self.node(metal, x, y) for x, y in points]
        if None in nodes:
            raise MeasureError(f"no {metal} under a terminal")
        return nodes

    def solve(self, ground, loads):
        """Drop at every node for each load, a list of (node, current) drawn from the net,
        with the ground nodes held at 0 V. One column for each load."""
        import scipy.sparse.linalg as linalg

        ground = np.unique(np.asarray(ground, np.int64))
        if not len(ground):
            raise MeasureError("no ground terminal")
        free = np.setdiff1d(np.arange(self.count), ground)
        position = -np.ones(self.count, np.int64)
        position[free] = np.arange(len(free))
        factors = linalg.splu(self.matrix[free][:, free].tocsc())
        currents = np.zeros((len(free), len(loads)))
        for column, load in enumerate(loads):
            for node, current in load:
                if position[node] < 0:
                    raise MeasureError("a load sits on a ground terminal")
                currents[position[node], column] += current
        drops = np.zeros((self.count, len(loads)))
        drops[free] = factors.solve(currents)
        return drops


def uniform(groups, total=1.0):
    """Equal currents into each group of nodes, and equal shares within a group."""
    share = total / len(groups)
    return [(node, share / len(group)) for group in groups for node in group]


def mean_drop(drops, column, groups):
    return float(np.mean([drops[group, column].mean() for group in groups]))


def gate_bus(shapes):
    """From the M_CN drain track on the right gate line to the pass gates."""
    net = Net(shapes, (24.0, 98.0, 78.0, 210.0))
    source = net.cuts("via2", 75.3, 108.7, 76.4, 111.2, expected=10)
    ground = np.concatenate([net.area("met3", x - 0.1, y - 0.1, x + 0.1, y + 0.1) for x, y in source])
    units = [(column, row) for row in range(10) for column in range(10)]
    gates = {}
    for column, row in units:
        x = PASS_X + column * PITCH_X
        y = PASS_Y + row * PITCH_Y
        gates[column, row] = net.at("met1", [(x + dx, y + dy) for dx, dy in FINGERS])
    groups = [gates[unit] for unit in units]
    drops = net.solve(ground, [uniform(groups)] + [uniform([group]) for group in groups])
    alone = {unit: float(drops[gates[unit], 1 + k].mean()) for k, unit in enumerate(units)}
    nearest = min(units, key=alone.get)
    farthest = max(units, key=alone.get)
    bridge = net.cuts("via3", 60.0, 114.0, 80.0, 116.0, expected=5)
    across = drops[net.node("met3", 66.38, 115.05), 0] - drops[net.node("met3", 75.83, 115.05), 0]
    return {
        "gate bus, 100 pass units drawing equal currents": mean_drop(drops, 0, groups),
        f"gate bus, nearest unit alone (row {nearest[1]}, column {nearest[0]})": alone[nearest],
        f"gate bus, farthest unit alone (row {farthest[1]}, column {farthest[0]})": alone[farthest],
        f"gate bridge over the spine ({len(bridge)} via3 cuts), all units drawing": float(across),
    }


def rm_feed(gate, cm_top):
    """From the M_CN drain track to R_M's lower terminal, and from its upper one to the C_M top plate."""
    net = Net(gate, (70.0, 98.0, 104.0, 135.0))
    source = net.cuts("via2", 75.3, 108.7, 76.4, 111.2, expected=10)
    ground = np.concatenate([net.area("met3", x - 0.1, y - 0.1, x + 0.1, y + 0.1) for x, y in source])
    lower = net.at("met1", net.cuts("via1", 100.6, 128.3, 102.3, 130.3, expected=10))
    drops = net.solve(ground, [uniform([lower])])
    lower_side = float(drops[lower, 0].mean())

    net = Net(cm_top, (90.0, 128.0, 120.0, 140.0))
    upper = net.at("met1", net.cuts("via1", 100.6, 132.3, 102.3, 134.3, expected=10))
    plate = net.area("met4", 99.825, 134.7, 99.95, 136.7)
    drops = net.solve(plate, [uniform([upper])])
    upper_side = float(drops[upper, 0].mean())
    return {
        "R_M feed, lower end": lower_side,
        "R_M feed, upper end to the C_M top plate": upper_side,
        "R_M feed, both ends": lower_side + upper_side,
    }


def sense(shapes):
    """From the vsense pin to the sources of M_EA1 to M_EA4, a quarter each, and to M_FL's source."""
    net = Net(shapes, (55.0, 48.0, 170.0, 212.0))
    pin = net.area("met3", 96.93, 128.2, 99.43, 134.2)
    sources = [net.at("met1", net.cuts("via1", x - 0.3, 177.0, x + 0.3, 185.0, expected=19))
               for x in (105.985, 110.385, 123.585, 127.985)]
    floor = net.at("met1", net.cuts("via1", 61.9, 125.5, 62.4, 127.0, expected=3))
    drops = net.solve(pin, [uniform(sources), uniform([floor])])
    return {
        "vsense trace, pin to the four M_EA sources": mean_drop(drops, 0, sources),
        "M_FL source, from the vsense pin": float(drops[floor, 1].mean()),
    }


def floor_drain(shapes):
    """From M_FL's drain to the M_CN source track on the right a line."""
    net = Net(shapes, (55.0, 100.0, 110.0, 132.0))
    track = net.cuts("via2", 77.7, 106.0, 78.8, 108.6, expected=10)
    ground = np.concatenate([net.area("met3", x - 0.1, y - 0.1, x + 0.1, y + 0.1) for x, y in track])
    drain = net.at("met1", net.cuts("via1", 60.0, 127.0, 65.0, 129.5, expected=3))
    drops = net.solve(ground, [uniform([drain])])
    return {"M_FL drain, to the M_CN source track on node a": float(drops[drain, 0].mean())}


def limiter(shapes):
    """From the source of M_UO to the drains of the ten M_UL units."""
    net = Net(shapes, (24.0, 105.0, 70.0, 206.0))
    source = net.at("met1", net.cuts("via1", 60.0, 111.0, 64.0, 117.0, expected=14))
    units = [net.at("met1", net.cuts("via1", x - 1.0, 200.0, x + 1.0, 204.0, expected=12))
             for x in (PASS_X + column * PITCH_X for column in range(10))]
    drops = net.solve(source, [uniform(units)] + [uniform([unit]) for unit in units])
    alone = [float(drops[unit, 1 + k].mean()) for k, unit in enumerate(units)]
    line = drops[net.node("met3", 67.83, 202.2), 0] - drops[net.node("met3", 67.83, 116.0), 0]
    return {
        "M_UL drains, ten units drawing equal currents": mean_drop(drops, 0, units),
        "M_UL drains, nearest unit alone": min(alone),
        "M_UL drains, farthest unit alone": max(alone),
        "ul line, M_UO track to the met4 band": float(line),
    }


def output(shapes):
    """From the vout bar of the pass array, under its via3, to the load point on met4."""
    net = Net(shapes, (50.0, 120.0, 100.0, 136.0))
    pin = net.area("met4", 95.53, 128.2, 96.53, 134.2)
    bar = net.area("met3", 53.83, 128.3, 59.63, 134.1)
    drops = net.solve(pin, [uniform([bar])])
    return {"vout, bar to the load point": float(drops[bar, 0].mean())}


def vin_kelvin(shapes):
    """From the vin pin to the sources of M_B2, over the met4 line that bypasses the vin bar."""
    net = Net(shapes, (0.0, 24.0, 70.0, 210.0))
    pin = net.area("met3", 0.5, 206.2, 2.5, 209.5)
    net.cuts("via3", 0.5, 206.2, 2.5, 209.5, expected=28)
    net.cuts("via3", 64.23, 206.2, 65.23, 209.5, expected=14)
    strips = [net.at("met1", net.cuts("via1", x - 0.3, y - 1.9, x + 0.3, y - 0.1, expected=5))
              for y in (30.65, 38.65, 46.65, 54.65) for x in (15.44, 24.02, 32.6, 41.18, 49.76, 58.34)]
    drops = net.solve(pin, [uniform(strips)])
    return {"vin, pin to the M_B2 sources, 24 strips drawing equal currents": mean_drop(drops, 0, strips)}


def solve(path):
    with open(path) as stream:
        nets = json.load(stream)
    figures = {}
    figures.update(gate_bus(nets["gate"]))
    figures.update(rm_feed(nets["gate"], nets["cm_top"]))
    figures.update(sense(nets["vsense"]))
    figures.update(floor_drain(nets["a"]))
    figures.update(limiter(nets["ul"]))
    figures.update(output(nets["vout"]))
    figures.update(vin_kelvin(nets["vin"]))
    return figures


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "export":
        export(arguments[1], arguments[2])
    elif len(arguments) == 2 and arguments[0] == "solve":
        for name, value in solve(arguments[1]).items():
            print(f"{name:62s} {value:6.2f} ohm")
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"error: {error}")
