#!/usr/bin/env python3
"""Sine run of the whole modulator: block benches first, then the transient with their input noise.

The transient has no device noise of its own. The block benches of the run's corner give the
model its per-cycle noise at the input of integrator 1 (kT/C and the opamp's summing-node
noise), and the same noise goes into the transistor run as a differential source in series with
the input: one Gaussian value a cycle, drawn with a fixed seed, that steps a quarter period after
each rising clock edge. Integrator 1 samples the input in phase 2, so each sample holds one value.
The model's noise at integrator 2 is left out of the transient; first-order shaping puts it far
below the noise of integrator 1 in the band.
"""
import json
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blocks import ROOT, block_figures  # noqa: E402

from clock_pwl import PERIOD  # noqa: E402
from model.params import model_parameters  # noqa: E402

STEP_AFTER_EDGE = PERIOD / 4
STEP_TIME = 1e-9
NOISE_SEED = 1

# The clock of the run holds this many cycles more than the conversion
EXTRA_CYCLES = 10


def noise_points(rms, cycles, seed=NOISE_SEED):
    """(time, value) points of a differential noise held for a cycle and stepped in phase 1."""
    values = np.random.default_rng(seed).normal(0.0, rms, cycles)
    points, previous = [(0.0, 0.0)], 0.0
    for cycle, value in enumerate(values, start=1):
        step = cycle * PERIOD + STEP_AFTER_EDGE
        points += [(step, previous), (step + STEP_TIME, float(value))]
        previous = float(value)
    return points


def noise_include(rms, cycles, seed=NOISE_SEED):
    """Deck lines: half the noise on each input, through a source and its mirror."""
    lines = [f"* Input-referred noise of integrator 1, {rms:.4e} V rms differential a cycle, seed {seed}",
             "* Written by benches/model/run_sine.py for this run; do not edit.",
             "enoise in inx ip ipx -1"]
    line = "vnoise ip ipx pwl("
    for time, value in noise_points(rms, cycles, seed):
        pair = f"{time:.9g} {value / 2:.6e} "
        if len(line) + len(pair) > 110:
            lines.append(line.rstrip())
            line = "+ "
        line += pair
    lines.append(line.rstrip() + ")")
    return "\n".join(lines) + "\n"


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def revision():
    """Revision of the work tree, and whether the sources that a run reads have local changes."""
    changed = git("status", "--porcelain", "--untracked-files=no", "--",
                  "blocks", "benches", "signoff", "rtl", "model", "measure")
    return {"revision": git("rev-parse", "--short=12", "HEAD"), "changed": bool(changed)}


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_CYCLES"):
        if name not in os.environ:
            sys.exit(f"run_sine: {name} is not set; run this through the sign-off with --at cycles=N")
    folder = os.environ["SIGNOFF_DIR"]
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    cycles = int(float(os.environ["SIGNOFF_CYCLES"])) + EXTRA_CYCLES
    with open(os.path.join(folder, "revision.json"), "w") as handle:
        json.dump(revision(), handle)

    # block benches of this corner and sample, kept for the measurement
    try:
        figures = block_figures()
        rms = model_parameters(figures, temp_c)["NOISE_1"]
    except (RuntimeError, ValueError) as error:
        sys.exit(f"run_sine: block benches failed: {error}")
    with open(os.path.join(folder, "block_figures.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    with open(os.path.join(folder, "input_noise.inc"), "w") as handle:
        handle.write(noise_include(rms, cycles))
    print(f"run_sine: input noise {rms:.4e} V rms a cycle over {cycles} cycles, seed {NOISE_SEED}", flush=True)

    # the transient and its measurement
    command = [sys.executable, os.path.join(ROOT, "benches", "compose.py"),
               os.path.join(ROOT, "benches", "model", "tb_tran_sine.sp"),
               "--post", os.path.join(ROOT, "benches", "model", "post_sine_run.py")]
    sys.exit(subprocess.run(command).returncode)


if __name__ == "__main__":
    main()
