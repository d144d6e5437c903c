# ------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bandwidth, kick, sparam, tone
from measure.wrdata import MeasureError, read

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# ============================================================
# tables
# ============================================================
def test_table_pairs_complex_columns():
    columns = read(CASES / "table_complex.dat")
    assert columns["s_2_1"][0] == pytest.approx(3 - 4j)
    assert columns["s_2_1"][1] == pytest.approx(2j)
    assert list(columns["gain"]) == [1, 2]


@pytest.mark.parametrize("name", ["table_garbled.dat", "table_short_row.dat", "no_such_table.dat"])
def test_bad_table_fails(name):
    with pytest.raises(MeasureError):
        read(CASES / name)


def test_command_without_data_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.sparam", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


# ============================================================
# S-parameters
# ============================================================
def test_rollett_of_matched_attenuator():
    k, delta = sparam.rollett(np.array([0j]), np.array([0.5 + 0j]), np.array([0.5 + 0j]), np.array([0j]))
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_rollett_of_reflection_gain_is_below_one():
    k, _ = sparam.rollett(np.array([1.5 + 0j]), np.array([0.1 + 0j]), np.array([0.1 + 0j]), np.array([0j]))
    assert k[0] < 1


def flat_two_port(frequency, s21_db):
    s21 = 10 ** (np.asarray(s21_db) / 20) + 0j
    return frequency, 0.1 * np.ones_like(s21), s21, 0.01 * np.ones_like(s21), 0.2 * np.ones_like(s21)


@pytest.mark.parametrize("low, high", [(12.0, 10.0), (10.0, 12.0)])
def test_sparam_figures_take_the_band_worst_in_either_order(low, high):
    frequency = np.linspace(0.1e9, 60e9, 600)
    s21_db = np.where(frequency < 11e9, low, high)
    s21_db = np.where(frequency > 22.05e9, 3.0, s21_db)
    s21_db = np.where(frequency < 0.95e9, 3.0, s21_db)
    figures = sparam.figures(*flat_two_port(frequency, s21_db))
    assert figures["s21_min_db"] == pytest.approx(10.0)
    assert figures["ripple_db"] == pytest.approx(1.0)
    assert figures["s11_max_db"] == pytest.approx(-20.0)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.2))


def test_sparam_figures_refuse_a_short_sweep():
    frequency = np.linspace(0.1e9, 40e9, 400)
    with pytest.raises(MeasureError):
        sparam.figures(*flat_two_port(frequency, np.full(400, 10.0)))


# ============================================================
# bandwidth
# ============================================================
def test_edge_of_single_pole():
    frequency = np.linspace(0.1e9, 120e9, 1200)
    pole = 50e9
    gain_db = 12 - 10 * np.log10(1 + (frequency / pole) ** 2)
    expected = pole * np.sqrt(10 ** 0.3 * (1 + (1e9 / pole) ** 2) - 1)
    assert bandwidth.edge(frequency, gain_db) == pytest.approx(expected, rel=2e-3)


def test_edge_missing_fails():
    frequency = np.linspace(0.1e9, 60e9, 600)
    with pytest.raises(MeasureError):
        bandwidth.edge(frequency, np.full(600, 12.0))


def test_increase_sign_follows_order():
    assert bandwidth.increase_pct(106e9, 100e9) == pytest.approx(6.0)
    assert bandwidth.increase_pct(100e9, 106e9) < 0


# ============================================================
# tones
# ============================================================
def three_tones(gains_db, delay=23e-12):
    time = np.linspace(0, 3e-9, 6001)
    source = sum(0.02 * np.sin(2 * np.pi * f * time) for f in tone.TONES)
    load = sum(0.01 * 10 ** (g / 20) * np.sin(2 * np.pi * f * (time - delay)) for f, g in zip(tone.TONES, gains_db))
    return time, source, load


@pytest.mark.parametrize("gains", [(14.0, 11.0, 8.0), (8.0, 11.0, 14.0)])
def test_tone_gains_in_either_order(gains):
    measured = tone.gains_db(*three_tones(gains))
    assert [measured[f] for f in tone.TONES] == pytest.approx(list(gains), abs=0.02)
    assert min(measured.values()) == pytest.approx(8.0, abs=0.02)


def test_tone_record_too_short_fails():
    time, source, load = three_tones((10, 10, 10))
    keep = time < 0.5e-9
    with pytest.raises(MeasureError):
        tone.gains_db(time[keep], source[keep], load[keep])


# ============================================================
# kick
# ============================================================
def ringing(decay):
    time = np.linspace(0, 4.5e-9, 9001)
    source = np.where((time > 0.2e-9) & (time < 0.22e-9), 0.02, 0.0)
    late = np.clip(time - 0.21e-9, 0, None)
    load = np.where(time > 0.21e-9, -0.1 * np.exp(-late / decay) * np.cos(2 * np.pi * 5e9 * late), 0.0)
    return time, source, load


def test_kick_residue_of_known_decay():
    decay = 0.5e-9
    expected = 20 * np.log10(np.exp(-3e-9 / decay))
    assert kick.residue_db(*ringing(decay)) == pytest.approx(expected, abs=0.3)


def test_kick_slower_decay_reads_higher():
    assert kick.residue_db(*ringing(1e-9)) > kick.residue_db(*ringing(0.5e-9)) + 10


def test_kick_record_too_short_fails():
    time, source, load = ringing(0.5e-9)
    keep = time < 3e-9
    with pytest.raises(MeasureError):
        kick.residue_db(time[keep], source[keep], load[keep])
