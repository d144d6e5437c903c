# ------------------------------------------------------------------
# test_lines.py  tests of the line equations and amplifier model
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from model import amplifier, lines, nr_bandwidth

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLANNED = ROOT / "model" / "planned.toml"


# ------------------------------------------------------------------
# Line equations
# ------------------------------------------------------------------
def test_section_worked_values():
    # 312.5 pH per half section, so 625 pH for the whole T section
    assert lines.cutoff_frequency(625e-12, 0.25e-12) == pytest.approx(25.46e9, rel=1e-3)
    assert lines.section_z0(625e-12, 0.25e-12).real == pytest.approx(50.0, rel=1e-9)


def test_section_z0_falls_toward_cutoff():
    f_c = lines.cutoff_frequency(625e-12, 0.25e-12)
    assert lines.section_z0(625e-12, 0.25e-12, f_c / 2).real == pytest.approx(50 * math.sqrt(0.75))
    assert lines.section_z0(625e-12, 0.25e-12, 2 * f_c).real == pytest.approx(0.0, abs=1e-9)


def test_loss_conductance_value_sign_and_f2():
    g_20 = lines.loss_conductance(20e9, 0.1e-12, 10.0)
    assert g_20 == pytest.approx(1.579e-3, rel=1e-3)
    assert g_20 > 0
    assert lines.loss_conductance(40e9, 0.1e-12, 10.0) == pytest.approx(6.317e-3, rel=1e-3)


def test_nr_section_inductances():
    l_prime, l_m = lines.nr_section_inductances(150e-12, 60e-15, 20e-15)
    assert l_prime == pytest.approx(100e-12)
    assert l_m == pytest.approx(50e-12)

    l_prime, l_m = lines.nr_section_inductances(150e-12, 60e-15, 0.0)
    assert l_prime == pytest.approx(75e-12)
    assert l_m == 0.0


def test_q10_resistance():
    assert lines.inductor_resistance(150e-12) == pytest.approx(1.885, rel=1e-3)


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------
def test_planned_parameters_in_si():
    params = lines.read_parameters(PLANNED)
    assert params["line"]["l"] == pytest.approx(150e-12)
    assert params["line"]["c"] == pytest.approx(60e-15)
    assert params["gain_cell"]["gm"] == pytest.approx(58.8e-3)
    assert params["gain_cell"]["gin_freq"][-1] == pytest.approx(56e9)
    assert params["nr_cell"]["gnr"][0] == pytest.approx(-0.2e-3)


@pytest.mark.parametrize("name, message", [
    ("garbled_params.toml", "not valid TOML"),
    ("missing_key.toml",    "line.l_ph is missing"),
    ("wrong_unit.toml",     "give it as line.l_ph"),
    ("non_numeric.toml",    "line.c_ff: '60 fF' is not a number"),
    ("out_of_range.toml",   "line.q: -10 is outside"),
    ("no_such_file.toml",   "cannot be read"),
])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(lines.ParameterError, match=message):
        lines.read_parameters(CASES / name)


def test_run_exits_nonzero_on_bad_file(capsys):
    assert nr_bandwidth.main([str(CASES / "garbled_params.toml")]) != 0
    assert "not valid TOML" in capsys.readouterr().err


# ------------------------------------------------------------------
# Amplifier model
# ------------------------------------------------------------------
def test_ideal_line_low_frequency_gain_and_match():
    params = lines.read_parameters(CASES / "ideal_matched_line.toml")
    s = amplifier.s_matrix(params, np.array([1e9, 10e9, 20e9, 30e9]), nr_strength=0.0)

    # n Gm Z0 / 2 with four cells of 58.8 mS
    assert 20 * np.log10(abs(s[0, 1, 0])) == pytest.approx(15.39, abs=0.05)
    assert s[0, 1, 0].real < 0
    assert np.all(20 * np.log10(abs(s[:, 0, 0])) < -30)
    assert np.all(20 * np.log10(abs(s[:, 1, 1])) < -30)
    assert np.all(abs(s[:, 0, 1]) < 1e-9)


def test_input_conductance_follows_f2():
    table_f = np.array([10e9, 20e9, 40e9])
    table_g = 1e-3 * (table_f / 20e9) ** 2
    f = np.array([5e9, 20e9, 30e9, 80e9])
    expected = 1e-3 * (f / 20e9) ** 2
    assert amplifier.interpolate_f2(f, table_f, table_g) == pytest.approx(expected, rel=1e-9)


def test_nr_conductance_sign():
    params = lines.read_parameters(PLANNED)
    table_f = params["nr_cell"]["gnr_freq"]
    g = amplifier.nr_conductance(params, table_f)
    assert np.all(g < 0)
    assert g == pytest.approx(params["nr_cell"]["gnr"], abs=0.1e-3)
    assert amplifier.nr_conductance(params, 1.2 * params["nr_cell"]["resonance"]) > 0


def single_pole(f, f_pole):
    return 1.0 / (1.0 + 1j * f / f_pole)


def expected_edge(f_pole):
    # 3 dB below the value at 1 GHz, not below DC
    return f_pole * math.sqrt((1 + (1e9 / f_pole) ** 2) * 10**0.3 - 1)


def test_edge_of_single_pole():
    f = np.arange(0.1e9, 100e9, 10e6)
    assert amplifier.edge_3db(f, single_pole(f, 40e9)) == pytest.approx(expected_edge(40e9), rel=1e-4)
    with pytest.raises(ValueError):
        amplifier.edge_3db(f, single_pole(f, 400e9))


def test_bandwidth_increase_sign():
    f = np.arange(0.1e9, 100e9, 10e6)
    narrow, wide = single_pole(f, 40e9), single_pole(f, 44e9)
    expected = 100 * (expected_edge(44e9) / expected_edge(40e9) - 1)
    assert amplifier.bandwidth_increase_pct(f, narrow, wide) == pytest.approx(expected, abs=0.01)
    assert amplifier.bandwidth_increase_pct(f, wide, narrow) < 0


def rollett_from_z(z):
    s = skrf.network.z2s(z.reshape(1, 2, 2), z0=50.0)
    return amplifier.rollett(s)


def test_rollett_of_attenuator():
    k, delta = amplifier.rollett(np.array([[[0.0, 0.5], [0.5, 0.0]]]))
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


@pytest.mark.parametrize("shunt, expected_k", [(40.0, 4.28125), (-40.0, -0.71875)])
def test_rollett_of_tee(shunt, expected_k):
    # 25 ohm series arms around a shunt resistor, k = (2 R11 R22 - R12 R21) / |Z12 Z21|
    z = np.array([[25.0 + shunt, shunt], [shunt, 25.0 + shunt]], dtype=complex)
    k, _ = rollett_from_z(z)
    assert k[0] == pytest.approx(expected_k)
