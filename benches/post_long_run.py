#!/usr/bin/env python3
"""Figures of the long conversion run"""
import argparse
import csv
import datetime
import glob
import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from measure.bitstream import edges, sample, sinc2_mean
from measure.settling import floor_at_phase_ends
from measure.spicedata import read_wrdata

PERIOD = 31.25e-6
FULL_SCALE = 0.5
BEFORE_EDGE = 5e-9
REFERENCE_CYCLE = 20
WINDOW = 256
FULL_CYCLES = 2000
CM_LIMIT_MV = 20.0
FLOOR_LIMIT_MV = -20.0
ERROR_LIMIT_PCT = 1.0
COLUMNS = ["time", "v(clk)", "v(dout)", "v(rdy)", "v(xdut.ena)", "v(xdut.enb)", "cm_a", "cm_b", "sum_low",
           "vin_diff"]
SETTLED = 20e-9


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip()


def cpu_seconds(folder):
    """Total CPU time that ngspice printed, or None."""
    path = os.path.join(folder, "ngspice.log")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", handle.read())
    return float(found[-1]) if found else None


def per_cycle(data):
    """One row for every whole cycle from the ready edge on."""
    t = data["time"]
    half = float(np.max(data["v(clk)"])) / 2

    # cycles run from one rising CLK edge to the next, the first one at ready
    ready = edges(t, data["v(rdy)"], half)
    if ready.size == 0:
        sys.exit("long_run: RDY never rose")
    rising = edges(t, data["v(clk)"], half)
    falling = edges(t, data["v(clk)"], half, rising=False)
    starts = rising[rising >= ready[0] - PERIOD / 4]
    if starts.size < 2:
        sys.exit("long_run: no whole cycle after ready")
    starts, ends = starts[:-1], starts[1:]
    print(f"long_run: ready at {1e6 * ready[0]:.3f} us, {starts.size} whole cycles after it", flush=True)

    # pair A ends its on phase at the falling edge, pair B at the next rising edge
    end_a = np.array([falling[(falling > start) & (falling < end)][0] for start, end in zip(starts, ends)])
    cm_a = sample(t, data["cm_a"], end_a - BEFORE_EDGE)
    cm_b = sample(t, data["cm_b"], ends - BEFORE_EDGE)

    # find the lowest summing node in each cycle
    index = np.searchsorted(t, np.append(starts, ends[-1]))
    floor = np.array([np.min(data["sum_low"][first:last + 1]) for first, last in zip(index[:-1], index[1:])])

    # read the summing nodes where the sign-off rows read them, 20 ns before each phase ends
    phase_ends = np.sort(np.concatenate([edges(t, data[name], half, rising=False)
                                         for name in ("v(xdut.ena)", "v(xdut.enb)")])) - SETTLED
    phase_ends = phase_ends[(phase_ends > starts[0]) & (phase_ends < ends[-1])]
    settled = sample(t, data["sum_low"], phase_ends) if phase_ends.size else np.array([])
    owner = np.searchsorted(starts, phase_ends, side="right") - 1
    settled_floor = np.array([np.min(settled[owner == number]) if np.any(owner == number) else np.nan
                              for number in range(starts.size)])

    # take each cycle's bit at its falling edge, as dc_sweep does
    bits = (sample(t, data["v(dout)"], end_a) > half).astype(int)
    return {"start": starts, "cm_a": cm_a, "cm_b": cm_b, "floor": floor, "settled_floor": settled_floor,
            "bit": bits}


def write_log(path, cycles):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "start_us", "cm_a_v", "cm_b_v", "sum_floor_mv", "sum_settled_mv", "bit"])
        for number in range(cycles["start"].size):
            writer.writerow([number + 1, f"{1e6 * cycles['start'][number]:.4f}",
                             f"{cycles['cm_a'][number]:.6f}", f"{cycles['cm_b'][number]:.6f}",
                             f"{1000 * cycles['floor'][number]:.3f}",
                             f"{1000 * cycles['settled_floor'][number]:.3f}", int(cycles["bit"][number])])


