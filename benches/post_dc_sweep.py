#!/usr/bin/env python3
"""DC conversion figures: sinc2 mean of 256 bits, v2 step at each decision, summing-node floor.

At 0.3 of full scale the model converts the same level with the block parameters of this
corner and sample, and its sinc2 mean is compared with that of the transistors.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "model"))
from measure.bitstream import bits_from, edges, largest_step, sinc2_mean
from measure.settling import floor_at_phase_ends
from measure.spicedata import read_wrdata

CYCLES = 256
FULL_SCALE = 0.5
AGREEMENT_LEVEL_FS = 0.3
NOISE_SEED = 1
VECTORS = ["time", "v(clk)", "v(dout)", "v(rdy)", "v(xdut.outbp)", "v(xdut.outbn)", "v(xdut.done)",
           "v(ip)", "v(in)", "v(xdut.sump)", "v(xdut.sumn)", "v(xdut.ena)", "v(xdut.enb)"]


def conversion(data):
    """The first 256 bits after ready, their sinc2 mean and the applied level, in full scale."""
    t = data["time"]
    half = float(np.max(data["v(clk)"])) / 2
    ready = edges(t, data["v(rdy)"], half)
    if ready.size == 0:
        sys.exit("dc_sweep: RDY never rose")
    bits = bits_from(t, data["v(dout)"], data["v(clk)"], half)
    falling = edges(t, data["v(clk)"], half, rising=False)
    bits = bits[falling > ready[0]][:CYCLES]
    if bits.size < CYCLES:
        sys.exit(f"dc_sweep: only {bits.size} bits after ready")
    applied = float(np.mean(data["v(ip)"] - data["v(in)"])) / FULL_SCALE
    return bits, sinc2_mean(bits), applied


def model_agreement(folder, bits, transistor_mean, applied):
    """Run the block benches and the model at the applied level, and print the gap in %FS."""
    from blocks import block_figures
    from model.params import model_parameters, write_parameters
    from model.run_model import compile_model, run_model

    # simulate the blocks of this corner and sample
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        parameters = model_parameters(block_figures(), temp_c, seed=NOISE_SEED)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"dc_sweep: block benches failed: {error}")
    write_parameters(parameters, folder)

    # convert the same level on the model, from the same reset
    try:
        model_bits = run_model(compile_model(folder), folder, "model_dc", CYCLES, dc=applied)
    except RuntimeError as error:
        sys.exit(f"dc_sweep: {error}")
    model_mean = sinc2_mean(model_bits)
    print(f"transistor_mean_fs = {transistor_mean:.6f}")
    print(f"model_mean_fs = {model_mean:.6f}")
    print(f"bits_differing = {int((model_bits != bits).sum())}")
    print(f"gap_pct = {100 * abs(model_mean - transistor_mean):.4f}")


def main(folder):
    data = read_wrdata(os.path.join(folder, "dc_sweep.txt"), VECTORS)
    t = data["time"]
    half = float(np.max(data["v(clk)"])) / 2
    ready = edges(t, data["v(rdy)"], half)

    # compare the sinc2 mean with the applied level
    bits, mean, applied = conversion(data)
    print(f"vin_applied_fs = {applied:.6f}")
    print(f"sinc2_mean_fs = {mean:.6f}")
    print(f"error_pct = {100 * abs(mean - applied):.4f}")

    # held v2 around each decision, before pair B turns off
    v2 = data["v(xdut.outbp)"] - data["v(xdut.outbn)"]
    strobes = edges(t, data["v(clk)"], half)
    strobes = strobes[strobes > ready[0]]
    done = edges(t, data["v(xdut.done)"], half)
    delays = np.array([done[done > s][0] - s for s in strobes[:-1]])
    step, _ = largest_step(t, v2, strobes[:-1], 2e-9, float(np.max(delays)) + 0.2e-9)
    print(f"decision_ns = {1e9 * float(np.max(delays)):.3f}")
    print(f"v2_step_mv = {1000 * step:.3f}")

    # summing nodes at the end of every phase from ready on
    nodes = [data["v(xdut.sump)"], data["v(xdut.sumn)"]]
    enables = [data["v(xdut.ena)"], data["v(xdut.enb)"]]
    print(f"v_sum_min_mv = {1000 * floor_at_phase_ends(t, nodes, enables, half, ready[0]):.2f}", flush=True)

    # hold the model against this run at the agreement level only
    if abs(applied - AGREEMENT_LEVEL_FS) < 1e-3:
        model_agreement(folder, bits, mean, applied)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
