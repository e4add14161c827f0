# Run the SystemVerilog model in Icarus

import os
import subprocess

import numpy as np

from model.kit_cells import write_kit_cells

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["rtl/sequencer.sv", "model/modulator_model.sv", "model/tb_modulator.sv"]


def compile_model(folder):
    """Compile the testbench with the params.svh of folder; returns the image."""
    sources = [os.path.join(ROOT, name) for name in SOURCES]
    cells, _ = write_kit_cells(folder, sources[:1])
    image = os.path.join(folder, "tb_modulator.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "tb_modulator", "-I", folder, "-o", image,
                             *sources, cells], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "iverilog.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "sorry:" in log or not os.path.exists(image):
        raise RuntimeError(f"iverilog failed: {log.strip()[-800:]}")
    return image


def run_model(image, folder, name, cycles, amplitude=0.0, frequency=0.0, dc=0.0):
    """Run the model once and return its bits after RDY (0 or 1)."""
    bits = os.path.join(folder, f"{name}.bits")
    result = subprocess.run(["vvp", "-n", image, f"+amplitude={amplitude:.9g}", f"+frequency={frequency:.12g}",
                             f"+dc={dc:.9g}", f"+cycles={cycles}", f"+bits={bits}"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or f"{cycles} bits into" not in result.stdout:
        raise RuntimeError(f"vvp failed on {name}: {(result.stdout + result.stderr).strip()[-800:]}")
    values = np.loadtxt(bits, dtype=int, ndmin=1)
    if values.size != cycles or not np.all((values == 0) | (values == 1)):
        raise RuntimeError(f"{bits} does not hold {cycles} bits")
    return values
