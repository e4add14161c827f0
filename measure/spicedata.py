# ngspice wrdata reader

from pathlib import Path

import numpy as np


def read_wrdata(path, names=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name, as written in the header, to array.
    Of rows with equal times only the last is kept.
    Every name in `names` must be present.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    # read the header
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    header = lines[0].split()
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(
            f"{path}: header holds a number (write the file with 'set wr_vecnames')")
    if len(set(header)) != len(header):
        raise ValueError(
            f"{path}: repeated vector names in the header "
            "(write the file with 'set wr_singlescale')")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns, header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: value is not a number") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    vectors = {name: data[:, column].copy() for column, name in enumerate(header)}

    # check the time scale
    # A repeating PWL source makes ngspice write some time points twice at
    # period boundaries, so an equal time keeps the later row.
    if "time" in vectors:
        step = np.diff(vectors["time"])
        if np.any(step < 0):
            raise ValueError(f"{path}: time is not increasing")
        keep = np.append(step > 0, True)
        vectors = {name: vector[keep] for name, vector in vectors.items()}

    # check the requested vectors
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(
            f"{path}: no vector {', '.join(missing)} (has {', '.join(header)})")
    return vectors
