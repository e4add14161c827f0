#!/usr/bin/env python3
"""Figures of the overload run: lowest internal levels and the cycles until the bits track again"""
import argparse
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
from measure.bitstream import bits_from, edges, sample, sinc2_mean
from measure.spicedata import read_wrdata

PERIOD = 31.25e-6
FULL_SCALE = 0.5
WINDOW = 32
BAND = 0.025
LEAST_WINDOWS = 8
LOWEST_ALLOWED_MV = -300.0
GROUPS = {
    "plate": ["v(xdut.xop.xamp_zap)", "v(xdut.xop.xamp_zan)", "v(xdut.xop.xamp_zbp)", "v(xdut.xop.xamp_zbn)"],
    "o1": ["v(xdut.xop.xamp_o1p)", "v(xdut.xop.xamp_o1n)"],
    "sum": ["v(xdut.sump)", "v(xdut.sumn)"],
    "out": ["v(xdut.outap)", "v(xdut.outan)", "v(xdut.outbp)", "v(xdut.outbn)"],
}
JUDGED = ("plate", "o1", "sum")
COLUMNS = ["time", "v(clk)", "v(dout)", "v(rdy)", "v(ip)", "v(in)"] + sum(GROUPS.values(), [])


def cycles_to_track(bits, level, window=WINDOW, band=BAND, least_windows=LEAST_WINDOWS):
    """Cycles after a step from which the bits track `level`.

    The answer is the smallest n for which the sinc2 mean of every window of `window` bits that
    starts n or more bits after the step lies within `band` of `level` (both in full scale). At
    least `least_windows` such windows must remain in the record, otherwise the bits are taken
    as not tracking and ValueError is raised.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be one-dimensional")
    starts = bits.size - window + 1
    if starts < least_windows:
        raise ValueError(f"{bits.size} bits after the step leave fewer than {least_windows} windows")
    errors = np.array([abs(sinc2_mean(bits[start:start + window]) - level) for start in range(starts)])

    # find the last window outside the band
    outside = np.flatnonzero(errors > band)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if starts - first < least_windows:
        raise ValueError(f"the bits do not track {level:+.3f} of full scale within {band} before the "
                         f"last {least_windows} windows of the record")
    return first


def lowest(t, data, names, t_from):
    """Lowest value of the named traces after t_from, with its net and time."""
    after = t >= t_from
    found = []
    for name in names:
        index = np.flatnonzero(after)[np.argmin(data[name][after])]
        found.append((float(data[name][index]), name, float(t[index])))
    return min(found)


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


def measure(folder):
    data = read_wrdata(os.path.join(folder, "overload.txt"), COLUMNS)
    t = data["time"]
    half = float(np.max(data["v(clk)"])) / 2
    print(f"overload: read {t.size} time points", flush=True)

    # find ready and the input step
    ready = edges(t, data["v(rdy)"], half)
    if ready.size == 0:
        sys.exit("overload: RDY never rose")
    applied = (data["v(ip)"] - data["v(in)"]) / FULL_SCALE
    before, after = float(applied[0]), float(applied[-1])
    steps = edges(t, applied, (before + after) / 2, rising=after > before)
    if steps.size != 1:
        sys.exit(f"overload: {steps.size} input steps found, one expected")
    step = float(steps[0])

    # take one bit a cycle, at the falling edge, from ready on
    falling = edges(t, data["v(clk)"], half, rising=False)
    bits = bits_from(t, data["v(dout)"], data["v(clk)"], half)
    bits, falling = bits[falling > ready[0]], falling[falling > ready[0]]
    overloaded = int(np.sum(falling < step))
    settled_bits = bits[falling > step]
    print(f"overload: ready at {1e6 * ready[0]:.2f} us, step at {1e6 * step:.2f} us, "
          f"{overloaded} cycles overloaded, {settled_bits.size} after", flush=True)

    # read the lowest level of each group from ready on
    figures = {"vin_over_fs": before, "vin_after_fs": after, "cycles_overloaded": overloaded,
               "cycles_after_step": int(settled_bits.size),
               "ones_overloaded": float(np.mean(bits[falling < step]))}
    where = {}
    for group, names in GROUPS.items():
        level, name, when = lowest(t, data, names, ready[0])
        figures[f"{group}_min_mv"] = 1000 * level
        where[group] = {"net": name[2:-1], "cycle": float((when - ready[0]) / PERIOD)}

    # count the cycles until the bits track the new level
    try:
        figures["cycles_to_track"] = cycles_to_track(settled_bits, after)
    except ValueError as error:
        sys.exit(f"overload: {error}")
    figures["sinc2_mean_tracked_fs"] = sinc2_mean(settled_bits[figures["cycles_to_track"]:])
    figures["met"] = int(all(figures[f"{group}_min_mv"] >= LOWEST_ALLOWED_MV for group in JUDGED))
    cpu = cpu_seconds(folder)
    if cpu is not None:
        figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # keep a summary for the result page
    summary = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "finished": datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"),
        "revision": git("rev-parse", "--short=12", "HEAD"),
        "changed": bool(git("status", "--porcelain", "--untracked-files=no", "--",
                            "blocks", "benches", "signoff", "rtl")),
        "figures": figures,
        "where": where,
        "extracted": extracted_cells(folder),
    }
    with open(os.path.join(folder, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)


def extracted_cells(folder):
    """Names of the cells that the run simulated from their layout."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        return []
    with open(path) as handle:
        return [line[2:].split(",")[0] for line in handle if re.match(r"\* \S+, extracted", line)]


