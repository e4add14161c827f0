# Kit cells for Icarus

import os
import re

KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(?:\\\S+|\w+)\s*\(", re.M)


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RuntimeError(f"cannot read {path}: {error.strerror}") from error


def _blocks(text, keyword):
    """{name: text} of every module or primitive in a kit file."""
    pattern = rf"(?ms)^{keyword}\s+(\w+)\b.*?^end{keyword}\b"
    return {match[1]: match[0] for match in re.finditer(pattern, text)}


def write_kit_cells(folder, sources):
    """Copy into folder only the kit cells that the sources instantiate; returns the path and names.

    The whole kit file gives Icarus 'sorry' lines on cells that are never used.
    """
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    modules = _blocks(_read(os.path.join(kit, "sg13g2_stdcell.v")), "module")
    primitives = _blocks(_read(os.path.join(kit, "sg13g2_udp.v")), "primitive")
    wanted = sorted({name for source in sources for name in INSTANCE.findall(_read(source))})
    missing = [name for name in wanted if name not in modules]
    if missing:
        raise RuntimeError(f"the kit Verilog has no {', '.join(missing)}")
    used = sorted({name for cell in wanted for name in primitives
                   if re.search(rf"\b{name}\b", modules[cell])})

    path = os.path.join(folder, "kit_cells.v")
    with open(path, "w") as handle:
        handle.write("`timescale 1ns/10ps\n\n")
        handle.write("".join(primitives[name] + "\n\n" for name in used))
        handle.write("`celldefine\n")
        handle.write("".join(modules[name] + "\n\n" for name in wanted))
        handle.write("`endcelldefine\n")
    return path, wanted
