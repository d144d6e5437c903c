# ------------------------------------------------------------
# wrdata.py  reader of ngspice wrdata tables
# ------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read(path, min_rows=2):
    """Columns of a table written with wr_singlescale and wr_vecnames.

    A name that appears twice in a row is a complex vector (real, then imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no header of vector names")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(names)} names but rows of another width, or fewer than {min_rows} rows")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")

    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return columns


def need(columns, *names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"missing vectors: {', '.join(missing)}")
    return [columns[name] for name in names]


def run_folder(arguments):
    """The folder named on the command line, else the signoff run's own."""
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure, arguments=None):
    """Print a measurement's figures; any failure exits non-zero with no figure."""
    try:
        report(measure(run_folder(sys.argv[1:] if arguments is None else arguments)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
