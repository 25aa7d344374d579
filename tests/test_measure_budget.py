import numpy as np
import pytest

from measure import MeasureError
from measure.budget import CURRENTS, LINES, budget, main

DECK = "benches/budget.sp"
TAU = 1e-6


def write_table(path, tail):
    """A budget table whose columns settle after each event (the dip's return starts at 132.2 us)
    with the time constant TAU,
    tail(event) giving each column's distance from its final level at the event."""
    time = np.arange(0, 160e-6, 10e-9)
    names = ["v(vout)", "v(vout_frozen)", "v(vin)", *CURRENTS, *LINES]
    columns = {name: np.full_like(time, 1.0) for name in names}
    for edge in (60e-6, 80e-6, 132.2e-6):
        after = time > edge
        for name in names:
            columns[name][after] = 1.0 + tail(edge, name) * np.exp(-(time[after] - edge) / TAU)
            # back to the plain level well before the next event
            columns[name][time >= edge + 15e-6] = 1.0
    header = "time " + " ".join(names)
    rows = np.column_stack([time] + [columns[name] for name in names])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_a_tail_is_read_at_two_microseconds(tmp_path):
    path = tmp_path / "budget.dat"
    write_table(path, lambda edge, name: 1e-3 if edge > 100e-6 else 1e-4)
    figures = budget(path, DECK)
    reach = np.exp(-2.0)
    assert figures["vout_dip_mv"] == pytest.approx(reach, rel=1e-2)
    assert figures["feed_forward_dip_ua"] == pytest.approx(1e3 * reach, rel=1e-2)
    assert figures["vbc_up_mv"] == pytest.approx(0.1 * reach, rel=1e-2)


def test_a_column_that_does_not_settle_reads_large(tmp_path):
    path = tmp_path / "budget.dat"
    write_table(path, lambda edge, name: 0.0)
    text = path.read_text().splitlines()
    names = text[0].split()
    column = names.index("floor")
    rows = []
    for line in text[1:]:
        values = line.split()
        time = float(values[0])
        if time > 132.2e-6:
            values[column] = f"{1.0 + 1e-6 * np.sin(2 * np.pi * 5e6 * time):.12e}"
        rows.append(" ".join(values))
    path.write_text("\n".join([text[0]] + rows) + "\n")
    figures = budget(path, DECK)
    assert figures["floor_dip_ua"] == pytest.approx(1.0, rel=1e-2)
    assert figures["floor_up_ua"] == pytest.approx(0.0, abs=1e-9)


def rewrite(path, change):
    """Rewrites the table with change(time, values) applied to each row's dict of columns."""
    text = path.read_text().splitlines()
    names = text[0].split()
    rows = []
    for line in text[1:]:
        values = dict(zip(names, (float(value) for value in line.split())))
        change(values["time"], values)
        rows.append(" ".join(f"{values[name]:.12e}" for name in names))
    path.write_text("\n".join([text[0]] + rows) + "\n")


def test_a_line_is_read_in_the_dip_and_vbp_against_vin(tmp_path):
    path = tmp_path / "budget.dat"
    write_table(path, lambda edge, name: 0.0)

    def dip(time, values):
        if 130e-6 < time < 132e-6:
            values["vbn"] -= 5e-3
            values["v(vin)"] -= 0.4
            values["vbp"] -= 0.4 - 3e-3

    rewrite(path, dip)
    figures = budget(path, DECK)
    assert figures["vbn_in_dip_mv"] == pytest.approx(5.0, rel=1e-6)
    assert figures["vbp_in_dip_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["vbc_in_dip_mv"] == pytest.approx(0.0, abs=1e-9)


def test_the_lines_share_of_vout_is_read_from_two_microseconds(tmp_path):
    path = tmp_path / "budget.dat"
    write_table(path, lambda edge, name: 0.0)

    def frozen(time, values):
        if 132.2e-6 < time < 134.2e-6:
            values["v(vout_frozen)"] += 9e-3
        elif 134.2e-6 < time < 136e-6:
            values["v(vout_frozen)"] += 1.5e-3

    rewrite(path, frozen)
    assert budget(path, DECK)["vout_from_lines_mv"] == pytest.approx(1.5, rel=1e-6)


def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "budget.dat"
    write_table(path, lambda edge, name: 0.0)
    text = path.read_text().replace("pull_up", "pull_down", 1)
    path.write_text(text)
    with pytest.raises(MeasureError, match="lacks pull_up"):
        budget(path, DECK)


def test_main_needs_the_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
