#!/usr/bin/env python3
"""Sine run of the whole modulator against the model: SNDR on one estimator, and the charge fit."""
import argparse
import datetime
import glob
import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blocks import ROOT  # noqa: E402

from measure.bitstream import edges, sample  # noqa: E402
from measure.sndr import mean_sndr_db, short_record_sndr_db  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from model.loop import BAND, FS, SAMPLES, coherent_frequency  # noqa: E402
from model.params import (C_DAC2, C_I1, C_I2, C_S1, SWITCHED_1, SWITCHED_2, integrator_leak,  # noqa: E402
                          model_parameters, write_parameters)
from model.run_model import compile_model, run_model  # noqa: E402

COLUMNS = ["time", "v(clk)", "v(dout)", "v(rdy)", "v(xdut.ena)", "v(xdut.enb)", "v1", "v2", "vin_diff"]
FULL_SCALE = 0.5
PERIOD = 31.25e-6

# DAC steps of the model at each integrator's output, in volts
VREF = 0.5
A1_VREF = C_S1 / C_I1 * VREF
B2_VREF = C_DAC2 / C_I2 * VREF

# Input of the deck, in full scale and hertz
AMPLITUDE_FS = 0.595662
F_TONE = 93.75

# Sample each state this long before its pair turns off
BEFORE_OFF = 20e-9

# Model records: noise seeds on the sine record, and long records at the same level that tell
# whether the fitted charge terms move the SNDR
RECORD_SEEDS = tuple(range(1, 11))
LONG_SEEDS = (1, 2, 3, 4)
FULL_CYCLES = 2048


def per_cycle(data):
    """States, input and bit of every whole cycle after ready, in the order the circuit uses them.

    Cycle n starts at a rising CLK edge. Integrator 1 takes the input held at that edge and the
    bit y_d of the cycle in phase 1, integrator 2 takes v1 and the same bit in phase 2, and the
    comparator decides on v2 at the next rising edge.
    """
    t = data["time"]
    half = float(np.max(data["v(clk)"])) / 2
    ready = edges(t, data["v(rdy)"], half)
    if ready.size == 0:
        sys.exit("sine_run: RDY never rose")
    starts = edges(t, data["v(clk)"], half)
    starts = starts[starts >= ready[0] - 1e-9]
    off_a = edges(t, data["v(xdut.ena)"], half, rising=False)
    off_b = edges(t, data["v(xdut.enb)"], half, rising=False)

    # keep the cycles whose two phases both ended inside the run
    rows = []
    for start in starts:
        a = off_a[(off_a > start) & (off_a < start + PERIOD)]
        b = off_b[(off_b > start + PERIOD / 2) & (off_b < start + 1.5 * PERIOD)]
        if a.size == 0 or b.size == 0:
            break
        rows.append((start, a[0] - BEFORE_OFF, b[0] - BEFORE_OFF, start + PERIOD / 2))
    if len(rows) < 16:
        sys.exit(f"sine_run: {len(rows)} whole cycles after ready, at least 16 are needed")
    rows = np.array(rows)
    return {
        "start": rows[:, 0],
        "x": sample(t, data["vin_diff"], rows[:, 0]),
        "v1": sample(t, data["v1"], rows[:, 1]),
        "v2": sample(t, data["v2"], rows[:, 2]),
        "bit": (sample(t, data["v(dout)"], rows[:, 3]) > half).astype(int),
    }


def fit_charge(cycles):
    """Least-squares charge equations of both integrators, in volts.

    v1[n] = a1 v1[n-1] + b1 x[n] + c1 y[n] + e1 y[n-1] + d1
    v2[n] = a2 v2[n-1] + b2 v1[n] + c2 y[n] + e2 y[n-1] + d2
    with y = +-1. The leak is 1 - a and e is the term on the previous bit.
    """
    y = 2.0 * cycles["bit"] - 1.0
    v1, v2, x = cycles["v1"], cycles["v2"], cycles["x"]
    if not all(np.all(np.isfinite(column)) for column in (v1, v2, x)):
        raise ValueError("the states hold a value that is not finite")
    ones = np.ones(v1.size - 1)
    fits = {}
    for name, target, regressors in (
            ("1", v1[1:], [v1[:-1], x[1:], y[1:], y[:-1], ones]),
            ("2", v2[1:], [v2[:-1], v1[1:], y[1:], y[:-1], ones])):
        matrix = np.stack(regressors, axis=1)
        coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = target - matrix @ coefficients
        a, b, c, e, d = (float(value) for value in coefficients)
        fits.update({f"fit_leak_{name}": 1 - a, f"fit_input_{name}": b, f"fit_dac_{name}": c,
                     f"fit_memory_{name}_uv": 1e6 * e, f"fit_offset_{name}_uv": 1e6 * d,
                     f"fit_residual_{name}_uv": 1e6 * float(np.sqrt(np.mean(residual ** 2)))})

    # decisions against the sign of the held v2
    fits["decisions_matching_v2"] = float(np.mean((v2[:-1] >= 0) == (cycles["bit"][1:] == 1)))
    return fits


