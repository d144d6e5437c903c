# ------------------------------------------------------------------
# test_model.py  tests of the block-based model and its bench
# ------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from model import bench, blocks, lines, noise, sections, simulate, tolnar

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal_design.toml"
GHZ = 1e9


# ------------------------------------------------------------------
# Synthetic blocks
# ------------------------------------------------------------------
def grid(points=600):
    return np.linspace(0.1 * GHZ, 60 * GHZ, points)


def ideal_blocks(frequency, gm=50e-3, c_cell=50e-15, c_ek=36e-15):
    """Gain cells of pure Gm and capacitance, an NR cell that is C_ek alone, 50 ohm ends."""
    points = len(frequency)
    y_cell = np.zeros((points, 2, 2), dtype=complex)
    y_cell[:, 0, 0] = sections.capacitor(frequency, c_cell)
    y_cell[:, 1, 1] = sections.capacitor(frequency, c_cell)
    y_cell[:, 1, 0] = gm
    nr = np.zeros((points, 3, 3), dtype=complex)
    nr[:, 0, 0] = sections.capacitor(frequency, c_ek)
    nr[:, 1, 1] = nr[:, 2, 2] = sections.capacitor(frequency, 1e-15)
    terminations = np.full((points, 2), 1 / 50, dtype=complex)
    return blocks.Blocks(frequency, np.stack([y_cell] * 4), nr, terminations)


def write_table(path, frequency, columns):
    """A wrdata table as ngspice writes it, complex columns as real and imaginary pairs."""
    names = ["frequency"]
    values = [frequency]
    for name, column in columns.items():
        names += [name, name]
        values += [column.real, column.imag]
    rows = np.column_stack(values)
    text = " ".join(f"{name:15}" for name in names) + "\n"
    text += "\n".join(" ".join(f"{value: .8e}" for value in row) for row in rows) + "\n"
    Path(path).write_text(text)


def write_block_folder(folder, data):
    f = data.frequency
    write_table(folder / blocks.GAIN_BASE, f, {
        f"{kind}_{cell + 1}": data.gain_cells[cell, :, row, 0]
        for cell in range(4) for kind, row in (("y11", 0), ("y21", 1))})
    write_table(folder / blocks.GAIN_COLLECTOR, f, {
        f"{kind}_{cell + 1}": data.gain_cells[cell, :, row, 1]
        for cell in range(4) for kind, row in (("y12", 0), ("y22", 1))})
    for driven, name in enumerate(blocks.NR_TABLES):
        write_table(folder / name, f, {port: data.nr_cell[:, index, driven]
                                       for index, port in enumerate(blocks.NR_PORTS)})
    write_table(folder / blocks.TERMINATIONS, f, {"y_tg": data.terminations[:, 0],
                                                   "y_td": data.terminations[:, 1]})


# ------------------------------------------------------------------
# The specification's cases
# ------------------------------------------------------------------
def test_t_section_625ph_025pf_cutoff_and_impedance():
    # 312.5 pH per half section, so 625 pH in all
    l, c = 625e-12, 0.25e-12
    frequency = np.array([1e6, 25.46e9 * 0.999, 25.46e9 * 1.001])
    arm = sections.inductor(frequency, l / 2, q=1e15)
    chain = sections.t_section(arm, sections.capacitor(frequency, c), arm)
    a, b, c_ = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0]
    assert np.sqrt(b[0] / c_[0]).real == pytest.approx(50.0, rel=1e-6)
    # cos(phase) = A passes -1 at the cut-off
    assert a[1].real > -1 > a[2].real
    assert lines.cutoff_frequency(l, c) == pytest.approx(25.46e9, rel=1e-3)


def test_t_section_image_impedance_falls_toward_cutoff():
    l, c = 625e-12, 0.25e-12
    f_c = lines.cutoff_frequency(l, c)
    frequency = np.array([f_c / 2, 2 * f_c])
    arm = sections.inductor(frequency, l / 2, q=1e15)
    chain = sections.t_section(arm, sections.capacitor(frequency, c), arm)
    image = np.sqrt(chain[:, 0, 1] / chain[:, 1, 0])
    assert image[0].real == pytest.approx(50 * math.sqrt(0.75), rel=1e-6)
    assert image[1].real == pytest.approx(0.0, abs=1e-9)


