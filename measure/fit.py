import numpy as np
from scipy.optimize import least_squares

from measure import checks
from measure.errors import MeasureError

# small-signal elements of the regulator model, as in model/donreg.va
#   node a: drains of M_EA and the floor M_FL, source of M_CN
#   node gate: pass gate, node cm: between R_M and C_M
#   node bc: vbc at the gates of M_CN and M_FF, fed from the vbc chain and coupled by M_CN's capacitances
#   node s2: C_FF from vin, source of the cascode M_FF, whose gate is vbc, and drain of M_FS
#   node fc: between R_FC and C_FC, the shunt of the vbc line
#   inputs: sense (vsense, vout once the loop is closed), vin, vg, vbn, vbp
# each element: kind, parameter, node p, node q, and for a vccs its controlling pair;
# a vccs drives parameter * (V(c+) - V(c-)) from p to q inside the element
ELEMENTS = (
    ("vccs", "gm_ea", "sense", "a", ("sense", "vg")),
    ("vccs", "gm_eu", "sense", "0", ("sense", "vg")),
    ("vccs", "gm_fl", "sense", "a", ("sense", "gate")),
    ("vccs", "gm_cn", "gate", "a", ("bc", "a")),
    ("g", "gds_cn", "gate", "a"),
    ("vccs", "gm_b1", "a", "0", ("vbn", "0")),
    ("g", "g_a", "a", "0"),
    ("c", "c_a", "a", "0"),
    ("c", "c_c", "a", "sense"),
    ("g", "g_gv", "gate", "vin"),
    ("c", "c_gv", "gate", "vin"),
    ("c", "c_ff", "s2", "vin"),
    ("c", "c_s2", "s2", "0"),
    ("vccs", "gm_ff", "gate", "s2", ("bc", "s2")),
    ("g", "gds_ff", "gate", "s2"),
    ("vccs", "gm_fs", "s2", "0", ("vbn", "0")),
    ("c", "c_g0", "gate", "0"),
    ("c", "c_gd", "gate", "out"),
    ("r", "r_m", "gate", "cm"),
    ("c", "c_m", "cm", "sense"),
    ("vccs", "gm_b2", "vin", "gate", ("vin", "vbp")),
    ("g", "g_bc", "bc", "0"),
    ("c", "c_bc", "bc", "0"),
    ("r", "r_fc", "bc", "fc"),
    ("c", "c_fc", "fc", "0"),
    ("c", "c_ca", "bc", "a"),
    ("c", "c_cg", "bc", "gate"),
    ("vccs", "g_ci", "vin", "bc", ("vin", "0")),
    ("vccs", "gm_p", "vin", "out", ("vin", "gate")),
    ("g", "gds_p", "vin", "out"),
    ("vccs", "gm_b3", "out", "0", ("vbn", "0")),
    ("g", "g_o", "out", "0"),
    ("c", "c_o", "out", "0"),
    ("c", "c_ov", "out", "vin"),
    ("c", "cload", "out", "0"),
)
UNKNOWN = ("a", "gate", "cm", "bc", "out", "s2", "fc")

# starting point of the fit, from the design's currents and capacitors
START = {
    "gm_ea": 2e-4, "gm_cn": 4e-4, "gds_cn": 4e-6, "gm_b1": 2e-4, "g_a": 2e-6, "c_a": 0.3e-12,
    "c_c": 11e-12, "g_gv": 1e-7, "c_gv": 3e-12, "c_g0": 0.5e-12, "c_gd": 0.8e-12, "r_m": 800.0,
    "c_m": 9e-12, "gm_b2": 1e-4, "g_bc": 3e-5, "c_bc": 0.3e-12, "c_ca": 50e-15, "c_cg": 20e-15,
    "g_ci": 1e-6, "gm_p": 0.05, "gds_p": 3e-3, "gm_b3": 1e-4, "g_o": 2e-4, "c_o": 3e-12,
    "c_ov": 2e-12, "c_ff": 10.9e-12, "c_s2": 1e-12, "gm_ff": 1e-4, "gds_ff": 1e-6, "gm_fs": 5e-5,
    "gm_eu": 5e-5, "gm_fl": 1e-5, "r_fc": 89e3, "c_fc": 0.9e-12,
}
FITTED = tuple(START)

# the reference and bias lines of their sources, see line()
LINES = ("vg", "vbn", "vbp", "ref")
LINE_Q = (0.1, 0.3, 0.5, 0.7, 1.0, 1.5, 2.5)
LINE_FLOOR = 0.01
LINE_HOLD = 0.3


