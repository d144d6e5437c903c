# ------------------------------------------------------------
# test_sequence.py  known-answer tests of the supply-order measurement
# ------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from stress_tables import flat_stress, write_run
from measure import sequence, stress
from measure.wrdata import MeasureError

ROOT = Path(__file__).parent.parent
LAG, RAMP, SETTLE = 5e-6, 1e-6, 6e-6
VCC = VDD_TEE = 2.5
TEE_MISSION = 15e-3
ENABLED = (1.6e-3, 1.5e-3)
TAU = 300e-9

# supply starts (VCC, tee) and the ramp of each order
ORDERS = {
    "vcc_first": (0.0, LAG, RAMP),
    "tee_first": (LAG, 0.0, RAMP),
    "together": (0.0, 0.0, 10e-9),
}


# ============================================================
# synthetic runs
# ============================================================
def ramp(time, start, length, level):
    return level * np.clip((time - start) / length, 0, 1)


def waves(order="tee_first", present=True, absent_currents=(16e-6, 30e-6), tau=TAU):
    """Columns of an ideal run: linear ramps, the tee's current settling first-order after the last supply."""
    vcc_start, tee_start, length = ORDERS[order]
    last = max(vcc_start, tee_start) + length
    end = last + SETTLE
    time = np.linspace(0, end, int(end / 1e-9) + 1)
    vcc = ramp(time, vcc_start, length, VCC)
    tee = ramp(time, tee_start, length, VDD_TEE)
    columns = {"time": time, "vcc": vcc, "tee": tee, "iref_level": np.full_like(time, 1.0 if present else 0.0)}

    up = time >= last
    before = 2e-3 * tee / VDD_TEE
    final = TEE_MISSION if present else 0.5e-3
    columns["i_tee"] = np.where(up, final + (2e-3 - final) * np.exp(-np.clip(time - last, 0, None) / tau), before)

    # NR current: its VCC-absent leak while only the tee is up, its enabled figure once everything is
    window = (vcc < 0.01 * VCC) & (tee >= VDD_TEE * (1 - 1e-4))
    for name, enabled, leak in zip(sequence.CELLS, ENABLED, absent_currents):
        on = enabled * (1 - np.exp(-np.clip(time - last, 0, None) / tau)) * up if present else np.zeros_like(time)
        columns[name] = np.where(window, leak, on)
    return flat_stress(columns, time)


def write(folder, columns):
    return write_run(folder, columns, "sequence.dat")


# ============================================================
# NR with VCC absent
# ============================================================
def test_vcc_absent_share_known_answer(tmp_path):
    figures = sequence.measure(write(tmp_path, waves()))
    # 30 uA against 1.5 mA is the larger share
    assert figures["nr_vcc_absent_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["ic_nr1_vcc_absent_ua"] == pytest.approx(16.0, rel=1e-3)


@pytest.mark.parametrize("currents", [(16e-6, 30e-6), (30e-6, 16e-6)])
def test_larger_cell_share_in_either_order(tmp_path, currents):
    figures = sequence.measure(write(tmp_path, waves(absent_currents=currents)))
    expected = max(100 * current / enabled for current, enabled in zip(currents, ENABLED))
    assert figures["nr_vcc_absent_pct"] == pytest.approx(expected, rel=1e-3)


def test_reverse_leak_counts_by_magnitude(tmp_path):
    figures = sequence.measure(write(tmp_path, waves(absent_currents=(-45e-6, 1e-6))))
    assert figures["nr_vcc_absent_pct"] == pytest.approx(100 * 45e-6 / ENABLED[0], rel=1e-3)


@pytest.mark.parametrize("order", ["vcc_first", "together"])
def test_vcc_absent_share_only_with_vcc_late(tmp_path, order):
    figures = sequence.measure(write(tmp_path, waves(order)))
    assert "nr_vcc_absent_pct" not in figures
    assert "mission_us" in figures


def test_no_mission_figures_without_iref(tmp_path):
    figures = sequence.measure(write(tmp_path, waves(present=False)))
    assert "mission_us" not in figures
    assert "nr_vcc_absent_pct" not in figures
    assert figures["vce_max_v"] == pytest.approx(1.0 + 0.01 * (len(stress.HBT_NAMES) - 1))


def test_cells_not_enabled_at_the_end_fail(tmp_path):
    columns = waves()
    columns["ic_nr2"] = np.where(columns["time"] > 7e-6, 0.0, columns["ic_nr2"])
    with pytest.raises(MeasureError, match="ic_nr2 is not enabled"):
        sequence.measure(write(tmp_path, columns))


# ============================================================
# time to mission mode
# ============================================================
@pytest.mark.parametrize("order", ["vcc_first", "tee_first", "together"])
def test_mission_time_from_the_last_supply(tmp_path, order):
    figures = sequence.measure(write(tmp_path, waves(order)))
    vcc_start, tee_start, length = ORDERS[order]
    assert figures["last_supply_us"] == pytest.approx(1e6 * (max(vcc_start, tee_start) + length), abs=2e-3)
    # 1% of the final current is left after ln(100 x 13/15) time constants
    assert figures["mission_us"] == pytest.approx(1e6 * TAU * np.log(100 * (TEE_MISSION - 2e-3) / TEE_MISSION), rel=0.01)


def test_twice_the_time_constant_doubles_the_mission_time(tmp_path):
    slow = sequence.measure(write(tmp_path, waves(tau=2 * TAU)))
    assert slow["mission_us"] == pytest.approx(2e6 * TAU * np.log(100 * (TEE_MISSION - 2e-3) / TEE_MISSION), rel=0.01)


def test_tee_current_that_does_not_settle_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not settle"):
        sequence.measure(write(tmp_path, waves(tau=3e-6)))


# ============================================================
# history checks
# ============================================================
def test_iref_that_changes_during_the_run_fails(tmp_path):
    columns = waves()
    columns["iref_level"] = (columns["time"] > 2e-6).astype(float)
    with pytest.raises(MeasureError, match="IREF must be present"):
        sequence.measure(write(tmp_path, columns))


def test_run_that_ends_at_the_last_supply_fails(tmp_path):
    columns = waves()
    keep = columns["time"] <= 6.5e-6
    columns = {name: wave[keep] for name, wave in columns.items()}
    with pytest.raises(MeasureError, match="less than 1 us"):
        sequence.measure(write(tmp_path, columns))


def test_supply_that_never_rises_fails(tmp_path):
    columns = waves()
    columns["vcc"] = np.zeros_like(columns["vcc"])
    with pytest.raises(MeasureError, match="at or below 0 V"):
        sequence.measure(write(tmp_path, columns))


# ============================================================
# bad input
# ============================================================
@pytest.mark.parametrize("name", ["tee", "ic_nr1", "feed1_vgd"])
def test_missing_vector_fails(tmp_path, name):
    columns = waves()
    del columns[name]
    with pytest.raises(MeasureError, match=name):
        sequence.measure(write(tmp_path, columns))


def test_garbled_table_fails(tmp_path):
    write(tmp_path, waves())
    path = tmp_path / "sequence.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        sequence.measure(tmp_path)


def test_command_without_table_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.sequence", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