def model_leaks(parameters):
    """Leak per cycle of each integrator in the model, from its pole and settling residual."""
    return {
        "model_leak_1": 1 - (1 - parameters["SETTLE_A"]) * (1 - integrator_leak(parameters["GAIN_A"],
                                                                                  SWITCHED_1 / C_I1)),
        "model_leak_2": 1 - (1 - parameters["SETTLE_B"]) * (1 - integrator_leak(parameters["GAIN_B"],
                                                                                  SWITCHED_2 / C_I2)),
    }


def charge_terms(fits, leaks):
    """Model parameters that carry the fitted leaks and previous-bit terms.

    The memory terms are scaled by the fitted DAC step, so they keep their sign against the
    model's DAC whatever the polarity of the differential outputs.
    """
    return {
        "EXTRA_LEAK_1": 1 - (1 - fits["fit_leak_1"]) / (1 - leaks["model_leak_1"]),
        "EXTRA_LEAK_2": 1 - (1 - fits["fit_leak_2"]) / (1 - leaks["model_leak_2"]),
        "MEMORY_1": -1e-6 * fits["fit_memory_1_uv"] * A1_VREF / fits["fit_dac_1"],
        "MEMORY_2": -1e-6 * fits["fit_memory_2_uv"] * B2_VREF / fits["fit_dac_2"],
    }


def compile_seeds(parameters, folder, label, seeds):
    """One compiled model for each noise seed; returns [(image, folder)]."""
    images = []
    for seed in seeds:
        seed_folder = os.path.join(folder, f"{label}_seed_{seed}")
        os.makedirs(seed_folder, exist_ok=True)
        write_parameters(dict(parameters, SEED=seed), seed_folder)
        images.append((compile_model(seed_folder), seed_folder))
    return images


def record_sndr(images, cycles):
    """The estimator's SNDR of each seed's record of the sine input, or None when too short."""
    results = []
    for image, folder in images:
        bits = run_model(image, folder, "sine", cycles, AMPLITUDE_FS, F_TONE)
        try:
            results.append(short_record_sndr_db(bits, FS, BAND, F_TONE))
        except ValueError:
            return None
    return np.array(results)


def long_sndr(images):
    """SNDR of long records at the sine's level, averaged over the seeds."""
    frequency = coherent_frequency(F_TONE)
    records = [run_model(image, folder, "long", SAMPLES, AMPLITUDE_FS, frequency) for image, folder in images]
    return mean_sndr_db(records, FS, BAND, f_signal=frequency)[0]


def cpu_seconds(folder):
    """ngspice's total CPU time from its rusage report, or None."""
    try:
        with open(os.path.join(folder, "ngspice.log")) as handle:
            match = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", handle.read())
    except OSError:
        return None
    return float(match[1]) if match else None


def started_on(folder):
    """Revision of the work tree when run_sine.py started, and whether it had local changes.

    The run lasts hours, so the tree at its end need not be the one that it ran.
    """
    try:
        with open(os.path.join(folder, "revision.json")) as handle:
            started = json.load(handle)
        return {"revision": str(started["revision"]), "changed": bool(started["changed"])}
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"sine_run: no revision recorded at the start of the run ({error})")