def test_cell_loss_conductance_value_sign_and_factor():
    # Cbe of 0.1 pF behind rb of 10 ohm, as a shunt on the base line
    def conductance(f):
        y = 1 / (10.0 + 1 / sections.capacitor(np.array([f]), 0.1e-12))
        return y.real[0]

    assert lines.loss_conductance(20e9, 0.1e-12, 10.0) == pytest.approx(1.58e-3, rel=2e-3)
    assert conductance(20e9) == pytest.approx(1.58e-3, rel=0.02)
    assert conductance(20e9) > 0
    assert lines.loss_conductance(40e9, 0.1e-12, 10.0) / lines.loss_conductance(20e9, 0.1e-12, 10.0) \
        == pytest.approx(4.0)


def test_garbled_design_file_fails():
    with pytest.raises(lines.ParameterError, match="model_garbled_design.toml: not valid TOML"):
        tolnar.read_design(CASES / "model_garbled_design.toml")


# ------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------
def test_design_file_in_si():
    design = tolnar.read_design()
    assert design["line"]["l_line"] == pytest.approx(125e-12)
    assert design["line"]["l_g"] == pytest.approx(175e-12)
    assert design["line"]["c_e"] == pytest.approx(36e-15)
    assert design["output"]["l_tee"] == pytest.approx(5.6e-6)
    assert design["output"]["c_block"] == pytest.approx(1e-6)


def test_design_nr_inductors_follow_their_sizing():
    # L' = (L + Z0^2 C_ek) / 2 and Lm = Z0^2 C_ek, with c_e as C_ek
    line = tolnar.read_design()["line"]
    z0_squared_c_ek = 50.0**2 * line["c_e"]
    assert line["l_mid"] == pytest.approx(z0_squared_c_ek)
    assert line["l_nr"] == pytest.approx((line["l_line"] + z0_squared_c_ek) / 2)


@pytest.mark.parametrize("name, message", [
    ("model_unknown_key_design.toml",  r"model_unknown_key_design.toml: terminations.r_tg_ohm: unknown key"),
    ("model_wrong_unit_design.toml",   r"unit 'nh' is not accepted, give it as line.l_g_ph"),
    ("model_negative_design.toml",     r"model_negative_design.toml: line.c_e_ff: -36 is outside"),
    ("model_no_such_design.toml",      r"cannot be read"),
])
def test_bad_design_file_fails(name, message):
    with pytest.raises(lines.ParameterError, match=message):
        tolnar.read_design(CASES / name)


def test_missing_design_key_fails(tmp_path):
    text = tolnar.DESIGN.read_text().replace("c_td_pf    = 20.0\n", "")
    (tmp_path / "design.toml").write_text(text)
    with pytest.raises(lines.ParameterError, match=r"design.toml: terminations.c_td_pf is missing"):
        tolnar.read_design(tmp_path / "design.toml")


@pytest.mark.parametrize("value, message", [
    ('"36 fF"', r"line.c_e_ff: '36 fF' is not a number"),
    ("nan",     r"line.c_e_ff: nan is not finite"),
])
def test_non_numeric_design_value_fails(tmp_path, value, message):
    text = tolnar.DESIGN.read_text().replace("c_e_ff     = 36.0", f"c_e_ff     = {value}")
    (tmp_path / "design.toml").write_text(text)
    with pytest.raises(lines.ParameterError, match=message):
        tolnar.read_design(tmp_path / "design.toml")


