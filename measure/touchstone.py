# ------------------------------------------------------------
# touchstone.py  Touchstone file and summary from sparam
# ------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import skrf

from measure import sparam
from measure.wrdata import MeasureError, report


def write(folder, target):
    frequency, s11, s21, s12, s22 = sparam.load(Path(folder) / "sparam.dat")
    matrix = np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency.real, unit="Hz"), s=matrix, z0=50, name="tolnar_tt")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(target.with_suffix("")))
    return sparam.figures(frequency.real, s11, s21, s12, s22)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m measure.touchstone RUN_FOLDER TARGET.s2p", file=sys.stderr)
        sys.exit(2)
    try:
        figures = write(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{sys.argv[2]}: schematic S-parameters at typical, 0.1 to 60 GHz")
    report(figures)