def solve(params, frequency, known, closed=False, load=None, currents=None):
    """Node voltages of the model for given input voltages (arrays over frequency).

    known maps input nodes to their voltages; with closed, the sense node is vout.
    load is the current drawn from vout, and currents maps other unknown nodes to
    the current drawn from them. Returns a dict of complex arrays for the unknown
    nodes.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    unknown = UNKNOWN
    index = {name: k for k, name in enumerate(unknown)}
    count = len(unknown)
    matrix = np.zeros((frequency.size, count, count), dtype=complex)
    rhs = np.zeros((frequency.size, count), dtype=complex)

    def node(name):
        return "out" if closed and name == "sense" else name

    def value(name):
        if name == "0":
            return 0.0
        if name not in known:
            raise MeasureError(f"no voltage given for input node {name}")
        return np.broadcast_to(known[name], frequency.shape)

    # current leaving node p through admittance y times V(c)
    def stamp(p, y, c, sign):
        if p == "0" or p not in index:
            return
        if c in index:
            matrix[:, index[p], index[c]] += sign * y
        elif c != "0":
            rhs[:, index[p]] -= sign * y * value(c)

    for element in ELEMENTS:
        kind, name, p, q = element[:4]
        p, q = node(p), node(q)
        if name not in params:
            raise MeasureError(f"model parameter {name} is missing")
        x = params[name]
        if kind == "vccs":
            plus, minus = (node(n) for n in element[4])
            for terminal, sign in ((p, 1), (q, -1)):
                stamp(terminal, x, plus, sign)
                stamp(terminal, x, minus, -sign)
            continue
        if kind == "r":
            y = np.full_like(s, 1.0 / x)
        else:
            y = (s * x if kind == "c" else x) * np.ones_like(s)
        for a, b in ((p, q), (q, p)):
            stamp(a, y, a, 1)
            stamp(a, y, b, -1)

    drawn = dict(currents or {})
    if load is not None:
        drawn["out"] = load
    for name, value in drawn.items():
        rhs[:, index[name]] -= np.broadcast_to(value, frequency.shape)
    voltages = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return {name: voltages[:, k] for name, k in index.items()}


def current(params, frequency, known, voltages, node):
    """Current that leaves a known node into the model's elements."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)

    def voltage(name):
        if name == "0":
            return 0.0
        return voltages[name] if name in voltages else known[name]

    total = np.zeros_like(s)
    for element in ELEMENTS:
        kind, name, p, q = element[:4]
        if node not in (p, q):
            continue
        sign = 1 if node == p else -1
        x = params[name]
        if kind == "vccs":
            plus, minus = element[4]
            total = total + sign * x * (voltage(plus) - voltage(minus))
        else:
            y = {"g": lambda: x, "c": lambda: s * x, "r": lambda: 1.0 / x}[kind]()
            other = q if node == p else p
            total = total + y * (voltage(node) - voltage(other))
    return total


LINE_GAINS = ("kinf", "r1", "tau1", "r2", "r3", "tau2", "q2")


def _line_scale(response):
    """|response|, raised to LINE_FLOOR of its peak where it is smaller."""
    magnitude = np.abs(response)
    return np.maximum(magnitude, LINE_FLOOR * magnitude.max())


def _line_basis(s, tau1, tau2, q2):
    pair = 1 + s * tau2 / q2 + (s * tau2) ** 2
    return np.stack([np.ones_like(s), 1 / (1 + s * tau1), 1 / pair, s * tau2 / pair], axis=1)