# ------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------
def test_lossless_matched_line_phase():
    # n ideal T sections of 125 pH and 50 fF, seen from their image impedance
    l, c, n = 125e-12, 50e-15, 6
    frequency = np.array([1, 10, 40, 80]) * GHZ
    arm = sections.inductor(frequency, l / 2, q=1e15)
    section = sections.network(frequency, sections.t_section(arm, sections.capacitor(frequency, c), arm))
    line = section
    for _ in range(n - 1):
        line = line ** section
    ratio = frequency / lines.cutoff_frequency(l, c)
    line.renormalize(np.sqrt(l / c * (1 - ratio**2)))
    s21 = line.s[:, 1, 0]
    assert np.abs(s21) == pytest.approx(np.ones(4), abs=1e-6)
    expected = -n * 2 * np.arcsin(ratio)
    assert np.angle(s21 * np.exp(-1j * expected)) == pytest.approx(np.zeros(4), abs=1e-6)


def test_q10_arm_resistance():
    z = sections.inductor(np.array([1e9, 20e9]), 125e-12)
    assert z.real == pytest.approx([1.5708, 1.5708], rel=1e-4)
    assert z[1].imag / z[1].real == pytest.approx(10.0)


def test_distributed_gain_of_ideal_cells():
    frequency = grid()
    s = tolnar.amplifier(tolnar.read_design(IDEAL), ideal_blocks(frequency, gm=50e-3)).s
    # n Gm Z0 / 2, inverting: G_A = n^2 gm^2 Zg Zd / 4 of "Ultra-broadband
    # distributed cascaded amplifier", Section 3, equation (5)
    assert abs(s[0, 1, 0]) == pytest.approx(4 * 50e-3 * 50 / 2, rel=0.01)
    assert s[0, 1, 0].real < 0
    assert np.all(np.abs(s[frequency <= 22 * GHZ, 0, 0]) < 0.05)
    assert np.all(np.abs(s[frequency <= 22 * GHZ, 1, 1]) < 0.05)
    assert np.all(np.abs(s[:, 0, 1]) < 1e-9)


def test_gain_scales_with_gm():
    frequency = grid()
    design = tolnar.read_design(IDEAL)
    low = tolnar.amplifier(design, ideal_blocks(frequency, gm=25e-3)).s[:, 1, 0]
    high = tolnar.amplifier(design, ideal_blocks(frequency, gm=50e-3)).s[:, 1, 0]
    assert np.abs(high[:100] / low[:100]) == pytest.approx(np.full(100, 2.0), rel=1e-6)


def test_chain_solution_matches_cascade():
    frequency = grid(120)
    design = tolnar.read_design()
    data = ideal_blocks(frequency)
    data.gain_cells[:, :, 0, 0] += 1e-3 * (frequency / (20 * GHZ)) ** 2
    data.gain_cells[:, :, 0, 1] = -sections.capacitor(frequency, 2e-15)
    whole = tolnar.core_chains(design, data)
    product = whole[0]
    for section in whole[1:]:
        product = product @ section
    y = noise.terminated_y(product, tolnar.collector_end(design, data), tolnar.base_end(design, data))
    assert y == pytest.approx(tolnar.core_network(design, data).y, rel=1e-8, abs=1e-12)


def test_lg_closes_the_nr_three_port():
    # base and nb joined through Lg, the tap coupled to base through 100 fF
    frequency = np.array([10 * GHZ, 30 * GHZ])
    design = tolnar.read_design(IDEAL)
    y_c = sections.capacitor(frequency, 100e-15)
    y_g = sections.capacitor(frequency, 1e-12)
    nr = np.zeros((2, 3, 3), dtype=complex)
    nr[:, 0, 0], nr[:, 0, 1], nr[:, 1, 0], nr[:, 1, 1] = y_c, -y_c, -y_c, y_c
    nr[:, 2, 2] = y_g
    data = blocks.Blocks(frequency, np.zeros((4, 2, 2, 2)), nr, np.full((2, 2), 0.02))
    z_lg = 2j * math.pi * frequency * 175e-12
    expected = 1 / (1 / y_c + z_lg + 1 / y_g)
    assert tolnar.nr_tap_admittance(design, data) == pytest.approx(expected, rel=1e-6)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------
