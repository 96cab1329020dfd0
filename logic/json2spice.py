#!/usr/bin/env python3
"""Writes a SPICE subcircuit of kit standard cells from a Yosys JSON netlist."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_kit(path):
    """Port order of every .subckt in the kit's SPICE, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit SPICE {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"no .subckt line in kit SPICE {path}")
    return ports


def read_module(path, top):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}")
    try:
        module = data["modules"][top]
        module["ports"].items()
        module["cells"].items()
    except (KeyError, TypeError, AttributeError):
        raise NetlistError(f"netlist {path} holds no module {top} with ports and cells")
    return module, data["modules"]


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def port_nets(module):
    """Net name of every port bit, bus bits as name0..nameN from the LSB."""
    names = {}
    order = []
    for port, info in module["ports"].items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index + offset}"
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {name} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are one net, which SPICE cannot show")
            names[bit] = name
            order.append((name, info.get("direction")))
    return names, order


def inner_nets(module, taken):
    """Names for the remaining nets, from visible net names where Yosys kept them."""
    names = {}
    used = {name.lower() for name in taken.values()} | {"vdd", "vss"}
    for netname, info in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in taken or bit in names:
                continue
            if info.get("hide_name", 0):
                name = f"n{bit}"
            else:
                name = clean(netname) if len(bits) == 1 else f"{clean(netname)}_{index + info.get('offset', 0)}"
            if name.lower() in used:
                name = f"n{bit}"
            used.add(name.lower())
            names[bit] = name
    return names


def read_spef(path):
    """Total wire capacitance of every net of a SPEF file, in F, by net name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read parasitics {path}: {error.strerror}")
    scale = None
    names = {}
    totals = {}
    section = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
            if len(words) != 3 or words[2].upper() not in units:
                raise NetlistError(f"{path}:{number}: unreadable *C_UNIT line")
            scale = float(words[1]) * units[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "names"
        elif words[0] == "*D_NET":
            section = None
            if len(words) != 3:
                raise NetlistError(f"{path}:{number}: unreadable *D_NET line")
            name = names.get(words[1], words[1])
            try:
                totals[name.replace("\\", "")] = float(words[2])
            except ValueError:
                raise NetlistError(f"{path}:{number}: capacitance {words[2]!r} is not a number")
        elif section == "names" and words[0].startswith("*") and len(words) == 2 and words[0][1:].isdigit():
            names[words[0]] = words[1]
        elif section == "names" and words[0].startswith("*"):
            section = None
    if scale is None:
        raise NetlistError(f"{path}: no *C_UNIT line")
    if not totals:
        raise NetlistError(f"{path}: no *D_NET")
    return {name: value * scale for name, value in totals.items()}


def wire_loads(module, nets, spef):
    """A capacitor to vss for the wire of each net that the SPEF names."""
    bits = {}
    for netname, info in module.get("netnames", {}).items():
        width = len(info.get("bits", []))
        for index, bit in enumerate(info.get("bits", [])):
            name = netname if width == 1 else f"{netname}[{index + info.get('offset', 0)}]"
            bits[name.lstrip("\\")] = bit
    lines = []
    for count, (name, capacitance) in enumerate(sorted(spef.items())):
        if name not in bits:
            raise NetlistError(f"the parasitics name net {name}, which the netlist lacks")
        if not isinstance(bits[name], int) or capacitance <= 0:
            continue
        lines.append(f"Cwire{count} {nets(bits[name])} vss {capacitance:.4e}")
    return lines


def convert(netlist, top, kit_path, ports=None, source_name=None, spef=None):
    kit = read_kit(kit_path)
    module, library = read_module(netlist, top)
    port_names, port_order = port_nets(module)
    nets = inner_nets(module, port_names)

    def net(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to constant {bit!r} (map constants to tie cells)")
        if bit in port_names:
            return port_names[bit]
        return nets.setdefault(bit, f"n{bit}")

    # SUBCIRCUIT PINS
    names = [name for name, _ in port_order]
    if ports is not None:
        missing = sorted(set(ports) - set(names))
        extra = sorted(set(names) - set(ports))
        if missing or extra or len(ports) != len(set(ports)):
            raise NetlistError(f"ports differ from the fixed order: missing {missing}, not listed {extra}")
        names = list(ports)

    # INSTANCES
    lines = []
    drivers = {}
    for count, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} of type {kind} is not in the kit SPICE {kit_path}")
        connections = cell.get("connections", {})
        unknown = sorted(set(connections) - set(kit[kind]))
        if unknown:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {unknown} that the kit's .subckt line lacks")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            direction = library.get(kind, {}).get("ports", {}).get(pin, {}).get("direction")
            if not bits and direction == "output":
                # a load cell that the clock tree adds for balance drives nothing
                nodes.append(f"open_{clean(cell_name)}_{pin}")
                continue
            if not bits:
                raise NetlistError(f"cell {cell_name} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has {len(bits)} bits")
            nodes.append(net(bits[0], f"pin {pin} of cell {cell_name}"))
            if cell.get("port_directions", {}).get(pin) == "output":
                drivers.setdefault(bits[0], []).append(cell_name)
        instance = f"X{clean(cell_name)}" if not cell.get("hide_name", 0) else f"Xc{count}"
        lines.append(" ".join([instance] + nodes + [kind]))

    # DRIVEN OUTPUTS
    for bit, name in port_names.items():
        direction = dict(port_order)[name]
        if direction == "output" and len(drivers.get(bit, [])) != 1:
            raise NetlistError(f"output {name} has {len(drivers.get(bit, []))} cell drivers, not one")

    # WIRE LOADS
    if spef is not None:
        lines += ["* wire capacitance of each routed net, from the parasitics"]
        lines += wire_loads(module, lambda bit: net(bit, "a routed net"), read_spef(spef))

    header = [f"* Generated by logic/json2spice.py from {source_name or Path(netlist).name}, do not edit"]
    pins = names + ["vdd", "vss"]
    rows = [" ".join(pins[start:start + 12]) for start in range(0, len(pins), 12)]
    subckt = [f".subckt {top} {rows[0]}"] + [f"+ {row}" for row in rows[1:]]
    return "\n".join(header + subckt + lines + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--ports", help="fixed pin order of the subcircuit, blank separated, supplies left out")
    parser.add_argument("--kit", help="kit standard-cell SPICE (default from PDK_ROOT)")
    parser.add_argument("--spef", help="routed parasitics; each net's wire capacitance goes to vss")
    args = parser.parse_args(argv)

    kit = args.kit
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            sys.exit("json2spice.py: PDK_ROOT is not set and no --kit was given")
        kit = Path(root, KIT_SPICE)
    try:
        text = convert(args.netlist, args.top, kit, args.ports.split() if args.ports else None, spef=args.spef)
    except NetlistError as error:
        sys.exit(f"json2spice.py: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
