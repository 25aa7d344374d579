"""Post scripts of the benches: python3 -m measure.bench BENCH, started in the project root."""

import os
import pathlib
import re
import sys

import numpy as np

from measure import loopgain, noise, psrr, transient
from measure.errors import MeasureError
from measure.spicedata import read_wrdata

TARGET_V = 1.35
FLOOR_V = -0.3
RISING_V = 0.3
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read {text!r} as a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_params(path, names):
    """Plain numeric .param values of a deck, for the names asked."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line[6:]):
                found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} sets no .param {', '.join(missing)}")
    return {name: spice_number(found[name]) for name in names}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def transient_vout(path):
    data = read_wrdata(path)
    for name in ("time", "v(vout)"):
        if name not in data:
            raise MeasureError(f"{path}: no vector {name}")
    return data["time"], data["v(vout)"]


def check_floor(time, vout):
    low = int(np.argmin(vout))
    if vout[low] < FLOOR_V:
        raise MeasureError(f"vout fell to {vout[low]:.3f} V at {time[low] * 1e6:.3f} us, below {FLOOR_V} V")


# timing and frequency points are read from the deck's .param lines, so they are written once
def top(folder):
    times = deck_params("benches/top.sp", ["tramp", "tsettle", "tstep", "trelease"])
    time, vout = transient_vout(folder / "top.dat")
    check_floor(time, vout)
    window = times["tstep"] - times["tsettle"]
    end = float(time[-1])

    light = transient.mean_between(time, vout, times["tsettle"], times["tstep"])
    heavy = transient.mean_between(time, vout, times["trelease"] - window, times["trelease"])
    after = transient.mean_between(time, vout, end - window, end)
    before_step = time <= times["tstep"]
    t95 = transient.time_to_stay_above(time[before_step], vout[before_step], 0.95 * light, 0.0)
    fall = transient.largest_fall(time, vout, RISING_V, times["tstep"])

    # the release can dip lower than the step, so both count against the light-load level
    dip_step = transient.undershoot(time, vout, times["tstep"], times["trelease"], light)
    dip_release = transient.undershoot(time, vout, times["trelease"], end, light)
    rise = transient.overshoot(time, vout, times["trelease"], end, heavy)
    worst = transient.worst_error({"light": light, "heavy": heavy, "after": after}, TARGET_V)
    return {"t95_us": t95 * 1e6, "startup_fall_mv": fall * 1e3,
            "undershoot_mv": max(dip_step, dip_release) * 1e3,
            "undershoot_step_mv": dip_step * 1e3, "undershoot_release_mv": dip_release * 1e3,
            "overshoot_mv": rise * 1e3, "vout_error_mv": worst.error * 1e3,
            "vout_light_v": light, "vout_heavy_v": heavy}


def stab(folder):
    found = loopgain.margins(*loopgain.run_loop_gain(folder))
    figures = {"pm_deg": found.pm_deg, "ugf_hz": found.ugf_hz}
    if found.gm_db is not None:
        figures |= {"gm_db": found.gm_db, "gm_hz": found.gm_hz}
    return figures


def psrr_figures(folder):
    points = deck_params("benches/psrr.sp", ["f_low", "f_high", "f_top"])
    data = read_wrdata(folder / "psrr.dat")
    frequency, vout, vin = data["frequency"], data["v(vout)"], data["v(vin)"]
    return {"psrr_100k_db": psrr.psrr_db(frequency, vout, vin, points["f_low"]),
            "psrr_1m_db": psrr.psrr_db(frequency, vout, vin, points["f_high"]),
            "psrr_10m_db": psrr.psrr_db(frequency, vout, vin, points["f_top"])}


def device_noise(path):
    """(devices, frequency, total) from an ngspice `print all` after a one-point .noise, in V/rtHz."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip():
            name, equals, value = line.partition("=")
            if not equals:
                raise MeasureError(f"{path}: cannot read the line {line!r}")
            values[name.strip()] = spice_number(value)
    if "frequency" not in values or "onoise_spectrum" not in values:
        raise MeasureError(f"{path}: no frequency or onoise_spectrum line")
    power = {}
    for name, value in values.items():
        if match := re.fullmatch(r"onoise\.m\.(.+)\.msky130_fd_pr__\w+", name):
            power[match[1]] = power.get(match[1], 0.0) + value ** 2
        elif match := re.fullmatch(r"onoise_r\.(.+)\.r(?:body|head)", name):
            power[match[1]] = power.get(match[1], 0.0) + value ** 2
    devices = {name: float(np.sqrt(total)) for name, total in power.items()}
    if not devices:
        raise MeasureError(f"{path}: no device contributions")
    return devices, values["frequency"], values["onoise_spectrum"]


def device_table(path, check_hz):
    """Markdown table of one device listing, which must be at check_hz."""
    devices, spot, total = device_noise(path)
    if abs(spot / check_hz - 1) > 1e-5:
        raise MeasureError(f"{path.name} is at {spot:g} Hz, not at {check_hz:g} Hz")
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    lines = [f"| device | nV/rtHz at {spot / 1e3:g} kHz | share |", "|---|---|---|"]
    lines += [f"| {name} | {value * 1e9:.2f} | {100 * (value / total) ** 2:.1f}% |" for name, value in ranked]
    return "\n".join(lines) + "\n"


