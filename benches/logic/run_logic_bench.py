#!/usr/bin/env python3
"""Sequencer testbench in Icarus, on the RTL and on the Yosys netlist"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from model.kit_cells import write_kit_cells  # noqa: E402

BENCH = ["rtl/tb_sequencer.sv", "model/modulator_model.sv"]
NETLIST = "build/rtl/sequencer_synth.v"
VIEWS = {"rtl": "rtl/sequencer.sv", "netlist": NETLIST}
FIGURES = ("failures", "unknown_outputs")


def stop(message):
    sys.exit(f"run_logic_bench: {message}")


def write_cells(folder):
    """Copy only the kit cells that the sequencer views instantiate."""
    try:
        path, names = write_kit_cells(folder, [os.path.join(ROOT, view) for view in VIEWS.values()])
    except RuntimeError as error:
        stop(str(error))
    print(f"run_logic_bench: kit cells {', '.join(names)}", flush=True)
    return path


def compile_view(view, source, cells, folder):
    image = os.path.join(folder, f"tb_sequencer_{view}.vvp")
    files = [os.path.join(ROOT, name) for name in BENCH + [source]] + [cells]
    result = subprocess.run(["iverilog", "-g2012", "-s", "tb_sequencer", "-o", image] + files,
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"iverilog_{view}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "sorry:" in log or not os.path.exists(image):
        stop(f"iverilog failed on the {view} view: {log.strip()[-800:]}")
    return image


def run_view(view, image, folder):
    """Run one view, echo its progress, and return its figures."""
    figures = {}
    with open(os.path.join(folder, f"vvp_{view}.log"), "w") as log:
        process = subprocess.Popen(["vvp", "-n", image], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\d+)\s*", line)
            if match and match[1] in FIGURES:
                figures[match[1]] = int(match[2])
            else:
                print(f"{view}: {line.rstrip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        stop(f"vvp exited with {process.returncode} on the {view} view; see vvp_{view}.log")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        stop(f"the {view} view printed no {' or '.join(missing)}; see vvp_{view}.log")
    print(f"{view}: {figures['failures']} failed checks, {figures['unknown_outputs']} unknown outputs", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args()
    if not options.folder:
        stop("give a run folder, or run this through the sign-off")
    folder = os.path.abspath(options.folder)
    os.makedirs(folder, exist_ok=True)

    # Bring the gate netlist up to date with the RTL
    print(f"run_logic_bench: make {NETLIST}", flush=True)
    result = subprocess.run(["make", "--no-print-directory", "-C", ROOT, NETLIST], capture_output=True, text=True)
    if result.returncode != 0:
        stop(f"make {NETLIST} failed: {(result.stdout + result.stderr).strip()[-800:]}")

    # Compile both views, then run them
    cells = write_cells(folder)
    images = {view: compile_view(view, source, cells, folder) for view, source in VIEWS.items()}
    totals = dict.fromkeys(FIGURES, 0)
    for view, image in images.items():
        print(f"run_logic_bench: {view} view ({VIEWS[view]})", flush=True)
        for name, value in run_view(view, image, folder).items():
            totals[name] += value

    # Print the figures over both views
    for name in FIGURES:
        print(f"{name} = {totals[name]}", flush=True)


if __name__ == "__main__":
    main()