@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_matched_pad_noise_figure_equals_its_loss(loss_db):
    k = 10 ** (loss_db / 20)
    series_r = 50 * (k - 1) / (k + 1)
    shunt_r = 2 * 50 * k / (k**2 - 1)
    frequency = np.array([1 * GHZ, 10 * GHZ])
    ones = np.ones(2)
    pad = sections.network(frequency, sections.t_section(series_r * ones, ones / shunt_r, series_r * ones))
    assert 20 * np.log10(abs(pad.s[0, 1, 0])) == pytest.approx(-loss_db, abs=1e-9)
    noise.twiss(pad, 290.0)
    figure = noise.noise_figure(pad, 290.0)
    assert 10 * np.log10(figure) == pytest.approx([loss_db, loss_db], abs=1e-6)


def test_twiss_holds_for_the_passive_core():
    # With a resistor between the lines in place of each cell, the whole
    # terminated core is passive at one temperature, so the solver must
    # return C_Y = 2 k T (Y + Y^H).
    frequency = grid(40)
    design = tolnar.read_design()
    data = ideal_blocks(frequency, gm=0.0)
    g = 1 / 200.0
    data.gain_cells[:, :, 0, 0] += g
    data.gain_cells[:, :, 1, 1] += g
    data.gain_cells[:, :, 0, 1] -= g
    data.gain_cells[:, :, 1, 0] -= g
    temperature = 300.0
    points = len(frequency)
    coupling = np.stack([np.ones(points), -np.ones(points)], -1).astype(complex)
    sources = []
    for (left, right), shunt, kind in zip(tolnar.arms(design), tolnar.shunts(design, data), tolnar.NODES):
        section = tolnar.section_sources(design, frequency, left, shunt, right, None, temperature)
        if kind == "gain":
            jump = np.zeros((points, 4), dtype=complex)
            jump[:, 2:] = -coupling
            left_arm = sections.series(tolnar.arm_impedance(design, frequency, left))
            section.append((tolnar.refer(left_arm, jump), noise.thermal(g, temperature) * np.ones(points)))
        sources.append(section)
    y_collector, y_base = tolnar.collector_end(design, data), tolnar.base_end(design, data)
    densities = (noise.thermal(y_collector, temperature), noise.thermal(y_base, temperature))
    chains = tolnar.core_chains(design, data)
    correlation = noise.terminated_noise(chains, sources, y_collector, y_base, densities)
    product = chains[0]
    for chain in chains[1:]:
        product = product @ chain
    y = noise.terminated_y(product, y_collector, y_base)
    expected = 2 * noise.BOLTZMANN * temperature * (y + np.conj(np.swapaxes(y, 1, 2)))
    scale = np.abs(expected).max()
    assert np.abs(correlation - expected).max() < 1e-9 * scale


def test_noise_figure_of_ideal_cells_at_low_frequency():
    # Short lossless lines: R_TG adds as much noise at the bases as the
    # source does, and R_TD adds 1/G at the output, so F = 2 + 1/|S21|^2.
    frequency = grid()
    design = tolnar.read_design(IDEAL)
    data = ideal_blocks(frequency, gm=50e-3)
    quiet = [blocks.CellBias(1e-12, 1e-15, 1e-9, 1e-9, 300.0)] * 4
    loud = [blocks.CellBias(3.5e-3, 5e-6, 20.0, 7.0, 300.0)] * 4
    figure_quiet = tolnar.noise_figure(design, data, quiet, 300.0)
    figure_loud = tolnar.noise_figure(design, data, loud, 300.0)
    gain = (4 * 50e-3 * 50 / 2) ** 2
    assert 10 * np.log10(figure_quiet[0]) == pytest.approx(10 * np.log10(2 + 1 / gain), abs=0.02)
    assert np.all(figure_loud > figure_quiet)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
