#!/usr/bin/env python3
"""CPU time of every simulation in sign-off run folders."""
import argparse
import os
import re
import sys

NGSPICE_CPU = re.compile(r"^compose: ngspice cpu_seconds = ([0-9.eE+-]+) wall_seconds = ([0-9.eE+-]+)\s*$", re.M)
COMMAND_CPU = re.compile(r"^cpu: ([0-9.eE+-]+) CPU-seconds in this command and its children\s*$", re.M)
RUSAGE_CPU = re.compile(r"^Total CPU time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def ngspice_figures(folder):
    """CPU and wall seconds of the ngspice runs logged in a run's folder and the subfolders of its own."""
    cpu = wall = 0.0
    found = False
    for path, folders, names in os.walk(folder):
        # a subfolder with a command file of its own is another run
        if path != folder and any(name.endswith(".log.cmd") for name in names):
            folders.clear()
            continue
        for name in names:
            if not name.endswith(".log"):
                continue
            with open(os.path.join(path, name), errors="replace") as handle:
                text = handle.read()
            for match in NGSPICE_CPU.finditer(text):
                cpu += float(match.group(1))
                wall += float(match.group(2))
                found = True
    return found, cpu, wall


def deck_cpu(log):
    """ngspice's own rusage line in a deck's log, or None."""
    with open(log, errors="replace") as handle:
        matches = RUSAGE_CPU.findall(handle.read())
    return sum(float(value) for value in matches) if matches else None


def nested_folder(command):
    """The --out folder of a sign-off run started from a command file, or None."""
    with open(command, errors="replace") as handle:
        text = handle.read()
    match = re.search(r"\bsignoff run\b.*?\s--out\s+(\S+)", text)
    return match.group(1) if match else None


def run_seconds(log):
    """One run: the CPU that its command printed for itself and its children, else ngspice CPU
    where its logs give it and wall time for the rest of the run.

    A sign-off run that a fault starts waits for its own runs, which lie below its --out folder
    and are summed by themselves, so its wall time would count them twice: it adds nothing.
    """
    command = log + ".cmd"
    nested = nested_folder(command)
    if nested is not None and os.path.isdir(nested) and runs(nested):
        return 0.0, "nested"
    wall = os.stat(log).st_mtime - os.stat(command).st_mtime
    if wall < 0:
        raise ValueError(f"{log} is older than its command file")

    # a command that printed its own CPU and its children's
    with open(log, errors="replace") as handle:
        own = COMMAND_CPU.findall(handle.read())
    if own:
        return sum(float(value) for value in own), "rusage"
    folder = os.path.dirname(log)
    alone = len([name for name in os.listdir(folder) if name.endswith(".log.cmd")]) == 1
    found, cpu, ngspice_wall = ngspice_figures(folder) if alone else (False, 0.0, 0.0)
    if found:
        return cpu + max(0.0, wall - ngspice_wall), "ngspice"
    own = deck_cpu(log)
    if own is not None:
        return own, "ngspice"
    return wall, "wall"


def runs(folder):
    """Every log of a run that the sign-off started, by its command file."""
    found = []
    for path, _, names in os.walk(folder):
        for name in sorted(names):
            if name.endswith(".log.cmd"):
                log = os.path.join(path, name[:-4])
                if not os.path.exists(log):
                    raise FileNotFoundError(f"{log} is missing: its run never wrote a log")
                found.append(log)
    return sorted(found)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="sign-off run folders (build/signoff/NAME)")
    parser.add_argument("--max-minutes", type=float, help="fail above this sum")
    parser.add_argument("--top", type=int, default=10, help="longest runs to list")
    options = parser.parse_args()

    # sum every run of every folder
    rows = []
    for folder in options.folders:
        if not os.path.isdir(folder):
            sys.exit(f"cpu_minutes: no run folder {folder}")
        logs = runs(folder)
        if not logs:
            sys.exit(f"cpu_minutes: no run in {folder}")
        for log in logs:
            seconds, source = run_seconds(log)
            rows.append((seconds, source, os.path.relpath(log)))
    total = sum(row[0] for row in rows) / 60
    by_wall = sum(row[0] for row in rows if row[1] == "wall") / 60

    # longest runs, then the sum
    for seconds, source, log in sorted(rows, reverse=True)[:options.top]:
        print(f"cpu_minutes: {seconds / 60:7.2f} min  {source:7s} {log}")
    nested = sum(1 for row in rows if row[1] == "nested")
    print(f"cpu_minutes: {len(rows)} runs, {by_wall:.2f} minutes of them timed by the wall clock, "
          f"{nested} sign-off runs of faults counted through their own runs")
    print(f"signoff_cpu_minutes = {total:.1f}")
    if options.max_minutes is not None and total > options.max_minutes:
        sys.exit(f"cpu_minutes: {total:.1f} CPU-minutes is over the budget of {options.max_minutes:g}")


if __name__ == "__main__":
    main()
