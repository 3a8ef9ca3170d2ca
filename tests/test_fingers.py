"""Finger merging of an extracted netlist."""

from pathlib import Path

import pytest

from rudel import fingers

CASES = Path(__file__).parent / "cases"


def merged_devices(tmp_path, extracted=None, schematic=None):
    out = tmp_path / "merged.spice"
    fingers.main(["fingers", str(extracted or CASES / "fingers_extracted.spice"),
                  str(schematic or CASES / "fingers_schematic.spice"), str(out)])
    lines = out.read_text().splitlines()
    return lines, [line.split() for line in lines if line.startswith("XM")]


def params(fields):
    return {k: float(v) for k, v in (item.split("=") for item in fields[6:])}


def test_four_fingers_in_either_orientation_become_one_device(tmp_path):
    _, devices = merged_devices(tmp_path)
    pair = [d for d in devices if d[5] == "sky130_fd_pr__pfet_01v8_lvt"]
    assert len(pair) == 1
    p = params(pair[0])
    assert p["w"] == 40 and p["nf"] == 4 and p["l"] == 0.5


def test_flipped_fingers_swap_drain_and_source_areas(tmp_path):
    _, devices = merged_devices(tmp_path)
    pair = [d for d in devices if d[5] == "sky130_fd_pr__pfet_01v8_lvt"][0]
    p = params(pair)
    # X0 has drain tail and X1 has drain out, so X1's areas count swapped
    assert pair[1] == "tail"
    assert (p["ad"], p["as"], p["pd"], p["ps"]) == (1 + 7, 3 + 5, 2 + 8, 4 + 6)


def test_different_gates_stay_apart(tmp_path):
    _, devices = merged_devices(tmp_path)
    gates = sorted(d[2] for d in devices if d[5] == "sky130_fd_pr__nfet_01v8")
    assert gates == ["bias", "bias2"]


def test_other_elements_and_ports_are_kept(tmp_path):
    lines, _ = merged_devices(tmp_path)
    assert lines[1] == ".subckt pair in out bias bias2 mid tail vss"
    assert any(line.startswith("X6 out vss sky130_fd_pr__cap_mim_m3_1") for line in lines)
    assert any(line.startswith("X7 in mid vss") for line in lines)
    # wiring capacitors follow the devices, nets in name order, renumbered,
    # values to 0.01 fF
    assert lines[-3:-1] == ["C0 in out 0.50f", "C1 out vss 12.50f"]
    assert lines[-1] == ".ends pair"


def test_devices_shorted_on_one_net_are_left_out(tmp_path):
    lines, devices = merged_devices(tmp_path)
    # the shorted dummy finger and the shorted end unit go, while a unit with
    # both ends on mid but its body on vss stays
    assert not any(d[1:5] == ["tail"] * 4 for d in devices)
    assert not any(line.startswith("X9 ") for line in lines)
    assert any(line.startswith("X10 mid mid vss") for line in lines)
    pair = [d for d in devices if d[5] == "sky130_fd_pr__pfet_01v8_lvt"]
    assert len(pair) == 1 and params(pair[0])["w"] == 40


def test_a_device_line_without_a_kit_model_fails(tmp_path):
    extracted = tmp_path / "nomodel.spice"
    extracted.write_text((CASES / "fingers_extracted.spice").read_text()
                         .replace("X9 vss vss vss sky130_fd_pr__res_xhigh_po_0p69", "X9 vss vss vss someresistor"))
    with pytest.raises(ValueError):
        merged_devices(tmp_path, extracted=extracted)


def test_a_port_without_a_net_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt pair in out bias bias2 mid tail vss nowhere\n.ends\n")
    with pytest.raises(SystemExit, match="nowhere"):
        merged_devices(tmp_path, schematic=schematic)


def test_garbled_parameter_fails(tmp_path):
    extracted = tmp_path / "garbled.spice"
    extracted.write_text((CASES / "fingers_extracted.spice").read_text().replace("w=5 l=4", "w=5 l=4x", 1))
    with pytest.raises(ValueError, match="4x"):
        merged_devices(tmp_path, extracted=extracted)


def test_multi_finger_input_fails(tmp_path):
    extracted = tmp_path / "multi.spice"
    extracted.write_text((CASES / "fingers_extracted.spice").read_text().replace("w=5 l=4", "w=5 l=4 nf=2", 1))
    with pytest.raises(ValueError, match="multi-finger"):
        merged_devices(tmp_path, extracted=extracted)


def test_missing_subckt_fails(tmp_path):
    extracted = tmp_path / "empty.spice"
    extracted.write_text("* nothing here\n")
    with pytest.raises(ValueError, match="subckt"):
        merged_devices(tmp_path, extracted=extracted)


def test_capacitor_order_does_not_follow_the_extraction(tmp_path):
    # Magic writes the same capacitors in another order and orientation from
    # one extraction to the next; the merged netlist must not change with it
    first, _ = merged_devices(tmp_path)
    text = (CASES / "fingers_extracted.spice").read_text()
    # the last digit of a value changes as well
    text = text.replace("C0 out vss 12.5f", "C9 vss out 12.500001f")
    lines = text.splitlines()
    caps = [k for k, line in enumerate(lines) if line.startswith("C")]
    lines[caps[0]], lines[caps[1]] = lines[caps[1]], lines[caps[0]]
    shuffled = tmp_path / "shuffled.spice"
    shuffled.write_text("\n".join(lines) + "\n")
    second, _ = merged_devices(tmp_path, extracted=shuffled)
    assert second == first


def test_garbled_capacitor_fails(tmp_path):
    text = (CASES / "fingers_extracted.spice").read_text()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("C0 out vss 12.5f", "C0 out vss"))
    with pytest.raises(ValueError, match="capacitor"):
        merged_devices(tmp_path, extracted=garbled)
