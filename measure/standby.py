# ------------------------------------------------------------
# standby.py  standby current, stress and recovery from IREF
# ------------------------------------------------------------
import numpy as np

from measure import stress
from measure.toggle import settle_time, value_at
from measure.wrdata import MeasureError, main, need, read

SUPPLIES = ("i_vcc", "i_vdd", "i_tee")

AVERAGE = 1e-6      # standby current averaged over the last microsecond of a hold
DRIFT_UA = 0.2      # allowed change from the microsecond before, or
DRIFT_SHARE = 1e-3  # this share of the reading, whichever is larger
QUIET = 0.01        # share of IREF's swing that counts as the start of a ramp
LATE = 10e-9        # holds are read this long before IREF's next ramp


def iref_edges(time, level):
    """Start times of IREF's return, removal and second return."""
    if level.max() - level.min() <= 0:
        raise MeasureError("IREF never moves")
    low, high = level.min(), level.max()
    above = level > (low + high) / 2
    changes = np.nonzero(np.diff(above.astype(int)))[0]
    if len(changes) != 3 or above[0] or not above[changes[0] + 1]:
        raise MeasureError("IREF must start at 0, return, leave and return once more")
    starts = []
    for index in changes:
        rising = not above[index]
        resting = level <= low + QUIET * (high - low) if rising else level >= high - QUIET * (high - low)
        before = np.nonzero(resting[: index + 1])[0]
        if len(before) == 0:
            raise MeasureError("an IREF ramp has no start")
        starts.append(float(time[before[-1]]))
    return tuple(starts)


def mean_between(time, wave, start, stop):
    """Time average of a wave over [start, stop], by the trapezoid rule on its own samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def hold_current(time, wave, begin, end):
    """Settled standby current of a hold from begin to end, in A."""
    if end - begin < 2 * AVERAGE:
        raise MeasureError(f"a hold of {1e6 * (end - begin):g} us is too short to average")
    last = mean_between(time, wave, end - AVERAGE, end)
    earlier = mean_between(time, wave, end - 2 * AVERAGE, end - AVERAGE)
    if abs(last - earlier) > max(DRIFT_UA * 1e-6, DRIFT_SHARE * abs(last)):
        raise MeasureError(f"the standby current still moves at the end of a hold "
                           f"({1e6 * earlier:.4g} then {1e6 * last:.4g} uA): lengthen the hold")
    return last


def measure(folder):
    columns = read(folder / "standby.dat")
    time, level, tee = need(columns, "time", "iref_level", "i_tee")
    supplies = dict(zip(SUPPLIES, need(columns, *SUPPLIES)))
    total = sum(supplies.values())
    back, removed, again = iref_edges(time, level)
    end = time[-1]

    figures = {}
    holds = {"ramp": (0.0, back - LATE), "mission": (removed, again - LATE)}
    currents = {name: hold_current(time, total, *window) for name, window in holds.items()}
    worst = max(currents, key=currents.get)
    for name, current in currents.items():
        figures[f"hold_{name}_ua"] = 1e6 * current
    for name, wave in supplies.items():
        figures[f"{worst}_{name.removeprefix('i_')}_ua"] = 1e6 * mean_between(time, wave, holds[worst][1] - AVERAGE, holds[worst][1])
    figures["supply_ua"] = 1e6 * currents[worst]
    figures["history_gap_ua"] = 1e6 * abs(currents["ramp"] - currents["mission"])

    figures |= stress.maxima(stress.waves(folder, time))

    recovery = []
    for name, start, stop in (("first", back, removed), ("second", again, end)):
        final = value_at(time, tee, stop - LATE)
        figures[f"tee_{name}_ma"] = 1e3 * final
        recovery.append(settle_time(time, tee, start, stop, final))
        figures[f"recovery_{name}_us"] = 1e6 * recovery[-1]
    figures["recovery_us"] = 1e6 * max(recovery)
    return figures


if __name__ == "__main__":
    main(measure)
