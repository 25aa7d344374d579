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


def write_values(run, rows):
    path = run / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def test_worst_settle_point(tmp_path):
    write_values(tmp_path, [("settle", "tt cload=0 iload=0", 3.1), ("settle", "ss cload=50p iload=5m", 7.5),
                            ("line_step", "ff cload=0 iload=0", 90.0)])
    assert plots.worst_settle(tmp_path) == ("ss", "5m", "50p", 7.5)


def test_no_settle_row_fails(tmp_path):
    write_values(tmp_path, [("line_step", "ff cload=0 iload=0", 90.0)])
    with pytest.raises(MeasureError, match="no settle row"):
        plots.worst_settle(tmp_path)


def test_draws_the_worst_settle_edge(tmp_path):
    run = tmp_path / "run"
    write_supply(run / "spec" / "supply" / "tt_cload_50p_iload_5m")
    write_supply(run / "spec" / "supply" / "tt_cload_50p_iload_0.1m")
    write_supply(run / "spec" / "supply" / "ss_cload_0_iload_0", vin_level=1.62)
    write_values(run, [("settle", "ss cload=0 iload=0", 4.0), ("settle", "tt cload=50p iload=5m", 1.0)])
    output = tmp_path / "settle.png"
    arguments = [str(run), "--output", str(tmp_path / "events.png"), "--settle-output", str(output)]
    assert plots.main(arguments) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