@pytest.mark.parametrize("swap", [False, True])
def test_s21_error_picks_the_largest_either_way(swap):
    frequency = np.array([0.5, 1, 5, 10, 20, 22, 30]) * GHZ
    reference = np.full(7, 5.0 + 0j)
    other = reference.copy()
    other[2] *= 10 ** (0.4 / 20)     # 0.4 dB above at 5 GHz
    other[4] *= 10 ** (-0.7 / 20)    # 0.7 dB below at 20 GHz
    other[6] *= 10 ** (3.0 / 20)     # outside the band
    model, transistors = (other, reference) if not swap else (reference, other)
    error, worst = tolnar.largest_difference_db(frequency, model, transistors)
    assert error == pytest.approx(0.7)
    assert worst == 20 * GHZ


def test_s21_error_positive_side_wins_when_larger():
    frequency = np.array([1, 10, 22]) * GHZ
    reference = np.full(3, 5.0 + 0j)
    other = reference * 10 ** (np.array([0.9, -0.2, 0.0]) / 20)
    assert tolnar.largest_difference_db(frequency, other, reference) == pytest.approx((0.9, 1 * GHZ))
    assert tolnar.largest_difference_db(frequency, reference, other) == pytest.approx((0.9, 1 * GHZ))


def test_s21_error_needs_the_whole_band():
    frequency = np.array([1, 10, 20]) * GHZ
    with pytest.raises(ValueError, match="1 to 22 GHz"):
        tolnar.largest_difference_db(frequency, np.ones(3), np.ones(3))


# ------------------------------------------------------------------
# Block data
# ------------------------------------------------------------------
def test_block_folder_round_trip(tmp_path):
    frequency = grid()
    data = ideal_blocks(frequency)
    write_block_folder(tmp_path, data)
    read = blocks.read_blocks(tmp_path)
    assert read.frequency == pytest.approx(frequency)
    assert read.gain_cells == pytest.approx(data.gain_cells, rel=1e-7, abs=1e-18)
    assert read.nr_cell == pytest.approx(data.nr_cell, rel=1e-7, abs=1e-18)


@pytest.mark.parametrize("case, message", [
    (None,                            "no such table"),
    ("model_gain_cells_garbled.dat",  "unreadable number"),
    ("model_gain_cells_short.dat",    "fewer than 100 rows"),
])
def test_bad_gain_cell_table_fails(tmp_path, case, message):
    write_block_folder(tmp_path, ideal_blocks(grid()))
    target = tmp_path / blocks.GAIN_BASE
    target.unlink()
    if case:
        shutil.copyfile(CASES / case, target)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.read_blocks(tmp_path)


def test_non_finite_or_regridded_table_fails(tmp_path):
    frequency = grid()
    data = ideal_blocks(frequency)
    write_block_folder(tmp_path, data)
    path = tmp_path / blocks.NR_TABLES[1]
    write_table(path, frequency, {port: np.full(600, np.nan + 0j) for port in blocks.NR_PORTS})
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.read_blocks(tmp_path)
    write_table(path, frequency * 1.01, {port: np.zeros(600, dtype=complex) for port in blocks.NR_PORTS})
    with pytest.raises(blocks.BlockError, match="frequencies differ"):
        blocks.read_blocks(tmp_path)


def test_cell_bias_from_levels():
    levels = {"rbx": 6.93, "xrb": 0.9, "re": 7.13, "xre": -0.42, "tnom": 27.0}
    for cell in range(1, 5):
        levels.update({f"ic{cell}": 3.4e-3, f"ib{cell}": 5.3e-6, f"gx{cell}": 0.07, f"rise{cell}": 0.0})
    bias = blocks.cell_bias(levels, 27.0)[0]
    assert bias.rb == pytest.approx(6.93 + 1 / 0.07)
    assert bias.re == pytest.approx(7.13)
    levels["rise2"] = 30.0
    hot = blocks.cell_bias(levels, 27.0)[1]
    assert hot.rb == pytest.approx(6.93 * (330.15 / 300.15) ** 0.9 + 1 / 0.07)
    levels["gx3"] = 0.0
    with pytest.raises(blocks.BlockError, match="gain cell 3"):
        blocks.cell_bias(levels, 27.0)


