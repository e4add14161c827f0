#!/usr/bin/env python3
"""Run a bench deck on the cells and corner that the sign-off hands over."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FAILURES = ("error", "timestep too small", "aborted", "no convergence", "singular matrix")

# ngspice's last resort for an operating point: a short transient whose end need not be a DC
# solution. It prints these notes and exits as if nothing had happened.
FALLBACK = ("transient op started", "transient op finished")

SETTLE_CONTROL = """.control
tran {step} {stop} {start} {step}
set wr_vecnames
set wr_singlescale
wrdata settled.txt all
.endc
"""


def split_deck(source):
    """Title line and body of a deck, with $ROOT filled in."""
    with open(source) as handle:
        title, body = handle.readline(), handle.read()
    return title, body.replace("$ROOT", ROOT)


def write_deck(path, title, body, params=None, includes=()):
    """Title first, then the sign-off's models and cells, any parameters and includes, then the body."""
    with open(path, "w") as handle:
        handle.write(title)
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
        for name, value in (params or {}).items():
            handle.write(f".param {name}={value}\n")
        for include in includes:
            handle.write(f".include {include}\n")
        handle.write(body)
    return path


def deck_from(source, folder, params=None):
    """A bench deck written as run.sp into a run folder."""
    title, body = split_deck(source)
    return write_deck(os.path.join(folder, "run.sp"), title, body, params)


def log_failures(log, allow_fallback=False):
    """Lines of an ngspice log that void the run."""
    words = FAILURES if allow_fallback else FAILURES + FALLBACK
    return [line.strip() for line in log.splitlines() if any(word in line.lower() for word in words)]


def simulate(deck, folder, log_name="ngspice.log", allow_fallback=False):
    """One ngspice run; returns its printed output and whether its operating point needed the fallback.

    A run that stopped short exits with the reason, and so does one that needed the fallback
    unless allow_fallback is set.
    """
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(log)

        # record the run's CPU for the sign-off's sum
        handle.write(f"compose: ngspice cpu_seconds = {cpu:.2f} wall_seconds = {wall:.2f}\n")
    bad = log_failures(log, allow_fallback=True)
    fell_back = any(word in log.lower() for word in FALLBACK)
    if fell_back and not allow_fallback:
        sys.exit(f"compose: the operating point came from ngspice's transient fallback, "
                 f"so it need not be a DC solution, see {log_name}")
    if result.returncode != 0 or bad:
        sys.exit(f"compose: ngspice stopped short ({'; '.join(bad[:2]) or f'exit {result.returncode}'}), "
                 f"see {log_name}")
    return result.stdout, fell_back


def nodeset_lines(path):
    """A .nodeset line for every node voltage in the last row of a wrdata file."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if len(rows) < 2:
        raise ValueError(f"{path}: no data row")
    header, last = rows[0], rows[-1]
    if len(last) != len(header):
        raise ValueError(f"{path}: {len(last)} columns in the last row, header names {len(header)}")

    # keep plain node voltages
    # Branch currents and the internal nodes of OSDI devices carry a '#' and take no nodeset.
    lines, seen = [], set()
    for name, field in zip(header, last):
        if name == "time" or "#" in name or name in seen:
            continue
        if not re.fullmatch(r"[A-Za-z0-9_.:\[\]]+", name):
            raise ValueError(f"{path}: '{name}' is no node name")
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path}: value of {name} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: value of {name} is not finite")
        seen.add(name)
        lines.append(f".nodeset v({name})={value:.9g}")
    if not lines:
        raise ValueError(f"{path}: no node voltage")
    return lines


def settle(title, body, params, folder, tag, stop):
    """Nodesets from the end of a transient of the bench circuit that has settled for `stop` seconds.

    The transient's own start may come from the fallback, which is why only its end is used, and
    only as the starting guess of an operating point that must then converge on its own.
    """
    step = stop / 300
    control = SETTLE_CONTROL.format(step=f"{step:.6g}", stop=f"{stop:.6g}", start=f"{stop - 10 * step:.6g}")
    settled = re.sub(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", control, body)
    if settled == body:
        raise SystemExit("compose: the deck has no .control section to replace for the settling run")
    deck = write_deck(os.path.join(folder, f"settle{tag}.sp"), title, settled, params)
    simulate(deck, folder, f"ngspice_settle{tag}.log", allow_fallback=True)
    try:
        lines = nodeset_lines(os.path.join(folder, "settled.txt"))
    except ValueError as error:
        raise SystemExit(f"compose: settling run: {error}") from None
    path = os.path.join(folder, f"nodeset{tag}.inc")
    with open(path, "w") as handle:
        handle.write("* Node voltages at the end of the settling run\n" + "\n".join(lines) + "\n")
    print(f"compose: settled {stop:g} s{tag and ' for ' + tag.strip('_')}, {len(lines)} nodesets", flush=True)
    return path


def report_command_cpu():
    """Print the CPU of this process and of every process that it waited for, for the sign-off's sum."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu: {cpu:.2f} CPU-seconds in this command and its children", flush=True)


def parse_params(text):
    """'name=value name=value' as a dict."""
    params = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            raise SystemExit(f"compose: '{item}' is not name=value")
        params[name] = value
    return params


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--post", help="script that reads the run folder and prints figures")
    parser.add_argument("--settle", type=float, metavar="SECONDS",
                        help="if the operating point needs the fallback, start it again from the end of "
                             "a settling transient this long")
    parser.add_argument("--each", action="append", metavar="PARAMS",
                        help="run the deck once more with these .param values ('name=value ...')")
    options = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            sys.exit(f"compose: {name} is not set; run this through the sign-off")
    folder = os.environ["SIGNOFF_DIR"]
    title, body = split_deck(options.deck)
    runs = [parse_params(text) for text in options.each] if options.each else [{}]

    # run the deck once for each parameter set
    print(f"compose: {options.deck}", flush=True)
    for params in runs:
        tag = "".join(f"_{name}{value}" for name, value in params.items())
        deck = write_deck(os.path.join(folder, f"run{tag}.sp"), title, body, params)
        output, fell_back = simulate(deck, folder, f"ngspice{tag}.log", allow_fallback=bool(options.settle))

        # start again from a settled circuit
        # The output of a run that needed the fallback is dropped, and the second run must reach
        # its operating point without it.
        if fell_back:
            print(f"compose: the operating point{tag and ' for ' + tag.strip('_')} needed the transient "
                  "fallback, so the run starts again from a settled circuit", flush=True)
            os.replace(os.path.join(folder, f"ngspice{tag}.log"), os.path.join(folder, f"ngspice_fallback{tag}.log"))
            includes = [settle(title, body, params, folder, tag, options.settle)]
            deck = write_deck(os.path.join(folder, f"run{tag}.sp"), title, body, params, includes)
            output, _ = simulate(deck, folder, f"ngspice{tag}.log")
        sys.stdout.write(output)

    # hand the run folder to the measurement script
    if options.post:
        result = subprocess.run([sys.executable, options.post, folder], capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        if result.returncode != 0:
            sys.exit(f"compose: {options.post} failed: {result.stderr.strip()[-500:]}")
    report_command_cpu()


if __name__ == "__main__":
    main()
