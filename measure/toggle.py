# ------------------------------------------------------------
# toggle.py  stress maxima and NR settling through NR_EN toggles
# ------------------------------------------------------------
import numpy as np

from measure import stress
from measure.wrdata import MeasureError, main, need, read

CELLS = ("ic_nr1", "ic_nr2")

BAND = 0.01       # of the enabled current
LATE = 10e-9      # settled values are read this long before a window ends
TAIL = 0.1        # share of a window whose drift must stay under half the band


def edges(time, pin):
    """Times of the pin's one rising and then one falling edge, at half its swing."""
    threshold = (pin.min() + pin.max()) / 2
    if pin.max() - pin.min() <= 0:
        raise MeasureError("the enable pin never moves")
    high = pin > threshold
    changes = np.nonzero(np.diff(high.astype(int)))[0]
    if len(changes) != 2 or high[0] or not high[changes[0] + 1]:
        raise MeasureError("the enable pin must rise once and then fall once")
    return tuple(time[index + 1] for index in changes)


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"no sample at {when:g} s")
    return float(np.interp(when, time, wave))


def settle_time(time, current, edge, stop, enabled):
    """Time after an edge until the current stays within BAND x enabled of its value at the window's end."""
    if enabled <= 0:
        raise MeasureError("the enabled current is not positive")
    window = (time >= edge) & (time <= stop - LATE)
    if window.sum() < 3:
        raise MeasureError("too few samples after an edge")
    final = value_at(time, current, stop - LATE)
    earlier = value_at(time, current, stop - LATE - TAIL * (stop - edge))
    if abs(final - earlier) > BAND / 2 * enabled:
        raise MeasureError("the current does not settle before the next edge")
    error = np.abs(current[window] - final) / enabled
    times = time[window]
    outside = np.nonzero(error > BAND)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError("the current does not settle before the next edge")
    # band crossing between the last sample outside and the first inside
    left, right = error[last], error[last + 1]
    crossing = times[last] + (times[last + 1] - times[last]) * (left - BAND) / (left - right)
    return float(crossing - edge)


def largest_move(time, wave, start, stop):
    """Largest deviation of a wave from its settled value inside a window."""
    window = (time >= start) & (time <= stop)
    final = value_at(time, wave, stop - LATE)
    return float(np.abs(wave[window] - final).max())


def measure(folder):
    columns = read(folder / "toggle.dat")
    time, pin, vbb = need(columns, "time", "nr_en", "vbb")
    rise, fall = edges(time, pin)
    end = time[-1]

    figures = stress.maxima(stress.waves(folder, time))

    settle_on, settle_off = 0.0, 0.0
    for name, current in zip(CELLS, need(columns, *CELLS)):
        enabled = value_at(time, current, fall - LATE)
        figures[f"{name}_on_ma"] = 1e3 * enabled
        figures[f"{name}_off_ua"] = 1e6 * value_at(time, current, end - LATE)
        settle_on = max(settle_on, settle_time(time, current, rise, fall, enabled))
        settle_off = max(settle_off, settle_time(time, current, fall, end, enabled))
    figures["settle_on_us"] = 1e6 * settle_on
    figures["settle_off_us"] = 1e6 * settle_off
    figures["vbb_move_mv"] = 1e3 * max(largest_move(time, vbb, rise, fall), largest_move(time, vbb, fall, end))
    return figures


if __name__ == "__main__":
    main(measure)
