#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ["VDD", "VSS"]
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
RANGE = r"\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]"


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    cells = {}
    lines = []

    # Join continuation lines
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Collect the pin order of each cell
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def expand_bits(name, range_text):
    if not range_text:
        return [name]
    msb, lsb = (int(value) for value in re.fullmatch(RANGE, range_text).groups())
    step = -1 if msb >= lsb else 1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def parse_net(text, where):
    # Reject constants, which must come from tie cells, as well as escaped names and
    # concatenations.
    match = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?", text)
    if not match:
        raise NetlistError(f"{where}: cannot parse net '{text}'")
    name, index = match.groups()
    return name if index is None else f"{name}[{index}]"


def parse_netlist(path, cells):
    text = strip_comments(Path(path).read_text())
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    statements = [part.strip() for part in text.split(";")]
    if statements[-1]:
        raise NetlistError(f"{path}: unterminated statement '{statements[-1][:60]}'")

    module = None
    port_names = []
    port_bits = {}
    nets = set()
    instances = []
    ended = False

    for statement in statements[:-1]:
        statement = " ".join(statement.split())
        where = f"{path}: '{statement[:60]}'"

        # Close the module
        if statement == "endmodule":
            if module is None or ended:
                raise NetlistError(f"{where}: unexpected endmodule")
            ended = True
            continue

        # Read the module header
        match = re.fullmatch(rf"module ({IDENTIFIER})\s*\(([^()]*)\)", statement)
        if match:
            if module is not None:
                raise NetlistError(f"{where}: only one module is supported")
            module = match.group(1)
            port_names = [name.strip() for name in match.group(2).split(",") if name.strip()]
            for name in port_names:
                if not re.fullmatch(IDENTIFIER, name):
                    raise NetlistError(f"{where}: cannot parse port '{name}'")
            continue
        if module is None or ended:
            raise NetlistError(f"{where}: statement outside a module")

        # Read port and wire declarations
        match = re.fullmatch(rf"(input|output|inout|wire)\b\s*({RANGE})?\s*(.+)", statement)
        if match:
            kind, range_text = match.group(1), match.group(2)
            for name in match.group(5).split(","):
                name = name.strip()
                if not re.fullmatch(IDENTIFIER, name):
                    raise NetlistError(f"{where}: cannot parse declaration of '{name}'")
                if kind == "inout":
                    raise NetlistError(f"{where}: inout ports are not supported")
                bits = expand_bits(name, range_text)
                nets.update(bits)
                if kind != "wire":
                    port_bits[name] = bits
            continue

        # Read a cell instance
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
        if match:
            cell, instance, body = match.groups()
            if cell not in cells:
                raise NetlistError(f"{where}: unknown cell {cell}")
            connections = {}
            for item in body.split(","):
                pin = re.fullmatch(rf"\s*\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)\s*", item)
                if not pin:
                    raise NetlistError(f"{where}: cannot parse connection '{item.strip()}'")
                pin_name, net_text = pin.groups()
                if pin_name in connections:
                    raise NetlistError(f"{where}: pin {pin_name} connected twice")
                if pin_name not in cells[cell] or pin_name in SUPPLIES:
                    raise NetlistError(f"{where}: {cell} has no signal pin {pin_name}")
                if not net_text:
                    raise NetlistError(f"{instance} ({cell}): pin {pin_name} is unconnected")
                connections[pin_name] = parse_net(net_text, where)
            for pin_name in cells[cell]:
                if pin_name not in SUPPLIES and pin_name not in connections:
                    raise NetlistError(f"{instance} ({cell}): pin {pin_name} is unconnected")
            instances.append((instance, cell, connections))
            continue

        raise NetlistError(f"{where}: construct not supported")

    if module is None or not ended:
        raise NetlistError(f"{path}: no complete module found")

    # Check the ports and nets
    ports = []
    for name in port_names:
        if name not in port_bits:
            raise NetlistError(f"{path}: port {name} has no direction")
        ports.extend(port_bits[name])
    for instance, cell, connections in instances:
        for pin_name, net in connections.items():
            if net not in nets:
                raise NetlistError(f"{instance} ({cell}): net {net} on pin {pin_name} is not declared")

    # Reject names that differ only in case, because SPICE treats them as one
    for names, what in ((nets | set(SUPPLIES), "net"), ([entry[0] for entry in instances], "instance")):
        seen = {}
        for name in names:
            other = seen.setdefault(name.lower(), name)
            if other != name:
                raise NetlistError(f"{path}: {what} names {other} and {name} differ only in case")
    return module, ports, instances


def write_spice(path, module, ports, instances, cells, source):
    lines = [f"* Generated by rtl/netlist_spice.py from {source}. Do not edit."]
    lines.append(f".subckt {module} {' '.join(ports + SUPPLIES)}")
    for instance, cell, connections in instances:
        pins = [connections.get(pin, pin) for pin in cells[cell]]
        lines.append(f"X{instance} {' '.join(pins)} {cell}")
    lines.append(f".ends {module}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write a gate netlist from Yosys as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", help="netlist written by Yosys")
    parser.add_argument("cell_spice", help="SPICE library of the kit's standard cells")
    parser.add_argument("output", help="SPICE subcircuit to write")
    args = parser.parse_args()

    try:
        cells = read_cell_pins(args.cell_spice)
        print(f"netlist_spice: {len(cells)} cells in {args.cell_spice}")
        module, ports, instances = parse_netlist(args.verilog, cells)
        print(f"netlist_spice: module {module}, {len(ports)} ports, {len(instances)} instances")
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        write_spice(args.output, module, ports, instances, cells, args.verilog)
        print(f"netlist_spice: wrote {args.output}")
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
