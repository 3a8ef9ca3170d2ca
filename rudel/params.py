"""Block parameters for the model."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from rudel import budget

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "params"
FS_HZ = 10.24e6
OUTPUT = "model_params.json"

# Noise fit bands, Hz
BAND_LOW = 0.1
BAND_HIGH = 80e3
WHITE_BAND = (20e3, 80e3)
FLICKER_BAND = (0.1, 10.0)

# Fraction of the white level by which the flicker band must rise above it
FLICKER_MARGIN = 0.1

# Figures each deck prints, in the order the decks run
DECK_FIGURES = {
    "ota1": ("ota1_vin_v", "ota1_vout_v", "ota1_gain", "ota1_ugf_hz", "ota1_pole_hz"),
    "ota2": ("ota2_vin_v", "ota2_vout_v", "ota2_gain", "ota2_ugf_hz", "ota2_pole_hz"),
    "int1": ("rdac1_ohm", "rdummy_ohm", "cint_f", "cint_100k_f", "cint_10meg_f",
             "ctotal_f", "ctotal_100k_f", "ctotal_10meg_f"),
    "int2": ("r2_ohm", "rdac2_ohm", "rdac2_output_ohm", "rdac2_silicon_ohm",
             "rdac2_output_silicon_ohm", "rres_ohm", "c2_f", "csum_f"),
    "noise": ("rdac_stand_ohm", "rdummy_stand_ohm", "rres_stand_ohm"),
    "comparator": ("comp_delay_rise_s", "comp_delay_fall_s", "dac1_delay_sink_s",
                   "dac1_delay_source_s", "dac1_sink_a", "dac1_source_a", "dac_low_v",
                   "dac_high_v", "dac1_array_delay_sink_s", "dac1_array_delay_source_s",
                   "dac1_charge_delay_sink_s", "dac1_charge_delay_source_s",
                   "dac2_delay_sink_s", "dac2_delay_source_s", "comp_offset_zero_v",
                   "comp_offset_one_v", "comp_resolution_v"),
}
NOISE_SPECTRUM = "noise_spectrum.dat"

# Keys of model_params.json: the model's block parameters, then eight more
# An OTA's dominant pole says where its gain starts to fall, since OTA2's last
# unity-gain crossing lies far above its single-pole extrapolation. DAC1's
# current reaches iin later than the dac edge by the array's RC. cp2_f is the
# capacitance on OTA2's summing node besides C2. The comparator's clock-to-q
# delays split the dac edges between it and the driver for the loss budget.
# DAC2's silicon values carry res_xhigh_po's temperature factor on its arms.
KEYS = ("corner", "process", "vdd", "temp_c", "fs_hz", "vref_v", "vcm_v", "cint_f", "cp_f",
        "rdac1_ohm", "rdummy_ohm", "r2_ohm", "c2_f", "rdac2_ohm", "rres_ohm",
        "ota1_gain", "ota1_ugf_hz", "ota1_offset_v", "ota2_gain", "ota2_ugf_hz",
        "ota2_offset_v", "comp_delay_s", "comp_offset_v", "comp_memory_v",
        "dac1_sink_a", "dac1_source_a", "dac1_delay_sink_s", "dac1_delay_source_s",
        "dac2_delay_s", "noise_white_a2hz", "noise_flicker_a2",
        "ota1_pole_hz", "ota2_pole_hz", "dac1_array_delay_s", "cp2_f",
        "comp_delay_rise_s", "comp_delay_fall_s", "dac2_arm_ohm", "rdac2_silicon_ohm",
        "dac2_arm_silicon_ohm")

# Sanity ranges, wide enough for every corner, narrow enough to catch a wrong
# unit or a wrong device, and most of them a factor of 2
RANGES = {
    "vdd": (1.5, 2.1),
    "temp_c": (-45.0, 130.0),
    "vref_v": (1.0, 1.4),
    "vcm_v": (0.5, 0.7),
    "cint_f": (3e-12, 8e-12),
    "cp_f": (3e-12, 12e-12),
    "rdac1_ohm": (250e3, 550e3),
    "rdummy_ohm": (1.0e6, 2.2e6),
    "r2_ohm": (60e3, 150e3),
    "c2_f": (0.4e-12, 1.2e-12),
    # a factor of 3 about the design: the T-network's value moves as its shunt
    "rdac2_ohm": (0.6e6, 5.4e6),
    "rres_ohm": (25e6, 110e6),
    "ota1_gain": (30.0, 3000.0),
    "ota1_ugf_hz": (20e6, 200e6),
    "ota1_offset_v": (-5e-3, 5e-3),
    "ota2_gain": (30.0, 10000.0),
    "ota2_ugf_hz": (5e6, 2e9),
    "ota2_offset_v": (-5e-3, 5e-3),
    "comp_delay_s": (0.1e-9, 3e-9),
    "comp_offset_v": (-4e-3, 4e-3),
    "comp_memory_v": (-1e-3, 1e-3),
    "dac1_sink_a": (0.8e-6, 3e-6),
    "dac1_source_a": (0.8e-6, 3e-6),
    "dac1_delay_sink_s": (0.1e-9, 3e-9),
    "dac1_delay_source_s": (0.1e-9, 3e-9),
    "dac2_delay_s": (0.0, 2e-9),
    "noise_white_a2hz": (1e-26, 1e-24),
    "noise_flicker_a2": (1e-25, 1e-21),
    "ota1_pole_hz": (10e3, 10e6),
    "ota2_pole_hz": (1e3, 10e6),
    "dac1_array_delay_s": (0.0, 3e-9),
    "cp2_f": (0.0, 0.5e-12),
    "comp_delay_rise_s": (0.1e-9, 3e-9),
    "comp_delay_fall_s": (0.1e-9, 3e-9),
    "rdac2_silicon_ohm": (0.6e6, 5.4e6),
    "dac2_arm_ohm": (30e3, 300e3),
    "dac2_arm_silicon_ohm": (30e3, 300e3),
}

# DAC1 measured twice, in the cell and on the load built from its units
DAC1_AGREEMENT = 0.02


class ParamsError(Exception):
    """A deck failed, or a figure is missing, garbled or out of range."""


# Netlist

def _join_continuations(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise ParamsError("netlist: a continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


TOKEN = re.compile(r"\S+?='[^']*'|\S+?=\{[^}]*\}|\S+")


def _tokens(line):
    return TOKEN.findall(line)


def read_cells(text):
    """Return {name: (ports, device lines)} for every .subckt in a netlist."""
    cells = {}
    current = None
    for line in _join_continuations(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise ParamsError(f"netlist: .subckt {current} has no .ends")
            fields = _tokens(stripped)
            if len(fields) < 2:
                raise ParamsError("netlist: a .subckt line without a name")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            cells[current] = (ports, [])
        elif lower.startswith(".ends"):
            if current is None:
                raise ParamsError("netlist: .ends without .subckt")
            current = None
        elif current is not None and not stripped.startswith("."):
            cells[current][1].append(stripped)
    if current is not None:
        raise ParamsError(f"netlist: .subckt {current} has no .ends")
    return cells


def parse_device(line):
    """Split a device line into (name, nodes, model, parameters)."""
    fields = _tokens(line.split("$")[0])
    if len(fields) < 3:
        raise ParamsError(f"netlist: unparsed device line {line!r}")
    name = fields[0]
    kind = name[0].lower()
    if kind == "x":
        plain = [field for field in fields[1:] if "=" not in field]
        params = [field for field in fields[1:] if "=" in field]
        if len(plain) < 2:
            raise ParamsError(f"netlist: {name} has no model")
        return name, plain[:-1], plain[-1], params
    if kind == "c":
        return name, fields[1:3], None, fields[3:]
    return name, fields[1:-1], None, fields[-1:]


def is_resistor(model):
    return model is not None and model.lower().startswith("sky130_fd_pr__res_")


def resistor_network(cell, start, body="vss"):
    """The resistors reached from port start, and the nodes where they end.

    The network grows through nodes that only resistors and plain capacitors
    touch, and stops at the cell's ports and at any node of another device.
    Returns (resistor lines, capacitor lines, internal nodes, boundary nodes).
    Capacitors are kept where both ends lie on the network or on body, and at
    least one end on the start port or inside.
    """
    ports, lines = cell
    if start not in ports:
        raise ParamsError(f"netlist: {start} is not a port of the cell")
    devices = [parse_device(line) for line in lines]

    # Mark every node that a transistor, MIM or other device touches
    fixed = set(ports)
    for name, nodes, model, _ in devices:
        if name[0].lower() == "x" and not is_resistor(model):
            fixed.update(nodes)

    # Grow through resistor ends
    resistors = [device for device in devices if is_resistor(device[2])]
    for name, nodes, _, _ in resistors:
        if len(nodes) != 3 or nodes[2] != body:
            raise ParamsError(f"netlist: resistor {name} has its body on {nodes[2:]} "
                              f"rather than {body}")
    reached = {start}
    frontier = [start]
    chosen = []
    while frontier:
        node = frontier.pop()
        for device in resistors:
            if device in chosen:
                continue
            ends = device[1][:2]
            if node not in ends:
                continue
            chosen.append(device)
            for end in ends:
                if end not in reached:
                    reached.add(end)
                    if end not in fixed:
                        frontier.append(end)
    if not chosen:
        raise ParamsError(f"netlist: no resistor on {start}")
    internal = sorted(node for node in reached if node not in fixed)
    boundary = sorted(node for node in reached if node in fixed)

    # Keep the wiring capacitors that hang on the network
    allowed = reached | {body}
    capacitors = []
    for device in devices:
        name, nodes, _, _ = device
        if name[0].lower() != "c":
            continue
        if all(node in allowed for node in nodes) and any(
                node == start or node in internal for node in nodes):
            capacitors.append(device)
    return chosen, capacitors, internal, boundary


def load_subckt(cell, start, ports, name, body="vss"):
    """A .subckt of the resistor network on start, with the given ports then body.

    The network must end on exactly the given ports. Internal nodes are
    renamed, since an extracted cell may name them with any characters.
    """
    chosen, capacitors, internal, boundary = resistor_network(cell, start, body)
    if sorted(boundary) != sorted(ports):
        raise ParamsError(f"netlist: the network on {start} ends on {boundary}, "
                          f"expected {sorted(ports)}")
    rename = {node: f"n{k + 1}" for k, node in enumerate(internal)}
    lines = [f".subckt {name} {' '.join(ports)} {body}"]
    for device_name, nodes, model, params in chosen + capacitors:
        mapped = " ".join(rename.get(node, node) for node in nodes)
        tail = " ".join(([model] if model else []) + params)
        lines.append(f"{device_name} {mapped} {tail}")
    lines.append(f".ends {name}")
    return "\n".join(lines), [rename[node] for node in internal]


def silicon_include(netlist_text, factor):
    """DAC2's network on dac with every res_xhigh_po unit lengthened by factor, and its sources.

    ngspice drops the temperature coefficient of res_xhigh_po's body, so the
    longer units stand for the silicon value at the corner's temperature.
    """
    cells = read_cells(netlist_text)
    if "rudel_int2" not in cells:
        raise ParamsError("netlist: no .subckt rudel_int2")
    text, internal = load_subckt(cells["rudel_int2"], "dac", ["dac", "vgp", "vcm"],
                                 "params_dac2_silicon")
    lines = []
    for line in text.splitlines():
        if line.startswith(".") or not line.lower().startswith("x"):
            lines.append(line)
            continue
        _, _, model, _ = parse_device(line)
        if "res_xhigh_po" not in model.lower():
            lines.append(line)
            continue
        fields = _tokens(line)
        lengths = [k for k, field in enumerate(fields) if field.lower().startswith("l=")]
        if len(lengths) != 1:
            raise ParamsError(f"netlist: no single length on the res_xhigh_po unit {line!r}")
        try:
            length = float(fields[lengths[0]][2:])
        except ValueError:
            raise ParamsError(f"netlist: unit length in {line!r} is not a number") from None
        fields[lengths[0]] = f"{fields[lengths[0]][:2]}{length * factor:.6g}"
        lines.append(" ".join(fields))
    parts = ["* DAC2 at the silicon factor of res_xhigh_po", *lines,
             "vsilicon_dac sdac 0 dc {vcm}", "vsilicon_sum ssum 0 dc {vcm}",
             "xdac2_silicon sdac ssum vcm vss params_dac2_silicon"]
    if internal:
        parts.append(".nodeset " + " ".join(f"v(xdac2_silicon.{node})={{vcm}}"
                                            for node in internal))
    return "\n".join(parts) + "\n"


def equivalent_arm(transresistance, output):
    """Arm of the symmetric T with the same transresistance and output resistance.

    A T of arms a and shunt a^2/(R - 2a) has transresistance R and output
    resistance a R/(R - a), so a = Rout R/(R + Rout).
    """
    return output * transresistance / (transresistance + output)


def loads_include(netlist_text):
    """The DAC loads of the comparator deck, built from the cells' own units."""
    cells = read_cells(netlist_text)
    for needed in ("rudel_int1", "rudel_int2"):
        if needed not in cells:
            raise ParamsError(f"netlist: no .subckt {needed}")
    parts = ["* DAC loads from the run's cells"]
    instances = []
    nodesets = []
    for cell, start, ports, name, instance, nodes in (
            ("rudel_int1", "dac", ["dac", "iin"], "params_dac1", "xdac1", "dac iin"),
            ("rudel_int2", "dac", ["dac", "vgp", "vcm"], "params_dac2_p", "xdac2_p",
             "dac sum_p vcm"),
            ("rudel_int2", "dacb", ["dacb", "vgn", "vcm"], "params_dac2_n", "xdac2_n",
             "dacb sum_n vcm")):
        text, internal = load_subckt(cells[cell], start, ports, name)
        parts.append(text)
        instances.append(f"{instance} {nodes} vss {name}")
        nodesets += [f"v({instance}.{node})={{vcm}}" for node in internal]
    parts += instances
    parts.append(".nodeset " + " ".join(nodesets))
    return "\n".join(parts) + "\n"


