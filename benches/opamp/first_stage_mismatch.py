#!/usr/bin/env python3
"""First-stage bistability of the shared opamp over mismatch samples."""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
MODELS = "libs.tech/ngspice/models"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
FIGURES = ("hysteresis_mv", "balance_mv", "cross_gain", "stage_gain_db", "o1_v")

# A latched first stage leaves hundreds of millivolts between the two branches
HYSTERESIS_LIMIT_MV = 1.0


def corner_lines(corner, seed, kit):
    """Model sections as the sign-off writes them, with the kit's mismatch when seed > 0."""
    mismatch = "_mismatch" if seed else ""
    models = os.path.join(kit, MODELS)
    lines = [f"* {corner['name']} sample {seed}"]
    lines.append(f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{mismatch}")
    lines.append(f".lib {models}/cornerMOShv.lib mos_{corner['process']}{mismatch}")
    for library, key in (("RES", "res"), ("CAP", "cap"), ("HBT", "hbt")):
        section = corner.get(key, "typ")
        lines.append(f".lib {models}/corner{library}.lib {key}_{section}{mismatch}")
    lines.append(f".lib {models}/cornerDIO.lib dio_{corner['process']}")
    lines.append(f".option seed={max(seed, 1)}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def run_sample(seed, options, corner, body, title):
    """One ngspice run in its own folder; returns the printed figures."""
    folder = os.path.join(options.out, f"sample_{seed}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in OSDI:
            handle.write(f"osdi {options.kit}/libs.tech/ngspice/osdi/{name}.osdi\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title)
        handle.write(corner_lines(corner, seed, options.kit))
        for netlist in options.netlist:
            handle.write(f".include {os.path.abspath(netlist)}\n")
        handle.write(body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", result.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    missing = [name for name in FIGURES if name not in figures]
    if result.returncode != 0 or missing:
        figures["error"] = f"exit {result.returncode}, missing {', '.join(missing) or 'none'}"
    return seed, figures


def bistable(figures):
    if "error" in figures:
        return True
    return figures["hysteresis_mv"] > HYSTERESIS_LIMIT_MV or figures["cross_gain"] >= 1


def device_sizes(netlists):
    """W and L of the input pair and the first-stage loads, read from the opamp netlist."""
    sizes = {}
    for netlist in netlists:
        inside = False
        with open(netlist) as handle:
            for line in handle:
                if line.lower().startswith(".subckt"):
                    inside = line.split()[1] == "opamp"
                match = re.match(r"^X(M[1-6])\s.*\sw=(\S+)\s+l=(\S+)", line)
                if inside and match:
                    sizes[match.group(1)] = (match.group(2), match.group(3))
    return sizes


def write_table(path, options, corner, results, nominal, command):
    sizes = device_sizes(options.netlist)
    seeds = sorted(results)
    failed = [seed for seed in seeds if bistable(results[seed])]
    good = [seed for seed in seeds if "error" not in results[seed]]
    worst = max(good, key=lambda seed: results[seed]["cross_gain"])
    widest = max(good, key=lambda seed: results[seed]["hysteresis_mv"])
    lowest = min(good, key=lambda seed: results[seed]["stage_gain_db"])
    # g is a product of two current ratios, so ln g is close to normal
    logs = [math.log(results[seed]["cross_gain"]) for seed in good]
    mean = sum(logs) / len(logs)
    sigma = (sum((value - mean) ** 2 for value in logs) / (len(logs) - 1)) ** 0.5
    ratio = float(sizes["M4"][0].rstrip("u")) / float(sizes["M3"][0].rstrip("u"))
    today = datetime.date.today().isoformat()

    text = f"""First-stage mismatch of the shared opamp
=======================================

The first stage loads its PMOS input pair with an NMOS diode (M3, M5) and a
cross-coupled NMOS (M4, M6) on each side. The cross-coupled devices raise the
differential gain by about 1/(1 - g), where g is the small-signal gain around the
loop that they form. At g of 1 or more the stage latches, so g must stay below 1
in every mismatch sample.

.. list-table:: Sizes
   :header-rows: 1

   * - Device
     - Role
     - W
     - L
   * - M1, M2
     - PMOS input pair
     - {sizes['M1'][0]}
     - {sizes['M1'][1]}
   * - M3, M5
     - NMOS diode loads
     - {sizes['M3'][0]}
     - {sizes['M3'][1]}
   * - M4, M6
     - NMOS cross-coupled loads
     - {sizes['M4'][0]}
     - {sizes['M4'][1]}

The cross-coupled device is drawn at {ratio:.2f} of the diode width. The
testbench ``benches/opamp/tb_dc_first_stage.sp`` holds the inputs at the
summing-node level (0 V) with pair A on, and sweeps the differential input from
-40 mV to +40 mV and back in 0.25 mV steps. Each DC point starts from the one
before it, so a latching stage balances at two different inputs on the two
sweeps. A sample is counted as bistable when the two balancing inputs differ by
more than {HYSTERESIS_LIMIT_MV:g} mV, when g at the balancing input is 1 or
more, or when its run fails. g is taken from the operating point as
gm4 gm6 / (G3 G5), where G3 and G5 are the conductances at the two first-stage
outputs without the cross-coupled devices. Because g is a product of two
current ratios, its margin is given in sigma of ln g.

.. list-table:: Result
   :header-rows: 1

   * - Quantity
     - Value
   * - Corner
     - {corner['name']}
   * - Mismatch samples (seeds)
     - {len(seeds)} ({seeds[0]} to {seeds[-1]})
   * - Bistable samples
     - {len(failed)}
   * - Failed runs
     - {len(seeds) - len(good)}
   * - g without mismatch
     - {nominal['cross_gain']:.3f}
   * - Geometric mean of g over the samples
     - {math.exp(mean):.3f}
   * - Sigma of ln g
     - {sigma:.4f}
   * - Largest g (seed {worst})
     - {results[worst]['cross_gain']:.3f}
   * - Margin of the mean to g = 1
     - {-mean / sigma:.1f} sigma of ln g
   * - Margin of the largest g to g = 1
     - {-math.log(results[worst]['cross_gain']) / sigma:.1f} sigma of ln g
   * - Widest hysteresis (seed {widest})
     - {results[widest]['hysteresis_mv']:.3f} mV
   * - First-stage gain without mismatch
     - {nominal['stage_gain_db']:.1f} dB
   * - Lowest first-stage gain (seed {lowest})
     - {results[lowest]['stage_gain_db']:.1f} dB

The table was written on {today} by the command below, and each sample's deck
and log are kept in ``{os.path.relpath(options.out, ROOT)}/sample_N``::

   {command}

You can set ``FIRST_STAGE_SAMPLES``, ``FIRST_STAGE_CORNER`` and
``FIRST_STAGE_JOBS`` (at most 2) on the make command line. The run takes about
1.5 s of one ngspice process a sample.
"""
    if failed:
        text += f"\nBistable seeds: {', '.join(str(seed) for seed in failed)}.\n"
    with open(path, "w") as handle:
        handle.write(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_1p08V_0C")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff/modulator.limits.toml"))
    parser.add_argument("--deck", default=os.path.join(ROOT, "benches/opamp/tb_dc_first_stage.sp"))
    parser.add_argument("--netlist", nargs="+",
                        default=[os.path.join(ROOT, "build/blocks/opamp.spice"),
                                 os.path.join(ROOT, "build/blocks/bias.spice")])
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build/opamp/first_stage"))
    parser.add_argument("--table", help="reStructuredText result table to write")
    parser.add_argument("--command", help="command to record in the table, by default this one")
    options = parser.parse_args()

    # corner from the locked limits
    with open(options.limits, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if options.corner not in corners:
        sys.exit(f"first_stage_mismatch: no corner {options.corner} in {options.limits}")
    corner = corners[options.corner]
    with open(options.deck) as handle:
        title, body = handle.readline(), handle.read()

    # run the nominal case, then every sample
    print(f"first_stage_mismatch: {options.corner}, {options.samples} samples", flush=True)
    _, nominal = run_sample(0, options, corner, body, title)
    if "error" in nominal:
        sys.exit(f"first_stage_mismatch: nominal run failed ({nominal['error']}), see {options.out}/sample_0")
    print(f"nominal: cross_gain = {nominal['cross_gain']:.4f}, stage_gain_db = {nominal['stage_gain_db']:.2f}",
          flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = [pool.submit(run_sample, seed, options, corner, body, title)
                for seed in range(1, options.samples + 1)]
        for job in jobs:
            seed, figures = job.result()
            results[seed] = figures
            state = "BISTABLE" if bistable(figures) else "ok"
            detail = figures.get("error") or (f"cross_gain = {figures['cross_gain']:.4f}, "
                                              f"hysteresis_mv = {figures['hysteresis_mv']:.3f}")
            print(f"sample {seed}: {detail} {state}", flush=True)

    # summary and table
    failed = [seed for seed in results if bistable(results[seed])]
    print(f"first_stage_mismatch: {len(failed)} of {len(results)} samples bistable", flush=True)
    if options.table:
        command = options.command or " ".join(["python3", os.path.relpath(sys.argv[0], ROOT)] + sys.argv[1:])
        write_table(options.table, options, corner, results, nominal, command)
        print(f"first_stage_mismatch: wrote {options.table}", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