def noise_figures(folder):
    points = deck_params("benches/noise.sp", ["f_spot", "f_start", "f_stop", "f_flicker",
                                               "f_band_low", "f_band_high"])
    data = read_wrdata(folder / "noise.dat")
    frequency, spectrum = data["frequency"], data["onoise_spectrum"]
    peak_hz, peak = noise.peak(frequency, spectrum, points["f_band_low"], points["f_band_high"])

    tables = [("spot", "noise_devices.txt", points["f_spot"]),
              ("flicker", "noise_devices_10k.txt", points["f_flicker"]),
              ("peak", "noise_devices_peak.txt", peak_hz)]
    text = [f"## {title}\n\n{device_table(folder / name, at_hz)}" for title, name, at_hz in tables]
    (folder / "noise_devices.md").write_text("\n".join(text))

    return {"vn_100k_nv": noise.density_at(frequency, spectrum, points["f_spot"]) * 1e9,
            "vn_int_uv": noise.integrate(frequency, spectrum, points["f_start"], points["f_stop"]) * 1e6,
            "vn_peak_nv": peak * 1e9, "vn_peak_hz": peak_hz,
            "vn_10k_nv": noise.density_at(frequency, spectrum, points["f_flicker"]) * 1e9,
            "vn_int10m_uv": noise.integrate(frequency, spectrum, points["f_start"],
                                            points["f_band_high"]) * 1e6}


# every event is judged against the mean output over the span before it
SETTLED_SPAN = 1e-6
LINE_WINDOW = 10e-6
SETTLED_V = (1.2, 1.5)

# the settle window skips the first swing after an edge, and a reversal must undo more than ripple
SETTLE_START = 2e-6
REVERSAL_V = 5e-3


def settled(time, vout, event):
    level = transient.settled_before(time, vout, event, SETTLED_SPAN)
    if not SETTLED_V[0] <= level <= SETTLED_V[1]:
        raise MeasureError(f"vout is not regulated before the event at {event * 1e6:g} us: "
                           f"{level:.4f} V")
    return level


def settle_edges(times):
    """{name: (edge, next event)} of the supply bench; each edge settles to the mean before the next event."""
    dip_return = times["tdip"] + times["tdip_edge"] + times["tdip_hold"]
    edges = {"up": (times["tup"], times["tdown"]), "dn": (times["tdown"], times["tmove"]),
             "dip": (dip_return, times["tbrown"])}
    for edge, following in edges.values():
        if edge + LINE_WINDOW > following - SETTLED_SPAN:
            raise MeasureError(f"the window after the edge at {edge * 1e6:g} us runs into the final "
                               f"level before {following * 1e6:g} us")
    return edges


def edge_settle(time, vout, edge, following):
    """Largest distance of vout from its final level in the settle window after the edge, and that level."""
    final = settled(time, vout, following)
    return transient.settle_distance(time, vout, edge + SETTLE_START, edge + LINE_WINDOW, final), final


def supply(folder):
    times = deck_params("benches/supply.sp", ["tup", "tdown", "tmove", "tline", "tdip", "tdip_edge",
                                               "tdip_hold", "tbrown", "tbrown_edge", "tbrown_hold",
                                               "tstop"])
    time, vout = transient_vout(folder / "supply.dat")
    check_floor(time, vout)

    rises, falls = [], []
    for edge in (times["tup"], times["tdown"]):
        level = settled(time, vout, edge)
        rises.append(transient.overshoot(time, vout, edge, edge + LINE_WINDOW, level))
        falls.append(transient.undershoot(time, vout, edge, edge + LINE_WINDOW, level))

    dip_level = settled(time, vout, times["tdip"])
    dip_return = times["tdip"] + times["tdip_edge"] + times["tdip_hold"]
    brown_level = settled(time, vout, times["tbrown"])
    brown_return = times["tbrown"] + times["tbrown_edge"] + times["tbrown_hold"]
    figures = {"line_up_mv": max(rises) * 1e3, "line_dn_mv": max(falls) * 1e3,
               "line_step_mv": max(rises + falls) * 1e3,
               "dropout_over_mv": transient.overshoot(time, vout, dip_return, times["tbrown"],
                                                      dip_level) * 1e3,
               "restart_over_mv": transient.overshoot(time, vout, brown_return, times["tstop"],
                                                      brown_level) * 1e3,
               "vout_settled_v": brown_level}

    settles, turns = {}, {}
    for name, (edge, following) in settle_edges(times).items():
        settles[name] = edge_settle(time, vout, edge, following)[0] * 1e3
        turns[name] = transient.reversals(time, vout, edge, edge + LINE_WINDOW, REVERSAL_V)
    figures |= {f"settle_{name}_mv": value for name, value in settles.items()}
    figures["settle_mv"] = max(settles.values())
    figures |= {f"reversals_{name}": count for name, count in turns.items()}
    figures["reversals"] = max(turns.values())
    return figures


BENCHES = {"top": top, "stab": stab, "psrr": psrr_figures, "noise": noise_figures,
           "supply": supply}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](run_folder())
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
