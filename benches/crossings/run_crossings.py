#!/usr/bin/env python3
"""Crossing runs of the block benches"""
import argparse
import csv
import datetime
import glob
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = "benches/crossings/crossings.toml"
SIGNOFF_CONFIG = "signoff/modulator.toml"
BENCHES = ["decision", "loop_gain", "cm_loop", "settling", "wakeup"]
LOGS = "build/crossings"
VIEW_KEYS = ("schematic", "layout", "parasitics", "netlist", "extracted", "joined")

WHY = {
    "ss_1p08V_0C_typ_rc": "Slow MOS at the cold low-supply corner with typical passives, which the "
                          "sign-off ties to wcs.",
    "ff_1p08V_70C": "Fast, hot MOS at the lowest supply. Differs from ff_1p32V_70C in the supply alone.",
    "ss_1p08V_0C_bcs_rc": "Slow MOS against fast passives. The supply and temperature of ss_1p08V_0C "
                          "are kept because they are the worst ones for the slow MOS (decision, "
                          "settling, headroom), so the case differs from that corner in res and cap "
                          "alone.",
    "ff_1p32V_70C_wcs_rc": "Fast MOS against slow passives. The supply and temperature of "
                           "ff_1p32V_70C are kept because they are the worst ones for the fast MOS "
                           "(phase margin of pair A, switch leakage), so the case differs from that "
                           "corner in res and cap alone.",
}


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def signoff_rows():
    """Rows of the sign-off configuration and its included limits, by name."""
    config = load(SIGNOFF_CONFIG)
    rows = list(config.get("spec", []))
    if "include" in config:
        rows += load(config["include"]).get("spec", [])
    return {row["name"]: row for row in rows}


def check_config(config, config_name=CONFIG):
    """Stop when a configuration of these runs has drifted from the sign-off one."""
    problems = []
    reference = load(SIGNOFF_CONFIG)

    # compare the views of every cell
    theirs = {cell["name"]: cell for cell in reference.get("cell", [])}
    ours = {cell["name"]: cell for cell in config.get("cell", [])}
    if set(theirs) != set(ours):
        problems.append(f"cells differ: {sorted(set(theirs) ^ set(ours))}")
    for name in set(theirs) & set(ours):
        for key in VIEW_KEYS:
            if theirs[name].get(key) != ours[name].get(key):
                problems.append(f"cell {name}: {key} is {ours[name].get(key)!r} here and "
                                f"{theirs[name].get(key)!r} in {SIGNOFF_CONFIG}")

    # compare the benches that both configurations hold
    theirs = {bench["name"]: bench for bench in reference.get("bench", [])}
    for bench in config.get("bench", []):
        other = theirs.get(bench["name"])
        if other is None:
            continue
        for key in ("command", "deck", "cell", "post"):
            if bench.get(key) != other.get(key):
                problems.append(f"bench {bench['name']}: {key} differs from {SIGNOFF_CONFIG}")

    # compare the limits of rows named as sign-off rows
    limits = signoff_rows()
    for row in config.get("spec", []):
        other = limits.get(row["name"])
        if other is None:
            continue
        for key in ("figure", "min", "max"):
            if row.get(key) != other.get(key):
                problems.append(f"row {row['name']}: {key} differs from the sign-off row")
    if problems:
        sys.exit("crossings: " + "\n  ".join([f"{config_name} is out of step with the sign-off:"] + problems))


def run_one(case, bench):
    """One bench at one case through the sign-off; returns the case, bench and what it gave."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", case, "--out", out_folder(case, bench), "-j", "1"]
    print(f"crossings: {case} {bench} started", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    os.makedirs(os.path.join(ROOT, LOGS), exist_ok=True)
    with open(os.path.join(ROOT, LOGS, f"{case}_{bench}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    outcome = collect(case, bench)
    print(f"crossings: {case} {bench} {'done' if outcome[0] else 'gave no figure'}", flush=True)
    return case, bench, outcome


def out_folder(case, bench):
    return f"build/signoff/h_runs_crossings_{case}_{bench}"


def collect(case, bench):
    """Figures, the reason for any that are missing, and the views simulated, from a run's log and folder."""
    path = os.path.join(ROOT, LOGS, f"{case}_{bench}.log")
    if not os.path.exists(path):
        return {}, "not run", "not simulated"
    with open(path) as handle:
        lines = [line.strip() for line in handle.read().splitlines()[1:] if line.strip()]

    # collect the figures of this case
    values = {}
    table = os.path.join(ROOT, out_folder(case, bench), "spec", "values.csv")
    if os.path.exists(table):
        with open(table) as handle:
            for entry in csv.DictReader(handle):
                if entry["where"] == case:
                    values[entry["row"]] = entry

    # shorten the reason to the message of the step that stopped
    stops = [line for line in lines if "exited with" in line or "compose:" in line]
    reason = shorten((stops or [line for line in lines if not line.startswith("row ")] or ["no output"])[0])

    # keep the sign-off's own word on each row that it did not take
    reasons = {}
    for line in lines:
        found = re.match(r"row (\w+), not measured: (.*)", line)
        if found:
            reasons[found.group(1)] = shorten(found.group(2))
    return values, reasons or reason, circuit_of(case, bench)


def shorten(text):
    text = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]+, ", "", text)
    text = re.split(r"exited with \d+: ", text, maxsplit=1)[-1]
    text = text.split("compose: ", 1)[-1]
    return re.split(r"(, see ngspice\.log|; see build/|; if it is right)", text)[0]


