"""Block parameter parsing and derivation tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from rudel import budget, params
from rudel.params import ParamsError

CASES = Path(__file__).parent / "cases"


def case(name):
    """A test netlist from tests/cases/, without its first comment line."""
    return (CASES / name).read_text().split("\n", 1)[1]


INT1_SCHEMATIC = case("params_int1_schematic.spice")
INT1_EXTRACTED = case("params_int1_extracted.spice")
INT2 = case("params_int2_schematic.spice")
INT2_DOUBLE_T = case("params_int2_double_t.spice")

def subckt_lines(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = lines.index(f".ends {name}")
    return lines[start:end + 1]


# Netlist reading

def test_cells_join_continuations_and_keep_quoted_parameters():
    cells = params.read_cells(INT1_SCHEMATIC + INT2)
    assert set(cells) == {"rudel_int1", "rudel_int2"}
    ports, lines = cells["rudel_int1"]
    assert ports[:3] == ["iin", "idum", "dac"]
    name, nodes, model, parameters = params.parse_device(lines[0])
    assert (name, nodes, model) == ("XM1", ["fn", "iin", "tail", "tail"],
                                    "sky130_fd_pr__pfet_01v8_lvt")
    assert "pd='2*int((nf+1)/2) * (W/nf + 0.29)'" in parameters


def test_unterminated_or_stray_subckt_fails():
    with pytest.raises(ParamsError, match="no .ends"):
        params.read_cells(INT1_SCHEMATIC.replace(".ends", ""))
    with pytest.raises(ParamsError, match="without .subckt"):
        params.read_cells(".ends\n")


def test_dac1_array_from_the_schematic():
    cell = params.read_cells(INT1_SCHEMATIC)["rudel_int1"]
    text, internal = params.load_subckt(cell, "dac", ["dac", "iin"], "params_dac1")
    lines = text.splitlines()
    assert lines[0] == ".subckt params_dac1 dac iin vss"
    assert lines[-1] == ".ends params_dac1"
    assert [line.split()[0] for line in lines[1:-1]] == ["XRD1", "XRD2", "XRD3"]
    assert internal == ["n1", "n2"]
    assert "XRD1 n1 dac vss sky130_fd_pr__res_xhigh_po_0p69 L=29.7 mult=1 m=1" in lines


def test_dac1_array_from_the_extraction_keeps_its_wiring():
    cell = params.read_cells(INT1_EXTRACTED)["rudel_int1"]
    text, internal = params.load_subckt(cell, "dac", ["dac", "iin"], "params_dac1")
    names = [line.split()[0] for line in text.splitlines()[1:-1]]

    # the units and the capacitors on the array, not the dummy unit or outside nodes
    assert names == ["X162", "X170", "X173", "C51", "C55", "C302"]
    assert "#" not in text
    assert len(internal) == 2


def test_t_networks_end_on_their_summing_node_and_vcm():
    cell = params.read_cells(INT2)["rudel_int2"]
    text, internal = params.load_subckt(cell, "dac", ["dac", "vgp", "vcm"], "params_dac2_p")
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["XR9", "XR10", "XR11", "XR12", "XR13", "C_wdac"]
    assert len(internal) == 3
    _, _, _, boundary = params.resistor_network(cell, "dacb")
    assert boundary == ["dacb", "vcm", "vgn"]


def test_a_network_ending_elsewhere_fails():
    # DAC2 wired to the other summing node
    swapped = INT2.replace("XR13 vgp tp2", "XR13 vgn tp2")
    cell = params.read_cells(swapped)["rudel_int2"]
    with pytest.raises(ParamsError, match="ends on"):
        params.load_subckt(cell, "dac", ["dac", "vgp", "vcm"], "params_dac2_p")


def test_a_resistor_body_off_vss_fails():
    cell = params.read_cells(INT1_SCHEMATIC.replace("XRD2 d2 d1 vss", "XRD2 d2 d1 vdd"))
    with pytest.raises(ParamsError, match="body"):
        params.resistor_network(cell["rudel_int1"], "dac")


def test_double_t_ends_on_its_summing_node_and_vcm():
    cell = params.read_cells(INT2_DOUBLE_T)["rudel_int2"]
    text, internal = params.load_subckt(cell, "dac", ["dac", "vgp", "vcm"], "params_dac2_p")
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["XR9", "XR10", "XR45", "XR11", "XR12", "XR13", "C_wdac"]
    assert len(internal) == 3


def test_silicon_copy_lengthens_only_the_xhigh_units():
    text = params.silicon_include(INT2_DOUBLE_T, 1.0687)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "L=36.1221" in lines["XR9"] and "L=36.1221" in lines["XR10"]
    assert "L=72.6" in lines["XR45"] and "L=76.9" in lines["XR11"]
    assert "L=49.27" in lines["XR13"]
    assert "xdac2_silicon sdac ssum vcm vss params_dac2_silicon" in text
    assert "v(xdac2_silicon.n3)={vcm}" in text
    # every unit of the old all-xhigh T is lengthened
    old = params.silicon_include(INT2, 0.5)
    assert "XR11 vcm n3 vss sky130_fd_pr__res_xhigh_po_5p73 L=7.29" in old
    with pytest.raises(ParamsError, match="rudel_int2"):
        params.silicon_include(INT1_SCHEMATIC, 1.0)


def test_equivalent_arm_of_a_symmetric_t():
    shunt = 6.2e3
    reff = budget.t_network_reff(100e3, 100e3, shunt)
    output = 100e3 + 100e3 * shunt / (100e3 + shunt)
    assert params.equivalent_arm(reff, output) == pytest.approx(100e3)


def test_loads_need_both_integrators():
    with pytest.raises(ParamsError, match="rudel_int2"):
        params.loads_include(INT1_SCHEMATIC)
    text = params.loads_include(INT1_EXTRACTED + INT2)
    assert "xdac1 dac iin vss params_dac1" in text
    assert "xdac2_p dac sum_p vcm vss params_dac2_p" in text
    assert "xdac2_n dacb sum_n vcm vss params_dac2_n" in text
    assert "v(xdac2_n.n3)={vcm}" in text


# Figures and logs

def test_figures_are_read_once_each():
    log = "ota1_gain = 133.553\nnoise\nota1_ugf_hz = 5.7944E+07\n"
    figures = params.parse_figures(log, ("ota1_gain", "ota1_ugf_hz"), "ota1")
    assert figures == {"ota1_gain": 133.553, "ota1_ugf_hz": 5.7944e7}


@pytest.mark.parametrize("log, message", [
    ("ota1_gain = 133.553\n", "printed 0 times"),
    ("ota1_gain = 1\nota1_gain = 2\nota1_ugf_hz = 1\n", "printed 2 times"),
    ("ota1_gain = \nota1_ugf_hz = 1\n", "not a number"),
    ("ota1_gain = nan\nota1_ugf_hz = 1\n", "not a number"),
    ("ota1_gain = 1.2.3\nota1_ugf_hz = 1\n", "not a number"),
])
def test_missing_or_garbled_figures_fail(log, message):
    with pytest.raises(ParamsError, match=message):
        params.parse_figures(log, ("ota1_gain", "ota1_ugf_hz"), "ota1")


@pytest.mark.parametrize("line", [
    "Error: no such vector vcm",
    " meas tran tc when v(clk)=0.9 rise=1 failed!",
    "error: clock edge 1 not found",
    "    Simulation interrupted due to error!",
])
def test_a_log_with_an_error_fails(line):
    with pytest.raises(ParamsError):
        params.check_log(f"Circuit: deck\n{line}\nota1_gain = 1\n", "ota1")


def test_a_clean_log_passes():
    params.check_log("Note: Simulation executed from .control section\nota1_gain = 1\n", "ota1")


# Noise spectrum

def deck_grid():
    # the noise deck's grid, 50 points a decade from 0.1 Hz
    return 0.1 * 10 ** (np.arange(296) / 50)


def write_spectrum(path, frequency, density, header="frequency input_density"):
    rows = "\n".join(f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density))
    path.write_text(f" {header}\n{rows}\n")
    return path


def test_spectrum_round_trip(tmp_path):
    frequency = deck_grid()
    density = np.full(frequency.size, 3e-13)
    got = params.read_spectrum(write_spectrum(tmp_path / "s.dat", frequency, density))
    assert np.allclose(got[0], frequency, rtol=1e-7) and np.allclose(got[1], density)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    frequency = deck_grid()
    density = np.full(frequency.size, 3e-13)
    with pytest.raises(ParamsError, match="missing"):
        params.read_spectrum(tmp_path / "absent.dat")
    with pytest.raises(ParamsError, match="columns"):
        params.read_spectrum(write_spectrum(tmp_path / "a.dat", frequency, density,
                                            "frequency onoise"))
    garbled = write_spectrum(tmp_path / "b.dat", frequency, density)
    garbled.write_text(garbled.read_text().replace("3.00000000e-13", "x", 1))
    with pytest.raises(ParamsError, match="garbled"):
        params.read_spectrum(garbled)
    with pytest.raises(ParamsError, match="rising"):
        params.read_spectrum(write_spectrum(tmp_path / "c.dat", frequency[::-1], density))
    with pytest.raises(ParamsError, match="rows"):
        params.read_spectrum(write_spectrum(tmp_path / "d.dat", frequency[:10], density[:10]))


def test_noise_fit_recovers_white_and_flicker():
    white = 8e-26
    flicker = 9e-24
    frequency = deck_grid()
    density = np.sqrt(white + flicker / frequency)
    got_white, got_flicker, rms, high = params.noise_fit(frequency, density)
    assert got_white == pytest.approx(white, rel=5e-3)
    assert got_flicker == pytest.approx(flicker, rel=5e-3)
    expected = white * (80e3 - 0.1) + flicker * math.log(80e3 / 0.1)
    assert rms == pytest.approx(math.sqrt(expected), rel=1e-3)
    assert high == pytest.approx(white + flicker * math.log(4) / 60e3, rel=1e-3)

    # twice the flicker, the same white
    doubled = np.sqrt(white + 2 * flicker / frequency)
    got_white, got_flicker, _, _ = params.noise_fit(frequency, doubled)
    assert got_flicker == pytest.approx(2 * flicker, rel=5e-3)
    assert got_white == pytest.approx(white, rel=5e-3)


def test_a_spectrum_short_of_the_band_fails():
    frequency = deck_grid()[:250]
    with pytest.raises(ParamsError, match="covers"):
        params.noise_fit(frequency, np.full(frequency.size, 3e-13))


def test_a_flat_spectrum_has_no_flicker_to_fit():
    frequency = deck_grid()
    with pytest.raises(ParamsError, match="low decades"):
        params.noise_fit(frequency, np.full(frequency.size, 3e-13))


# Derivation

ENVIRONMENT = {"corner": "tt", "process": "tt", "vdd": 1.8, "temp_c": 27.0,
               "vref_v": 1.2, "vcm_v": 0.6}


def figures():
    return {
        "ota1": {"ota1_vin_v": 5e-6, "ota1_vout_v": -5e-6, "ota1_gain": 100.0,
                 "ota1_ugf_hz": 58e6, "ota1_pole_hz": 350e3},
        "ota2": {"ota2_vin_v": -2e-6, "ota2_vout_v": 1e-3, "ota2_gain": 400.0,
                 "ota2_ugf_hz": 320e6, "ota2_pole_hz": 74e3},
        "int1": {"rdac1_ohm": 375e3, "rdummy_ohm": 1.5e6, "cint_f": 5.2e-12,
                 "cint_100k_f": 5.2e-12, "cint_10meg_f": 5.2e-12, "ctotal_f": 10.8e-12,
                 "ctotal_100k_f": 10.8e-12, "ctotal_10meg_f": 10.8e-12},
        "int2": {"r2_ohm": 100e3, "rdac2_ohm": 2.01e6, "rdac2_output_ohm": 114e3,
                 "rdac2_silicon_ohm": 2.21e6, "rdac2_output_silicon_ohm": 115e3,
                 "rres_ohm": 45e6, "c2_f": 0.75e-12, "csum_f": 0.77e-12},
        "noise": {"rdac_stand_ohm": 375e3, "rdummy_stand_ohm": 1.5e6, "rres_stand_ohm": 11.7e6},
        "comparator": {
            "comp_delay_rise_s": 0.70e-9, "comp_delay_fall_s": 0.66e-9,
            "dac1_delay_sink_s": 0.80e-9, "dac1_delay_source_s": 0.86e-9,
            "dac1_sink_a": 1.5927e-6, "dac1_source_a": 1.5904e-6,
            "dac_low_v": 0.0032, "dac_high_v": 1.1957,
            "dac1_array_delay_sink_s": 0.46e-9, "dac1_array_delay_source_s": 0.45e-9,
            "dac1_charge_delay_sink_s": 0.58e-9, "dac1_charge_delay_source_s": 0.56e-9,
            "dac2_delay_sink_s": 0.11e-9, "dac2_delay_source_s": 0.07e-9,
            "comp_offset_zero_v": -10e-6, "comp_offset_one_v": 30e-6,
            "comp_resolution_v": 15.625e-6},
    }


def spectrum(white=8e-26, flicker=9e-24):
    frequency = deck_grid()
    return frequency, np.sqrt(white + flicker / frequency)


def test_derived_table():
    table = params.derive(figures(), spectrum(), ENVIRONMENT)
    assert list(table) == list(params.KEYS)
    assert table["cp_f"] == pytest.approx(5.6e-12)
    assert table["cint_f"] == 5.2e-12
    assert table["cp2_f"] == pytest.approx(0.02e-12)
    assert table["ota1_offset_v"] == pytest.approx(5.05e-6)
    assert table["ota2_offset_v"] == pytest.approx(-2e-6 - 1e-3 / 400)
    assert table["comp_delay_s"] == pytest.approx(0.68e-9)
    assert table["comp_offset_v"] == -10e-6
    assert table["comp_memory_v"] == pytest.approx(40e-6)
    assert table["dac2_delay_s"] == pytest.approx(0.09e-9)
    assert table["dac1_array_delay_s"] == pytest.approx(0.57e-9)
    assert table["comp_delay_rise_s"] == 0.70e-9 and table["comp_delay_fall_s"] == 0.66e-9
    assert table["dac2_arm_ohm"] == pytest.approx(114e3 * 2.01e6 / 2.124e6)
    assert table["rdac2_silicon_ohm"] == 2.21e6
    assert table["dac2_arm_silicon_ohm"] == pytest.approx(115e3 * 2.21e6 / 2.325e6)
    assert table["noise_white_a2hz"] == pytest.approx(8e-26, rel=5e-3)
    assert table["fs_hz"] == 10.24e6 and table["corner"] == "tt"


def test_memory_follows_the_order_of_the_offsets():
    swapped = figures()
    comparator = swapped["comparator"]
    comparator["comp_offset_zero_v"], comparator["comp_offset_one_v"] = 30e-6, -10e-6
    table = params.derive(swapped, spectrum(), ENVIRONMENT)
    assert table["comp_memory_v"] == pytest.approx(-40e-6)
    assert table["comp_offset_v"] == 30e-6


@pytest.mark.parametrize("block, name, factor", [
    ("int1", "cint_f", 2.0),
    ("int1", "rdac1_ohm", 2.0),
    ("int2", "rres_ohm", 0.5),
    ("ota1", "ota1_ugf_hz", 0.25),
    ("comparator", "comp_delay_rise_s", 10.0),
    ("comparator", "dac1_source_a", 2.0),
])
def test_a_figure_out_of_range_fails(block, name, factor):
    wrong = figures()
    wrong[block][name] *= factor
    with pytest.raises(ParamsError, match="sanity range"):
        params.derive(wrong, spectrum(), ENVIRONMENT)


def test_dac1_load_must_agree_with_the_cell():
    wrong = figures()
    wrong["comparator"]["dac1_sink_a"] *= 1.05
    with pytest.raises(ParamsError, match="DAC1 sinks"):
        params.derive(wrong, spectrum(), ENVIRONMENT)


def test_environment_must_be_complete():
    env = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
           "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62",
           "SIGNOFF_TEMP": "0", "SIGNOFF_VCM": "0.6", "SIGNOFF_VREF": "1.2"}
    got = params.environment_from(env)
    assert got["vdd"] == 1.62 and got["temp_c"] == 0.0 and got["corner"] == "ss_cold"
    with pytest.raises(ParamsError, match="SIGNOFF_VREF"):
        params.environment_from({k: v for k, v in env.items() if k != "SIGNOFF_VREF"})
    with pytest.raises(ParamsError, match="environment"):
        params.environment_from({**env, "SIGNOFF_TEMP": "cold"})


def test_run_folder_includes(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(INT1_EXTRACTED + INT2)
    run = tmp_path / "run"
    params.prepare({"run": run, "header": header, "netlist": netlist, "temp_c": 0.0})
    assert (run / "params_header.inc").read_text() == f".include {header}\n"
    length = 15.85 * budget.xhigh_temperature_factor(0.0)
    assert f"XR9 n1 dac vss sky130_fd_pr__res_xhigh_po_0p69 L={length:.6g}" in (
        run / "params_silicon.inc").read_text()
    assert (run / "params_cells.inc").read_text() == f".include {netlist}\n"
    assert "params_dac2_n" in (run / "params_loads.inc").read_text()
    with pytest.raises(ParamsError, match="missing"):
        params.prepare({"run": run, "header": tmp_path / "none", "netlist": netlist,
                        "temp_c": 0.0})
