import shutil
from pathlib import Path

import pytest

from measure import MeasureError
from measure.mismatch import read_samples, spread

# three sample folders and the nominal run beside them, as signoff sim leaves them
CASE = Path(__file__).parent / "cases" / "mismatch"


def test_samples_are_read_and_the_nominal_run_left_out():
    samples = read_samples(CASE, ["vout_v", "gate_v"])
    assert sorted(samples) == [1, 2, 3]
    assert samples[2]["vout_v"] == pytest.approx(1.3368)


def test_worst_is_furthest_from_target():
    result = spread(read_samples(CASE, ["vout_v"]), "vout_v", 1.35)
    assert result["worst_sample"] == 2
    assert result["sigma"] == pytest.approx(0.00765, rel=1e-2)
    assert result["count"] == 3


def test_a_sample_without_the_figure_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "runs")
    (tmp_path / "runs" / "tt_iload_5m_vdd_1.62_sample_3" / "run.log").write_text("gate_v = 0.765\n")
    with pytest.raises(MeasureError):
        read_samples(tmp_path / "runs", ["vout_v", "gate_v"])


def test_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_samples(tmp_path, ["vout_v"])
