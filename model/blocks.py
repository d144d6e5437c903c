# ------------------------------------------------------------------
# blocks.py  block simulation results read for the model
# ------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.wrdata import MeasureError, read

CELLS = 4
MIN_POINTS = 100

GAIN_BASE = "gain_cells_base.dat"
GAIN_COLLECTOR = "gain_cells_collector.dat"
NR_TABLES = ("nr_cell_tap.dat", "nr_cell_base.dat", "nr_cell_nb.dat")
NR_PORTS = ("y_tap", "y_base", "y_nb")
TERMINATIONS = "terminations.dat"
SPARAM = "sparam.dat"


class BlockError(ValueError):
    pass


@dataclass
class CellBias:
    """Operating point of one gain cell's CE device."""
    collector_current: float
    base_current: float
    rb: float
    re: float
    temperature: float


@dataclass
class Blocks:
    frequency: np.ndarray
    gain_cells: np.ndarray      # (cells, points, 2, 2), Y at base and collector
    nr_cell: np.ndarray         # (points, 3, 3), Y at tap, base and nb
    terminations: np.ndarray    # (points, 2), Y of R_TG and R_TD


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------
def table(path, names):
    """Frequency and complex columns of one wrdata table, checked."""
    try:
        columns = read(path, min_rows=MIN_POINTS)
    except MeasureError as error:
        raise BlockError(str(error)) from None
    missing = [name for name in ("frequency", *names) if name not in columns]
    if missing:
        raise BlockError(f"{path}: no column {', '.join(missing)}")
    frequency = np.real(columns["frequency"])
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BlockError(f"{path}: the frequencies are not positive and rising")
    values = []
    for name in names:
        if not np.iscomplexobj(columns[name]):
            raise BlockError(f"{path}: column {name} is not complex")
        values.append(columns[name])
    return frequency, values


def same_grid(reference, frequency, path):
    if len(frequency) != len(reference) or not np.allclose(frequency, reference, rtol=1e-9):
        raise BlockError(f"{path}: its frequencies differ from those of the other blocks")


def read_blocks(folder):
    """Gain cells and NR cell from the block runs in one run folder."""
    folder = Path(folder)

    # gain cells, base driven then collector driven
    path = folder / GAIN_BASE
    frequency, base = table(path, [f"{kind}_{cell}" for cell in range(1, CELLS + 1) for kind in ("y11", "y21")])
    path = folder / GAIN_COLLECTOR
    grid, collector = table(path, [f"{kind}_{cell}" for cell in range(1, CELLS + 1) for kind in ("y12", "y22")])
    same_grid(frequency, grid, path)
    gain = np.empty((CELLS, len(frequency), 2, 2), dtype=complex)
    for cell in range(CELLS):
        gain[cell, :, 0, 0], gain[cell, :, 1, 0] = base[2 * cell], base[2 * cell + 1]
        gain[cell, :, 0, 1], gain[cell, :, 1, 1] = collector[2 * cell], collector[2 * cell + 1]

    # NR cell, one table per driven port
    nr = np.empty((len(frequency), 3, 3), dtype=complex)
    for driven, name in enumerate(NR_TABLES):
        path = folder / name
        grid, currents = table(path, list(NR_PORTS))
        same_grid(frequency, grid, path)
        for port, current in enumerate(currents):
            nr[:, port, driven] = current

    # terminations
    path = folder / TERMINATIONS
    grid, (y_tg, y_td) = table(path, ["y_tg", "y_td"])
    same_grid(frequency, grid, path)
    terminations = np.stack([y_tg, y_td], -1)

    return Blocks(frequency, gain, nr, terminations)


def read_sparam(folder, frequency=None):
    """S matrix (points, 2, 2) of the whole amplifier from the transistor run."""
    path = Path(folder) / SPARAM
    grid, (s11, s21, s12, s22) = table(path, ["s_1_1", "s_2_1", "s_1_2", "s_2_2"])
    if frequency is not None:
        same_grid(frequency, grid, path)
    s = np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)
    return grid, s


# ------------------------------------------------------------------
# Gain cell operating points
# ------------------------------------------------------------------
def cell_bias(levels, ambient_celsius):
    """CellBias of each gain cell from the levels that gain_cells.sp prints.

    rb is the extrinsic rbx, scaled to the junction temperature as VBIC
    does, plus the bias-dependent intrinsic part 1/gx. re is scaled the
    same way.
    """
    tnom = levels["tnom"] + 273.15
    biases = []
    for cell in range(1, CELLS + 1):
        junction = ambient_celsius + 273.15 + levels[f"rise{cell}"]
        gx = levels[f"gx{cell}"]
        if not gx > 0 or not levels[f"ic{cell}"] > 0 or not levels[f"ib{cell}"] > 0:
            raise BlockError(f"gain cell {cell}: its operating point is not forward active")
        rb = levels["rbx"] * (junction / tnom) ** levels["xrb"] + 1 / gx
        re = levels["re"] * (junction / tnom) ** levels["xre"]
        biases.append(CellBias(levels[f"ic{cell}"], levels[f"ib{cell}"], rb, re, junction))
    for bias in biases:
        if not all(math.isfinite(value) and value > 0 for value in vars(bias).values()):
            raise BlockError("a gain cell's operating point is not finite and positive")
    return biases


def bias_level_names():
    names = ["rbx", "xrb", "re", "xre", "tnom"]
    for cell in range(1, CELLS + 1):
        names += [f"ic{cell}", f"ib{cell}", f"gx{cell}", f"rise{cell}"]
    return names
