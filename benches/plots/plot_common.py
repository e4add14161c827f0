# Figure size, colours and saving for the datasheet plots

import io
import os

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from run_data import fail, relative, revision  # noqa: E402

WIDTH_PX, HEIGHT_PX, DPI = 700, 450, 100
MAX_BYTES = 80_000
COLOURS = ["#1f4e9c", "#2a9d8f", "#e9a23b", "#c0392b"]


def new_figure(rows, columns, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI),
                                dpi=DPI, squeeze=False, **options)
    return figure, axes


def save(script, figure, path, run):
    """Write the PNG with a footer naming its run folder and revision, and check its size."""
    figure.text(0.995, 0.005, f"run {relative(run)}, revision {revision()}",
                ha="right", va="bottom", fontsize=6, color="0.4")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)

    # reduce to a 256-colour palette to keep the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    image.save(path, optimize=True)

    size = os.path.getsize(path)
    print(f"{script}: wrote {relative(path)} ({size // 1000} kB)", flush=True)
    if size > MAX_BYTES:
        fail(script, f"{path} takes {size} bytes, more than {MAX_BYTES}")
