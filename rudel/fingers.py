"""Finger merging of an extracted netlist."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_AREAS = ("ad", "as", "pd", "ps")
PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def _join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise ValueError("continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def read_subckt(text):
    """Return (name, ports, body lines) of the one .subckt in text."""
    lines = [line.split("$")[0].rstrip() for line in _join_continuations(text.splitlines())]
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("expected exactly one .subckt ... .ends")
    header = lines[starts[0]].split()
    if len(header) < 2:
        raise ValueError("the .subckt line has no name")
    body = [line for line in lines[starts[0] + 1:ends[0]] if line.strip() and not line.startswith("*")]
    return header[1], header[2:], body


def _parse_mos(fields):
    nodes = fields[1:5]
    model = fields[5]
    params = OrderedDict()
    for item in fields[6:]:
        match = PARAMETER.match(item)
        if not match:
            raise ValueError(f"unparsed parameter {item!r} on {fields[0]}")
        params[match.group(1).lower()] = _number(match.group(2))
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"{fields[0]} has no {key}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1 or params.get("mult", 1) != 1:
        raise ValueError(f"{fields[0]} is already a multi-finger device")
    return nodes, model, params


def merge_fingers(body):
    """Merge parallel transistor fingers into one device each.

    Fingers are parallel when model, gate, bulk, length and finger width agree
    and drain and source join the same two nets in either order. A merged
    device has W the sum of its fingers, nf the finger count, and the sums of
    their junction areas and perimeters, as the kit's multi-finger model
    expects. Other lines pass through unchanged.
    """
    groups = OrderedDict()
    others = []
    for line in body:
        fields = line.split()
        if fields[0][0] in "Xx" and len(fields) >= 6 and "fet" in fields[5]:
            nodes, model, params = _parse_mos(fields)
            drain, gate, source, bulk = nodes
            key = (model, gate, bulk, params["l"], params["w"], frozenset((drain, source)))
            groups.setdefault(key, []).append((drain, source, params))
        else:
            if fields[0][0] in "Xx" and len(fields) < 3:
                raise ValueError(f"unparsed device line {line!r}")
            others.append(line)

    merged = []
    for index, (key, fingers) in enumerate(groups.items()):
        model, gate, bulk, length, width, _ = key
        drain, source, _ = fingers[0]
        count = len(fingers)
        sums = {}
        for name in MOS_AREAS:
            sums[name] = 0.0
            for finger_drain, _, params in fingers:
                # a flipped finger swaps its drain and source junctions
                own = name if finger_drain == drain else {"ad": "as", "as": "ad",
                                                          "pd": "ps", "ps": "pd"}[name]
                sums[name] += params.get(own, 0.0)
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} "
                      f"w={width * count:.6g} l={length:.6g} nf={count} "
                      + " ".join(f"{name}={sums[name]:.6g}" for name in MOS_AREAS))
    return merged, others, sum(len(f) for f in groups.values())


def drop_shorted(body):
    """Leave out the devices whose every terminal is on one net.

    Such a device, a shorted dummy finger or the end unit of a resistor array,
    carries no current and couples nothing, so no node's equation changes
    without it, while ngspice would still evaluate it at every iteration (a
    res_xhigh_po unit costs about as much as five transistors).
    """
    kept, dropped = [], 0
    for line in body:
        fields = line.split()
        if fields[0][0] in "Xx":
            models = [k for k, token in enumerate(fields) if token.startswith("sky130_fd_pr__")]
            if not models or models[0] < 2:
                raise ValueError(f"unparsed device line {line!r}")
            if len(set(fields[1:models[0]])) == 1:
                dropped += 1
                continue
        kept.append(line)
    return kept, dropped


def canonical_capacitors(others):
    """Put the extracted wiring capacitors in one order, whatever Magic's.

    Magic writes its coupling capacitors in an order, and with terminals in
    an orientation, that change from one extraction of the same layout to the
    next, and the last of the seven digits of a value changes too. ngspice
    builds its matrix in the order of the netlist, so each order rounds
    differently and the loop's transient follows a different path. Each
    capacitor is written with its two nets in name order and its value
    rounded to 0.01 fF, far below what the extraction resolves, the
    capacitors are sorted by nets and value, and they are numbered again from
    C0. Other elements keep their place, ahead of the capacitors.
    """
    kept, capacitors = [], []
    for line in others:
        fields = line.split()
        if fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"unparsed capacitor line {line!r}")
            first, second = sorted(fields[1:3])
            capacitors.append((first, second, round(_number(fields[3]) * 1e15, 2)))
        else:
            kept.append(line)
    capacitors.sort()
    return kept + [f"C{index} {first} {second} {femtofarads:.2f}f"
                   for index, (first, second, femtofarads) in enumerate(capacitors)]


def schematic_ports(text, name):
    for line in _join_continuations(text.splitlines()):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise ValueError(f"no .subckt {name} in the schematic")


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m rudel.fingers EXTRACTED SCHEMATIC OUT")
    extracted, schematic, out = (Path(p) for p in argv[1:])

    # Read the extraction and the schematic's port order
    name, ports, body = read_subckt(extracted.read_text())
    wanted = schematic_ports(schematic.read_text(), name)
    if ports and sorted(ports) != sorted(wanted):
        raise SystemExit(f"error: extracted ports {ports} differ from the schematic's {wanted}")
    nets = {token for line in body for token in line.split()[1:]}
    missing = [port for port in wanted if port not in nets]
    if missing:
        raise SystemExit(f"error: no labelled net for the ports {missing}")

    # Merge the fingers and write the schematic's port order
    body, shorted = drop_shorted(body)
    merged, others, fingers = merge_fingers(body)
    others = canonical_capacitors(others)
    lines = [f"* {name}, extracted by Magic with parallel fingers merged by rudel.fingers",
             f".subckt {name} {' '.join(wanted)}", *merged, *others, f".ends {name}"]
    out.write_text("\n".join(lines) + "\n")
    print(f"fingers: {shorted} shorted devices left out, {fingers} fingers merged into "
          f"{len(merged)} devices, {len(others)} other elements kept, written to {out}")


if __name__ == "__main__":
    main(sys.argv)