# ------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------
def test_flatten_drops_cells_that_the_netlist_gives(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "cell.sp").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (tmp_path / "spice" / "top.sp").write_text(".include ../spice/cell.sp\n.subckt top a\nx1 a 0 cell\n.ends top\n")
    (tmp_path / "benches" / "models.inc").write_text("* kit\n.lib cornerRES.lib res_typ\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include models.inc\n.include ../spice/top.sp\nx1 in top\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell a b\nc1 a b 1f\n.ends cell\n")
    original = simulate.ROOT
    simulate.ROOT = tmp_path
    try:
        text = simulate.assemble(deck, tmp_path / "header.spice", netlist, {"level": 0.87})
    finally:
        simulate.ROOT = original
    assert text.splitlines()[0] == "title"
    assert ".param level=0.87" in text
    assert ".subckt top a" in text
    assert "r1 a b 1k" not in text
    assert ".lib cornerRES.lib" not in text


@pytest.mark.parametrize("log", [
    "Error: unknown subckt: xdut.xbias vcc 0 iref\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nrun simulation(s) aborted\n",
    "Warning: singular matrix:  check node xdut.vbb\n",
    "Error on line 12 :\n  vb1 b1 0 dc {base1_level}\n  Undefined parameter [base1_level]\n",
])
def test_failure_in_the_log_is_found(log):
    assert simulate.FAILURE.search(log)


def test_clean_log_passes():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "No. of Data Rows : 600\nlevel vbb = 0.86604\nNote: Simulation executed from .control section\n")
    assert not simulate.FAILURE.search(log)


def test_echoed_levels_are_checked():
    names = ["vbb", "vcas"]
    assert simulate.echoed_levels("level vbb = 0.866\nlevel vcas = 2.01\n", names, "log") == \
        {"vbb": 0.866, "vcas": 2.01}
    with pytest.raises(simulate.SimulationError, match="no level printed for vcas"):
        simulate.echoed_levels("level vbb = 0.866\n", names, "log")
    with pytest.raises(simulate.SimulationError, match="not a number"):
        simulate.echoed_levels("level vbb = $&final\nlevel vcas = 2.01\n", names, "log")
    with pytest.raises(simulate.SimulationError, match="printed twice"):
        simulate.echoed_levels("level vbb = 0.8\nlevel vbb = 0.9\nlevel vcas = 2\n", names, "log")


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_fails_on_a_missing_header(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main() == 1
    assert "header.spice: no such file" in capsys.readouterr().err


def test_bench_figures():
    frequency = grid()
    data = ideal_blocks(frequency)
    data.gain_cells[:, :, 0, 1] = -sections.capacitor(frequency, 1e-15)
    model = tolnar.amplifier(tolnar.read_design(IDEAL), data)
    transistors = model.s.copy()
    transistors[:, 1, 0] *= 10 ** (np.where(np.abs(frequency - 12 * GHZ) < 1, -0.25, 0.0) / 20)
    result = bench.figures(model, transistors, np.full(600, 2.0))
    assert result["s21_error_db"] == pytest.approx(0.25)
    assert result["s21_error_ghz"] == pytest.approx(12.0)
    assert result["model_nf_db"] == pytest.approx(10 * math.log10(2.0))
    assert result["s11_error"] == 0
    assert np.isfinite(result["model_k_min"])


@pytest.mark.parametrize("first, second, expected_k", [
    (40.0,  40.0,  4.28125),
    (40.0,  -40.0, -0.71875),
    (-40.0, 40.0,  -0.71875),
])
def test_bench_k_of_resistive_tees(first, second, expected_k):
    # 25 ohm arms around a shunt resistor, k = (2 R11 R22 - R12 R21) / |Z12 Z21|,
    # with the first shunt below 30 GHz and the second above
    frequency = grid()
    ones = np.ones(len(frequency))
    shunt = np.where(frequency < 30 * GHZ, first, second)
    model = sections.network(frequency, sections.t_section(25 * ones, 1 / shunt, 25 * ones))
    result = bench.figures(model, model.s.copy(), np.full(600, 2.0))
    assert result["model_k_min"] == pytest.approx(expected_k)
