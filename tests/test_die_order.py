# Mismatch draws of the model's block decks against the whole circuit

import os
import re
import subprocess
import sys

import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from compose import deck_from  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK, "libs.tech", "ngspice", "osdi")
STDCELLS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
SAMPLE_SEED = 15

BUILT = ["build/blocks/opamp_core.spice", "build/blocks/bias.spice", "build/blocks/phasegen.spice",
         "build/blocks/comparator.spice", "build/blocks/integrator1.spice", "build/blocks/integrator2.spice",
         "build/rtl/sequencer.spice", "build/benches/clock.inc"]

# Decks as (path, parameters); the whole circuit comes first
WHOLE = ("benches/tb_tran_dc_sweep.sp", {"vin_fs": 0.3})
BLOCK_DECKS = [("benches/model/tb_noise.sp", {"pair_b": 0}), ("benches/model/tb_noise.sp", {"pair_b": 1}),
               ("benches/model/tb_tran_settling.sp", {}),
               ("benches/model/tb_tran_comparator_offset.sp", {"span": 0.05})]

# Input pairs, by their path inside the modulator
COMPARATOR_PAIR = ["xcmp.xm2", "xcmp.xm3"]
OPAMP_PAIR = ["xop.xamp.xm1", "xop.xamp.xm2"]

DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.nsg13_lv_[np]mos\s.*$", re.M)
DRAWN = ("w", "l", "delvto", "factuo")


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """Header of one mismatch sample at typical and the cells of the schematic build."""
    missing = [name for name in BUILT if not (ROOT / name).exists()]
    if missing:
        pytest.fail(f"build first with 'make netlists': {', '.join(missing)}")
    folder = tmp_path_factory.mktemp("die")
    header = folder / "header.spice"
    header.write_text("* tt with mismatch\n"
                      + "".join(f".lib {MODELS}/{lib} {section}\n" for lib, section in (
                          ("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
                          ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
                          ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")))
                      + f".option seed={SAMPLE_SEED}\n.temp 27\n.param vdd=1.2\n.param vddd=1.2\n")
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / name).read_text() + "\n" for name in BUILT[:-1])
                     + f".include {STDCELLS}\n")
    return folder, header, cells


def expanded_draws(sample, deck, params, name):
    """{device path: (w, l, delvto, factuo)} of every low-voltage MOS after the kit's draw."""
    folder, header, cells = sample
    run = folder / name
    run.mkdir()
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(cells)
    path = deck_from(str(ROOT / deck), str(run), params)

    # swap the deck's analyses for the expanded listing
    text = open(path).read()
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text)
    text = text.replace("\n.end\n", "\n.control\nlisting e > expanded.txt\nquit 0\n.endc\n.end\n")
    open(path, "w").write(text)
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {OSDI}/{model}.osdi\n" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    result = subprocess.run(["ngspice", "-b", path], cwd=run, capture_output=True, text=True, timeout=300)
    listing = run / "expanded.txt"
    assert result.returncode == 0 and listing.exists(), result.stdout[-2000:] + result.stderr[-2000:]

    # read the drawn geometry and shifts
    draws = {}
    for match in DEVICE.finditer(listing.read_text()):
        values = dict(re.findall(r"(\w+)=\s*(\S+)", match[0]))
        draws[match[1].removeprefix("xdut.")] = tuple(float(values[key]) for key in DRAWN)
    assert draws, f"{deck}: the listing holds no low-voltage MOS"
    return draws


@pytest.fixture(scope="module")
def whole(sample):
    return expanded_draws(sample, *WHOLE, "whole")


@pytest.mark.parametrize("deck, params", BLOCK_DECKS)
def test_block_deck_draws_the_die_of_the_whole_circuit(sample, whole, deck, params):
    draws = expanded_draws(sample, deck, params, "_".join([os.path.basename(deck).removesuffix(".sp")]
                                                          + [f"{k}{v}" for k, v in params.items()]))
    pairs = COMPARATOR_PAIR + (OPAMP_PAIR if "comparator" not in deck else [])
    for device in pairs:
        print(f"{deck}: {device} delvto {draws[device][2] * 1e3:+.3f} mV")
        assert draws[device] == whole[device], device

    # the sample must be a real draw, with the two sides of each pair unlike
    assert whole[pairs[0]][2] != whole[pairs[1]][2]
    assert abs(whole[pairs[0]][2]) > 1e-6


def test_a_bench_cell_ahead_of_the_blocks_changes_the_draw(sample, whole, tmp_path):
    # the check must see a deck whose bench buffer was moved above the blocks
    text = (ROOT / "benches/model/tb_tran_comparator_offset.sp").read_text()
    include = ".include $ROOT/benches/model/bench_cells.inc\n"
    moved = text.replace(include, "").replace("\nxcmp ", "\n" + include + "xcmp ", 1)
    assert moved.index(include) < moved.index("\nxcmp ")
    deck = tmp_path / "moved.sp"
    deck.write_text(moved)
    draws = expanded_draws(sample, str(deck), {"span": 0.05}, "moved")
    assert draws["xcmp.xm2"] != whole["xcmp.xm2"]