def report(path, command, out):
    found = sorted(glob.glob(os.path.join(ROOT, out, "spec", "overload", "*", "summary.json")))
    if not found:
        sys.exit(f"overload: no summary under {out}; the run failed")
    with open(found[-1]) as handle:
        summary = json.load(handle)
    figures, where = summary["figures"], summary["where"]
    circuit = (f"{', '.join(summary['extracted'])} extracted, rest schematic" if summary["extracted"]
               else "schematic")

    def level(group):
        return (f"{figures[group + '_min_mv']:.0f} mV (``{where[group]['net']}``, "
                f"cycle {where[group]['cycle']:.1f} after ready)")

    lines = [
        "Overload recovery",
        "=================",
        "",
        "A pacing pulse can drive a sensing channel far beyond full scale. In this run the whole "
        f"modulator converts {figures['vin_over_fs']:g} of full scale for {figures['cycles_overloaded']} "
        f"cycles after ready and then {figures['vin_after_fs']:g} of full scale, at "
        f"{summary['corner'] or 'the corner of the run'}. While it is overloaded the integrators clip, "
        "and the floating Miller plates, the first-stage outputs and the summing nodes are pushed below "
        "VSS, where their junctions start to conduct at 70 C.",
        "",
        "The lowest level of each group of nets is taken over the whole run from ready on, the switching "
        "edges included. The plates are ``xamp_zap``, ``xamp_zan``, ``xamp_zbp`` and ``xamp_zbn`` inside "
        "the core, the first-stage outputs ``xamp_o1p`` and ``xamp_o1n``, and the summing nodes "
        f"``sump`` and ``sumn``. The run is met when none of them goes more than "
        f"{-LOWEST_ALLOWED_MV:g} mV below VSS. The output pairs are given for reference.",
        "",
        f"The bits track the new input from cycle n after the step when the sinc2 mean of every window of "
        f"{WINDOW} bits that starts n or more cycles after the step lies within {BAND:g} of full scale of "
        f"the applied level. The ideal loop at 0.3 of full scale stays within half that band. At least "
        f"{LEAST_WINDOWS} such windows must remain in the record, otherwise the run fails.",
        "",
        f"You start the run with ``{command}``, which rewrites this page. It takes about ten minutes of "
        "one core.",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        f"     - {summary['corner']}",
        "   * - Lowest floating Miller plate",
        f"     - {level('plate')}",
        "   * - Lowest first-stage output",
        f"     - {level('o1')}",
        "   * - Lowest summing node",
        f"     - {level('sum')}",
        "   * - Lowest output of either pair (reported)",
        f"     - {level('out')}",
        f"   * - Met (every judged level at or above {LOWEST_ALLOWED_MV:g} mV)",
        f"     - {'yes' if figures['met'] else 'no'}",
        "   * - Share of ones while overloaded",
        f"     - {figures['ones_overloaded']:.3f}",
        "   * - Cycles after the step until the bits track",
        f"     - {figures['cycles_to_track']}",
        "   * - Sinc2 mean from there to the end of the run",
        f"     - {figures['sinc2_mean_tracked_fs']:.4f} of full scale",
        "   * - CPU time of ngspice",
        f"     - {figures['cpu_s']:.0f} s" if "cpu_s" in figures else "     - not printed",
        "   * - Finished",
        f"     - {summary['finished']}",
        "   * - Revision",
        f"     - {summary['revision']}{' with local changes' if summary['changed'] else ''}",
        "   * - Circuit",
        f"     - {circuit}",
        "",
        f"The page was written by ``{command}``.",
        "",
    ]
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines))
    print(f"overload: {'met' if figures['met'] else 'not met'}, result in {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="the run folder, or the sign-off's out folder with --report")
    parser.add_argument("--report", help="write the result page from the out folder")
    parser.add_argument("--command", default="make overload")
    options = parser.parse_args()
    if options.report:
        report(options.report, options.command, options.folder)
    else:
        measure(options.folder or os.environ["SIGNOFF_DIR"])


if __name__ == "__main__":
    main()