def measure(folder):
    data = read_wrdata(os.path.join(folder, "long_run.txt"), COLUMNS)
    print(f"long_run: read {data['time'].size} time points", flush=True)
    cycles = per_cycle(data)
    count = cycles["start"].size

    # write the per-cycle log beside the run and under build/long_run
    corner = os.environ.get("SIGNOFF_CORNER", os.path.basename(os.path.normpath(folder)))
    write_log(os.path.join(folder, "cycles.csv"), cycles)
    os.makedirs(os.path.join(ROOT, "build", "long_run"), exist_ok=True)
    log = os.path.join(ROOT, "build", "long_run", f"cycles_{corner}.csv")
    write_log(log, cycles)
    print(f"long_run: per-cycle log in {os.path.relpath(log, ROOT)}", flush=True)

    # measure the common-mode drift against the wake-up bench's reference point
    if count <= REFERENCE_CYCLE:
        sys.exit(f"long_run: {count} cycles after ready, at least {REFERENCE_CYCLE + 1} are needed")
    reference = REFERENCE_CYCLE - 1
    drift_a = np.abs(cycles["cm_a"][reference:] - cycles["cm_a"][reference])
    drift_b = np.abs(cycles["cm_b"][reference:] - cycles["cm_b"][reference])
    lowest = int(np.argmin(cycles["floor"]))

    # compare the sinc2 mean of every bit, and of each 256-cycle window
    applied = float(np.mean(data["vin_diff"])) / FULL_SCALE
    mean = sinc2_mean(cycles["bit"])
    windows = [100 * abs(sinc2_mean(cycles["bit"][first:first + WINDOW]) - applied)
               for first in range(0, count - WINDOW + 1, WINDOW)]

    # read the simulator's CPU time
    cpu = cpu_seconds(folder)
    simulated = float(data["time"][-1]) / PERIOD

    figures = {
        "cycles": count,
        "cm_ref_a_v": float(cycles["cm_a"][reference]),
        "cm_ref_b_v": float(cycles["cm_b"][reference]),
        "cm_drift_a_mv": 1000 * float(np.max(drift_a)),
        "cm_drift_b_mv": 1000 * float(np.max(drift_b)),
        "cm_drift_a_cycle": reference + 1 + int(np.argmax(drift_a)),
        "cm_drift_b_cycle": reference + 1 + int(np.argmax(drift_b)),
        "sum_floor_mv": 1000 * float(cycles["floor"][lowest]),
        "sum_floor_cycle": lowest + 1,
        "sum_settled_floor_mv": 1000 * floor_at_phase_ends(
            data["time"], [data["sum_low"]], [data["v(xdut.ena)"], data["v(xdut.enb)"]],
            float(np.max(data["v(clk)"])) / 2, float(cycles["start"][0]), SETTLED),
        "vin_applied_fs": applied,
        "sinc2_mean_fs": mean,
        "error_pct": 100 * abs(mean - applied),
    }
    if windows:
        figures["window_error_pct"] = float(max(windows))
    if cpu is not None:
        figures["cpu_s"] = cpu
        figures["cpu_s_per_cycle"] = cpu / simulated
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # keep a summary for the result page
    summary = {
        "corner": corner,
        "vdd": os.environ.get("SIGNOFF_VDD", ""),
        "temp": os.environ.get("SIGNOFF_TEMP", ""),
        "finished": datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"),
        "revision": git("rev-parse", "--short=12", "HEAD"),
        "changed": bool(git("status", "--porcelain", "--untracked-files=no", "--",
                            "blocks", "benches", "signoff", "rtl")),
        "simulated_cycles": simulated,
        "log": os.path.relpath(log, ROOT),
        "figures": figures,
    }
    with open(os.path.join(folder, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)


def circuit_of(out):
    """Extracted cells by name, from the cells that the sign-off handed to the run."""
    found = glob.glob(os.path.join(out, "spec", "long_run", "*", "cells.spice"))
    if not found:
        return "unknown"
    with open(found[0]) as handle:
        extracted = [line[2:].split(",")[0] for line in handle if re.match(r"\* \S+, extracted", line)]
    return f"{', '.join(extracted)} extracted, rest schematic" if extracted else "schematic"


def report(path, command, runs):
    lines = [
        "Long conversion run",
        "===================",
        "",
        "Each CMFB is refreshed in every off phase of its pair, and no reference node holds its charge "
        "alone. The long run checks that over thousands of cycles at the fast, leaky corners. The whole "
        "modulator converts 0.3 of full scale, and every cycle after ready is logged with both output "
        "common modes and the summing-node floor.",
        "",
        "Pair A's common mode is taken 5 ns before the falling CLK edge, at the end of its on phase, and "
        "pair B's 5 ns before the next rising edge. The floor is the lowest of ``xdut.sump`` and "
        "``xdut.sumn`` over the whole cycle, switching edges included, and is reported only. The settled "
        "floor reads the same nodes 20 ns before each phase ends, as the summing_floor rows of the sign-off "
        "do. The run is met when neither common mode moves more than "
        f"{CM_LIMIT_MV:g} mV (the limit of the wake-up rows) from its value in cycle {REFERENCE_CYCLE} "
        f"after ready, the point that the wake-up bench takes as final, and the settled floor stays at or "
        f"above {FLOOR_LIMIT_MV:g} mV from the first cycle after ready. The sinc2 mean of every bit is compared "
        f"with the applied level against the {ERROR_LIMIT_PCT:g} %FS of the conversion row, and the worst "
        f"of the {WINDOW}-cycle windows is given too.",
        "",
        "You start the full run with ``make -j2 long-run``, which runs both corners at once and rewrites "
        "this page. ``LONG_CYCLES`` sets the number of conversion cycles (2000 unless given), and a "
        "short count such as ``LONG_CYCLES=40`` proves the bench and the measurement in minutes.",
        "",
    ]

    # collect one column for each corner
    summaries = []
    for run in runs:
        corner, out = run.split("=", 1)
        found = sorted(glob.glob(os.path.join(ROOT, out, "spec", "long_run", "*", "summary.json")))
        if found:
            with open(found[-1]) as handle:
                summary = json.load(handle)
            summary["circuit"] = circuit_of(os.path.join(ROOT, out))
        else:
            summary = {"figures": None}
        summary["corner"] = corner
        summaries.append(summary)

    # estimate the full run from the CPU time of this one
    rates = [summary["figures"].get("cpu_s_per_cycle") for summary in summaries if summary["figures"]]
    rates = [rate for rate in rates if rate]
    if rates:
        hours = max(rates) * (FULL_CYCLES + 8) / 3600
        lines += [f"This run took up to {max(rates):.1f} s of CPU for each simulated cycle, so a corner of "
                  f"{FULL_CYCLES} cycles takes about {hours:.1f} hours of one core.", ""]
    lines += ["Results", "-------", ""]

    def cell(summary, render):
        if summary["figures"] is None:
            return "failed, no result"
        try:
            return render(summary["figures"], summary)
        except KeyError:
            return "not measured"

    def verdict(figures, summary):
        held = max(figures["cm_drift_a_mv"], figures["cm_drift_b_mv"]) <= CM_LIMIT_MV
        floor = figures["sum_settled_floor_mv"] >= FLOOR_LIMIT_MV
        return "yes" if held and floor else "no"

    rows = [
        ("Conversion cycles after ready", lambda f, s: f"{f['cycles']}"),
        (f"Common mode in cycle {REFERENCE_CYCLE}, pair A / pair B",
         lambda f, s: f"{f['cm_ref_a_v']:.4f} / {f['cm_ref_b_v']:.4f} V"),
        (f"Drift of pair A's common mode (at most {CM_LIMIT_MV:g} mV)",
         lambda f, s: f"{f['cm_drift_a_mv']:.2f} mV (cycle {f['cm_drift_a_cycle']})"),
        (f"Drift of pair B's common mode (at most {CM_LIMIT_MV:g} mV)",
         lambda f, s: f"{f['cm_drift_b_mv']:.2f} mV (cycle {f['cm_drift_b_cycle']})"),
        (f"Lowest summing node 20 ns before a phase ends (at least {FLOOR_LIMIT_MV:g} mV)",
         lambda f, s: f"{f['sum_settled_floor_mv']:.2f} mV"),
        ("Lowest summing node over the whole cycle, kicks included (reported)",
         lambda f, s: f"{f['sum_floor_mv']:.2f} mV (cycle {f['sum_floor_cycle']})"),
        (f"Sinc2 mean error (at most {ERROR_LIMIT_PCT:g} %FS)",
         lambda f, s: f"{f['error_pct']:.4f} %FS"),
        (f"Worst {WINDOW}-cycle window error",
         lambda f, s: f"{f['window_error_pct']:.4f} %FS" if "window_error_pct" in f else "run too short"),
        ("Met", verdict),
        ("CPU time of ngspice", lambda f, s: f"{f['cpu_s']:.0f} s ({f['cpu_s_per_cycle']:.2f} s a cycle)"),
        ("Finished", lambda f, s: s["finished"]),
        ("Revision", lambda f, s: s["revision"] + (" with local changes" if s["changed"] else "")),
        ("Circuit", lambda f, s: s["circuit"]),
        ("Per-cycle log", lambda f, s: f"``{s['log']}``"),
    ]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {summary['corner']}" for summary in summaries]
    for label, render in rows:
        lines.append(f"   * - {label}")
        lines += [f"     - {cell(summary, render)}" for summary in summaries]
    lines += ["", f"The page was written by ``{command}``.", ""]

    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines))
    for summary in summaries:
        state = "failed, no result" if summary["figures"] is None else \
            ("met" if verdict(summary["figures"], summary) == "yes" else "not met")
        print(f"long_run: {summary['corner']} {state}")
    print(f"long_run: result in {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="*", help="the run folder, or CORNER=OUT for each run with --report")
    parser.add_argument("--report", help="write the result page from the run folders")
    parser.add_argument("--command", default="make long-run")
    options = parser.parse_args()
    if options.report:
        report(options.report, options.command, options.folders)
    else:
        measure(options.folders[0] if options.folders else os.environ["SIGNOFF_DIR"])


if __name__ == "__main__":
    main()
