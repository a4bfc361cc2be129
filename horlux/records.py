import math
import os
import sys
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def signoff_dir(argument=None):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("no data folder: give --dir or set SIGNOFF_DIR")
    path = Path(folder)
    if not path.is_dir():
        raise RecordError(f"data folder {path} does not exist")
    return path


def read_table(path, least_lines=4):
    """The header (None if the file has none) and the numeric table of a wrdata file.

    Refused if the file is missing or empty, holds fewer than least_lines data lines, a ragged or
    non-numeric line, nan or inf.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty")
    header = None
    if not _is_number(lines[0][0]):
        header, lines = lines[0], lines[1:]
    if len(lines) < least_lines:
        raise RecordError(f"{path}: only {len(lines)} data lines")
    width = len(lines[0])
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise RecordError(f"{path}: data line {number} has {len(fields)} columns, expected {width} (truncated?)")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: not numeric ({error})") from None
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: holds nan or inf")
    return header, table


def read_wrdata(path, vectors):
    """Read a file written by ngspice's wrdata.

    Accepted layouts: the default pairs (time v1 time v2 ...), or one time
    column followed by the vectors (set wr_singlescale), each with or without
    the header line of set wr_vecnames. Returns (time, [vector, ...]).
    """
    _, table = read_table(path)
    width = table.shape[1]

    paired = width % 2 == 0 and all(np.array_equal(table[:, 0], table[:, k]) for k in range(2, width, 2))
    if paired:
        columns = [table[:, k] for k in range(1, width, 2)]
    else:
        columns = [table[:, k] for k in range(1, width)]
    if len(columns) != vectors:
        raise RecordError(f"{path}: holds {len(columns)} vectors, expected {vectors}")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise monotonically")
    return time, columns


def checked_record(time, voltage):
    """The record as float arrays, refused if it is short, ragged, not finite or not rising in time."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 16 or time.shape != voltage.shape:
        raise RecordError("record too short or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise RecordError("record holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise RecordError("record time does not rise monotonically")
    return time, voltage


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def print_figure(name, value):
    if value is None or not math.isfinite(value):
        raise RecordError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}")


def run_post(report, errors=(RecordError,)):
    """Exit code of a bench's post script: 0 once report() has printed, 1 with the reason on stderr if it refused."""
    try:
        report()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
