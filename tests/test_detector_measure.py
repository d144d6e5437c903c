# ------------------------------------------------------------
# test_detector_measure.py  known-answer tests of detector reading
# ------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import detector
from measure.calibrate import calibrate
from measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

STEP      = 2e-12      # tran step of the bench
TONE_HZ   = 10e9
OFF_V     = 0.4
TAU_S     = 3e-9
GAIN_DB   = 10.0
K_PER_W   = 500.0
SHIFT_V   = 0.02       # K_PER_W times 40 uW at the output


def detector_record(shift=SHIFT_V, tau=TAU_S, ripple=0.01, stop=100e-9):
    time = np.arange(round(stop / STEP) + 1) * STEP
    late = np.clip(time - detector.RF_ON, 0, None)
    step = shift * (1 - np.exp(-late / tau)) + ripple * np.sin(2 * np.pi * TONE_HZ * late)
    return time, OFF_V + np.where(time > detector.RF_ON, step, 0.0)


def shift_for(gain_db, k_per_w=K_PER_W):
    return k_per_w * detector.INCIDENT_W * 10 ** (gain_db / 10)


def write_run(folder, gain_db=GAIN_DB, shift=SHIFT_V):
    time, det = detector_record(shift)
    np.savetxt(folder / "detector.dat", np.column_stack([time, det]), fmt="% .8e",
               header="time v(xdut.det)", comments="")

    # A second frequency keeps the table at two rows, the least the reader accepts.
    load = 0.5 * 10 ** (gain_db / 20) * np.exp(-0.7j)
    rows = [[frequency, 1.0, 0.0, load.real, load.imag] for frequency in (TONE_HZ, 1.1 * TONE_HZ)]
    np.savetxt(folder / "detector_ac.dat", rows, fmt="% .8e",
               header="frequency v(src) v(src) v(load) v(load)", comments="")
    return folder


# ============================================================
# levels and time constant
# ============================================================
def test_levels_before_and_after_tone():
    off, on = detector.levels(*detector_record())
    assert off == pytest.approx(OFF_V, abs=1e-6)
    assert on == pytest.approx(OFF_V + SHIFT_V, abs=1e-6)


@pytest.mark.parametrize("tau", [1.5e-9, 3e-9, 6e-9])
@pytest.mark.parametrize("direction", [1, -1])
def test_time_constant_through_ripple(tau, direction):
    time, det = detector_record(shift=direction * SHIFT_V, tau=tau)
    assert detector.time_constant(time, det) == pytest.approx(tau, rel=0.03)


@pytest.mark.parametrize("keep", [lambda time: time > 65e-9, lambda time: time > 55e-9, lambda time: time < 85e-9])
def test_record_without_both_levels_fails(keep):
    time, det = detector_record()
    inside = keep(time)
    with pytest.raises(MeasureError):
        detector.levels(time[inside], det[inside])
    with pytest.raises(MeasureError):
        detector.time_constant(time[inside], det[inside])


@pytest.mark.parametrize("shift", [0.0, 1e-9])
def test_still_record_has_no_time_constant(shift):
    with pytest.raises(MeasureError):
        detector.time_constant(*detector_record(shift=shift, ripple=0.0))


# ============================================================
# S21 and square law
# ============================================================
def test_s21_counts_the_open_circuit_source():
    assert detector.s21_db(1.0, 0.5) == pytest.approx(0.0)
    assert detector.s21_db(2.0 + 0j, (1.0 + 0j) * 10 ** (12 / 20) * np.exp(1j)) == pytest.approx(12.0)


@pytest.mark.parametrize("gain_db", [10.0, 16.0])
def test_square_law_of_known_constant(gain_db):
    assert detector.predicted_db(shift_for(gain_db), K_PER_W) == pytest.approx(gain_db)
    assert detector.constant(shift_for(gain_db), gain_db) == pytest.approx(K_PER_W)


def test_square_law_by_hand():
    assert shift_for(GAIN_DB) == pytest.approx(SHIFT_V)
    assert detector.predicted_db(0.02, 500.0) == pytest.approx(10.0)


@pytest.mark.parametrize("shift, k_per_w", [(0.0, K_PER_W), (-SHIFT_V, K_PER_W), (SHIFT_V, 0.0)])
def test_non_positive_reading_fails(shift, k_per_w):
    with pytest.raises(MeasureError):
        detector.predicted_db(shift, k_per_w)


