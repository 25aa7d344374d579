import pathlib
import re

import pytest

NETLISTS = pathlib.Path("build/netlist")
CELLS = ["bias", "ref_filter", "level_shift", "cafvf_loop", "pass_array"]
OUTPUT_NETS = {"vout", "vsense"}
LOOP_NETS = {"gate", "a", "cm_top"}


def elements(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlist first")
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split() for line in text.splitlines() if line[:1] in "XxCcRr"]


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_is_from_the_kit(cell):
    found = elements(cell)
    assert found, f"{cell} holds no device"
    for fields in found:
        assert fields[0][0] in "Xx", f"{cell}: {fields[0]} is an ideal element"
        assert any(field.startswith("sky130_fd_pr__") for field in fields), f"{cell}: {fields[0]} is not a kit device"


@pytest.mark.parametrize("cell", CELLS)
def test_every_transistor_has_junctions(cell):
    for fields in elements(cell):
        if any("fet_" in field for field in fields):
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            for key in ("ad", "as", "pd", "ps"):
                assert float(values.get(key, 0)) > 0, f"{cell}: {fields[0]} has no {key}"


def test_compensation_returns_to_sense_line():
    # a capacitor on vout would close a loop that the Tian probe at vsense never breaks
    capacitors = [fields for cell in ("pass_array", "cafvf_loop") for fields in elements(cell)
                  if any("cap_mim" in field for field in fields)]
    assert len([fields for fields in capacitors if set(fields[1:3]) & LOOP_NETS]) >= 2
    for fields in capacitors:
        plates = set(fields[1:3])
        assert "vout" not in plates, f"{fields[0]} returns to vout"
        if plates & LOOP_NETS:
            assert plates & OUTPUT_NETS, f"{fields[0]} is not on the sense line"


def test_only_the_pass_device_and_the_bleed_touch_vout():
    # the stab bench drives vout from the probe's driving side, so a sense tap there
    # closes a loop that the margin never opens
    allowed = {("pass_array", "XM_P"), ("cafvf_loop", "XM_B3")}
    for cell in ("level_shift", "cafvf_loop", "pass_array"):
        for fields in elements(cell):
            if any("fet_" in field for field in fields) and "vout" in fields[1:5]:
                assert (cell, fields[0]) in allowed, f"{cell}: {fields[0]} is a drive device on vout"
