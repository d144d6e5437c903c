# ------------------------------------------------------------
# test_standby.py  known-answer tests of the standby measurement
# ------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from stress_tables import flat_stress, write_run
from measure import standby, stress
from measure.wrdata import MeasureError

ROOT = Path(__file__).parent.parent
RAMP, HOLD, MISSION, EDGE = 1e-6, 6e-6, 4e-6, 100e-9
BACK = RAMP + HOLD
REMOVED = BACK + MISSION
AGAIN = REMOVED + HOLD
END = AGAIN + MISSION
TEE_MISSION = 15e-3
TAU_BACK = 200e-9


# ============================================================
# synthetic runs
# ============================================================
def ramp(time, start, rising):
    share = np.clip((time - start) / EDGE, 0, 1)
    return share if rising else 1 - share


def waves(holds=((30e-6, 2e-6, 8e-6), (32e-6, 2e-6, 9e-6)), taus=(TAU_BACK, TAU_BACK), time=None):
    """Columns of an ideal run: each hold settles to its (VCC, VDD, tee) currents, the tee recovers first-order."""
    if time is None:
        time = np.linspace(0, END, 30001)
    level = np.where(time < REMOVED, ramp(time, BACK, True), np.maximum(ramp(time, REMOVED, False), ramp(time, AGAIN, True)))
    columns = {"time": time, "iref_level": level}
    first, second = np.array(holds[0]), np.array(holds[1])
    for index, name in enumerate(standby.SUPPLIES):
        # the hold's own current, plus an early transient that has died out by the hold's end
        settled = np.where(time < REMOVED, first[index], second[index])
        extra = 300e-6 * (np.exp(-np.clip(time, 0, None) / 300e-9) + np.exp(-np.clip(time - REMOVED, 0, None) / 300e-9) * (time >= REMOVED))
        columns[name] = settled + extra
    tee = columns["i_tee"]
    for start, stop, tau in ((BACK, REMOVED, taus[0]), (AGAIN, END + 1, taus[1])):
        inside = (time >= start) & (time < stop)
        tee[inside] += (TEE_MISSION - tee[inside]) * (1 - np.exp(-(time[inside] - start) / tau))
    return flat_stress(columns, time)


def write(folder, columns):
    return write_run(folder, columns, "standby.dat")


