# ------------------------------------------------------------
# bandwidth.py  -3 dB edge with NR on and off
# ------------------------------------------------------------
import numpy as np

from measure.sparam import GHZ, db, load
from measure.wrdata import MeasureError, main

REFERENCE = 1 * GHZ


def edge(frequency, gain_db):
    """First frequency above the 1 GHz reference where the gain is 3 dB under it, interpolated."""
    if frequency.min() > REFERENCE:
        raise MeasureError("the sweep starts above the 1 GHz reference")
    limit = np.interp(REFERENCE, frequency, gain_db) - 3
    above = np.nonzero((frequency > REFERENCE) & (gain_db < limit))[0]
    if len(above) == 0:
        raise MeasureError(f"the gain never falls 3 dB below its 1 GHz value up to {frequency.max() / GHZ:g} GHz")
    last = above[0]
    low, high = frequency[last - 1], frequency[last]
    return low + (high - low) * (gain_db[last - 1] - limit) / (gain_db[last - 1] - gain_db[last])


def increase_pct(edge_on, edge_off):
    return 100 * (edge_on / edge_off - 1)


def measure(folder):
    edges = {}
    for state in ("on", "off"):
        frequency, _, s21, _, _ = load(folder / f"bandwidth_{state}.dat")
        edges[state] = edge(frequency.real, db(s21))
    return {
        "edge_on_ghz": edges["on"] / GHZ,
        "edge_off_ghz": edges["off"] / GHZ,
        "increase_pct": increase_pct(edges["on"], edges["off"]),
    }


if __name__ == "__main__":
    main(measure)
