#!/usr/bin/env python3
# ==============================================================================
# netlist_to_spice.py  Yosys JSON netlist to a kit-cell SPICE subcircuit
# ==============================================================================
"""Yosys JSON netlist to a subcircuit of kit standard cells."""
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_library(path):
    """{cell name: [pin, ...]} from the .subckt lines of a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"can't read the cell library {path}: {error}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no .subckt in the cell library {path}")
    return cells


def is_blackbox(name, module):
    flag = str(module.get("attributes", {}).get("blackbox", "0")) if isinstance(module, dict) else "0"
    if not re.fullmatch(r"[01]+", flag):
        raise NetlistError(f"module {name} has a blackbox attribute {flag!r} that is not binary")
    return int(flag, 2) != 0


def read_modules(path, top):
    """{name: module} of the netlist, which must hold top."""
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"can't read the netlist {path}: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"the netlist {path} is not JSON: {error}")
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"the netlist {path} has no module {top}")
    # Yosys writes the Liberty cells it read as black boxes; those are the kit's.
    modules = {name: module for name, module in modules.items() if not is_blackbox(name, module)}
    if top not in modules:
        raise NetlistError(f"the netlist {path} has no module {top}")
    for name, module in modules.items():
        for key in ("ports", "cells"):
            if not isinstance(module.get(key), dict):
                raise NetlistError(f"module {name} has no {key} table")
    return modules


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------
def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "net"


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def bit_names(module, supply, ground):
    """{bit: SPICE net} with ports first, then named wires, then n<bit>.

    Buses are expanded LSB first (therm0, therm1, ...) in the module's port
    order, and the supply and ground follow the ports on the .subckt line.
    """
    names, taken = {"0": ground, "1": supply}, {ground, supply}
    ports = []
    for port, body in module["ports"].items():
        bits = body.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        for index, bit in enumerate(bits):
            net = clean(port) + (str(index) if len(bits) > 1 else "")
            if bit in ("x", "z"):
                raise NetlistError(f"port {port} bit {index} is undriven ({bit})")
            if bit in names:
                raise NetlistError(f"port {net} shares its net with {names[bit]}; buffer it in synthesis")
            names[bit] = net
            taken.add(net)
            ports.append(net)
    # Top-level names win over names inside flattened instances.
    for wire, body in sorted(module.get("netnames", {}).items(), key=lambda item: (item[0].count("."), item[0])):
        if body.get("hide_name"):
            continue
        bits = body.get("bits", [])
        for index, bit in enumerate(bits):
            if bit in names or not isinstance(bit, int):
                continue
            net = clean(wire) + (f"_{index}" if len(bits) > 1 else "")
            if net in taken:
                net = f"{net}_n{bit}"
            names[bit] = net
            taken.add(net)
    return names, ports


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------
def module_pins(instance, kind, submodule, connections, net):
    """Nets on the ports of a submodule instance, bit by bit in port order."""
    extra = set(connections) - set(submodule["ports"])
    if extra:
        raise NetlistError(f"cell {instance} ({kind}): pins {sorted(extra)} are not ports of {kind}")
    pins = []
    for port, body in submodule["ports"].items():
        width = len(body.get("bits", []))
        bits = connections.get(port)
        if not isinstance(bits, list) or len(bits) != width:
            raise NetlistError(f"cell {instance} ({kind}): port {port} can't be mapped")
        pins += [net(bit, f"bit {index} of port {port} of {instance}") for index, bit in enumerate(bits)]
    return pins


def convert(netlist, library, top, supply="vddd", ground="vss"):
    """The subcircuit of top. A module of the same netlist that top
    instantiates is written as a call of its own subcircuit, whose ports are
    its bits in port order, LSB first, then the supply and the ground."""
    cells = read_library(library)
    modules = read_modules(netlist, top)
    module = modules[top]
    names, ports = bit_names(module, supply, ground)

    def net(bit, where):
        if bit in ("x", "z"):
            raise NetlistError(f"{where} is undriven ({bit})")
        return names.setdefault(bit, f"n{bit}")

    lines = [f".subckt {top} {' '.join(ports)} {supply} {ground}"]
    for instance, body in sorted(module["cells"].items(), key=lambda item: natural(item[0])):
        kind = body.get("type", "")
        connections = body.get("connections", {})
        if kind in modules and kind != top:
            lines.append(f"X{clean(instance)} {' '.join(module_pins(instance, kind, modules[kind], connections, net))}"
                         f" {supply} {ground} {kind}")
            continue
        if kind not in cells:
            raise NetlistError(f"cell {instance}: {kind or 'no type'} is not in the library")
        pins = []
        for pin in cells[kind]:
            if pin in SUPPLY_PINS:
                pins.append(supply)
            elif pin in GROUND_PINS:
                pins.append(ground)
            elif pin in connections and len(connections[pin]) == 1:
                pins.append(net(connections[pin][0], f"pin {pin} of {instance}"))
            else:
                raise NetlistError(f"cell {instance} ({kind}): pin {pin} can't be mapped")
        extra = set(connections) - set(cells[kind])
        if extra:
            raise NetlistError(f"cell {instance} ({kind}): pins {sorted(extra)} are not in the library")
        lines.append(f"X{clean(instance)} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--library", required=True, help="SPICE file of the kit's standard cells")
    parser.add_argument("--top", required=True)
    parser.add_argument("--supply", default="vddd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = convert(arguments.netlist, arguments.library, arguments.top, arguments.supply, arguments.ground)
    except NetlistError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