# Figures

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(text, names, deck):
    """Read each 'name = number' line that a deck echoes; every name exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (.*)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ParamsError(f"{deck}: {name} printed {len(found)} times, expected once")
        value = found[0].strip()
        if not re.fullmatch(NUMBER, value):
            raise ParamsError(f"{deck}: {name} = {value!r} is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise ParamsError(f"{deck}: {name} = {value} is not finite")
        figures[name] = number
    return figures


def check_log(text, deck):
    """Refuse a run whose log shows an error or a failed measure."""
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith("error") or "failed!" in lower or "simulation interrupted" in lower:
            raise ParamsError(f"{deck}: {line.strip()}")


def read_spectrum(path):
    """Frequency and input-referred density (A/rtHz) that the noise deck wrote."""
    if not Path(path).is_file():
        raise ParamsError(f"noise: {path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        if names != ["frequency", "input_density"]:
            raise ParamsError(f"noise: {path} has columns {names}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ParamsError(f"noise: {path} is garbled: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 20:
        raise ParamsError(f"noise: {path} holds {data.shape[0]} rows of {data.shape[1]}")
    frequency, density = data.T
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0)
            and np.all(density > 0)):
        raise ParamsError(f"noise: {path} is not a rising, positive spectrum")
    return frequency, density


def band_power(frequency, psd, low, high):
    """Integral of a one-sided density over [low, high], linear between points."""
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 0.05):
        raise ParamsError(f"noise: the spectrum covers {frequency[0]:.3g} to "
                          f"{frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    # Hold the last density up to high, as the noise bench does
    grid = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    values = np.interp(grid, frequency, psd)
    return float(np.trapezoid(values, grid))


def noise_fit(frequency, density):
    """White density and flicker coefficient, S(f) = white + flicker / f, A^2/Hz and A^2.

    The flicker coefficient is the geometric mean of (S(f) - S20) f over the
    lowest decades, where S20 is the mean density from 20 to 80 kHz. The white
    part then carries the rest of the band's power, so that the fit integrates
    to the spectrum's own rms from 0.1 Hz to 80 kHz.
    Returns (white, flicker, band rms, S20).
    """
    psd = density**2
    high_level = band_power(frequency, psd, *WHITE_BAND) / (WHITE_BAND[1] - WHITE_BAND[0])
    low = (frequency >= FLICKER_BAND[0] * (1 - 1e-6)) & (frequency <= FLICKER_BAND[1] * (1 + 1e-6))
    if low.sum() < 5:
        raise ParamsError("noise: too few points in the flicker band")
    excess = psd[low] - high_level
    if np.any(excess < FLICKER_MARGIN * high_level):
        raise ParamsError("noise: the low decades do not rise clearly above the white level")
    flicker = float(np.exp(np.mean(np.log(excess * frequency[low]))))
    total = band_power(frequency, psd, BAND_LOW, BAND_HIGH)
    white = (total - flicker * math.log(BAND_HIGH / BAND_LOW)) / (BAND_HIGH - BAND_LOW)
    if white <= 0:
        raise ParamsError("noise: the flicker part alone exceeds the band's power")
    return white, flicker, math.sqrt(total), high_level


# Derivation

def ota_offset(figures, prefix):
    """Input-referred offset, the input at which the output is zero.

    The output is gain (vin - offset), and the deck gives vin and vout at its
    operating point.
    """
    gain = figures[f"{prefix}_gain"]
    return figures[f"{prefix}_vin_v"] - figures[f"{prefix}_vout_v"] / gain


def derive(figures, spectrum, environment):
    """The model's parameter table from the decks' figures, in SI units."""
    ota1 = figures["ota1"]
    ota2 = figures["ota2"]
    int1 = figures["int1"]
    int2 = figures["int2"]
    comparator = figures["comparator"]
    white, flicker, _, _ = noise_fit(*spectrum)

    params = {
        "corner": environment["corner"],
        "process": environment["process"],
        "vdd": environment["vdd"],
        "temp_c": environment["temp_c"],
        "fs_hz": FS_HZ,
        "vref_v": environment["vref_v"],
        "vcm_v": environment["vcm_v"],
        "cint_f": int1["cint_f"],
        "cp_f": int1["ctotal_f"] - int1["cint_f"],
        "rdac1_ohm": int1["rdac1_ohm"],
        "rdummy_ohm": int1["rdummy_ohm"],
        "r2_ohm": int2["r2_ohm"],
        "c2_f": int2["c2_f"],
        "rdac2_ohm": int2["rdac2_ohm"],
        "rres_ohm": int2["rres_ohm"],
        "ota1_gain": ota1["ota1_gain"],
        "ota1_ugf_hz": ota1["ota1_ugf_hz"],
        "ota1_offset_v": ota_offset(ota1, "ota1"),
        "ota2_gain": ota2["ota2_gain"],
        "ota2_ugf_hz": ota2["ota2_ugf_hz"],
        "ota2_offset_v": ota_offset(ota2, "ota2"),
        "comp_delay_s": (comparator["comp_delay_rise_s"] + comparator["comp_delay_fall_s"]) / 2,
        "comp_offset_v": comparator["comp_offset_zero_v"],
        "comp_memory_v": comparator["comp_offset_one_v"] - comparator["comp_offset_zero_v"],
        "dac1_sink_a": comparator["dac1_sink_a"],
        "dac1_source_a": comparator["dac1_source_a"],
        "dac1_delay_sink_s": comparator["dac1_delay_sink_s"],
        "dac1_delay_source_s": comparator["dac1_delay_source_s"],
        "dac2_delay_s": (comparator["dac2_delay_sink_s"] + comparator["dac2_delay_source_s"]) / 2,
        "noise_white_a2hz": white,
        "noise_flicker_a2": flicker,
        "ota1_pole_hz": ota1["ota1_pole_hz"],
        "ota2_pole_hz": ota2["ota2_pole_hz"],
        "dac1_array_delay_s": (comparator["dac1_charge_delay_sink_s"]
                               + comparator["dac1_charge_delay_source_s"]) / 2,
        "cp2_f": int2["csum_f"] - int2["c2_f"],
        "comp_delay_rise_s": comparator["comp_delay_rise_s"],
        "comp_delay_fall_s": comparator["comp_delay_fall_s"],
        "dac2_arm_ohm": equivalent_arm(int2["rdac2_ohm"], int2["rdac2_output_ohm"]),
        "rdac2_silicon_ohm": int2["rdac2_silicon_ohm"],
        "dac2_arm_silicon_ohm": equivalent_arm(int2["rdac2_silicon_ohm"],
                                               int2["rdac2_output_silicon_ohm"]),
    }
    check(params)

    # Cross-check DAC1, in the cell against the load built from its units
    expected = (params["vcm_v"] - comparator["dac_low_v"]) / params["rdac1_ohm"]
    if abs(params["dac1_sink_a"] / expected - 1) > DAC1_AGREEMENT:
        raise ParamsError(f"DAC1 sinks {params['dac1_sink_a']:.4g} A on its load, against "
                          f"{expected:.4g} A from the cell's {params['rdac1_ohm']:.4g} ohm")
    return params


def check(params):
    """Every key present and inside its sanity range."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ParamsError(f"missing parameters: {', '.join(missing)}")
    for key, (low, high) in RANGES.items():
        value = params[key]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and low <= value <= high):
            raise ParamsError(f"{key} = {value!r} is outside its sanity range {low:g} to {high:g}")


