#!/usr/bin/env python3
"""Run a bench deck on the cells and corner that the sign-off hands over."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FAILURES = ("error", "timestep too small", "aborted", "no convergence", "singular matrix")


def write_deck(source, folder, step):
    """Title first, then the sign-off's models and cells, then the bench body."""
    with open(source) as handle:
        title, body = handle.readline(), handle.read()
    body = body.replace("$ROOT", ROOT)
    method, _, max_step = step.rpartition(":") if step else ("", "", "")
    if method:
        body = re.sub(r"^(\.option\s.*)method=\w+", rf"\g<1>method={method}", body, flags=re.M)
    if max_step:
        body = re.sub(r"^(tran\s+\S+\s+\S+\s+\S+\s+)\S+", rf"\g<1>{max_step}", body, flags=re.M)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(title)
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(body)
    return deck


def simulate(deck, folder, attempt):
    """One ngspice run; returns its printed output, or None and the reason when it stopped short."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"ngspice.{attempt}.log"), "w") as handle:
        handle.write(log)
    bad = [line.strip() for line in log.splitlines() if any(word in line.lower() for word in FAILURES)]
    if result.returncode != 0 or bad:
        print(f"compose: attempt {attempt} stopped short, see ngspice.{attempt}.log", flush=True)
        return None, "; ".join(bad[:2]) or f"exit {result.returncode}"
    return result.stdout, ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--post", help="script that reads the run folder and prints figures")
    parser.add_argument("--steps", default="",
                        help="maximum time steps to try in turn, comma separated, each with an optional METHOD: prefix")
    options = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            sys.exit(f"compose: {name} is not set; run this through the sign-off")
    folder = os.environ["SIGNOFF_DIR"]

    # run the deck, trying the next maximum step only when ngspice stops short
    # Long transients with the kit's standard cells now and then stop with
    # 'timestep too small' at a point that moves with the step, so the maximum
    # step and the integration method are changed and nothing else.
    steps = [step for step in options.steps.split(",") if step] or [None]
    output, reason = None, ""
    for attempt, step in enumerate(steps, start=1):
        print(f"compose: {options.deck}, attempt {attempt}, maximum step {step or 'as written'}", flush=True)
        output, reason = simulate(write_deck(options.deck, folder, step), folder, attempt)
        if output is not None:
            break
    if output is None:
        sys.exit(f"compose: ngspice failed on all {len(steps)} attempts, last: {reason}")
    sys.stdout.write(output)

    # hand the run folder to the measurement script
    if options.post:
        result = subprocess.run([sys.executable, options.post, folder], capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        if result.returncode != 0:
            sys.exit(f"compose: {options.post} failed: {result.stderr.strip()[-500:]}")


if __name__ == "__main__":
    main()