# ============================================================
# standby current
# ============================================================
def test_standby_current_known_answer(tmp_path):
    figures = standby.measure(write(tmp_path, waves()))
    assert figures["hold_ramp_ua"] == pytest.approx(40.0, rel=1e-3)
    assert figures["hold_mission_ua"] == pytest.approx(43.0, rel=1e-3)
    assert figures["supply_ua"] == pytest.approx(43.0, rel=1e-3)
    assert figures["history_gap_ua"] == pytest.approx(3.0, rel=1e-2)
    assert figures["mission_vcc_ua"] == pytest.approx(32.0, rel=1e-3)
    assert figures["mission_vdd_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["mission_tee_ua"] == pytest.approx(9.0, rel=1e-3)


@pytest.mark.parametrize("holds, worst", [
    (((30e-6, 2e-6, 8e-6), (32e-6, 2e-6, 9e-6)), "mission"),
    (((32e-6, 2e-6, 9e-6), (30e-6, 2e-6, 8e-6)), "ramp"),
])
def test_larger_hold_and_gap_in_either_order(tmp_path, holds, worst):
    figures = standby.measure(write(tmp_path, waves(holds)))
    assert figures["supply_ua"] == pytest.approx(43.0, rel=1e-3)
    assert figures["history_gap_ua"] == pytest.approx(3.0, rel=1e-2)
    assert figures[f"{worst}_tee_ua"] == pytest.approx(9.0, rel=1e-3)


def test_current_still_moving_at_the_end_of_a_hold_fails(tmp_path):
    columns = waves()
    time = columns["time"]
    columns["i_vcc"] = columns["i_vcc"] + np.where(time < BACK, 10e-6 * time / BACK, 0)
    with pytest.raises(MeasureError, match="still moves"):
        standby.measure(write(tmp_path, columns))


def test_average_over_uneven_samples():
    time = np.array([0, 0.1, 1.0, 2.0]) * 1e-6
    wave = np.array([0, 1.0, 1.0, 3.0])
    assert standby.mean_between(time, wave, 1e-6, 2e-6) == pytest.approx(2.0)
    assert standby.mean_between(time, wave, 0, 1e-6) == pytest.approx(0.95)


# ============================================================
# recovery
# ============================================================
def test_recovery_from_the_start_of_the_ramp(tmp_path):
    figures = standby.measure(write(tmp_path, waves()))
    # 1% of the mission current is left after ln(100) time constants
    assert figures["recovery_us"] == pytest.approx(1e6 * TAU_BACK * np.log(100), rel=0.01)
    assert figures["tee_first_ma"] == pytest.approx(1e3 * TEE_MISSION, rel=1e-3)


@pytest.mark.parametrize("taus", [(TAU_BACK, 2 * TAU_BACK), (2 * TAU_BACK, TAU_BACK)])
def test_slower_return_sets_the_figure_in_either_order(tmp_path, taus):
    figures = standby.measure(write(tmp_path, waves(taus=taus)))
    assert figures["recovery_us"] == pytest.approx(2e6 * TAU_BACK * np.log(100), rel=0.01)
    assert min(figures["recovery_first_us"], figures["recovery_second_us"]) == pytest.approx(1e6 * TAU_BACK * np.log(100), rel=0.01)


def test_recovery_that_does_not_settle_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not settle"):
        standby.measure(write(tmp_path, waves(taus=(TAU_BACK, 2e-6))))


# ============================================================
# IREF's edges
# ============================================================
def test_edges_at_the_start_of_each_ramp():
    time = np.linspace(0, END, 30001)
    back, removed, again = standby.iref_edges(time, waves(time=time)["iref_level"])
    # a ramp starts where it leaves 1% of the swing, 1 ns into its 100 ns
    assert back == pytest.approx(BACK, abs=0.02 * EDGE)
    assert removed == pytest.approx(REMOVED, abs=0.02 * EDGE)
    assert again == pytest.approx(AGAIN, abs=0.02 * EDGE)


def test_iref_present_from_the_start_fails():
    time = np.linspace(0, END, 3001)
    level = 1 - waves(time=time)["iref_level"]
    with pytest.raises(MeasureError, match="start at 0"):
        standby.iref_edges(time, level)


def test_iref_that_returns_once_fails():
    time = np.linspace(0, END, 3001)
    with pytest.raises(MeasureError, match="return"):
        standby.iref_edges(time, (time > BACK).astype(float))


def test_iref_that_never_moves_fails():
    time = np.linspace(0, END, 31)
    with pytest.raises(MeasureError, match="never moves"):
        standby.iref_edges(time, np.zeros_like(time))


# ============================================================
# stress over the whole run
# ============================================================
@pytest.mark.parametrize("when", [0.5e-6, BACK + 50e-9, AGAIN + 1e-6])
def test_stress_anywhere_in_the_run_counts(tmp_path, when):
    columns = waves()
    time = columns["time"]
    spike = (time > when) & (time < when + 20e-9)
    columns["vce_vbb_follower"] = np.where(spike, 2.3, columns["vce_vbb_follower"])
    columns["feed_copy_vds"] = np.where(spike, -2.5, columns["feed_copy_vds"])
    figures = standby.measure(write(tmp_path, columns))
    assert figures["vce_max_v"] == pytest.approx(2.3)
    assert figures["feed_lv_max_v"] == pytest.approx(2.5)


# ============================================================
# bad input
# ============================================================
@pytest.mark.parametrize("name", ["i_vdd", "iref_level", "vce_g2_cb"])
def test_missing_vector_fails(tmp_path, name):
    columns = waves()
    del columns[name]
    with pytest.raises(MeasureError, match=name):
        standby.measure(write(tmp_path, columns))


def test_garbled_table_fails(tmp_path):
    write(tmp_path, waves())
    path = tmp_path / "standby.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        standby.measure(tmp_path)


def test_missing_stress_table_fails(tmp_path):
    write(tmp_path, waves())
    (tmp_path / stress.TABLE).unlink()
    with pytest.raises(MeasureError, match="no such table"):
        standby.measure(tmp_path)


def test_command_without_table_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.standby", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