# Runs

def environment_from(env):
    """Corner, supply and references from signoff's environment."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VCM", "SIGNOFF_VREF")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise ParamsError(f"environment: {', '.join(missing)} not set")
    try:
        return {
            "run": Path(env["SIGNOFF_DIR"]),
            "header": Path(env["SIGNOFF_HEADER"]),
            "netlist": Path(env["SIGNOFF_NETLIST"]),
            "corner": env["SIGNOFF_CORNER"],
            "process": env["SIGNOFF_PROCESS"],
            "vdd": float(env["SIGNOFF_VDD"]),
            "temp_c": float(env["SIGNOFF_TEMP"]),
            "vcm_v": float(env["SIGNOFF_VCM"]),
            "vref_v": float(env["SIGNOFF_VREF"]),
        }
    except ValueError as error:
        raise ParamsError(f"environment: {error}") from None


def prepare(environment):
    """Write the run folder's includes for the decks."""
    run = environment["run"]
    for key in ("header", "netlist"):
        if not environment[key].is_file():
            raise ParamsError(f"environment: {environment[key]} is missing")
    run.mkdir(parents=True, exist_ok=True)
    (run / "params_header.inc").write_text(f".include {environment['header'].resolve()}\n")
    (run / "params_cells.inc").write_text(f".include {environment['netlist'].resolve()}\n")
    netlist = environment["netlist"].read_text()
    (run / "params_loads.inc").write_text(loads_include(netlist))
    factor = budget.xhigh_temperature_factor(environment["temp_c"])
    (run / "params_silicon.inc").write_text(silicon_include(netlist, factor))


