# Centroid offsets of the matched groups of a drawn cell

import argparse
import itertools
import math
import os
import re
from collections import Counter
import sys
from pathlib import Path

# Magic's IHP technology draws in 10 nm lambda, and "magscale 1 2" halves it
UNIT_UM = {("ihp-sg13g2", "1 2"): 0.005}

# Each drawn cell's groups, each group's sides the instances whose centroid must meet the others
GROUPS = {
    "opamp_core": {
        "input_pair": [r"XM1[a-d]", r"XM2[a-d]"],
        "first_stage_diode_loads": [r"XM3[ab]?", r"XM5[ab]?"],
        "first_stage_cross_loads": [r"XM4[ab]?", r"XM6[ab]?"],
        "output_loads_a": [r"XMLA1_\d+", r"XMLA2_\d+"],
        "output_loads_b": [r"XMLB1_\d+", r"XMLB2_\d+"],
        "miller_a": [r"XCMA1_\d+", r"XCMA2_\d+"],
        "miller_b": [r"XCMB1_\d+", r"XCMB2_\d+"],
        "cmfb_caps_a": [r"XCaXCS1_\d+", r"XCaXCS2_\d+", r"XCaXCR_\d+"],
        "cmfb_caps_b": [r"XCbXCS1_\d+", r"XCbXCS2_\d+", r"XCbXCR_\d+"],
    },
}


def read_instances(path):
    """Return the centre of every placed instance of a Magic .mag file, in um."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    # check the header
    header = {}
    for line in lines[:6]:
        words = line.split(maxsplit=1)
        if len(words) == 2:
            header[words[0]] = words[1].strip()
    if not lines or lines[0].strip() != "magic":
        raise ValueError(f"{path}: not a Magic layout")
    key = (header.get("tech"), header.get("magscale", "1 1"))
    if key not in UNIT_UM:
        raise ValueError(f"{path}: unknown technology or scale {key}")
    unit = UNIT_UM[key]

    # read each use with its transform and box
    centres = {}
    cells = Counter()
    name = transform = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "use":
            if name is not None:
                raise ValueError(f"{path}:{number}: {name} has no box")
            if len(words) < 3:
                raise ValueError(f"{path}:{number}: use without an instance name")
            name, transform = words[2], None
            cells[re.sub(r"_[A-Z0-9]+$", "", words[1])] += 1
        elif words[0] == "transform" and name:
            try:
                transform = [int(word) for word in words[1:7]]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: unreadable transform") from error
            if len(transform) != 6:
                raise ValueError(f"{path}:{number}: short transform")
        elif words[0] == "box" and name:
            if transform is None:
                raise ValueError(f"{path}:{number}: box of {name} before its transform")
            try:
                x0, y0, x1, y1 = (int(word) for word in words[1:5])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: unreadable box") from error
            a, b, c, d, e, f = transform
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            if name in centres:
                raise ValueError(f"{path}:{number}: {name} is placed twice")
            centres[name] = ((a * cx + b * cy + c) * unit, (d * cx + e * cy + f) * unit)
            name = transform = None
    if name is not None:
        raise ValueError(f"{path}: {name} has no box")
    if not centres:
        raise ValueError(f"{path}: no instances")
    return centres, cells


def extracted_devices(path, cell):
    """Count the devices of each model in one subcircuit of an extracted netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    models = Counter()
    inside = found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1:2] == [cell]:
            inside = found = True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            model = next((word for word in words[1:] if re.match(r"(sg13_lv_[np]mos|cap_cmim)$", word)), None)
            if model:
                models[model] += 1
    if not found or inside:
        raise ValueError(f"{path}: no complete subcircuit {cell}")
    return models


def centroid_offset(centres, sides):
    """Largest distance between the centroids of the sides of one group, in um."""
    points = []
    for pattern in sides:
        members = [centre for name, centre in centres.items() if re.fullmatch(pattern, name)]
        if not members:
            raise ValueError(f"no instance matches {pattern}")
        points.append((sum(x for x, _ in members) / len(members), sum(y for _, y in members) / len(members)))
    return max(math.dist(first, second) for first, second in itertools.combinations(points, 2))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("layout", help="Magic .mag file of the drawn cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of the same cell (default: the sign-off's $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="opamp_core")
    options = parser.parse_args(argv)

    try:
        if options.cell not in GROUPS:
            raise ValueError(f"no matched groups are listed for {options.cell}")
        centres, cells = read_instances(options.layout)
        print(f"centroid: {len(centres)} instances in {options.layout}")

        # check that the layout read is the one extracted
        if options.netlist:
            devices = extracted_devices(options.netlist, options.cell)
            if devices != +cells:
                raise ValueError(f"{options.layout} places {dict(cells)} but {options.netlist} "
                                 f"holds {dict(devices)}, so the layout is not the extracted one")
            print(f"centroid: the same {sum(devices.values())} devices as {options.netlist}")
        else:
            print("centroid: no extracted netlist given, so the device count is not compared")

        for group, sides in GROUPS[options.cell].items():
            print(f"{group}_um = {centroid_offset(centres, sides):.3f}")
    except ValueError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
