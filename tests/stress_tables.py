# ------------------------------------------------------------
# stress_tables.py  bench tables with stress columns, for tests
# ------------------------------------------------------------
import numpy as np

from measure import stress


def flat_stress(columns, time):
    """Every stressed device at its own constant, under its limit."""
    for index, name in enumerate(stress.HBT_NAMES):
        columns[name] = np.full_like(time, 1.0 + 0.01 * index)
    for index, name in enumerate(stress.FEED_NAMES):
        columns[name] = np.full_like(time, 0.5 + 0.01 * index)
    return columns


def write_table(path, columns, names):
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, columns, table):
    """The bench's own table and the stress table, as the deck writes them."""
    shared = [name for name in stress.HBT_NAMES + stress.FEED_NAMES if name in columns]
    write_table(folder / table, columns, [name for name in columns if name not in shared])
    write_table(folder / stress.TABLE, columns, ["time", *shared])
    return folder
