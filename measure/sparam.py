# ------------------------------------------------------------
# sparam.py  S-parameter figures of the amplifier
# ------------------------------------------------------------
import numpy as np

from measure.wrdata import MeasureError, main, need, read

GHZ = 1e9


def db(value):
    return 20 * np.log10(np.abs(value))


def rollett(s11, s21, s12, s22):
    """Rollett k and |Delta| of a two-port."""
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)


def band(frequency, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if frequency.min() > low * (1 + 1e-6) or frequency.max() < high * (1 - 1e-6) or inside.sum() < 3:
        raise MeasureError(f"the sweep does not cover {low / GHZ:g} to {high / GHZ:g} GHz")
    return inside


def figures(frequency, s11, s21, s12, s22):
    gain = band(frequency, 1 * GHZ, 22 * GHZ)
    match = band(frequency, 1 * GHZ, 15 * GHZ)
    whole = band(frequency, 0.1 * GHZ, 60 * GHZ)
    k, delta = rollett(s11[whole], s21[whole], s12[whole], s22[whole])
    s21_db = db(s21[gain])
    return {
        "s21_min_db": s21_db.min(),
        "s11_max_db": db(s11[match]).max(),
        "s22_max_db": db(s22[match]).max(),
        "k_min": k.min(),
        "delta_max": delta.max(),
        "ripple_db": (s21_db.max() - s21_db.min()) / 2,
    }


def load(path):
    columns = read(path)
    return need(columns, "frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2")


def measure(folder):
    frequency, s11, s21, s12, s22 = load(folder / "sparam.dat")
    return figures(frequency.real, s11, s21, s12, s22)


if __name__ == "__main__":
    main(measure)
