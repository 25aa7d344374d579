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
