# ------------------------------------------------------------
# test_toggle.py  known-answer tests of the NR toggle measurement
# ------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from stress_tables import flat_stress, write_run
from measure import stress, toggle
from measure.wrdata import MeasureError

ROOT = Path(__file__).parent.parent
RISE, FALL, END = 4e-6, 8e-6, 12e-6
TAU_ON, TAU_OFF = 100e-9, 40e-9
ENABLED = 1.6e-3


# ============================================================
# synthetic runs
# ============================================================
def waves(taus=(TAU_ON, TAU_ON), time=None):
    """Columns of an ideal run: first-order settling of each cell, flat stresses."""
    if time is None:
        time = np.linspace(0, END, 24001)
    pin = np.where((time >= RISE) & (time < FALL), 1.32, 0.0)
    columns = {"time": time, "nr_en": pin, "vbb": np.full_like(time, 0.9)}
    for name, tau in zip(toggle.CELLS, taus):
        on = ENABLED * (1 - np.exp(-np.clip(time - RISE, 0, None) / tau)) * (time >= RISE)
        at_fall = ENABLED * (1 - np.exp(-(FALL - RISE) / tau))
        off = at_fall * np.exp(-np.clip(time - FALL, 0, None) / TAU_OFF)
        columns[name] = np.where(time < FALL, on, off)
    return flat_stress(columns, time)


def write(folder, columns):
    return write_run(folder, columns, "toggle.dat")


# ============================================================
# settling
# ============================================================
def test_first_order_settling_known_answer(tmp_path):
    figures = toggle.measure(write(tmp_path, waves()))
    # 1% of the enabled current is left after ln(100) time constants
    assert figures["settle_on_us"] == pytest.approx(1e6 * TAU_ON * np.log(100), rel=0.01)
    assert figures["settle_off_us"] == pytest.approx(1e6 * TAU_OFF * np.log(100), rel=0.02)
    assert figures["ic_nr1_on_ma"] == pytest.approx(1e3 * ENABLED, rel=1e-6)


def test_twice_the_time_constant_doubles_the_settling(tmp_path):
    slow = toggle.measure(write(tmp_path, waves((2 * TAU_ON, 2 * TAU_ON))))
    assert slow["settle_on_us"] == pytest.approx(2e6 * TAU_ON * np.log(100), rel=0.01)


@pytest.mark.parametrize("taus", [(TAU_ON, 3 * TAU_ON), (3 * TAU_ON, TAU_ON)])
def test_slower_cell_sets_the_figure_in_either_order(tmp_path, taus):
    figures = toggle.measure(write(tmp_path, waves(taus)))
    assert figures["settle_on_us"] == pytest.approx(3e6 * TAU_ON * np.log(100), rel=0.01)


def test_current_that_does_not_settle_fails(tmp_path):
    columns = waves((3e-6, 3e-6))
    with pytest.raises(MeasureError, match="does not settle"):
        toggle.measure(write(tmp_path, columns))


def test_settled_from_the_edge_reads_zero():
    time = np.linspace(0, 1e-6, 101)
    current = np.full_like(time, ENABLED)
    assert toggle.settle_time(time, current, 0.2e-6, 1e-6, ENABLED) == 0


# ============================================================
# edges
# ============================================================
def test_edges_found_at_half_swing():
    time = np.linspace(0, END, 1201)
    pin = np.where((time >= RISE) & (time < FALL), 1.2, 0.0)
    rise, fall = toggle.edges(time, pin)
    assert rise == pytest.approx(RISE, abs=20e-9)
    assert fall == pytest.approx(FALL, abs=20e-9)


def test_pin_falling_first_fails():
    time = np.linspace(0, END, 1201)
    pin = np.where((time >= RISE) & (time < FALL), 0.0, 1.2)
    with pytest.raises(MeasureError, match="rise once"):
        toggle.edges(time, pin)


def test_pin_that_never_moves_fails():
    time = np.linspace(0, END, 11)
    with pytest.raises(MeasureError):
        toggle.edges(time, np.zeros_like(time))


# ============================================================
# stress maxima and VBB
# ============================================================
def test_largest_stress_is_reported_whichever_device_has_it(tmp_path):
    for device in (stress.HBT_NAMES[0], stress.HBT_NAMES[-1]):
        columns = waves()
        spike = (columns["time"] > 4.1e-6) & (columns["time"] < 4.11e-6)
        columns[device] = np.where(spike, 2.4, columns[device])
        figures = toggle.measure(write(tmp_path, columns))
        assert figures[device] == pytest.approx(2.4)
        assert figures["vce_max_v"] == pytest.approx(2.4)


def test_negative_terminal_voltage_counts_by_magnitude(tmp_path):
    columns = waves()
    columns["feed1_vgs"] = np.where(columns["time"] > 9e-6, -1.9, columns["feed1_vgs"])
    columns["feed1_vgs"][-50:] = 0.5
    figures = toggle.measure(write(tmp_path, columns))
    assert figures["feed_lv_max_v"] == pytest.approx(1.9)


def test_vbb_dip_after_the_falling_edge(tmp_path):
    columns = waves()
    dip = (columns["time"] > 8.1e-6) & (columns["time"] < 8.2e-6)
    columns["vbb"] = np.where(dip, 0.9 - 5e-3, columns["vbb"])
    figures = toggle.measure(write(tmp_path, columns))
    assert figures["vbb_move_mv"] == pytest.approx(5.0, rel=1e-3)


# ============================================================
# bad input
# ============================================================
def test_missing_vector_fails(tmp_path):
    columns = waves()
    del columns["feed2_vds"]
    with pytest.raises(MeasureError, match="feed2_vds"):
        toggle.measure(write(tmp_path, columns))


def test_garbled_table_fails(tmp_path):
    write(tmp_path, waves())
    path = tmp_path / "toggle.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        toggle.measure(tmp_path)


def test_command_without_table_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.toggle", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
