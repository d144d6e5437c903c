# ------------------------------------------------------------
# sequence.py  stress, NR with VCC absent, time to mission mode
# ------------------------------------------------------------
import numpy as np

from measure import stress
from measure.toggle import settle_time, value_at
from measure.wrdata import MeasureError, main, need, read

CELLS = ("ic_nr1", "ic_nr2")

LATE = 10e-9      # settled values are read this long before the run ends
REACHED = 1e-4    # a supply has reached its level within this share of it
ABSENT = 0.01     # VCC counts as absent under this share of its level


def reached(time, supply):
    """Time at which a supply first reaches its final level."""
    level = supply[-1]
    if level <= 0:
        raise MeasureError("a supply ends at or below 0 V")
    inside = np.nonzero(supply >= (1 - REACHED) * level)[0]
    return float(time[inside[0]])


def iref_present(level):
    """True when IREF is on all through the run, False when it is off all through."""
    if np.all(level > 0.5):
        return True
    if np.all(level < 0.5):
        return False
    raise MeasureError("IREF must be present all through the run or absent all through")


def vcc_absent(vcc, tee):
    """Samples with VCC absent and the tee at its level."""
    return (vcc < ABSENT * vcc[-1]) & (tee >= (1 - REACHED) * tee[-1])


def measure(folder):
    columns = read(folder / "sequence.dat")
    time, vcc, tee, level, current = need(columns, "time", "vcc", "tee", "iref_level", "i_tee")
    cells = dict(zip(CELLS, need(columns, *CELLS)))
    end = time[-1]
    last = max(reached(time, vcc), reached(time, tee))
    present = iref_present(level)
    if end - last < 1e-6:
        raise MeasureError("the run ends less than 1 us after the last supply reaches its level")

    figures = {"last_supply_us": 1e6 * last}
    figures |= stress.maxima(stress.waves(folder, time))
    figures["nr_end_ua"] = 1e6 * max(abs(value_at(time, wave, end - LATE)) for wave in cells.values())

    if present:
        final = value_at(time, current, end - LATE)
        figures["tee_final_ma"] = 1e3 * final
        figures["mission_us"] = 1e6 * settle_time(time, current, last, end, final)

    window = vcc_absent(vcc, tee)
    if present and window.any():
        shares = []
        for name, wave in cells.items():
            enabled = value_at(time, wave, end - LATE)
            if enabled <= 0:
                raise MeasureError(f"{name} is not enabled at the end of the run")
            figures[f"{name}_vcc_absent_ua"] = 1e6 * float(np.abs(wave[window]).max())
            shares.append(100 * float(np.abs(wave[window]).max()) / enabled)
        figures["nr_vcc_absent_pct"] = max(shares)
    return figures


if __name__ == "__main__":
    main(measure)
