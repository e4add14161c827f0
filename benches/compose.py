#!/usr/bin/env python3
"""Run a bench deck on the cells and corner that the sign-off hands over."""
import argparse
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FAILURES = ("error", "timestep too small", "aborted", "no convergence", "singular matrix")


def write_deck(source, folder, params=None):
    """Title first, then the sign-off's models and cells, any parameters, then the bench body."""
    with open(source) as handle:
        title, body = handle.readline(), handle.read()
    body = body.replace("$ROOT", ROOT)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(title)
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
        for name, value in (params or {}).items():
            handle.write(f".param {name}={value}\n")
        handle.write(body)
    return deck


def simulate(deck, folder):
    """One ngspice run; returns its printed output, or exits with the reason when it stopped short."""
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)

        # record the run's CPU for the sign-off's sum
        handle.write(f"compose: ngspice cpu_seconds = {cpu:.2f} wall_seconds = {wall:.2f}\n")
    bad = [line.strip() for line in log.splitlines() if any(word in line.lower() for word in FAILURES)]
    if result.returncode != 0 or bad:
        sys.exit(f"compose: ngspice stopped short ({'; '.join(bad[:2]) or f'exit {result.returncode}'}), "
                 "see ngspice.log")
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--post", help="script that reads the run folder and prints figures")
    options = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            sys.exit(f"compose: {name} is not set; run this through the sign-off")
    folder = os.environ["SIGNOFF_DIR"]

    # run the deck once
    print(f"compose: {options.deck}", flush=True)
    output = simulate(write_deck(options.deck, folder), folder)
    sys.stdout.write(output)

    # hand the run folder to the measurement script
    if options.post:
        result = subprocess.run([sys.executable, options.post, folder], capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        if result.returncode != 0:
            sys.exit(f"compose: {options.post} failed: {result.stderr.strip()[-500:]}")


if __name__ == "__main__":
    main()
