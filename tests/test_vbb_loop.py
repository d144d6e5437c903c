# ------------------------------------------------------------
# test_vbb_loop.py  known-answer tests of the loop-gain probe
# ------------------------------------------------------------
import numpy as np
import pytest

from measure import vbb_loop
from measure.wrdata import MeasureError

FREQUENCY = np.logspace(0, 10, 801)
VOLTAGE = vbb_loop.NODE
CURRENT = vbb_loop.PROBE


def two_pole(gain, pole1, pole2, frequency=FREQUENCY):
    """Loop gain with poles given in Hz."""
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def two_pole_margin(gain, pole1, pole2):
    """Crossover and phase margin of a two-pole loop, solved from |T| = 1."""
    # (1 + x^2/p1^2)(1 + x^2/p2^2) = gain^2 is a quadratic in x^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossover / pole1) + np.arctan(crossover / pole2)), crossover


def probe_runs(y11, y12, y21, y22):
    """What the two injections read on a two-port with these admittances.

    Port 1 is the probe's - side (where the current is injected), port 2 its + side.
    Returns (v, i) of each run with i flowing from port 1 into port 2 through the probe.
    """
    runs = []
    for source_v, source_i in ((1.0, 0.0), (0.0, 1.0)):
        matrix = np.zeros((len(y11), 2, 2), complex)
        right = np.zeros((len(y11), 2), complex)
        matrix[:, 0, 0] = y11 + y12
        matrix[:, 0, 1] = 1
        right[:, 0] = source_i - y12 * source_v
        matrix[:, 1, 0] = y21 + y22
        matrix[:, 1, 1] = -1
        right[:, 1] = -y22 * source_v
        v, i = np.linalg.solve(matrix, right[..., None])[..., 0].T
        runs.append((v, i))
    return runs


def unilateral(loop, driver_z, load_z, driver_on_plus=True):
    """A driver of output impedance driver_z whose open voltage is -A times the load's voltage."""
    one = np.ones_like(loop)
    amplifier = loop * (load_z + driver_z) / load_z
    if driver_on_plus:
        return probe_runs(1 / load_z * one, 0 * one, amplifier / driver_z, 1 / driver_z * one)
    return probe_runs(1 / driver_z * one, amplifier / driver_z, 0 * one, 1 / load_z * one)


# ------------------------------------------------------------------
# Loop gain from the two injections
# ------------------------------------------------------------------
@pytest.mark.parametrize("driver_on_plus", [True, False])
@pytest.mark.parametrize("driver_z, load_z", [(100.0, 1e4), (5e4, 2e3)])
def test_loop_gain_recovers_the_return_ratio(driver_on_plus, driver_z, load_z):
    loop = two_pole(1e3, 1e4, 50e6)
    voltage_run, current_run = unilateral(loop, driver_z, load_z, driver_on_plus)
    assert np.allclose(vbb_loop.loop_gain(voltage_run, current_run), loop, rtol=1e-9)


def test_voltage_injection_alone_is_wrong_on_a_high_impedance_driver():
    loop = two_pole(1e3, 1e4, 50e6)
    (v1, _), _ = unilateral(loop, 5e4, 2e3)
    voltage_only = -(v1 + 1) / v1
    assert not np.allclose(voltage_only, loop, rtol=0.1)


def test_swapped_runs_do_not_read_the_loop():
    loop = two_pole(1e3, 1e4, 50e6)
    voltage_run, current_run = unilateral(loop, 100.0, 1e4)
    assert not np.allclose(vbb_loop.loop_gain(current_run, voltage_run), loop, rtol=0.1)


# ------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------
@pytest.mark.parametrize("pole2_hz", [20e6, 200e6])
def test_two_pole_margin(pole2_hz):
    gain, pole1, pole2 = 1e3, 1e4, pole2_hz
    expected_margin, expected_crossover = two_pole_margin(gain, pole1, pole2)
    margin, crossover = vbb_loop.margin(FREQUENCY, two_pole(gain, pole1, pole2))
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_margin_of_a_single_pole_is_90_degrees():
    margin, crossover = vbb_loop.margin(FREQUENCY, 1e3 / (1 + 1j * FREQUENCY / 1e4))
    assert margin == pytest.approx(90, abs=0.2)
    assert crossover == pytest.approx(1e7, rel=0.01)


