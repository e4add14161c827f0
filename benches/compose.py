#!/usr/bin/env python3
"""Run a bench deck on the cells and corner that the sign-off hands over."""
import os
import subprocess
import sys

FAILURES = ("error", "timestep too small", "aborted", "no convergence", "singular matrix")


def main(deck_path):
    # locate the sign-off inputs
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        sys.exit(f"compose: {missing} is not set; run this through the sign-off")

    # put the title first, then models and cells, then the bench body
    with open(deck_path) as handle:
        title, body = handle.readline(), handle.read()
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(title)
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.write(body)

    # run one thread of ngspice and pass its figures through
    print(f"compose: running {deck_path} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    sys.stdout.write(result.stdout)

    # fail on any simulator complaint, as a plain deck would
    bad = [line for line in log.splitlines() if any(word in line.lower() for word in FAILURES)]
    if result.returncode != 0 or bad:
        sys.exit("compose: ngspice failed: " + "; ".join(bad[:3]) if bad else f"compose: ngspice exit {result.returncode}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: compose.py DECK")
    main(sys.argv[1])