def run_deck(name, run):
    """Run one deck in the run folder and return its figures and CPU seconds."""
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise ParamsError(f"{name}: {deck} is missing")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, capture_output=True,
                            text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (run / f"params_{name}.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise ParamsError(f"{name}: ngspice exited {result.returncode}\n{tail}")
    check_log(log, name)
    return parse_figures(log, DECK_FIGURES[name], name), seconds


def measure(environment):
    """Run every deck, derive the table and write it; return the table and the figures."""
    prepare(environment)
    run = environment["run"]
    figures = {}
    total = 0.0
    for name in DECK_FIGURES:
        print(f"params: running {name}", flush=True)
        figures[name], seconds = run_deck(name, run)
        total += seconds
        print(f"params: {name} took {seconds:.1f} CPU-s", flush=True)
    spectrum = read_spectrum(run / NOISE_SPECTRUM)
    params = derive(figures, spectrum, environment)
    (run / OUTPUT).write_text(json.dumps(params, indent=2) + "\n")
    return params, figures, spectrum, total


def from_signoff():
    """Measure at the corner that signoff's environment names, print and return the table."""
    try:
        environment = environment_from(os.environ)
        params, figures, spectrum, total = measure(environment)
    except ParamsError as error:
        raise SystemExit(f"error: {error}") from None
    report(environment, params, figures, spectrum, total)
    return params


def report(environment, params, figures, spectrum, total):
    """Print the table, then the checks behind it."""
    for key in KEYS:
        value = params[key]
        if isinstance(value, str):
            print(f"params: {key} is {value}")
        else:
            print(f"param_{key} = {value:.6g}")
    _, _, rms, high_level = noise_fit(*spectrum)
    comparator = figures["comparator"]
    print(f"params: input noise {rms * 1e12:.2f} pA rms from 0.1 Hz to 80 kHz in .noise; "
          f"the white level near 20 to 80 kHz is {high_level:.4g} A^2/Hz")
    print(f"params: OTA1 dominant pole {figures['ota1']['ota1_pole_hz']:.4g} Hz, "
          f"OTA2 {figures['ota2']['ota2_pole_hz']:.4g} Hz")
    print(f"params: comparator delay {comparator['comp_delay_rise_s'] * 1e9:.4f} ns rising, "
          f"{comparator['comp_delay_fall_s'] * 1e9:.4f} ns falling; offset search step "
          f"{comparator['comp_resolution_v'] * 1e6:.3g} uV")
    print(f"params: DAC1 current behind the dac edge, 50 % crossing "
          f"{comparator['dac1_array_delay_sink_s'] * 1e9:.4f} ns sinking and "
          f"{comparator['dac1_array_delay_source_s'] * 1e9:.4f} ns sourcing, charge centroid "
          f"{comparator['dac1_charge_delay_sink_s'] * 1e9:.4f} and "
          f"{comparator['dac1_charge_delay_source_s'] * 1e9:.4f} ns")
    print(f"params_cpu_s = {total:.1f}")
    print(f"params: wrote {environment['run'] / OUTPUT}")


def main():
    from_signoff()
    return 0


if __name__ == "__main__":
    sys.exit(main())
