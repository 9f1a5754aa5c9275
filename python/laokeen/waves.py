"""Reading ngspice waveform files."""

from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Vectors from a file of `wrdata` written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by the names as requested. Names are
    matched against the header without regard to case.
    """
    if isinstance(names, str) or not names:
        raise ValueError(f"{path}: names must be a non-empty list of vector names")
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise ValueError(f"{path}: first line is not a header starting with time "
                         "(write it with wr_vecnames set)")
    if header.count("time") > 1:
        raise ValueError(f"{path}: several time columns (write it with wr_singlescale set)")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")

    # rows
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, "
                             f"the header has {len(header)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        for number, fields in enumerate(lines[1:], start=2):
            try:
                [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}: line {number} holds a non-numeric entry") from None
        raise
    if not np.all(np.isfinite(data)):
        number = 2 + int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise ValueError(f"{path}: line {number} holds a value that is not finite")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = 3 + int(np.argmax(steps <= 0))
        raise ValueError(f"{path}: time does not increase at line {number}")

    # requested columns
    vectors = {}
    for name in names:
        matches = [column for column, heading in enumerate(header) if heading == name.lower()]
        if not matches:
            raise KeyError(f"{path}: no vector {name!r} (header: {' '.join(lines[0])})")
        if len(matches) > 1:
            raise ValueError(f"{path}: vector {name!r} appears {len(matches)} times")
        vectors[name] = data[:, matches[0]].copy()
    return vectors


def read_all(path):
    """Every vector of a wrdata file, keyed by its header name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    header = path.read_text().split("\n", 1)[0].split()
    if not header:
        raise ValueError(f"{path}: empty header")
    return read_wrdata(path, header)
