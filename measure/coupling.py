# Coupling balance of differential nodes

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
SUPPLIES = ("vdda", "vss")

# Each pair of nodes whose neighbours must be alike, by net name in the extracted cell
PAIRS = {
    "o1": ("xamp_o1p", "xamp_o1n"),
    "za": ("xamp_zap", "xamp_zan"),
    "zb": ("xamp_zbp", "xamp_zbn"),
}


def farads(text):
    """Read a SPICE capacitance value such as 4.9e-16, 0.49f or 490a."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number, unit = match.groups()
    unit = unit.lower()
    if not unit:
        return float(number)
    if unit[0] not in SUFFIXES or unit.startswith("meg"):
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(number) * SUFFIXES[unit[0]]


def read_couplings(path, cell):
    """Sum the capacitors between each two nets of one subcircuit, in fF."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    # collect the capacitors inside the cell
    couplings = defaultdict(float)
    nets = set()
    inside = found = ended = False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            nets.update(words[2:])
            continue
        if inside and keyword == ".ends":
            inside, ended = False, True
            continue
        if not inside:
            continue
        if keyword.startswith("x") or keyword.startswith("m"):
            nets.update(word for word in words[1:] if "=" not in word)
        if keyword.startswith("c") and not keyword.startswith("x"):
            if len(words) < 4:
                raise ValueError(f"{path}: short capacitor line {line!r}")
            first, second = words[1], words[2]
            value = words[3].split("=")[-1]
            nets.update((first, second))
            if first != second:
                couplings[frozenset((first, second))] += farads(value) * 1e15
    if not found or not ended:
        raise ValueError(f"{path}: no complete subcircuit {cell}")
    if not couplings:
        raise ValueError(f"{path}: subcircuit {cell} holds no capacitors")
    return couplings, nets


def mirror(net, nets):
    """Name the opposite half of a differential net, or the net itself."""
    for ending, other in (("p", "n"), ("n", "p")):
        if net.endswith(ending) and net[:-1] + other in nets:
            return net[:-1] + other
    return net


def imbalances(couplings, nets, positive, negative):
    """Compare each neighbour's coupling to one side with its mirror's coupling to the other."""
    rows = []
    for net in sorted(nets):
        if net in SUPPLIES or net in (positive, negative):
            continue
        partner = mirror(net, nets)
        if partner != net and net.endswith("n"):
            continue
        to_positive = couplings.get(frozenset((net, positive)), 0.0)
        to_negative = couplings.get(frozenset((partner, negative)), 0.0)
        rows.append((abs(to_positive - to_negative), net, partner, to_positive, to_negative))
        if partner != net:
            cross_positive = couplings.get(frozenset((partner, positive)), 0.0)
            cross_negative = couplings.get(frozenset((net, negative)), 0.0)
            rows.append((abs(cross_positive - cross_negative), partner, net, cross_positive, cross_negative))
    return sorted(rows, reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted SPICE netlist (default: the sign-off's $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="opamp_core")
    parser.add_argument("--show", type=int, default=3, help="worst neighbours printed for each pair")
    options = parser.parse_args(argv)
    if not options.netlist:
        print("coupling: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1

    try:
        couplings, nets = read_couplings(options.netlist, options.cell)
    except ValueError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"coupling: {len(couplings)} net pairs in {options.cell}")

    # judge each differential pair
    for name, (positive, negative) in PAIRS.items():
        if positive not in nets or negative not in nets:
            print(f"coupling: {positive} or {negative} is missing from {options.cell}", file=sys.stderr)
            return 1
        rows = imbalances(couplings, nets, positive, negative)
        for difference, net, partner, to_positive, to_negative in rows[:options.show]:
            print(f"coupling: {net} to {positive} {to_positive:.3f} fF, "
                  f"{partner} to {negative} {to_negative:.3f} fF")
        print(f"coupling_{name}_ff = {rows[0][0] if rows else 0.0:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
