# ------------------------------------------------------------
# testmode.py  test-mode readings against their nodes
# ------------------------------------------------------------
import numpy as np

from measure.wrdata import MeasureError, main, need, read

# mux inputs, by select
NODES = ["v(xdut.det)", "v(xdut.detref)", "v(xdut.isg)", "v(xdut.isn)",
         "v(xdut.isd)", "v(xdut.vsup)", "v(xdut.vbb)", None]
ISN_SELECT = 3

SELECTS   = [f"v(xdut.s{index})" for index in range(8)]
DISCHARGE = "v(xdut.xmux.disg)"
NR_ENABLE = "v(xdut.nr_en_h)"
SUPPLY    = "v(vcc)"
TEST      = "v(test)"
VBB       = "v(xdut.vbb)"

# The tester's 1 Mohm across the 9.1 kohm taps and a gate reads at most
# 1.1% low (wcs, 85 C), and eight time constants leave 0.03%.
WINDOW_SHARE    = 0.015
WINDOW_FLOOR_V  = 2e-3
VBB_LIMIT_V     = 5e-3
NR_OFF_SHARE    = 0.1      # ISN with NR disabled, against ISN enabled
GUARD_S         = 2e-9     # readings are taken this far ahead of each select edge


def value_before(time, wave, at):
    index = np.searchsorted(time, at - GUARD_S, side="right") - 1
    if index < 0:
        raise MeasureError(f"no sample ahead of {at * 1e6:.4g} us")
    return wave[index], index


def intervals(time, high):
    """(start, end) times of each whole interval where high is true."""
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            spans.append((time[rise], time[later[0]]))
    return spans


def count_onsets(condition):
    return int(np.count_nonzero(~condition[:-1] & condition[1:]) + condition[0])


def window(reference):
    return WINDOW_SHARE * abs(reference) + WINDOW_FLOOR_V


def check(columns):
    """Step errors, steps and the worst figures of one test sequence."""
    time, test, vbb, supply, discharge, nr_enable = need(
        columns, "time", TEST, VBB, SUPPLY, DISCHARGE, NR_ENABLE)
    selects = need(columns, *SELECTS)
    nodes = need(columns, *[node for node in NODES if node])
    node_of = dict(zip([node for node in NODES if node], nodes))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    threshold = supply / 2
    high = np.array([select > threshold for select in selects])
    discharging = discharge > threshold
    enabled = nr_enable > threshold

    errors = 0
    errors += count_onsets(high.sum(axis=0) > 1)
    errors += count_onsets(high.any(axis=0) & discharging)

    steps = []
    for select, node in enumerate(NODES):
        for start, end in intervals(time, high[select]):
            reference = 0.0 if node is None else value_before(time, node_of[node], start)[0]
            # VBB is watched from the select's closing to the reading. The
            # next open period may toggle NR, which moves VBB on its own.
            reading, last = value_before(time, test, end)
            vbb_before, first = value_before(time, vbb, start)
            disturbance = np.max(np.abs(vbb[first:last + 1] - vbb_before))
            middle = np.searchsorted(time, (start + end) / 2)
            steps.append({"start": start, "select": select, "nr": bool(enabled[middle]),
                          "reference": reference, "reading": reading,
                          "used": abs(reading - reference) / window(reference),
                          "disturbance": disturbance})

    for step in steps:
        if step["used"] > 1 or step["disturbance"] > VBB_LIMIT_V:
            errors += 1

    # NR enable both ways
    on = [step["reading"] for step in steps if step["select"] == ISN_SELECT and step["nr"]]
    off = [step["reading"] for step in steps if step["select"] == ISN_SELECT and not step["nr"]]
    if not on or not off:
        errors += 1
    else:
        errors += sum(reading > NR_OFF_SHARE * min(on) for reading in off)

    steps.sort(key=lambda step: step["start"])
    return {
        "step_errors":       errors,
        "steps":             len(steps),
        "steps_nr_off":      len(off),
        "window_used":       max((step["used"] for step in steps), default=0.0),
        "vbb_disturbance_mv": 1e3 * max((step["disturbance"] for step in steps), default=0.0),
    }, steps


def measure(folder):
    figures, steps = check(read(folder / "testmode.dat"))
    for number, step in enumerate(steps):
        print(f"step {number}: input {step['select']} nr_en {int(step['nr'])} "
              f"node {step['reference']:.5f} V test {step['reading']:.5f} V "
              f"window used {step['used']:.2f} vbb moved {1e3 * step['disturbance']:.2f} mV")
    return figures


if __name__ == "__main__":
    main(measure)
