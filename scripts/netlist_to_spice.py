#!/usr/bin/env python3
"""Write a gate-level Yosys netlist on sky130_fd_sc_hd as a SPICE subcircuit."""

import argparse
import os
import re
import sys

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Cell pins that may stay open, such as LO of a conb_1 used only for HI
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "SUM", "COUT", "GCLK"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET_REFERENCE = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s+)?({IDENTIFIER})$")
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(rf"^\.({IDENTIFIER})\s*\((.*)\)$", re.S)


class NetlistError(Exception):
    pass


def read_cells(path):
    """Pin order of every .subckt in the kit's SPICE file."""
    cells = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        pins = [word for word in words[1:] if "=" not in word]
        cells[words[0]] = pins
    return cells


def strip_comments(text):
    # Keep the newlines of block comments so that line numbers still match
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def statements(text):
    """Split Verilog source into (line number, statement) pairs."""
    position = 0
    line = 1
    for match in re.finditer(r";|\bendmodule\b", text):
        chunk = text[position:match.start()]
        body = chunk.strip()
        start = line + chunk[: len(chunk) - len(chunk.lstrip())].count("\n")
        line += text[position:match.end()].count("\n")
        position = match.end()
        if body:
            yield start, body
        if match.group(0) == "endmodule":
            yield start, "endmodule"
    rest = text[position:].strip()
    if rest:
        yield line, rest


def unescape(identifier):
    return identifier[1:] if identifier.startswith("\\") else identifier


def spice_name(name):
    """int_a[0] becomes int_a0; other characters that SPICE may misread become _."""
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def parse_netlist(text, top=None):
    modules = {}
    current = None

    for line, body in statements(strip_comments(text)):
        flat = " ".join(body.split())

        if current is None:
            match = MODULE.match(body)
            if not match:
                raise NetlistError(f"line {line}: expected a module header, found '{flat[:60]}'")
            name = unescape(match.group(1))
            ports = [unescape(port.strip()) for port in match.group(2).split(",") if port.strip()]
            current = {"name": name, "ports": ports, "widths": {}, "directions": {}, "instances": []}
            continue

        if body == "endmodule":
            modules[current["name"]] = current
            current = None
            continue

        match = DECLARATION.match(flat)
        if match:
            kind, high, low, identifier = match.groups()
            name = unescape(identifier)
            if high is not None:
                current["widths"][name] = (int(high), int(low))
            else:
                current["widths"].setdefault(name, None)
            if kind != "wire":
                current["directions"][name] = kind
            continue

        match = INSTANCE.match(body)
        if match and match.group(1) not in ("assign", "module"):
            cell, instance, connections = match.groups()
            pins = {}
            for part in split_connections(connections):
                pin_match = PIN.match(part.strip())
                if not pin_match:
                    raise NetlistError(f"line {line}: connection '{part.strip()}' of {unescape(instance)} "
                                       "is not a named pin")
                pins[unescape(pin_match.group(1))] = pin_match.group(2).strip()
            current["instances"].append((line, cell, unescape(instance), pins))
            continue

        raise NetlistError(f"line {line}: cannot parse '{flat[:60]}'")

    if current is not None:
        raise NetlistError(f"module {current['name']} has no endmodule")
    if not modules:
        raise NetlistError("no module in the netlist")

    if top is None:
        if len(modules) > 1:
            raise NetlistError(f"several modules ({', '.join(modules)}), name the top one")
        return next(iter(modules.values()))
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    return modules[top]


def split_connections(text):
    parts = []
    depth = 0
    start = 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "," and depth == 0:
            parts.append(text[start:index])
            start = index + 1
    if text[start:].strip():
        parts.append(text[start:])
    return parts


def net_of(reference, module, where):
    match = NET_REFERENCE.match(reference)
    if not match:
        raise NetlistError(f"{where}: cannot map '{reference}' (constants and concatenations "
                           "need tie cells or splitnets)")
    name = unescape(match.group(1))
    bit = match.group(2)
    if name not in module["widths"]:
        raise NetlistError(f"{where}: net '{name}' is not declared")
    width = module["widths"][name]
    if bit is None:
        if width is not None:
            raise NetlistError(f"{where}: bus '{name}' connected whole")
        return name
    if width is None:
        raise NetlistError(f"{where}: bit select of scalar '{name}'")
    return f"{name}[{bit}]"


def to_spice(module, cells, source, port_order=None):
    names = {}

    def node(net):
        spice = spice_name(net)
        if names.setdefault(spice, net) != net:
            raise NetlistError(f"nets '{names[spice]}' and '{net}' both become '{spice}'")
        return spice

    # Port bits
    bits = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port '{port}' has no direction")
        width = module["widths"].get(port)
        if width is None:
            bits.append(port)
        else:
            bits += [f"{port}[{bit}]" for bit in range(min(width), max(width) + 1)]
    port_nodes = [node(bit) for bit in bits]
    for supply in ("vdd", "vss"):
        if supply in names:
            raise NetlistError(f"net '{names[supply]}' clashes with the supply '{supply}'")

    if port_order is not None:
        if sorted(port_order) != sorted(port_nodes):
            raise NetlistError(f"ports {' '.join(port_nodes)} do not match {' '.join(port_order)}")
        port_nodes = list(port_order)

    lines = [
        f"* Generated by scripts/netlist_to_spice.py from {source}; edit the RTL, not this file",
        f".subckt {module['name']} {' '.join(port_nodes)} vdd vss",
    ]
    instance_names = set()

    for line, cell, instance, pins in module["instances"]:
        where = f"line {line}, {instance}"
        if cell not in cells:
            raise NetlistError(f"{where}: cell {cell} is not in the kit's SPICE")
        order = cells[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{where}: pin {', '.join(unknown)} is not a pin of {cell}")

        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if pin in pins:
                    raise NetlistError(f"{where}: supply pin {pin} connected in the netlist")
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin, ""):
                nodes.append(node(net_of(pins[pin], module, where)))
            elif pin in OUTPUT_PINS:
                nodes.append(node(f"{instance}_{pin}_open"))
            else:
                raise NetlistError(f"{where}: pin {pin} of {cell} is not connected")

        name = "X" + spice_name(instance)
        if name in instance_names:
            raise NetlistError(f"{where}: instance name {name} is used twice")
        instance_names.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", help="the kit's standard-cell SPICE (default under $PDK_ROOT)")
    parser.add_argument("--top", help="module to write, if the netlist has several")
    parser.add_argument("--ports", help="subcircuit port order, without the supplies")
    arguments = parser.parse_args(argv)

    cells_path = arguments.cells
    if cells_path is None:
        if not os.environ.get("PDK_ROOT"):
            print("netlist_to_spice: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 1
        cells_path = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)

    try:
        cells = read_cells(cells_path)
        with open(arguments.netlist, encoding="utf-8") as handle:
            module = parse_netlist(handle.read(), arguments.top)
        port_order = arguments.ports.split() if arguments.ports else None
        spice = to_spice(module, cells, arguments.netlist, port_order)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {arguments.netlist}: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w", encoding="utf-8") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