def line(frequency, k_inf, r1, tau1, r2, r3, tau2, q2):
    """k_inf + r1 / (1 + s tau1) + (r2 + r3 s tau2) / (1 + s tau2 / q2 + (s tau2)^2)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return _line_basis(s, tau1, tau2, q2) @ np.array([k_inf, r1, r2, r3], dtype=complex)


def fit_line(frequency, response):
    """Fit of a measured ratio by a real pole and a pole pair, as in line().

    The pair covers two real poles as well (q2 below one half) and the bias loops'
    own resonance. The time constants and q2 are searched on a grid and then refined,
    the gains are linear least squares at each point. The error is taken relative to
    the response's own size, or to LINE_FLOOR of its peak where it is smaller. Returns
    (k_inf, r1, tau1, r2, r3, tau2, q2) and the worst relative error.
    """
    from scipy.optimize import least_squares

    frequency = checks.axis("frequency", frequency, positive=True)
    response = checks.trace("response", response, frequency.size)
    if np.any(response == 0):
        raise MeasureError("line response is zero at some frequency")
    s = 2j * np.pi * frequency

    # points far below the line's own peak hardly reach the output, so their error is
    # taken relative to a floor rather than to their own size
    weight = 1 / _line_scale(response)
    target = response * weight
    goal = np.concatenate([target.real, target.imag])

    def solve_gains(tau1, tau2, q2):
        basis = _line_basis(s, tau1, tau2, q2) * weight[:, None]
        stacked = np.concatenate([basis.real, basis.imag])
        gains, *_ = np.linalg.lstsq(stacked, goal, rcond=None)
        return gains, stacked @ gains - goal

    best = None
    for tau1 in np.logspace(-11, -2, 37):
        for tau2 in np.logspace(-11, -2, 37):
            for q2 in LINE_Q:
                gains, error = solve_gains(tau1, tau2, q2)
                worst = np.abs(error).max()
                if best is None or worst < best[0]:
                    best = (worst, (tau1, tau2, q2))

    # refined on the squares, kept only where the worst point improves too
    refined = least_squares(lambda x: solve_gains(*np.exp(x))[1], np.log(best[1]), max_nfev=400)
    if np.all(np.isfinite(refined.x)):
        times = tuple(np.exp(refined.x))
        worst = np.abs(solve_gains(*times)[1]).max()
        if worst < best[0]:
            best = (worst, times)
    tau1, tau2, q2 = (float(value) for value in best[1])
    gains, _ = solve_gains(tau1, tau2, q2)
    k_inf, r1, r2, r3 = (float(value) for value in gains)
    return (k_inf, r1, tau1, r2, r3, tau2, q2), float(best[0])


def refine_lines(params, frequency, lines, measured, closed, band, hold=LINE_HOLD):
    """Line gains refined on the closed loop's supply rejection.

    lines maps vg, bn and bp to their fits from line(), measured maps vg and bn to
    their measured responses and closed is the transistors' vout over vin with the loop
    closed. The model's output is linear in the gains, so the gains of vg and bn (not
    their time constants) are linear least squares on the closed loop's relative error
    inside the band, with each line held near its own measurement by the weight hold.
    Returns the new lines and the worst relative error of each refined line.
    """
    frequency = checks.axis("frequency", frequency, positive=True)
    closed = checks.trace("closed", closed, frequency.size)
    s = 2j * np.pi * frequency
    one = np.ones(frequency.size, dtype=complex)
    zero = np.zeros(frequency.size, dtype=complex)

    def response(source):
        known = {"vin": zero, "vg": zero, "vbn": zero, "vbp": zero}
        known[source] = one
        return solve(params, frequency, known, closed=True)["out"]

    fixed = response("vin") + response("vbp") * line(frequency, *lines["bp"])
    refined = ("vg", "bn")
    sources = {"vg": "vg", "bn": "vbn"}
    bases = {name: _line_basis(s, *(lines[name][index] for index in (2, 5, 6))) for name in refined}
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10:
        raise MeasureError(f"fewer than 10 points between {band[0]:.3g} and {band[1]:.3g} Hz")

    weight = 1 / np.abs(closed)
    blocks = [np.concatenate([response(sources[name])[:, None] * bases[name] for name in refined], axis=1)
              * weight[:, None]]
    targets = [(closed - fixed) * weight]
    blocks[0], targets[0] = blocks[0][inside], targets[0][inside]
    for number, name in enumerate(refined):
        values = checks.trace(name, measured[name], frequency.size)
        own = 1 / _line_scale(values)
        block = np.zeros((frequency.size, 4 * len(refined)), dtype=complex)
        block[:, 4 * number:4 * number + 4] = bases[name] * own[:, None]
        blocks.append(hold * block)
        targets.append(hold * values * own)
    matrix = np.concatenate(blocks)
    target = np.concatenate(targets)
    gains, *_ = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                                np.concatenate([target.real, target.imag]), rcond=None)

    result = dict(lines)
    errors = {}
    for number, name in enumerate(refined):
        k_inf, r1, r2, r3 = (float(value) for value in gains[4 * number:4 * number + 4])
        _, _, tau1, _, _, tau2, q2 = lines[name]
        result[name] = (k_inf, r1, tau1, r2, r3, tau2, q2)
        values = measured[name]
        errors[name] = float(np.max(np.abs(line(frequency, *result[name]) - values) / _line_scale(values)))
    return result, errors


def _weights(measured):
    voltages = [values for name, values in measured.items() if name != "sense_current"]
    scale = np.max(np.abs(np.stack(voltages)), axis=0)
    weights = {name: 1 / np.maximum(np.abs(values), 0.05 * scale) for name, values in measured.items()}
    if "sense_current" in measured:
        weights["sense_current"] = 1 / np.abs(measured["sense_current"])
    return weights


def fit_core(frequency, benches, cload=0.0, band=(1e3, 1e9), prior=0.02):
    """Fit the core's elements to the open-loop benches.

    benches: list of (known, load, measured), where known holds the input voltages
    (sense, vin, vg, vbn, vbp) and measured the node voltages (a, gate, bc, out)
    over frequency. Returns the parameters and the worst relative error of each
    bench and node inside the band.
    """
    frequency = checks.axis("frequency", frequency, positive=True)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10:
        raise MeasureError(f"fewer than 10 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    prepared = []
    for known, load, measured in benches:
        known = {name: checks.trace(name, values, frequency.size)[inside] for name, values in known.items()}
        measured = {name: checks.trace(name, values, frequency.size)[inside] for name, values in measured.items()}
        if load is not None:
            load = np.broadcast_to(load, frequency.shape)[inside]
        prepared.append((known, load, measured, _weights(measured)))
    band_frequency = frequency[inside]

    def unpack(x):
        params = {name: START[name] * np.exp(value) for name, value in zip(FITTED, x)}
        params["cload"] = cload
        return params

    def residual(x):
        params = unpack(x)
        parts = []
        for known, load, measured, weight in prepared:
            model = solve(params, band_frequency, known, load=load)
            if "sense_current" in measured:
                model["sense_current"] = current(params, band_frequency, known, model, "sense")
            for name, values in measured.items():
                error = (model[name] - values) * weight[name]
                parts += [error.real, error.imag]

        # a weak pull to the design values keeps the elements that the benches hardly see
        parts.append(prior * x)
        return np.concatenate(parts)

    start = np.zeros(len(FITTED))
    result = least_squares(residual, start, bounds=(-12, 12), x_scale=1.0, max_nfev=4000,
                           xtol=1e-10, ftol=1e-10)
    if not np.all(np.isfinite(result.x)):
        raise MeasureError("core fit did not converge")
    params = unpack(result.x)
    params["cload"] = cload
    worst = {}
    for number, (known, load, measured, weight) in enumerate(prepared):
        model = solve(params, band_frequency, known, load=load)
        if "sense_current" in measured:
            model["sense_current"] = current(params, band_frequency, known, model, "sense")
        for name, values in measured.items():
            worst[(number, name)] = float(np.max(np.abs(model[name] - values) * weight[name]))
    return {name: float(value) for name, value in params.items()}, worst


def fit_noise(frequency, spectrum, sources, band):
    """Power densities of the model's noise sources, from an output spectrum.

    spectrum is the output density in V/rtHz. sources maps each source to its
    closed-loop transfer to the output and its shape (1 for white, 1 / f for
    flicker). The densities are non-negative least squares on the output power,
    each point weighted by its own size, over the band. Returns a dict of the
    densities and the worst relative error of the fitted power in the band.
    """
    from scipy.optimize import nnls

    frequency = checks.axis("frequency", frequency, positive=True)
    spectrum = checks.trace("spectrum", spectrum, frequency.size, real=True)
    if np.any(spectrum <= 0):
        raise MeasureError("noise spectrum must be positive")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2 * len(sources):
        raise MeasureError(f"too few noise points between {band[0]:.3g} and {band[1]:.3g} Hz")
    power = spectrum[inside] ** 2
    columns = []
    for name, (gain, shape) in sources.items():
        gain = checks.trace(f"gain of {name}", gain, frequency.size)
        shape = np.broadcast_to(np.asarray(shape, dtype=float), frequency.shape)
        columns.append(np.abs(gain[inside]) ** 2 * shape[inside] / power)
    basis = np.stack(columns, axis=1)

    # columns are scaled to one so that the solver sees numbers near unity
    scale = basis.max(axis=0)
    if np.any(scale <= 0):
        raise MeasureError("a noise source has no path to the output")
    densities, _ = nnls(basis / scale, np.ones(power.size))
    densities = densities / scale
    error = float(np.max(np.abs(basis @ densities - 1)))
    return dict(zip(sources, map(float, densities))), error
