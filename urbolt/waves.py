"""Readers for ngspice wrdata files and simple waveform crossings."""

from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Return (time, {name: values}) from a wrdata file.

    The file must come from ngspice with `set wr_singlescale` and
    `set wr_vecnames`, so the first line names the columns and the first
    column is the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    header = lines[0].split()
    for name in names:
        if name not in header:
            raise ValueError(f"{path}: column {name!r} missing (have {header})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: scale column is not monotonic")
    return time, {name: data[:, header.index(name)] for name in names}


def crossings(time, values, level, edge):
    """Interpolated times where values cross level in the given direction."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal arrays of two or more points")

    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def write_wrdata(path, time, columns):
    """Write `columns` ({name: values}) against `time` in the layout `read_wrdata` takes."""
    names = " ".join(f"{name:>18}" for name in columns)
    lines = [f"{'time':>18} {names}"]
    for index, moment in enumerate(time):
        values = " ".join(f"{columns[name][index]:18.10e}" for name in columns)
        lines.append(f"{moment:18.10e} {values}")
    Path(path).write_text("\n".join(lines) + "\n")
