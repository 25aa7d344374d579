from pathlib import Path

import numpy as np
import pytest

from measure import bench
from measure.errors import MeasureError


def write_wrdata(path, scale, columns):
    names = [scale[0]] + [name for name, _ in columns]
    rows = np.column_stack([scale[1]] + [values for _, values in columns])
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_spice_numbers():
    assert bench.spice_number("100k") == pytest.approx(1e5)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("60u") == pytest.approx(60e-6)
    assert bench.spice_number("2.5e-3") == pytest.approx(2.5e-3)
    with pytest.raises(MeasureError):
        bench.spice_number("fast")


def test_deck_params(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param tstep=60u trelease=80u\n.param f_low={f_high/10} f_high=1meg\n")
    assert bench.deck_params(deck, ["tstep", "f_high"]) == pytest.approx({"tstep": 60e-6, "f_high": 1e6})
    with pytest.raises(MeasureError, match="tsettle"):
        bench.deck_params(deck, ["tsettle"])


def step_response(time, dip, rise, release_dip=0.0):
    light, heavy = 1.352, 1.347
    value = np.full_like(time, light)
    value[time < 10e-6] = light * time[time < 10e-6] / 10e-6
    loaded = (time > 60e-6) & (time < 80e-6)
    value[loaded] = heavy - (dip - (light - heavy)) * np.exp(-(time[loaded] - 60e-6) / 1e-6)
    released = time >= 80e-6
    value[released] = light + (rise - (light - heavy)) * np.exp(-(time[released] - 80e-6) / 1e-6)

    # a late dip after the release, as when the gate comes back too slowly
    value -= release_dip * np.exp(-(((time - 87e-6) / 0.5e-6) ** 2))
    return value


def test_top_figures(tmp_path, monkeypatch):
    time = np.linspace(0, 100e-6, 20001)
    write_wrdata(tmp_path / "top.dat", ("time", time), [("v(vout)", step_response(time, 0.120, 0.090))])
    figures = bench.top(tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(120, abs=1)
    assert figures["overshoot_mv"] == pytest.approx(90, abs=0.5)
    assert figures["t95_us"] == pytest.approx(9.5, abs=0.01)
    assert figures["vout_error_mv"] == pytest.approx(3, abs=0.05)
    assert figures["startup_fall_mv"] == 0


def test_top_undershoot_after_the_release(tmp_path):
    time = np.linspace(0, 100e-6, 20001)
    write_wrdata(tmp_path / "top.dat", ("time", time),
                 [("v(vout)", step_response(time, 0.080, 0.090, release_dip=0.140))])
    figures = bench.top(tmp_path)
    assert figures["undershoot_step_mv"] == pytest.approx(80, abs=0.5)
    assert figures["undershoot_release_mv"] == pytest.approx(140, abs=1)
    assert figures["undershoot_mv"] == pytest.approx(140, abs=1)

    # the same dips the other way round
    write_wrdata(tmp_path / "top.dat", ("time", time),
                 [("v(vout)", step_response(time, 0.140, 0.090, release_dip=0.080))])
    assert bench.top(tmp_path)["undershoot_mv"] == pytest.approx(140, abs=1)


def test_top_startup_fall(tmp_path):
    time = np.linspace(0, 100e-6, 20001)
    vout = step_response(time, 0.1, 0.1)
    early = time < 10e-6
    vout[early] = np.interp(time[early], [0, 5e-6, 7e-6, 10e-6], [0, 0.6, 0.05, 1.352])
    write_wrdata(tmp_path / "top.dat", ("time", time), [("v(vout)", vout)])
    assert bench.top(tmp_path)["startup_fall_mv"] == pytest.approx(550, abs=1)


def test_top_fails_below_floor(tmp_path):
    time = np.linspace(0, 100e-6, 2001)
    vout = step_response(time, 0.1, 0.1)
    vout[10] = -0.4
    write_wrdata(tmp_path / "top.dat", ("time", time), [("v(vout)", vout)])
    with pytest.raises(MeasureError, match="below"):
        bench.top(tmp_path)


def test_device_noise(tmp_path):
    listing = tmp_path / "noise_devices.txt"
    listing.write_text("onoise.m.xdut.xm_b1.msky130_fd_pr__nfet_01v8 = 3.0e-08\n"
                       "onoise.m.xdut.xm_b1.msky130_fd_pr__nfet_01v8.id = 2.0e-08\n"
                       "onoise_r.xdut.xr_f.rbody = 1.0e-08\n"
                       "onoise_r.xdut.xr_f.rbody_thermal = 1.0e-08\n"
                       "onoise_r.xdut.xr_f.rhead = 0.5e-08\n"
                       "onoise_r.xdut.xr_f.rhead_thermal = 0.5e-08\n"
                       "onoise_spectrum = 3.2e-08\ninoise_spectrum = 1e-06\nfrequency = 1.0e+05\n")
    devices, spot, total = bench.device_noise(listing)
    assert devices == pytest.approx({"xdut.xm_b1": 3e-8, "xdut.xr_f": np.sqrt(1.25) * 1e-8})
    assert spot == pytest.approx(1e5)
    assert total == pytest.approx(3.2e-8)
    listing.write_text("onoise_spectrum 3.2e-08\n")
    with pytest.raises(MeasureError, match="cannot read"):
        bench.device_noise(listing)


def test_main_reports_missing_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["stab"]) == 1
    assert "tian_v.dat" in capsys.readouterr().err
    assert bench.main(["nobench"]) == 2


def supply_response(time, up, down, dropout, restart):
    """vout through the supply deck's events: a kick at each edge, a rise after each return."""
    times = bench.deck_params("benches/supply.sp", ["tup", "tdown", "tdip", "tdip_edge", "tdip_hold",
                                                    "tbrown", "tbrown_edge", "tbrown_hold"])
    value = np.full_like(time, 1.346)
    value[time < 10e-6] = 1.346 * time[time < 10e-6] / 10e-6

    def kick(start, size, tau=0.5e-6):
        after = time >= start
        value[after] += size * np.exp(-(time[after] - start) / tau)

    # the rising edge kicks up then down, the falling edge down only
    kick(times["tup"], up)
    kick(times["tup"] + 3e-6, -0.04, 0.2e-6)
    kick(times["tdown"], -down)

    dip_return = times["tdip"] + times["tdip_edge"] + times["tdip_hold"]
    out = (time > times["tdip"] + 0.1e-6) & (time < dip_return)
    value[out] = 1.15
    kick(dip_return, dropout, 1e-6)

    brown_return = times["tbrown"] + times["tbrown_edge"] + times["tbrown_hold"]
    off = (time > times["tbrown"] + 0.5e-6) & (time < brown_return + 5e-6)
    value[off] = 0.0
    kick(brown_return + 5e-6, restart, 5e-6)
    return value


def test_supply_figures(tmp_path):
    time = np.linspace(0, 230e-6, 46001)
    write_wrdata(tmp_path / "supply.dat", ("time", time),
                 [("v(vout)", supply_response(time, 0.080, 0.120, 0.300, 0.060))])
    figures = bench.supply(tmp_path)
    assert figures["line_up_mv"] == pytest.approx(80, abs=0.5)
    assert figures["line_dn_mv"] == pytest.approx(120, abs=0.5)
    assert figures["line_step_mv"] == pytest.approx(120, abs=0.5)
    assert figures["dropout_over_mv"] == pytest.approx(300, abs=1)
    assert figures["restart_over_mv"] == pytest.approx(60, abs=0.5)
    assert figures["vout_settled_v"] == pytest.approx(1.346, abs=1e-3)

    # the larger deviation on the other edge
    write_wrdata(tmp_path / "supply.dat", ("time", time),
                 [("v(vout)", supply_response(time, 0.150, 0.020, 0.010, 0.001))])
    figures = bench.supply(tmp_path)
    assert figures["line_up_mv"] == pytest.approx(150, abs=0.5)
    assert figures["line_dn_mv"] == pytest.approx(40, abs=1)
    assert figures["line_step_mv"] == pytest.approx(150, abs=0.5)
    assert figures["dropout_over_mv"] == pytest.approx(10, abs=0.5)
    assert figures["restart_over_mv"] == pytest.approx(1, abs=0.2)


def test_supply_fails_when_never_regulated(tmp_path):
    time = np.linspace(0, 230e-6, 4601)
    vout = supply_response(time, 0.08, 0.12, 0.3, 0.06)
    vout[time > 100e-6] = 0.9
    write_wrdata(tmp_path / "supply.dat", ("time", time), [("v(vout)", vout)])
    with pytest.raises(MeasureError, match="not regulated before the event at 130 us"):
        bench.supply(tmp_path)
    write_wrdata(tmp_path / "supply.dat", ("time", time[:2000]), [("v(vout)", vout[:2000])])
    with pytest.raises(MeasureError, match="outside the time data"):
        bench.supply(tmp_path)


SUPPLY_DECK = Path(__file__).parent.parent / "benches" / "supply.sp"


def ringing_supply(time, rings, line_shift=0.0):
    """vout flat at 1.346 V through the supply deck's events, but for a ring after each named edge.

    A ring's extremes are in mV, 1 us apart from 0.5 us after the edge, and
    line_shift moves the level between the line edges.
    """
    times = bench.deck_params(SUPPLY_DECK, ["tup", "tdown", "tdip", "tdip_edge", "tdip_hold"])
    edges = {"up": times["tup"], "dn": times["tdown"],
             "dip": times["tdip"] + times["tdip_edge"] + times["tdip_hold"]}
    value = np.full_like(time, 1.346)
    value[time < 10e-6] = 1.346 * time[time < 10e-6] / 10e-6
    # the shift lasts 1 ns past the falling edge, so a grid point rounded onto it is still shifted
    value[(time >= edges["up"]) & (time < edges["dn"] + 1e-9)] += line_shift
    for name, extremes in rings.items():
        edge = edges[name]
        knots = [edge] + [edge + 0.5e-6 + k * 1e-6 for k in range(len(extremes) + 1)]
        levels = [0] + [extreme * 1e-3 for extreme in extremes] + [0]
        value += np.interp(time, knots, levels, left=0, right=0)
    return value


def supply_run(folder, vout):
    time = np.linspace(0, 230e-6, 46001)
    write_wrdata(folder / "supply.dat", ("time", time), [("v(vout)", vout(time))])
    return bench.supply(folder)


def test_supply_settling_with_the_dip_worst(tmp_path):
    # worst from 2 us on is the third extreme of each ring, at 2.5 us
    rings = {"up": [40, -20, 10, -4, 2, -1], "dn": [-60, 30, -16, 4], "dip": [80, -50, 30, -20, 12, -8, 3]}
    figures = supply_run(tmp_path, lambda time: ringing_supply(time, rings, line_shift=2e-3))

    # the line step's ring is judged from its own level, 2 mV up, so 10 mV and not 12 mV
    assert figures["settle_up_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["settle_dn_mv"] == pytest.approx(16, abs=1e-6)
    assert figures["settle_dip_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["settle_mv"] == pytest.approx(30, abs=1e-6)

    # every turn of more than 5 mV counts, which leaves out 2 to -1 mV in up and each return to rest
    assert (figures["reversals_up"], figures["reversals_dn"], figures["reversals_dip"]) == (4, 3, 6)
    assert figures["reversals"] == 6


def test_supply_settling_with_a_line_edge_worst(tmp_path):
    rings = {"up": [90, -60, 40, -25, 15, -9, 4], "dn": [-30, 14, -6, 2], "dip": [20, -8, 3]}
    figures = supply_run(tmp_path, lambda time: ringing_supply(time, rings))
    assert figures["settle_up_mv"] == pytest.approx(40, abs=1e-6)
    assert figures["settle_dn_mv"] == pytest.approx(6, abs=1e-6)
    assert figures["settle_dip_mv"] == pytest.approx(3, abs=1e-6)
    assert figures["settle_mv"] == pytest.approx(40, abs=1e-6)
    assert (figures["reversals_up"], figures["reversals_dn"], figures["reversals_dip"]) == (6, 3, 2)
    assert figures["reversals"] == 6


def test_supply_limit_cycle_after_the_falling_edge(tmp_path):
    times = bench.deck_params(SUPPLY_DECK, ["tdown", "tmove"])

    # 30 mV triangle at 2 MHz from the falling edge up to the move, 40 turns in the first 10 us
    def chatter(time):
        value = ringing_supply(time, {})
        after = (time >= times["tdown"]) & (time < times["tmove"])
        phase = ((time[after] - times["tdown"]) / 0.5e-6) % 1
        value[after] += 0.03 * np.interp(phase, [0, 0.25, 0.75, 1], [0, 1, -1, 0])
        return value

    figures = supply_run(tmp_path, chatter)
    assert figures["settle_dn_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["reversals_dn"] == 40
    assert figures["settle_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["reversals"] == 40
    assert figures["settle_up_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["reversals_up"] == figures["reversals_dip"] == 0


def test_supply_settling_with_garbled_input(tmp_path, monkeypatch):
    time = np.linspace(0, 230e-6, 4601)
    vout = ringing_supply(time, {"dn": [-60, 30, -16, 4]})
    write_wrdata(tmp_path / "supply.dat", ("time", time), [("v(vin)", np.full_like(time, 1.8))])
    with pytest.raises(MeasureError, match="no vector v\\(vout\\)"):
        bench.supply(tmp_path)

    write_wrdata(tmp_path / "supply.dat", ("time", time), [("v(vout)", vout)])
    text = (tmp_path / "supply.dat").read_text().splitlines()
    text[1000] = text[1000].split()[0] + " nan"
    (tmp_path / "supply.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="nan"):
        bench.supply(tmp_path)

    # data that stops 5 us after the falling edge
    early = time < 85e-6
    write_wrdata(tmp_path / "supply.dat", ("time", time[early]), [("v(vout)", vout[early])])
    with pytest.raises(MeasureError, match="outside the time data"):
        bench.supply(tmp_path)

    # decks without tmove, and with a move too close to the falling edge to leave a final level
    write_wrdata(tmp_path / "supply.dat", ("time", time), [("v(vout)", vout)])
    monkeypatch.chdir(tmp_path)
    (tmp_path / "benches").mkdir()
    deck = SUPPLY_DECK.read_text()
    (tmp_path / "benches" / "supply.sp").write_text(deck.replace(" tmove=100u", ""))
    with pytest.raises(MeasureError, match="sets no .param tmove"):
        bench.supply(tmp_path)
    (tmp_path / "benches" / "supply.sp").write_text(deck.replace(" tmove=100u", " tmove=90u"))
    with pytest.raises(MeasureError, match="runs into the final level before 90 us"):
        bench.supply(tmp_path)


def write_listing(path, frequency, devices):
    lines = [f"onoise.m.xdut.{name}.msky130_fd_pr__nfet_01v8 = {value:.6e}" for name, value in devices.items()]
    total = np.sqrt(sum(value ** 2 for value in devices.values()))
    path.write_text("\n".join(lines + [f"onoise_spectrum = {total:.6e}", f"frequency = {frequency:.6e}"]) + "\n")


def test_noise_figures(tmp_path):
    # a flat 40 nV/rtHz with a 1/f corner at 30 kHz and a 70 nV/rtHz bump at 2.5 MHz
    frequency = np.logspace(3, 7, 81)
    bump = 30e-9 * np.exp(-(np.log(frequency / 2.5e6) / 0.3) ** 2)
    spectrum = 40e-9 * np.sqrt(1 + 30e3 / frequency) + bump
    write_wrdata(tmp_path / "noise.dat", ("frequency", frequency), [("onoise_spectrum", spectrum)])
    peak_hz = frequency[np.argmax(np.where(frequency >= 1e5, spectrum, 0))]
    write_listing(tmp_path / "noise_devices.txt", 1e5, {"xm_b1": 3e-8, "xm_ea1": 2e-8})
    write_listing(tmp_path / "noise_devices_10k.txt", 1e4, {"xm_b1": 5e-8, "xm_ea1": 6e-8})
    write_listing(tmp_path / "noise_devices_peak.txt", peak_hz, {"xm_b1": 4e-8, "xm_ea1": 5e-8})

    figures = bench.noise_figures(tmp_path)
    assert figures["vn_peak_hz"] == pytest.approx(2.5e6, rel=0.06)
    assert figures["vn_peak_nv"] == pytest.approx(70.0, abs=0.5)
    assert figures["vn_10k_nv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["vn_100k_nv"] == pytest.approx(40e9 * 1e-9 * np.sqrt(1.3), rel=1e-3)
    assert figures["vn_int10m_uv"] > figures["vn_int_uv"] * 2
    table = (tmp_path / "noise_devices.md").read_text()
    assert "## peak" in table and "| xdut.xm_ea1 | 50.00 |" in table

    # a listing at the wrong frequency is refused
    write_listing(tmp_path / "noise_devices_peak.txt", 1e6, {"xm_b1": 4e-8})
    with pytest.raises(MeasureError, match="noise_devices_peak.txt is at"):
        bench.noise_figures(tmp_path)
