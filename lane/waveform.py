"""Waveform reading and crossings."""

import os

import numpy as np


def checked_trace(time, values, label="values"):
    """Return time and values as float arrays after checking them as one record.

    Fails on unequal lengths, fewer than two samples, NaN or infinity, or time that does not increase.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    # Check shapes
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError(f"time and {label} must be one-dimensional")
    if time.size != values.size:
        raise ValueError(f"time has {time.size} samples but {label} has {values.size}")
    if time.size < 2:
        raise ValueError(f"{label} has {time.size} samples, at least 2 are needed")

    # Check values
    if not np.all(np.isfinite(time)):
        raise ValueError("time holds NaN or infinity")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{label} holds NaN or infinity")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise ValueError(f"time does not increase after sample {index} (t = {time[index]:.6g} s)")
    return time, values


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays with the key "time" and one key for each name asked for.
    """
    # Check the names asked for
    if isinstance(names, str) or not all(isinstance(name, str) for name in names):
        raise ValueError("names must be a list of vector names")
    names = list(names)
    if not names:
        raise ValueError("names is empty, ask for at least one vector")

    # Read the lines
    if not os.path.isfile(path):
        raise ValueError(f"wrdata file {path} does not exist")
    with open(path, encoding="ascii", errors="replace") as stream:
        lines = [line.split() for line in stream]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"wrdata file {path} is empty")

    # Parse the header
    header = lines[0]
    if header[0].lower() != "time":
        raise ValueError(f"{path}: first header field is {header[0]!r}, expected 'time' "
                         "(write it with set wr_singlescale and set wr_vecnames)")
    lowered = [field.lower() for field in header]
    if len(set(lowered)) != len(lowered):
        raise ValueError(f"{path}: header repeats a vector name: {' '.join(header)}")
    columns = {}
    for name in names:
        if name.lower() not in lowered:
            raise ValueError(f"{path}: vector {name!r} is missing, the header holds {' '.join(header)}")
        columns[name] = lowered.index(name.lower())

    # Check each row's width
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} columns, the header has {len(header)}")

    # Convert the numbers
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise ValueError(f"{path} line {number}: {field!r} is not a number") from None
        raise
    if not np.all(np.isfinite(table)):
        number = int(np.argmax(~np.all(np.isfinite(table), axis=1))) + 2
        raise ValueError(f"{path} line {number}: NaN or infinity")

    # Collect the vectors
    data = {"time": table[:, 0]}
    for name, column in columns.items():
        checked_trace(data["time"], table[:, column], name)
        data[name] = table[:, column]
    return data


def crossings(time, values, level, direction):
    """Return the linearly interpolated times where values cross level.

    direction is "rise", "fall" or "both". A sample equal to level counts as above it.
    """
    time, values = checked_trace(time, values)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be 'rise', 'fall' or 'both', not {direction!r}")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is NaN or infinity")

    # Find the intervals that change side
    above = values >= level
    rise = np.flatnonzero(~above[:-1] & above[1:])
    fall = np.flatnonzero(above[:-1] & ~above[1:])
    if direction == "rise":
        index = rise
    elif direction == "fall":
        index = fall
    else:
        index = np.sort(np.concatenate([rise, fall]))
    if index.size == 0:
        raise ValueError(f"no {direction} crossing of {level:.6g} found "
                         f"(values span {values.min():.6g} to {values.max():.6g})")

    # Interpolate inside each interval
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])
