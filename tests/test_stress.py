# ------------------------------------------------------------
# test_stress.py  stressed-device list, its includes and maxima
# ------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from measure import stress
from measure.wrdata import MeasureError

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"


def columns(time, level=1.0):
    found = {"time": time}
    for index, name in enumerate(stress.HBT_NAMES + stress.FEED_NAMES):
        found[name] = np.full_like(time, level + 0.001 * index)
    return found


def write(path, found):
    names = list(found)
    rows = np.column_stack([found[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ============================================================
# device list and includes
# ============================================================
def test_committed_includes_match_the_list():
    assert stress.SAVE_INCLUDE.read_text() == stress.save_include()
    assert stress.WRITE_INCLUDE.read_text() == stress.write_include()


def test_every_device_is_written_and_every_node_saved():
    written = stress.write_include()
    saved = stress.save_include()
    for name, high, low in stress.HBTS + stress.FEED_MOS:
        assert re.search(rf"(?m)^let {name} +=", written)
        assert re.search(rf"\b{name}\b", written.split("wrdata")[1])
        for node in (high, low):
            assert node == "0" or f"v({node})" in saved


def test_names_are_unique():
    names = stress.HBT_NAMES + stress.FEED_NAMES
    assert len(set(names)) == len(names)


def test_benches_use_both_includes_or_neither():
    users = 0
    for deck in BENCHES.glob("*.sp"):
        text = deck.read_text()
        saves = ".include stress_save.inc" in text
        writes = ".include stress_write.inc" in text
        assert saves == writes, deck.name
        if writes:
            users += 1
            control = text.split(".control", 1)[1]
            assert ".include stress_write.inc" in control, deck.name
            assert ".include stress_save.inc" not in control, deck.name
    assert users >= 3


# ============================================================
# maxima
# ============================================================
def test_maxima_known_answer():
    time = np.linspace(0, 1e-6, 101)
    found = columns(time)
    found["vce_nr2"] = np.where(time > 0.5e-6, 1.7, 0.9)
    figures = stress.maxima(found)
    assert figures["vce_nr2"] == pytest.approx(1.7)
    assert figures["vce_max_v"] == pytest.approx(1.7)
    assert figures["feed_lv_max_v"] == pytest.approx(1.0 + 0.001 * (len(stress.HBT_NAMES) + len(stress.FEED_NAMES) - 1))


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_worst_feed_pair_in_either_order(first, second):
    time = np.linspace(0, 1e-6, 11)
    found = columns(time, level=0.1)
    found[stress.FEED_NAMES[0]] = np.full_like(time, first)
    found[stress.FEED_NAMES[-1]] = np.full_like(time, second)
    assert stress.maxima(found)["feed_lv_max_v"] == pytest.approx(1.3)


def test_negative_pair_counts_by_magnitude():
    time = np.linspace(0, 1e-6, 11)
    found = columns(time, level=0.1)
    found["feed_copy_vgs"] = np.where(time > 0.3e-6, -2.1, 0.1)
    assert stress.maxima(found)["feed_lv_max_v"] == pytest.approx(2.1)


def test_window_leaves_the_rest_out():
    time = np.linspace(0, 1e-6, 11)
    found = columns(time, level=0.1)
    found["vce_g4_cb"] = np.where(time > 0.75e-6, 2.0, 1.0)
    assert stress.maxima(found, time < 0.5e-6)["vce_g4_cb"] == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="no sample"):
        stress.maxima(found, time > 2e-6)


def test_missing_device_fails():
    time = np.linspace(0, 1e-6, 11)
    found = columns(time)
    del found["feed_replica_vgs"]
    with pytest.raises(MeasureError, match="feed_replica_vgs"):
        stress.maxima(found)


def test_table_on_another_time_axis_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write(tmp_path / stress.TABLE, columns(time))
    assert len(stress.waves(tmp_path, time)["time"]) == 11
    with pytest.raises(MeasureError, match="time axes"):
        stress.waves(tmp_path, np.linspace(0, 2e-6, 11))
    with pytest.raises(MeasureError, match="time axes"):
        stress.waves(tmp_path, np.linspace(0, 1e-6, 12))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        stress.waves(tmp_path, np.linspace(0, 1e-6, 11))
