#!/usr/bin/env python3
"""Sinc2 mean of the model against the transistor circuit at 0.3 of full scale."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blocks import ROOT, block_figures, run  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
from post_dc_sweep import CYCLES, VECTORS, conversion  # noqa: E402

from measure.bitstream import sinc2_mean  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from model.params import model_parameters, write_parameters  # noqa: E402
from model.run_model import compile_model, run_model  # noqa: E402

LEVEL_FS = 0.3
NOISE_SEED = 1


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dc_agreement: SIGNOFF_DIR is not set; run this through the sign-off")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # convert on the transistors from the bench's reset
    transistor_folder, _ = run("benches/tb_tran_dc_sweep.sp", "transistor", {"vin_fs": LEVEL_FS})
    bits, transistor_mean, applied = conversion(read_wrdata(os.path.join(transistor_folder, "dc_sweep.txt"),
                                                            VECTORS))
    print(f"transistor_mean_fs = {transistor_mean:.6f}")

    # convert on the model with this corner's block parameters, from the same reset
    parameters = model_parameters(block_figures(), temp_c, seed=NOISE_SEED)
    write_parameters(parameters, folder)
    try:
        model_bits = run_model(compile_model(folder), folder, "dc", CYCLES, dc=applied)
    except RuntimeError as error:
        sys.exit(f"dc_agreement: {error}")
    model_mean = sinc2_mean(model_bits)
    print(f"model_mean_fs = {model_mean:.6f}")
    print(f"bits_differing = {int((model_bits != bits).sum())}")
    print(f"gap_pct = {100 * abs(model_mean - transistor_mean):.4f}")


if __name__ == "__main__":
    main()