def three_crossings(first_margin, last_margin):
    """|T| falls through 1 at 1 kHz, comes back over it at 10 kHz and falls through it at 1 MHz."""
    log_f = np.log10(FREQUENCY)
    log_magnitude = np.interp(log_f, [0, 3, 3.5, 4, 6, 10], [1, 0, -0.2, 0, 0, -4])
    log_magnitude = np.where((log_f > 4) & (log_f < 6), 0.5 - abs(log_f - 5) * 0.5, log_magnitude)
    phase = np.where(log_f < 3.75, first_margin - 180, last_margin - 180)
    phase = np.where(log_f < 1, 0, phase)
    return 10**log_magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last", [(60, 30), (30, 60)])
def test_worst_of_several_crossings_in_either_order(first, last):
    gain = three_crossings(first, last)
    crossings = np.nonzero(np.diff(np.abs(gain) > 1))[0]
    assert len(crossings) == 3
    margin, _ = vbb_loop.margin(FREQUENCY, gain)
    assert margin == pytest.approx(min(first, last), abs=1e-6)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        vbb_loop.margin(FREQUENCY, -two_pole(1e3, 1e4, 50e6))


def test_loop_under_unity_fails():
    with pytest.raises(MeasureError, match="no crossover"):
        vbb_loop.margin(FREQUENCY, two_pole(0.5, 1e4, 50e6))


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="stays above 1"):
        vbb_loop.margin(FREQUENCY, two_pole(1e3, 1e12, 1e13))


# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------
def write_run(path, frequency, v, i):
    rows = [f"frequency frequency {VOLTAGE} {VOLTAGE} {CURRENT} {CURRENT}"]
    for f, vv, ii in zip(frequency, v, i):
        rows.append(f"{f:.9e} 0 {vv.real:.12e} {vv.imag:.12e} {ii.real:.12e} {ii.imag:.12e}")
    path.write_text("\n".join(rows) + "\n")


def ngspice_folder(tmp_path, loop):
    (v1, i1), (v2, i2) = unilateral(loop, 100.0, 1e4)
    # ngspice's probe current runs the other way, from the + side
    write_run(tmp_path / "vbb_loop_voltage.dat", FREQUENCY, v1, -i1)
    write_run(tmp_path / "vbb_loop_current.dat", FREQUENCY, v2, -i2)
    return tmp_path


def test_measure_reads_the_run(tmp_path):
    gain, pole1, pole2 = 1e3, 1e4, 20e6
    figures = vbb_loop.measure(ngspice_folder(tmp_path, two_pole(gain, pole1, pole2)))
    expected_margin, expected_crossover = two_pole_margin(gain, pole1, pole2)
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin, abs=0.3)
    assert figures["crossover_mhz"] == pytest.approx(expected_crossover / 1e6, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_missing_run_fails(tmp_path):
    folder = ngspice_folder(tmp_path, two_pole(1e3, 1e4, 20e6))
    (folder / "vbb_loop_current.dat").unlink()
    with pytest.raises(MeasureError, match="no such table"):
        vbb_loop.measure(folder)


def test_garbled_run_fails(tmp_path):
    folder = ngspice_folder(tmp_path, two_pole(1e3, 1e4, 20e6))
    text = (folder / "vbb_loop_voltage.dat").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (folder / "vbb_loop_voltage.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        vbb_loop.measure(folder)


def test_runs_on_other_frequencies_fail(tmp_path):
    folder = ngspice_folder(tmp_path, two_pole(1e3, 1e4, 20e6))
    (v2, i2) = unilateral(two_pole(1e3, 1e4, 20e6), 100.0, 1e4)[1]
    write_run(folder / "vbb_loop_current.dat", FREQUENCY * 1.01, v2, -i2)
    with pytest.raises(MeasureError, match="different frequencies"):
        vbb_loop.measure(folder)