def circuit_of(case, bench):
    """Extracted cells by name, from the cells that the sign-off handed to the run."""
    found = glob.glob(os.path.join(ROOT, out_folder(case, bench), "spec", bench, "*", "cells.spice"))
    if not found:
        return "not simulated"
    with open(found[0]) as handle:
        extracted = [line[2:].split(",")[0] for line in handle if re.match(r"\* \S+, extracted", line)]
    return f"{', '.join(extracted)} extracted, rest schematic" if extracted else "schematic"


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip()


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def value_text(entry, row):
    value = float(entry["value"])
    text = f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"
    return text + (f" {row['unit']}" if row.get("unit") else "")


def met(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def corner_table(config):
    lines = [".. list-table:: Crossing cases", "   :header-rows: 1", "   :widths: 22 6 8 8 8 48", "",
             "   * - Case", "     - MOS", "     - Supply", "     - Temperature", "     - res, cap",
             "     - Why"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}",
                  f"     - {corner['vdd']:g} V", f"     - {corner['temp']:g} C", f"     - {passives}",
                  f"     - {WHY.get(corner['name'], '')}"]
    return lines


def result_table(config, results):
    rows = {row["name"]: row for row in config["spec"]}
    lines = [".. list-table:: Results", "   :header-rows: 1", "   :widths: 22 10 18 12 14 8 16", "",
             "   * - Case", "     - Bench", "     - Figure", "     - Value", "     - Limit", "     - Met",
             "     - Circuit"]
    failed = 0
    for corner in config["corner"]:
        for bench in BENCHES:
            values, reason, circuit = results[(corner["name"], bench)]
            for row in config["spec"]:
                if row["figure"].split(".")[0] != bench:
                    continue
                entry = values.get(row["name"])
                if entry is None or entry["value"] in ("", "nan"):
                    why = reason.get(row["name"], "no figure") if isinstance(reason, dict) else reason
                    ok, value = False, f"failed: {why}"
                else:
                    ok, value = met(float(entry["value"]), row), value_text(entry, row)
                failed += not ok
                lines += [f"   * - {corner['name']}", f"     - {bench}",
                          f"     - ``{row['figure'].split('.')[1]}``", f"     - {value}",
                          f"     - {limit_text(rows[row['name']])}", f"     - {'yes' if ok else 'no'}",
                          f"     - {circuit}"]
    return lines, failed


def write_document(path, config, results, run):
    rows, failed = result_table(config, results)
    circuits = sorted({circuit for _, _, circuit in results.values()} - {"not simulated"})
    entries = sum(1 for corner in config["corner"] for row in config["spec"]
                  if row["figure"].split(".")[0] in BENCHES)
    text = [
        "Crossing runs",
        "=============",
        "",
        "The sign-off corners tie the passives to the MOS skew and the supply to the temperature. The "
        "crossing runs take the block benches to four cases outside those corners, once and outside CI, "
        "with the limits of the sign-off rows of the same names. Each block is covered by its shortest "
        "bench: opamp_core, integrator1, integrator2, bias and comparator by ``loop_gain`` and "
        "``cm_loop``, the comparator by ``decision``, the integrators by ``settling``, and bias, "
        "sequencer and phasegen by ``wakeup``.",
        "",
        "You rerun every case with ``make crossings``, which rewrites this page. The cases and the "
        f"cells are declared in ``{CONFIG}``, which is kept out of ``signoff/`` so that ``make signoff`` "
        "does not pick it up. The script stops before any simulation when that file no longer has "
        f"the views, benches and limits of ``{SIGNOFF_CONFIG}``. A bench that does not run is entered "
        "as failed, never skipped.",
        "",
        *corner_table(config),
        "",
        "Results",
        "-------",
        "",
        f"{entries - failed} of {entries} entries are met. The logs are in ``build/crossings/`` and "
        "each run folder is ``build/signoff/h_runs_crossings_CASE_BENCH``.",
        "",
        *rows,
        "",
        "Run",
        "---",
        "",
        ".. list-table::",
        "   :widths: 20 80",
        "",
        f"   * - Command\n     - ``{run['command']}``",
        f"   * - Started\n     - {run['started']}",
        f"   * - Finished\n     - {run['finished']}",
        f"   * - Revision\n     - {run['revision']}" + (" with local changes to the circuit or benches"
                                                          if run["changed"] else ""),
        f"   * - Circuit\n     - {'; '.join(circuits) if circuits else 'none ran'}"
        " (from the cells that the sign-off handed to each run)",
        "",
    ]
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(text))
    return entries, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("--rewrite", action="store_true",
                        help="write the page again from the last run's logs")
    parser.add_argument("--check", metavar="CONFIG", help="only compare CONFIG with the sign-off one")
    options = parser.parse_args()
    if options.check:
        check_config(load(options.check), options.check)
        print(f"crossings: {options.check} has the views and limits of {SIGNOFF_CONFIG}")
        return
    config = load(CONFIG)
    cases = [(corner["name"], bench) for corner in config["corner"] for bench in BENCHES]
    record = os.path.join(ROOT, LOGS, "run.json")

    if options.rewrite:
        with open(record) as handle:
            run = json.load(handle)
        results = {case: collect(*case) for case in cases}
    else:
        # check the configuration first
        check_config(config)
        run = {"command": options.command, "started": now(),
               "revision": git("rev-parse", "--short=12", "HEAD"),
               "changed": bool(git("status", "--porcelain", "--untracked-files=no", "--",
                                   "blocks", "benches", "signoff", "rtl"))}

        # run every bench at every case
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            done = list(pool.map(lambda case: run_one(*case), cases))
        results = {(case, bench): outcome for case, bench, outcome in done}
        run["finished"] = now()
        with open(record, "w") as handle:
            json.dump(run, handle, indent=1)

    # write the table
    entries, failed = write_document(options.doc, config, results, run)
    print(f"crossings: {entries - failed} of {entries} entries met, table in {options.doc}")


def now():
    return datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")


if __name__ == "__main__":
    main()
