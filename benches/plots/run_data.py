# Run folders, configuration and revision for the datasheet scripts

import os
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = os.path.join(ROOT, "signoff", "modulator.toml")

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def fail(script, message):
    """Stop with a plain message and a non-zero exit."""
    sys.exit(f"{script}: {message}")


def load_config(path=CONFIG):
    """A sign-off configuration with its included files merged, keys in file order."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.pop("include", None)
    if include is None:
        return config
    included = load_config(os.path.join(ROOT, include))
    for key, value in config.items():
        if isinstance(value, list) and isinstance(included.get(key), list):
            included[key] = included[key] + value
        else:
            included[key] = value
    return included


def corners(config=None):
    """Corner names in the order of the limits file."""
    config = config or load_config()
    return [corner["name"] for corner in config["corner"]]


def bench_file(script, run, bench, corner, name):
    """Path of a file that a bench left at one corner of a run; stops when it is missing."""
    path = os.path.join(run, "spec", bench, corner, name)
    if not os.path.isfile(path):
        fail(script, f"{path} is missing (run the {bench} bench at {corner} into {run})")
    return path


# What the datasheet scripts write themselves; rewriting them leaves the sources as they were
OUTPUTS = ("doc/figures", "doc/datasheet_results.rst")


def revision():
    """Short git revision of the work tree, marked when a tracked file other than the outputs of
    the datasheet scripts has local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"],
                              cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."]
                                 + [f":(exclude){path}" for path in OUTPUTS],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown revision"
    return f"{head}-dirty" if changed else head


def relative(path):
    """A path relative to the project's root where it lies inside it."""
    path = os.path.abspath(path)
    inside = os.path.relpath(path, ROOT)
    return path if inside.startswith("..") else inside
