from pathlib import Path

import pytest

from burstamp import probes

CASE = Path(__file__).parent / "cases" / "probes_cells.spice"


def devices():
    return probes.flatten(probes.read_subckts([CASE]))


def test_flattened_names_follow_ngspice():
    found = {device.name: device for device in devices()}
    switch = found["xdut.xside_p.xsw"]
    assert switch.model == probes.NFET
    assert switch.nets == {"d": "xdut.xside_p.mid", "g": "lo_p", "s": "0", "b": "0"}
    assert found["xdut.xside_n.xcas"].nets["d"] == "xdut.drain_n"


def test_pfets_are_left_out():
    assert all(device.model != "sky130_fd_pr__pfet_01v8" for device in devices())


def test_cascodes_are_the_g5_devices_on_vcas():
    names = sorted(device.name for device in probes.cascodes(devices()))
    assert names == ["xdut.xside_n.xcas", "xdut.xside_p.xcas"]


def test_every_terminal_pair_is_listed():
    switch = next(device for device in devices() if device.name == "xdut.xside_p.xsw")
    pairs = list(probes.terminal_pairs(switch))
    assert len(pairs) == 6
    assert ("xdut.xside_p.xsw g-s", "lo_p", "0") in pairs


def test_save_lines_skip_ground():
    text = probes.save_lines(devices())
    assert ".save v(xdut.vcas)" in text
    assert "v(0)" not in text


def test_port_count_mismatch_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("xside_n LO_N drain_n VCAS VDDD VSS stage",
                                               "xside_n LO_N drain_n VCAS VSS stage"))
    with pytest.raises(ValueError, match="ports"):
        probes.flatten(probes.read_subckts([broken]))


def test_missing_top_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        probes.flatten(probes.read_subckts([empty]))


def test_low_threshold_nfets_are_judged_as_nfet_01v8(tmp_path):
    cells = tmp_path / "lvt.spice"
    cells.write_text(CASE.read_text().replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt ", 1))
    found = {device.name: device for device in probes.flatten(probes.read_subckts([cells]))}
    assert len(found) == len(devices())
    assert all(device.model in (probes.NFET, probes.CASCODE) for device in found.values())