def measure(folder):
    data = read_wrdata(os.path.join(folder, "sine_run.txt"), COLUMNS)
    print(f"sine_run: read {data['time'].size} time points", flush=True)
    cycles = per_cycle(data)
    requested = int(float(os.environ.get("SIGNOFF_CYCLES", cycles["bit"].size)))
    print(f"sine_run: {cycles['bit'].size} whole cycles after ready, {requested} in the record", flush=True)
    if cycles["bit"].size < requested:
        sys.exit(f"sine_run: only {cycles['bit'].size} whole cycles after ready, {requested} asked for")
    bits = cycles["bit"][:requested]
    count = bits.size
    figures = {"cycles": count}

    # fit the charge equations on the transistor states
    fits = fit_charge(cycles)
    figures.update(fits)

    # set the model from the block benches that run_sine.py ran before the transient
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        with open(os.path.join(folder, "block_figures.json")) as handle:
            parameters = model_parameters(json.load(handle), temp_c)
    except OSError as error:
        sys.exit(f"sine_run: no block figures from run_sine.py ({error.strerror})")
    except ValueError as error:
        sys.exit(f"sine_run: block figures: {error}")
    leaks = model_leaks(parameters)
    terms = charge_terms(fits, leaks)
    figures.update(leaks)
    figures.update({name.lower(): value for name, value in terms.items()})

    # convert the same sine on the model, with and without the fitted terms
    try:
        plain = compile_seeds(parameters, folder, "model", RECORD_SEEDS)
        carried = compile_seeds(dict(parameters, **terms), folder, "carried", RECORD_SEEDS)
        figures["long_sndr_model_db"] = long_sndr(plain[:len(LONG_SEEDS)])
        figures["long_sndr_carried_db"] = long_sndr(carried[:len(LONG_SEEDS)])
        figures["carried_change_db"] = figures["long_sndr_carried_db"] - figures["long_sndr_model_db"]
        model = record_sndr(plain, count)
        with_terms = record_sndr(carried, count)

        # the deterministic part alone: the model without its noise
        quiet = dict(parameters, NOISE_1=0.0, NOISE_2=0.0)
        noiseless = record_sndr(compile_seeds(quiet, folder, "noiseless", RECORD_SEEDS[:1]), count)
        noiseless_terms = record_sndr(compile_seeds(dict(quiet, **terms), folder, "noiseless_carried",
                                                    RECORD_SEEDS[:1]), count)
    except RuntimeError as error:
        sys.exit(f"sine_run: {error}")

    # compare the transistor record with the model's seeds on one estimator
    try:
        transistor = short_record_sndr_db(bits, FS, BAND, F_TONE)
    except ValueError as error:
        transistor = None
        figures["sndr_note"] = str(error)
    if transistor is not None and model is not None:
        spread = float(np.std(model, ddof=1))
        figures.update({
            "sndr_transistor_db": transistor,
            "sndr_model_mean_db": float(np.mean(model)),
            "sndr_model_std_db": spread,
            "sndr_model_low_db": float(np.min(model)),
            "sndr_model_high_db": float(np.max(model)),
            "sndr_carried_mean_db": float(np.mean(with_terms)),
            "gap_db": transistor - float(np.mean(model)),
            "gap_in_spreads": abs(transistor - float(np.mean(model))) / spread,
        })
    if transistor is not None and noiseless is not None:
        figures["sndr_noiseless_db"] = float(noiseless[0])
        figures["sndr_noiseless_carried_db"] = float(noiseless_terms[0])

    cpu = cpu_seconds(folder)
    if cpu is not None:
        figures["cpu_s"] = cpu
        figures["cpu_s_per_cycle"] = cpu / (float(data["time"][-1]) / PERIOD)
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        elif name != "sndr_note":
            print(f"{name} = {value}")
    if "sndr_note" in figures:
        print(f"sine_run: no SNDR, {figures['sndr_note']}")

    # keep a summary for the result page
    summary = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "finished": datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"),
        **started_on(folder),
        "parameters": parameters,
        "figures": figures,
    }
    with open(os.path.join(folder, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    if "sndr_note" in figures:
        sys.exit(f"sine_run: no SNDR, {figures['sndr_note']}")


def circuit_of(out):
    found = glob.glob(os.path.join(out, "spec", "sine_run", "*", "cells.spice"))
    if not found:
        return "unknown"
    with open(found[0]) as handle:
        extracted = [line[2:].split(",")[0] for line in handle if re.match(r"\* \S+, extracted", line)]
    return f"{', '.join(extracted)} extracted, rest schematic" if extracted else "schematic"


def report(path, command, out):
    found = sorted(glob.glob(os.path.join(ROOT, out, "spec", "sine_run", "*", "summary.json")))
    if not found:
        sys.exit(f"sine_run: no summary under {out}, so the run stopped before its measurement")
    with open(found[-1]) as handle:
        summary = json.load(handle)
    figures = summary["figures"]
    parameters = summary["parameters"]

    def value(name, render):
        return render(figures[name]) if name in figures else "not measured"

    lines = [
        "Sine run against the model",
        "==========================",
        "",
        "The real-number model sets the peak SNDR of the sign-off, and the sign-off holds it against the "
        "transistors only on the sinc2 mean of a DC level. This run compares the two on a sine. The whole "
        f"modulator converts a sine of {20 * np.log10(AMPLITUDE_FS):.1f} dBFS at {F_TONE:g} Hz at "
        "tt_1p20V_27C, and the model converts the same input for the same number of cycles with the "
        "parameters of the block benches of the same corner, once for each of "
        f"{len(RECORD_SEEDS)} noise seeds. Both records go through one estimator, and the spread of the "
        "model's seeds is the resolution of the comparison.",
        "",
        "A transient carries no device noise, while the model's records carry the kT/C and opamp noise "
        "of the block benches. So the block benches run first, and the model's noise at the input of "
        f"integrator 1 ({1e6 * parameters['NOISE_1']:.1f} uV rms differential a cycle in this run) goes "
        "into the transistor run as a source in series with the input: one Gaussian value a cycle from a "
        "fixed seed, stepped a quarter period after each rising clock edge, while integrator 1's input "
        "switches are open. The model's noise at integrator 2 stays out of the transient; first-order "
        "shaping keeps it far below the first integrator's in the band. The model also converts the same "
        "sine once with its noise set to zero, which shows the deterministic part alone (quantization, "
        "leaks, settling and the fitted terms).",
        "",
        "A windowed FFT leaves too few bins in 250 Hz at this length, so the estimator projects each record "
        "on the discrete prolate spheroidal sequences of the band (all but the top eight of its 2NW), "
        "fits DC and the tone by least squares within that projection, and takes the rest as noise. On "
        "white noise it reads the SNDR without bias with a scatter of about 1.3 dB at 2048 cycles. The "
        "shaped quantization noise of the loop widens that scatter, which the model's seeds show.",
        "",
        "The charge equations of both integrators are fitted on the transistor states, each sampled "
        f"{1e9 * BEFORE_OFF:g} ns before its pair turns off:",
        "",
        ".. code-block:: text",
        "",
        "   v1[n] = a1 v1[n-1] + b1 x[n] + c1 y[n] + e1 y[n-1] + d1",
        "   v2[n] = a2 v2[n-1] + b2 v1[n] + c2 y[n] + e2 y[n-1] + d2",
        "",
        "with y = +-1 the bit of the cycle and x the differential input held at its start. The leak of "
        "an integrator is 1 - a and e is the term on the previous bit. The model's leak follows from the "
        "gain and settling of the block benches. The fitted leaks and previous-bit terms are then put "
        "into the model (its EXTRA_LEAK and MEMORY parameters), and the change of its SNDR on "
        f"{SAMPLES}-cycle records at the same level, averaged over {len(LONG_SEEDS)} seeds, says whether "
        "the difference matters.",
        "",
        f"You start the full run with ``make sine-run`` ({FULL_CYCLES} cycles unless ``SINE_CYCLES`` says "
        "otherwise), which rewrites this page (``SINE_DOC`` names another). A short count such as "
        "``SINE_CYCLES=64`` proves the bench, the fit and the model runs in minutes, but resolves no noise "
        "in the band, so its page holds the fit alone and the target ends with an error.",
        "",
    ]
    if "cpu_s_per_cycle" in figures:
        hours = figures["cpu_s_per_cycle"] * (FULL_CYCLES + 8) / 3600
        lines += [f"This run took {figures['cpu_s_per_cycle']:.1f} s of CPU for each simulated cycle, so "
                  f"{FULL_CYCLES} cycles take about {hours:.1f} hours of one core.", ""]

    rows = [
        ("Conversion cycles after ready", value("cycles", str)),
        ("SNDR, transistors", value("sndr_transistor_db", lambda v: f"{v:.2f} dB")),
        (f"SNDR, model, mean of {len(RECORD_SEEDS)} seeds",
         value("sndr_model_mean_db", lambda v: f"{v:.2f} dB")),
        ("SNDR, model, lowest to highest seed",
         f"{figures['sndr_model_low_db']:.2f} to {figures['sndr_model_high_db']:.2f} dB"
         if "sndr_model_low_db" in figures else "not measured"),
        ("SNDR, model, standard deviation over the seeds",
         value("sndr_model_std_db", lambda v: f"{v:.2f} dB")),
        ("Transistors less model mean", value("gap_db", lambda v: f"{v:+.2f} dB")),
        ("The same, in standard deviations of the model (at most 2)",
         value("gap_in_spreads", lambda v: f"{v:.2f}")),
        ("SNDR, model with the fitted terms, mean of the seeds",
         value("sndr_carried_mean_db", lambda v: f"{v:.2f} dB")),
        ("SNDR, model without device noise",
         value("sndr_noiseless_db", lambda v: f"{v:.2f} dB")),
        ("SNDR, model without device noise, with the fitted terms",
         value("sndr_noiseless_carried_db", lambda v: f"{v:.2f} dB")),
    ]
    if "sndr_note" in figures:
        rows.append(("SNDR", f"not computed: {figures['sndr_note']}"))
    lines += ["Results", "-------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Value"]
    for label, text in rows:
        lines += [f"   * - {label}", f"     - {text}"]
    lines.append("")

    fit_rows = [
        ("Leak per cycle, integrator 1", value("fit_leak_1", lambda v: f"{v:.3e}"),
         value("model_leak_1", lambda v: f"{v:.3e}")),
        ("Leak per cycle, integrator 2", value("fit_leak_2", lambda v: f"{v:.3e}"),
         value("model_leak_2", lambda v: f"{v:.3e}")),
        ("Input coefficient b1", value("fit_input_1", lambda v: f"{v:.4f}"), "0.5 times the gain factor"),
        ("DAC step c1", value("fit_dac_1", lambda v: f"{1e3 * v:.2f} mV"), f"{-1e3 * A1_VREF:.2f} mV"),
        ("Previous-bit term e1", value("fit_memory_1_uv", lambda v: f"{v:.1f} uV"), "0"),
        ("Offset d1", value("fit_offset_1_uv", lambda v: f"{v:.1f} uV"), "0"),
        ("Coefficient of v1 in v2, b2", value("fit_input_2", lambda v: f"{v:.4f}"), "0.5 times the gain factor"),
        ("DAC step c2", value("fit_dac_2", lambda v: f"{1e3 * v:.2f} mV"), f"{-1e3 * B2_VREF:.2f} mV"),
        ("Previous-bit term e2", value("fit_memory_2_uv", lambda v: f"{v:.1f} uV"), "0"),
        ("Offset d2", value("fit_offset_2_uv", lambda v: f"{v:.1f} uV"), "0"),
        ("Residual of the fit, integrator 1 / 2",
         f"{figures['fit_residual_1_uv']:.1f} / {figures['fit_residual_2_uv']:.1f} uV"
         if "fit_residual_1_uv" in figures else "not measured", ""),
        ("Decisions that follow the sign of v2", value("decisions_matching_v2", lambda v: f"{100 * v:.2f} %"),
         "100 %"),
    ]
    lines += ["Charge equations", "----------------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Term", "     - Fitted on the transistors", "     - Model"]
    for label, fitted, modelled in fit_rows:
        lines += [f"   * - {label}", f"     - {fitted}", f"     - {modelled}"]
    lines += [
        "",
        f"The model's figures come from gains of {20 * np.log10(parameters['GAIN_A']):.2f} and "
        f"{20 * np.log10(parameters['GAIN_B']):.2f} dB and settling residuals of {parameters['SETTLE_A']:.2e} "
        f"and {parameters['SETTLE_B']:.2e}. With the fitted terms carried into the model "
        f"(extra leaks {figures['extra_leak_1']:.2e} and {figures['extra_leak_2']:.2e}, previous-bit terms "
        f"{1e6 * figures['memory_1']:.1f} and {1e6 * figures['memory_2']:.1f} uV), its SNDR on long records "
        f"moves from {figures['long_sndr_model_db']:.2f} to {figures['long_sndr_carried_db']:.2f} dB "
        f"({figures['carried_change_db']:+.2f} dB).",
        "",
    ]

    details = [
        ("CPU time of ngspice", value("cpu_s", lambda v: f"{v:.0f} s")),
        ("Finished", summary["finished"]),
        ("Revision", summary["revision"] + (" with local changes" if summary["changed"] else "")),
        ("Circuit", circuit_of(os.path.join(ROOT, out))),
        ("Run folder", f"``{out}``"),
    ]
    lines += ["Run", "---", "", ".. list-table::", "", ]
    for label, text in details:
        lines += [f"   * - {label}", f"     - {text}"]
    lines += ["", f"The page was written by ``{command}``.", ""]

    os.makedirs(os.path.dirname(os.path.join(ROOT, path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines))
    print(f"sine_run: result in {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="the run folder, or the --out folder with --report")
    parser.add_argument("--report", help="write the result page from the run folder")
    parser.add_argument("--command", default="make sine-run")
    options = parser.parse_args()
    if options.report:
        report(options.report, options.command, options.folder)
    else:
        measure(options.folder or os.environ["SIGNOFF_DIR"])


if __name__ == "__main__":
    main()
