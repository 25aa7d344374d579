import numpy as np
import pytest

from measure import bench, plots
from measure.errors import MeasureError
from tests.test_measure_bench import write_wrdata


def write_supply(folder, vin_level=1.8):
    folder.mkdir(parents=True)
    time = np.linspace(0, 230e-6, 23001)
    vin = np.full_like(time, vin_level)
    vout = np.full_like(time, 1.35)
    write_wrdata(folder / "supply.dat", ("time", time), [("v(vout)", vout), ("v(vin)", vin)])


def test_windows_follow_the_deck():
    times = bench.deck_params("benches/supply.sp", plots.EVENT_TIMES)
    windows = plots.event_windows(times)
    assert [title for title, _, _ in windows][0] == "supply up, 100 ns"
    start, stop = windows[0][1:]
    assert start < times["tup"] < stop
    start, stop = windows[3][1:]
    brown_return = times["tbrown"] + 2 * times["tbrown_edge"] + times["tbrown_hold"]
    assert start < brown_return < stop <= times["tstop"]


def test_draws_from_a_run_folder(tmp_path):
    run = tmp_path / "run"
    write_supply(run / "spec" / "supply" / "tt_cload_50p_iload_5m")
    write_supply(run / "spec" / "supply" / "tt_cload_50p_iload_0.1m")
    output = tmp_path / "events.png"
    assert plots.main([str(run), "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_load_fails(tmp_path):
    run = tmp_path / "run"
    write_supply(run / "spec" / "supply" / "tt_cload_50p_iload_5m")
    assert plots.main([str(run), "--output", str(tmp_path / "events.png")]) == 1
    with pytest.raises(MeasureError, match="no supply.dat"):
        plots.supply_folder(run, "tt", "0.1m", "50p")