# ============================================================
# calibration
# ============================================================
def test_calibration_round_trip(tmp_path):
    run = write_run(tmp_path)
    target = tmp_path / "calibration.toml"
    assert calibrate(run, target) == pytest.approx(K_PER_W, rel=1e-4)
    assert detector.read_calibration(target) == pytest.approx(K_PER_W, rel=1e-4)

    figures = detector.measure(run, target)
    assert figures["shift_mv"] == pytest.approx(1e3 * SHIFT_V, rel=1e-4)
    assert figures["tau_ns"] == pytest.approx(1e9 * TAU_S, rel=0.03)
    assert figures["s21_10ghz_db"] == pytest.approx(GAIN_DB, abs=1e-6)
    assert figures["predicted_db"] == pytest.approx(GAIN_DB, abs=1e-4)
    assert figures["error_db"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("gain_db, shift_db, error_db", [(13.0, 13.0, 0.0), (13.0, 12.0, 1.0)])
def test_other_run_against_calibration(tmp_path, gain_db, shift_db, error_db):
    target = tmp_path / "calibration.toml"
    calibrate(write_run(tmp_path), target)

    other = tmp_path / "other"
    other.mkdir()
    figures = detector.measure(write_run(other, gain_db, shift_for(shift_db)), target)
    assert figures["predicted_db"] == pytest.approx(shift_db, abs=1e-4)
    assert figures["error_db"] == pytest.approx(error_db, abs=1e-4)


@pytest.mark.parametrize("name", ["detector.dat", "detector_ac.dat"])
def test_missing_run_table_fails(tmp_path, name):
    target = tmp_path / "calibration.toml"
    calibrate(write_run(tmp_path), target)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        detector.measure(tmp_path, target)
    with pytest.raises(MeasureError):
        calibrate(tmp_path, tmp_path / "again.toml")


@pytest.mark.parametrize("name", ["detector_garbled_calibration.toml", "detector_negative_calibration.toml",
                                  "detector_infinite_calibration.toml", "no_such_calibration.toml"])
def test_bad_calibration_fails(tmp_path, name):
    with pytest.raises(MeasureError):
        detector.read_calibration(CASES / name)
    with pytest.raises(MeasureError):
        detector.measure(write_run(tmp_path), CASES / name)


def test_falling_detector_gives_no_calibration(tmp_path):
    with pytest.raises(MeasureError):
        calibrate(write_run(tmp_path, shift=-SHIFT_V), tmp_path / "calibration.toml")
    assert not (tmp_path / "calibration.toml").exists()


@pytest.mark.filterwarnings("ignore:divide by zero:RuntimeWarning")
def test_dead_output_gives_no_calibration(tmp_path):
    with pytest.raises(MeasureError):
        calibrate(write_run(tmp_path, gain_db=-np.inf), tmp_path / "calibration.toml")
    assert not (tmp_path / "calibration.toml").exists()


# The mark is strict, so this test fails once the reader accepts the table and the mark must then go.
def test_one_point_sweep_of_bench_is_read(tmp_path):
    time, det = detector_record()
    np.savetxt(tmp_path / "detector.dat", np.column_stack([time, det]), fmt="% .8e",
               header="time v(xdut.det)", comments="")
    shutil.copy(CASES / "detector_ac_one_point.dat", tmp_path / "detector_ac.dat")
    assert detector.reading(tmp_path)["s21_10ghz_db"] == pytest.approx(GAIN_DB, abs=1e-6)


# ============================================================
# command line
# ============================================================
def run_module(name, *arguments):
    return subprocess.run([sys.executable, "-m", name, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def test_detector_command_without_data_exits_non_zero(tmp_path):
    done = run_module("measure.detector", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_calibrate_command(tmp_path):
    target = tmp_path / "calibration.toml"
    done = run_module("measure.calibrate", write_run(tmp_path), target)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(K_PER_W, rel=1e-4)
    assert target.read_text().startswith("# Generated")


@pytest.mark.parametrize("arguments", [[], ["no_such_run", "calibration.toml"]])
def test_calibrate_command_fails_without_run(tmp_path, arguments):
    done = run_module("measure.calibrate", *[tmp_path / argument for argument in arguments])
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert not (tmp_path / "calibration.toml").exists()
