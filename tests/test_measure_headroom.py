import shutil
from pathlib import Path

import pytest

from measure import MeasureError
from measure.headroom import main, read_run, table

# three runs of make headroom cut down to their figures and .param lines
CASE = Path(__file__).parent / "cases" / "headroom"
CONFIG = Path(__file__).parent.parent / "benches" / "headroom.toml"


def test_table_follows_the_corner_order():
    lines = table(CASE, CONFIG).splitlines()
    assert lines[0] == "| Corner | Load | Supply | M_B2 | M_FB | M_FF | M_CN | M_B1 | M_EA1 |"
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| ss_cold_low", "| ss_cold_low", "| ff_hot_high"]
    assert lines[3].startswith("| ss_cold_low | 5 mA | 1.62 V | 0.042 | 0.042 | 0.789 | 0.256 |")
    assert lines[4].startswith("| ff_hot_high | 0 mA | 1.98 V | -0.015 | -0.015 | -0.159 |")


def test_the_last_param_wins():
    supply, load, devices = read_run(CASE / "ss_cold_low_iload_5m")
    assert (supply, load) == pytest.approx((1.62, 5e-3))
    assert devices["M_EA1"] == pytest.approx(0.983113)


def test_broken_runs_fail(tmp_path, capsys):
    runs = tmp_path / "runs"
    shutil.copytree(CASE, runs)
    log = runs / "ff_hot_high_iload_0.0" / "run.log"
    text = log.read_text()

    log.write_text(text.replace("headroom_M_CN = 1.23498", "headroom_M_CN = "))
    with pytest.raises(MeasureError, match="cannot read the line"):
        table(runs, CONFIG)
    log.write_text(text + "Error: no such device or model name m.xdut.xcore.xloop.xm_xx\n")
    with pytest.raises(MeasureError, match="ngspice says"):
        table(runs, CONFIG)
    log.write_text(text.replace("headroom_M_CN = 1.23498\n", ""))
    with pytest.raises(MeasureError, match="different devices: M_B2, M_FB, M_FF, M_B1, M_EA1 at ff_hot_high"):
        table(runs, CONFIG)
    log.unlink()
    assert main([str(runs), str(CONFIG)]) == 1
    assert "run.log is missing" in capsys.readouterr().err

    shutil.rmtree(runs / "ff_hot_high_iload_0.0")
    (runs / "ss_warm_low_iload_0.0").mkdir()
    with pytest.raises(MeasureError, match="none of the corners"):
        table(runs, CONFIG)
    with pytest.raises(MeasureError, match="no runs"):
        table(tmp_path / "runs" / "ss_warm_low_iload_0.0", CONFIG)
