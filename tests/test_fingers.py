from pathlib import Path

import pytest

from burstamp import fingers, probes

CASES = Path(__file__).parent / "cases"
EXTRACTED = CASES / "fingers_extracted.spice"
SCHEMATIC = CASES / "fingers_schematic.spice"


def merged():
    return fingers.merge(fingers.read(EXTRACTED.read_text()).mos)


def find(devices, gate, ends):
    return [device for device in devices if device.gate == gate and {device.drain, device.source} == set(ends)]


def test_fingers_on_the_same_nets_merge_whatever_their_orientation():
    (device,) = find(merged(), "A", ("Y", "VSS"))
    assert device.fingers == 2
    assert device.params["w"] == pytest.approx(4)
    assert device.drain == "Y"
    assert device.params["ad"] == pytest.approx(1.0)
    assert device.params["pd"] == pytest.approx(6)


def test_fingers_with_another_gate_or_drain_stay_apart():
    devices = merged()
    assert len(find(devices, "B", ("Y", "VSS"))) == 1
    (other,) = find(devices, "A", ("mid", "VSS"))
    assert other.fingers == 1


def test_pfet_is_not_merged_with_nfet():
    (pfet,) = [device for device in merged() if device.model.endswith("pfet_01v8")]
    assert pfet.params["w"] == pytest.approx(3)


def test_shorted_dummy_is_dropped_and_its_own_junction_kept():
    devices = merged()
    assert all(len({device.drain, device.gate, device.source}) > 1 for device in devices)
    total = sum(device.params["ad"] + device.params["as"] for device in devices if device.model.endswith("nfet_01v8"))
    assert total == pytest.approx(4 * 0.8 + 1.0)
    (first,) = find(devices, "A", ("Y", "VSS"))
    assert first.params["as"] == pytest.approx(1.6)


def test_net_total_booked_on_a_dummy_source_is_not_counted_twice():
    text = EXTRACTED.read_text().replace("X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=0 ps=0",
                                         "X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2.6 ps=18")
    devices = fingers.merge(fingers.read(text).mos)
    total = sum(device.params["ad"] + device.params["as"] for device in devices if device.model.endswith("nfet_01v8"))
    assert total == pytest.approx(4 * 0.8 + 1.0)


def test_dummy_with_area_and_no_device_on_its_net_fails():
    text = EXTRACTED.read_text().replace("X4 VSS VSS VSS VSS", "X4 VDD VDD VDD VSS")
    with pytest.raises(ValueError, match="dummy"):
        fingers.merge(fingers.read(text).mos)


def test_output_keeps_every_capacitor_and_the_schematic_port_order(tmp_path):
    output = tmp_path / "cell.spice"
    fingers.main([str(EXTRACTED), str(SCHEMATIC), str(output)])
    text = output.read_text()
    assert ".subckt cell A B Y VDD VSS" in text
    assert [line.split()[0] for line in text.splitlines() if line.startswith("C")] == ["C0", "C1", "C2"]
    assert "sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text
    assert "nf=2" in text


def test_output_is_read_by_probes(tmp_path):
    output = tmp_path / "cell.spice"
    fingers.main([str(EXTRACTED), str(SCHEMATIC), str(output)])
    devices = probes.flatten(probes.read_subckts([output]), top="cell", instance="xdut.xcell")
    nfets = [device for device in devices if device.model == probes.NFET]
    assert len(nfets) == 3
    assert {"d": "y", "g": "a", "s": "0", "b": "0"} in [device.nets for device in nfets]


@pytest.mark.parametrize("line", [
    "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 w=2x5 l=0.15",
    "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 l=0.15",
    "R9 Y A 100",
    "C9 Y A",
])
def test_garbled_line_fails(line):
    text = EXTRACTED.read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(ValueError, match="line 14"):
        fingers.read(text)


def test_missing_port_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("VDD VSS", "VDD VSS EN"))
    with pytest.raises(ValueError, match="ports differ"):
        fingers.main([str(EXTRACTED), str(schematic), str(tmp_path / "out.spice")])


def test_fixed_width_resistor_takes_the_schematic_model_and_node_order(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED.read_text().replace(".ends", "X7 mid Y VSS sky130_fd_pr__res_high_po_1p41 l=7.2\n.ends"))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(".ends", "xr Y mid VSS sky130_fd_pr__res_high_po w=1.41 l=7.2\n.ends"))
    output = tmp_path / "cell.spice"
    fingers.main([str(extracted), str(schematic), str(output)])
    assert "xr Y mid VSS sky130_fd_pr__res_high_po w=1.41 l=7.2" in output.read_text()


def test_mim_units_become_one_line_carried_with_m(tmp_path):
    units = "\n".join(f"X{20 + index} VDD VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30" for index in range(3))
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED.read_text().replace(".ends", units + "\n.ends"))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(
        ".ends", "xdecap VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=3 m=3\n.ends"))
    output = tmp_path / "cell.spice"
    fingers.main([str(extracted), str(schematic), str(output)])
    text = output.read_text()
    assert "xdecap VDD VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30 mult=3 m=3" in text
    assert "xc Y VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n" in text


def test_resistor_dummy_on_one_net_is_dropped():
    lines = ["X8 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=4", "X9 mid Y VSS sky130_fd_pr__res_high_po_1p41 l=4"]
    assert fingers.copies(lines) == lines[1:]
