# Block simulations that set the model's parameters

import os
import re
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from compose import deck_from, settle, simulate, split_deck, write_deck  # noqa: E402
from measure.bitstream import edges  # noqa: E402
from measure.settling import settling_residual  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from model.params import summing_node_noise  # noqa: E402

FIRST_CONVERSION = 62.5e-6

# Half-width of the comparator's search, in volts
SPAN = 0.05


# Length of the settling transient that gives a DC deck its starting point when its own
# operating point needs ngspice's transient fallback
SETTLE_SECONDS = 0.03


def run(deck, name, params=None, settle_on_fallback=False):
    """Run one deck in its own subfolder of the run folder; returns the folder and printed output.

    With settle_on_fallback, a DC deck whose operating point needed the fallback, or found none
    at all, runs again from the end of a settling transient and must then converge on its own.
    """
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    print(f"blocks: {name} ({deck})", flush=True)
    source = os.path.join(ROOT, deck)
    try:
        output, fell_back = simulate(deck_from(source, folder, params), folder, allow_fallback=settle_on_fallback)
        reason = "needed the transient fallback"
    except SystemExit as stop:
        if not (settle_on_fallback and found_no_operating_point(os.path.join(folder, "ngspice.log"))):
            raise
        fell_back, reason = True, f"found no operating point ({stop})"
    if fell_back:
        print(f"blocks: {name} {reason}, so it starts again from a settled circuit", flush=True)
        os.replace(os.path.join(folder, "ngspice.log"), os.path.join(folder, "ngspice_fallback.log"))
        title, body = split_deck(source)
        includes = [settle(title, body, params or {}, folder, "", SETTLE_SECONDS)]
        output, _ = simulate(write_deck(os.path.join(folder, "run.sp"), title, body, params, includes), folder)
    return folder, output


def found_no_operating_point(log_path):
    """Whether an ngspice log says that an operating point could not be found."""
    try:
        with open(log_path) as handle:
            log = handle.read().lower()
    except OSError:
        return False
    return "operating point could not be simulated" in log or "operating point failed" in log


def printed(output, name):
    """A figure printed as 'name = number'."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not match:
        raise RuntimeError(f"the deck printed no {name}")
    value = float(match[1])
    if not np.isfinite(value):
        raise RuntimeError(f"{name} is not finite")
    return value


def gain_and_noise():
    """DC gain of each pair with its load, and the thermal and flicker terms of its summing nodes.

    Each pair runs in a deck of its own, with the phase levels under which it is on.
    """
    figures = {}
    for pair, pair_b in (("a", 0), ("b", 1)):
        folder, output = run("benches/model/tb_noise.sp", f"noise_{pair}", {"pair_b": pair_b},
                             settle_on_fallback=True)
        figures[f"gain_{pair}_db"] = printed(output, "gain_db")
        data = read_wrdata(os.path.join(folder, "noise.txt"), ["frequency", "onoise_spectrum"])
        thermal, flicker = summing_node_noise(data["frequency"], data["onoise_spectrum"])
        figures[f"thermal_{pair}"] = thermal
        figures[f"flicker_{pair}"] = flicker
    return figures


def settling_errors():
    """Fraction of the level short at the end of the first on phase of each pair after reset."""
    folder, _ = run("benches/model/tb_tran_settling.sp", "settling")
    data = read_wrdata(os.path.join(folder, "settling.txt"))
    t = data["time"]
    figures = {}
    for pair in "ab":
        enable = data[f"v(en{pair})"]
        half = float(np.max(enable)) / 2
        on = edges(t, enable, half)
        off = edges(t, enable, half, rising=False)
        start = on[on > FIRST_CONVERSION][0]
        stop = off[off > start][0] - 20e-9
        difference = data[f"v(out{pair}p)"] - data[f"v(out{pair}n)"]
        figures[f"settle_{pair}"] = settling_residual(t, difference, start, stop)
    return figures


def comparator_offset():
    """Input (V) between the last 0 and the first 1 decision, found by bisection."""
    _, output = run("benches/model/tb_tran_comparator_offset.sp", "comparator", {"span": SPAN})
    threshold = printed(output, "threshold_v")
    if not printed(output, "end_low_v") < threshold < printed(output, "end_high_v"):
        raise RuntimeError(f"the comparator does not change from 0 to 1 within +-{SPAN} V")
    return {"offset_v": printed(output, "offset_v")}


def block_figures():
    """Every block figure that the model takes, for the corner and sample of this run."""
    figures = {}
    figures.update(gain_and_noise())
    figures.update(settling_errors())
    figures.update(comparator_offset())
    return figures
