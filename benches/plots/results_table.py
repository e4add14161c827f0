#!/usr/bin/env python3
"""Results table of a sign-off run for the datasheet"""
import argparse
import csv
import glob
import math
import os
import sys
import tomllib

from run_data import ROOT, load_config, relative, revision

SCRIPT = "results_table"
HEADER = ["row", "where", "value", "unit"]
CONFIG = os.path.join(ROOT, "signoff", "modulator.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
PENDING_PREFIX = "modulator:spec:"

# Source of each bench's figures. Every modulator bench simulates opamp_core extracted and the
# other blocks from their schematics, except cm_loop, whose loop break needs the net between
# each CMFB and its load gates, so it includes the opamp and CMFB schematics.
EXTRACTED = "extracted core"
SOURCES = {
    "loop_gain": EXTRACTED,
    "cm_loop": "schematic",
    "offset": EXTRACTED,
    "settling": EXTRACTED,
    "wakeup": EXTRACTED,
    "power_run": EXTRACTED,
    "power_down": EXTRACTED,
    "dc_sweep": EXTRACTED,
    "decision": "schematic",
    "sndr_model": "model, parameters from the extracted core",
    "logic_bench": "RTL and gate netlist in Icarus",
    "logic_flow": "routed sequencer",
}

# The logic supply feeds only schematic cells, and the agreement row sets the model against dc_sweep
ROW_SOURCES = {"logic_leakage": "schematic", "model_agreement": "model and extracted core"}


def load_rows(config_path=CONFIG):
    """Spec rows of the configuration and its included limits, each marked whether it is the project's own."""
    config = load_config(config_path)
    with open(config_path, "rb") as handle:
        own = {row["name"] for row in tomllib.load(handle).get("spec", [])}
    rows = config.get("spec", [])
    if not rows:
        raise ValueError(f"{config_path}: no [[spec]] rows")
    for row in rows:
        row["own"] = row["name"] in own
    return rows, config["corner"]


def split_where(where, corner_names):
    """Corner and the rest of a values.csv 'where' field ('tt_1p20V_27C sample 3')."""
    for name in sorted(corner_names, key=len, reverse=True):
        if where == name or where.startswith(name + " ") or where.startswith(name + ","):
            return name, where[len(name):].lstrip(", ").strip()
    raise ValueError(f"unknown corner in {where!r}")


def read_values(path, rows, corner_names):
    """Figures of a values.csv by row name, each as (corner, qualifier, value, unit)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    # check the header
    lines = [line for line in lines if line]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    header = [name.strip() for name in lines[0]]
    if header[:len(HEADER)] != HEADER:
        raise ValueError(f"{path}: the header must begin with {','.join(HEADER)}")

    # read the figures
    known = {row["name"] for row in rows}
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise ValueError(f"{path}:{number}: {len(line)} columns, header names {len(header)}")
        name, where, text, unit = (field.strip() for field in line[:4])
        if name not in known:
            raise ValueError(f"{path}:{number}: row {name!r} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value is not finite")
        try:
            corner, qualifier = split_where(where, corner_names)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        values.setdefault(name, []).append((corner, qualifier, value, unit))
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def read_pending(path=PENDING):
    """Keys of the pending list with their reasons."""
    pending = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                pending[key] = reason.strip()
    return pending


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    else:
        text = "none, reported"
    notes = [note for note, flag in (("stretch", row.get("stretch") and ("min" in row or "max" in row)),
                                     ("project row", row["own"])) if flag]
    return ", ".join([text] + notes)


def margin(row, value):
    """Distance inside the limit; negative when the value misses it."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else 0.0


def applicable_corners(row, corners):
    """Corners at which a row is judged: its own list, or the typical corner for mismatch rows."""
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return [corner["name"] for corner in corners if corner["process"] == "tt"]
    return [corner["name"] for corner in corners]


def corner_cell(row, figures):
    """Text of one corner's cell from the figures of a row at that corner."""
    unit = figures[0][3]
    suffix = f" {unit}" if unit else ""
    if len(figures) == 1:
        return f"{number(figures[0][2])}{suffix}"
    values = [value for _, _, value, _ in figures]
    if "statistic" in row or ("min" not in row and "max" not in row):
        qualifier = figures[0][1] or f"{len(figures)} values"
        qualifier = qualifier.replace("3sigma", "mean ± 3 sigma")
        return f"{number(min(values))} to {number(max(values))}{suffix} ({qualifier})"
    worst = min(figures, key=lambda figure: margin(row, figure[2]))
    return f"{number(worst[2])}{suffix} (worst of {len(figures)}, {worst[1]})"


def source(row, run):
    """Source of a row's figures, checked against the cells of the run where they are at hand."""
    if row["name"] in ROW_SOURCES:
        return ROW_SOURCES[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise ValueError(f"no source is known for bench {bench} (row {row['name']})")
    text = SOURCES[bench]
    if text == EXTRACTED and run is not None:
        for cells in sorted(glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice")))[:1]:
            with open(cells) as handle:
                if "opamp_core, extracted" not in handle.read(4000):
                    return "schematic"
    return text


def pending_pointer(row, rows, pending):
    """The pending key that stands for a row, its own or that of a row with the same figure."""
    own = PENDING_PREFIX + row["name"]
    if own in pending:
        return own
    for other in rows:
        key = PENDING_PREFIX + other["name"]
        if other["figure"] == row["figure"] and key in pending:
            return key
    return None


def summarize(rows, corners, values, pending, run=None):
    """One table line for each row: label, limit, a cell for each corner, source and status."""
    names = [corner["name"] for corner in corners]
    lines = []
    for row in rows:
        figures = values.get(row["name"], [])
        judged = applicable_corners(row, corners)
        cells = []
        for name in names:
            here = [figure for figure in figures if figure[0] == name]
            if here:
                cells.append(corner_cell(row, here))
            elif name in judged:
                cells.append("not measured")
            else:
                cells.append("")

        # judge the row
        key = pending_pointer(row, rows, pending)
        limited = "min" in row or "max" in row
        missing = [name for name in judged if not any(figure[0] == name for figure in figures)]
        if not figures:
            status = "not measured"
        elif missing:
            status = f"not measured at {', '.join(missing)}"
        elif not limited:
            status = "reported"
        elif all(margin(row, figure[2]) >= 0 for figure in figures):
            status = "met"
        else:
            status = "missed"
        if row.get("stretch") and limited:
            status += " (stretch)"
        if key and status != "met":
            status += f", pending as ``{key}``"
        elif key:
            status += f", still on the pending list as ``{key}``"

        label = f"{row.get('about', row['name'])} (``{row['name']}``)"
        lines.append([label, limit_text(row)] + cells + [source(row, run), status])
    return lines


def write_rst(path, lines, corner_names, run, command):
    """The generated page: a comment line naming its origin, then one list-table."""
    header = ["Row", "Limit"] + [f"``{name}``" for name in corner_names] + ["Source", "Status"]
    text = [f".. Generated by benches/plots/results_table.py ({command}) from "
            f"{relative(run)}/spec/values.csv, work tree at revision {revision()}. Do not edit.",
            "",
            f".. list-table:: Results of the run in ``{relative(run)}``",
            "   :header-rows: 1",
            "   :widths: 24 12 " + " ".join(["11"] * len(corner_names)) + " 9 11",
            ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {cell}" if cell else "     -" for cell in line[1:])
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "modulator"),
                        help="sign-off run folder (default build/signoff/modulator)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet_results.rst"))
    parser.add_argument("--command", default="make figures",
                        help="command named in the generated file's first line")
    options = parser.parse_args()

    # read the limits, the pending list and the run's figures
    path = os.path.join(options.run, "spec", "values.csv")
    print(f"{SCRIPT}: reading {relative(path)}", flush=True)
    if not os.path.isfile(path):
        sys.exit(f"{SCRIPT}: {path} is missing (run 'signoff run signoff/modulator.toml' "
                 "or give a run folder)")
    try:
        rows, corners = load_rows()
        names = [corner["name"] for corner in corners]
        values = read_values(path, rows, names)
        lines = summarize(rows, corners, values, read_pending(), options.run)
    except ValueError as error:
        sys.exit(f"{SCRIPT}: {error}")

    # write the page
    write_rst(options.out, lines, names, options.run, options.command)
    measured = sum(1 for row in rows if row["name"] in values)
    print(f"{SCRIPT}: wrote {relative(options.out)} ({len(rows)} rows, {measured} measured)")


if __name__ == "__main__":
    main()
