# ------------------------------------------------------------
# test_testmode.py  known-answer tests of the test-mode check
# ------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import testmode
from measure.wrdata import MeasureError

ROOT = Path(__file__).parent.parent

PERIOD   = 500e-9
STEP     = 5e-9
VCC      = 2.5
MUX      = [0, 1, 2, 3, 3, 4, 5, 6]
NR       = [1, 1, 1, 1, 0, 1, 1, 1]
LEVELS   = [0.70, 0.70, 0.35, 0.98, 0.0, 0.35, 1.25, 0.87]   # node values by step
TAU      = 0.5e-6


def sequence(levels=LEVELS, mux=MUX, nr=NR, drop=0.01):
    """One sequence: an open period, then eight periods of dwell, for each step."""
    time = np.arange(round(8 * 9 * PERIOD / STEP) + 40) * STEP
    columns = {"time": time, "v(vcc)": np.full_like(time, VCC)}
    for name in testmode.SELECTS + [testmode.DISCHARGE]:
        columns[name] = np.zeros_like(time)
    columns[testmode.NR_ENABLE] = np.full_like(time, VCC)
    nodes = {node: np.full_like(time, 0.5) for node in testmode.NODES if node}
    nodes[testmode.VBB] = np.full_like(time, levels[7])
    test = np.zeros_like(time)
    for step, (select, level) in enumerate(zip(mux, levels)):
        begin = step * 9 * PERIOD
        open_period = (time >= begin) & (time < begin + PERIOD / 2)
        dwell = (time >= begin + PERIOD) & (time < begin + 9 * PERIOD)
        columns[testmode.DISCHARGE][open_period] = VCC
        columns[testmode.SELECTS[select]][dwell] = VCC
        nodes[testmode.NODES[select]][(time >= begin) & (time < begin + 9 * PERIOD)] = level
        if not nr[step]:
            columns[testmode.NR_ENABLE][(time >= begin) & (time < begin + 9 * PERIOD)] = 0.0
        since = time[dwell] - begin - PERIOD
        test[dwell] = level * (1 - drop) * (1 - np.exp(-since / TAU))
    columns[testmode.TEST] = test
    columns.update(nodes)
    return columns


def step_start(step):
    return step * 9 * PERIOD + PERIOD


def test_clean_sequence():
    figures, steps = testmode.check(sequence())
    assert figures["step_errors"] == 0
    assert figures["steps"] == 8
    assert figures["steps_nr_off"] == 1
    assert [step["select"] for step in steps] == MUX
    # VSUP read 1% low and 8 time constants short, one sample ahead of the select's edge
    reading = 1.25 * 0.99 * (1 - np.exp(-(8 * PERIOD - STEP) / TAU))
    assert figures["window_used"] == pytest.approx((1.25 - reading) / (0.015 * 1.25 + 0.002), rel=1e-3)


def test_window_edges():
    assert testmode.check(sequence(drop=0.0135))[0]["step_errors"] == 0
    assert testmode.check(sequence(drop=0.027))[0]["step_errors"] == 8 - 1   # the ISN step at 0 V stays in


def test_one_low_reading_in_either_order():
    for step in (2, 6):
        columns = sequence()
        dwell = (columns["time"] >= step_start(step)) & (columns["time"] < step_start(step) + 8 * PERIOD)
        columns[testmode.TEST][dwell] *= 0.95
        figures, steps = testmode.check(columns)
        assert figures["step_errors"] == 1
        assert max(steps, key=lambda item: item["used"])["start"] == pytest.approx(step_start(step))


def test_vbb_disturbance():
    for dip, errors in ((-6e-3, 1), (6e-3, 1), (-4e-3, 0)):
        columns = sequence()
        columns[testmode.VBB] = columns[testmode.VBB].copy()
        middle = (columns["time"] > step_start(7) + 10e-9) & (columns["time"] < step_start(7) + 200e-9)
        columns[testmode.VBB][middle] += dip
        # the reference moves with VBB, so the reading keeps its own error
        figures, _ = testmode.check(columns)
        assert figures["step_errors"] == errors
        assert figures["vbb_disturbance_mv"] == pytest.approx(abs(dip) * 1e3, rel=1e-6)


def test_vbb_after_the_reading_is_not_counted():
    columns = sequence()
    columns[testmode.VBB] = columns[testmode.VBB].copy()
    after = columns["time"] >= step_start(4) + 8 * PERIOD
    columns[testmode.VBB][after] -= 7e-3          # NR enabled again as step 5 opens
    figures, _ = testmode.check(columns)
    assert figures["step_errors"] == 0
    assert figures["vbb_disturbance_mv"] == pytest.approx(0.0, abs=1e-9)


def test_overlapping_selects_and_discharge():
    columns = sequence()
    late = (columns["time"] > step_start(1) - 20e-9) & (columns["time"] < step_start(1) + 20e-9)
    columns[testmode.SELECTS[0]][late] = VCC
    assert testmode.check(columns)[0]["step_errors"] >= 1

    columns = sequence()
    early = (columns["time"] > step_start(3)) & (columns["time"] < step_start(3) + 20e-9)
    columns[testmode.DISCHARGE][early] = VCC
    assert testmode.check(columns)[0]["step_errors"] == 1


def test_nr_disable_must_show():
    levels = list(LEVELS)
    levels[4] = 0.9                        # ISN that stays up with NR disabled
    assert testmode.check(sequence(levels=levels))[0]["step_errors"] == 1

    figures, _ = testmode.check(sequence(nr=[1] * 8))
    assert figures["step_errors"] == 1    # no step with NR disabled
    assert figures["steps_nr_off"] == 0


def test_missing_vector_fails():
    columns = sequence()
    del columns[testmode.SELECTS[5]]
    with pytest.raises(MeasureError, match="missing"):
        testmode.check(columns)


def test_garbled_or_missing_file_fails(tmp_path):
    (tmp_path / "testmode.dat").write_text("time v(test)\n0 0\n1e-9 zero\n")
    run = subprocess.run([sys.executable, "-m", "measure.testmode", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "step_errors" not in run.stdout

    run = subprocess.run([sys.executable, "-m", "measure.testmode", str(tmp_path / "none")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
