# ------------------------------------------------------------
# test_datasheet.py  datasheet generator on small runs
# ------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from doc.datasheet import generate, plots
from doc.datasheet.generate import DatasheetError

ROOT = Path(__file__).parent.parent
CASES = Path("tests/cases/datasheet")
CONFIG = CASES / "amp.toml"


@pytest.fixture(autouse=True)
def from_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def make_run(folder, values="values.csv", table="table.md", leave_out=None):
    """A run folder as signoff leaves it, from the case files."""
    files = {"spec/values.csv": values, "spec/table.md": table, "report.json": "report.json"}
    for target, source in files.items():
        if target != leave_out:
            (folder / target).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / source, folder / target)
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    (folder / "netlists" / "core.spice").write_text("")
    (folder / "netlists" / "bias.schematic.spice").write_text("")
    return folder


def lines_of(folder, pending="pending"):
    run = generate.read_run(generate.read_config(CONFIG), folder)
    return {row.name: generate.summarise(row, run, generate.read_pending(CASES / pending)) for row in run.config.rows}


# ============================================================
# least, typical and greatest
# ============================================================
@pytest.mark.parametrize("values", ["values.csv", "values_reversed.csv"])
def test_min_typical_max_in_either_order(tmp_path, values):
    lines = lines_of(make_run(tmp_path / "amp", values))
    gain, match, spread = lines["gain"], lines["match"], lines["spread"]
    assert (gain.low, gain.typical, gain.high) == (10.8, [12.1], 13.9)
    assert (match.low, match.typical, match.high) == (-13.2, [-12.6], -11.6)
    assert (spread.low, spread.typical, spread.high) == (13.0, [], 15.7)


def test_verdicts_and_sources(tmp_path):
    lines = lines_of(make_run(tmp_path / "amp"))
    assert lines["gain"].verdict == "met"
    assert lines["noise"].verdict == "missed (stretch)"
    assert lines["overshoot"].verdict == "missed (pending)"
    assert lines["gain"].source == "extracted core"
    assert lines["spread"].conditions == "3 mismatch samples at tt"


def test_pending_row_prints_not_run(tmp_path):
    lines = lines_of(make_run(tmp_path / "amp"))
    steps = lines["steps"]
    assert steps.verdict == "not run (pending)"
    text = "\n".join(generate.row_table("Rows", [steps]))
    cells = text.split("* - ``steps``")[1].split("\n")
    values = [cell.removeprefix("     -").strip() for cell in cells[3:6]]
    assert values == ["", "not run", ""]
    assert not any(character.isdigit() for cell in values for character in cell)


# ============================================================
# failures
# ============================================================
def test_missing_row_that_is_not_pending_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"amp\.limits\.toml:\d+: row steps has no value"):
        lines_of(make_run(tmp_path / "amp"), pending="pending_without_steps")


@pytest.mark.parametrize("name", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_file_fails(tmp_path, name):
    folder = make_run(tmp_path / "amp", leave_out=name)
    with pytest.raises(DatasheetError, match=f"{name}: no such file"):
        lines_of(folder)


@pytest.mark.parametrize("values, line, words", [
    ("values_garbled.csv", 3, "3 fields where 5"),
    ("values_not_a_number.csv", 4, "'13.9.1' of gain is not a number"),
    ("values_nan.csv", 2, "not finite"),
])
def test_garbled_values_fail_at_their_line(tmp_path, values, line, words):
    with pytest.raises(DatasheetError, match=f"values.csv:{line}: .*{words}"):
        lines_of(make_run(tmp_path / "amp", values))


def test_garbled_status_fails_at_its_line(tmp_path):
    with pytest.raises(DatasheetError, match="table.md:5: status 'passed'"):
        lines_of(make_run(tmp_path / "amp", table="table_garbled.md"))


def test_command_names_the_missing_file_and_exits_non_zero(tmp_path):
    make_run(tmp_path / "amp", leave_out="spec/values.csv")
    done = subprocess.run([sys.executable, "-m", "doc.datasheet.generate", "--config", str(CONFIG),
                           "--runs", str(tmp_path), "--pending", str(CASES / "pending"),
                           "--out", str(tmp_path / "datasheet.rst")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "values.csv: no such file" in done.stderr
    assert not (tmp_path / "datasheet.rst").exists()


# ------------------------------------------------------------------
# Detector transfer levels
# ------------------------------------------------------------------
def test_detector_level_from_folder_name():
    assert plots.source_peak("tt_det_vpk_20m") == pytest.approx(0.02)
    assert plots.source_peak("tt_det_vpk_113m") == pytest.approx(0.113)
    # 40 mV open-circuit peak from 50 ohm is 20 mV on the matched input, 4 uW
    assert plots.incident_dbm(0.04) == pytest.approx(-23.98, abs=0.01)
    assert plots.incident_dbm(0.08) - plots.incident_dbm(0.04) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("name", ["tt_det_vpk_", "tt_det_vpk_2x0m", "tt_det_vpk_-20m", "tt"])
def test_detector_level_garbled_fails(name):
    with pytest.raises(DatasheetError):
        plots.source_peak(name)


# ============================================================
# modes and power-up
# ============================================================
MODES = CASES / "modes"


def modes_run(folder):
    """The modes case as a run folder, and its lines."""
    shutil.copytree(MODES / "run", folder)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "core.spice").write_text("")
    run = generate.read_run(generate.read_config(MODES / "modes.toml"), folder)
    pending = generate.read_pending(MODES / "pending")
    return run, [generate.summarise(row, run, pending) for row in run.config.rows]


def cells_of(lines, first):
    """Cells of the list-table row that starts with the given cell, after that one."""
    text = "\n".join(lines)
    row = text.split(f"   * - {first}\n", 1)[1].split("\n   * - ", 1)[0].split("\n\n", 1)[0]
    return [cell.removeprefix("     -").strip() for cell in row.split("\n")]


def test_modes_table_known_answer(tmp_path):
    run, lines = modes_run(tmp_path / "modes")
    text = generate.modes_part(run, lines)
    assert cells_of(text, "Wideband")[1:4] == ["20.19 mA", "50.32 mW", "95.18 GHz"]
    assert cells_of(text, "Low noise")[1:4] == ["17.01 mA", "42.38 mW", "93.03 GHz"]
    assert cells_of(text, "Standby")[1] == "not run"
    assert cells_of(text, "Test")[1] == "not measured"


def test_mode_bench_not_run_says_so(tmp_path):
    run, lines = modes_run(tmp_path / "modes")
    shutil.rmtree(run.folder / "spec" / "power_low_noise")
    assert cells_of(generate.modes_part(run, lines), "Low noise")[1] == "not run"
    text = " ".join(generate.mode_plot_blocks(run, tmp_path / "img"))
    assert "sparam and sparam_low_noise benches did not run" in text
    assert "figure::" not in text


@pytest.mark.parametrize("log, words", [
    ("power_garbled.log", r"run\.log:3: figure '1\.70x4e\+01' of supply_ma is not a number"),
    ("power_short.log", "printed no supply_ma"),
])
def test_garbled_mode_log_fails(tmp_path, log, words):
    run, lines = modes_run(tmp_path / "modes")
    shutil.copy(MODES / log, run.folder / "spec" / "power_low_noise" / "tt" / "run.log")
    with pytest.raises(DatasheetError, match=words):
        generate.modes_part(run, lines)


def test_sequence_histories_known_answer(tmp_path):
    run, lines = modes_run(tmp_path / "modes")
    text = generate.sequence_part(run, lines, record=tmp_path / "none.rst")
    assert cells_of(text, "order=vcc\\_first") == ["1.47 at slow", "0.6 at slow", "2.6"]
    assert cells_of(text, "order=tee\\_first") == ["1.38 at tt", "0.3 at tt", "3.4"]
    words = " ".join(text)
    assert "``sequence_feed_lv`` has no entry" in words and "not run" in words
    assert "no committed record yet" in words


def test_sequence_history_without_iref_has_no_mission_time(tmp_path):
    folder = tmp_path / "modes"
    run, _ = modes_run(folder)
    with open(folder / "spec" / "values.csv", "a") as values:
        values.write("sequence_vce,tt order=vcc_first iref_on=0,1.25,V,schematic\n")
        values.write("sequence_vce,slow order=vcc_first iref_on=0,1.33,V,schematic\n")
    for corner in ("tt", "slow"):
        point = folder / "spec" / "sequence" / f"{corner}_order_vcc_first_iref_on_0"
        point.mkdir()
        (point / "run.log").write_text("vce_max_v = 1.3\n")
    run = generate.read_run(generate.read_config(MODES / "modes.toml"), folder)
    pending = generate.read_pending(MODES / "pending")
    lines = [generate.summarise(row, run, pending) for row in run.config.rows]
    text = generate.sequence_part(run, lines, record=tmp_path / "none.rst")
    assert cells_of(text, "order=vcc\\_first iref\\_on=0")[0] == "1.33 at slow"
    assert cells_of(text, "order=vcc\\_first iref\\_on=0")[-1] == "none, IREF absent"
    assert cells_of(text, "order=vcc\\_first")[-1] == "2.6"


@pytest.mark.parametrize("setting, absent", [({"iref_on": "0"}, True), ({"iref_on": "1"}, False),
                                             ({"order": "3"}, False)])
def test_iref_absent_reads_the_setting(setting, absent):
    assert generate.iref_absent(setting) is absent


def test_iref_absent_garbled_fails():
    with pytest.raises(DatasheetError, match="iref_on = on is not a number"):
        generate.iref_absent({"iref_on": "on"})


def test_sequence_record_is_cited_by_title(tmp_path):
    run, lines = modes_run(tmp_path / "modes")
    record = tmp_path / "sequence.rst"
    record.write_text(".. banner\n\nPower-up histories\n==================\n\nText.\n")
    assert "`Power-up histories <" in " ".join(generate.sequence_part(run, lines, record=record))
    record.write_text("Text without a title.\n")
    with pytest.raises(DatasheetError, match="sequence.rst: no title"):
        generate.sequence_part(run, lines, record=record)


def test_sequence_point_without_its_folder_fails(tmp_path):
    run, lines = modes_run(tmp_path / "modes")
    shutil.rmtree(run.folder / "spec" / "sequence" / "slow_order_tee_first")
    with pytest.raises(DatasheetError, match="slow_order_tee_first: no run folder"):
        generate.sequence_part(run, lines, record=tmp_path / "none.rst")


def test_iref_rows_over_the_range(tmp_path):
    run, lines = modes_run(tmp_path / "modes")
    text = generate.iref_part(run, lines)
    assert "from 80 to 120 uA" in " ".join(text)
    assert cells_of(text, "``iref_vce``")[2:5] == ["1.4", "1.4 to 1.45", "1.47"]
    assert "``iref_phase_margin`` have no entry" in " ".join(text)


def test_iref_row_off_the_range_fails(tmp_path):
    run, lines = modes_run(tmp_path / "modes")
    line = next(line for line in lines if line.row.name == "iref_vce")
    line.row.sweep = {"iref": ["100u"]}
    with pytest.raises(DatasheetError, match=r"modes\.toml:\d+: iref_vce runs at iref = \['100u'\]"):
        generate.iref_part(run, lines)


def test_rows_that_no_configuration_holds_say_not_run(tmp_path):
    run, lines = modes_run(tmp_path / "modes")
    text = " ".join(generate.rows_part(run, lines, ("standby_vce",), "Standby rows", "The rows are given below."))
    assert "list-table" not in text and "given below" not in text
    assert "``standby_vce`` has no entry in tests/cases/datasheet/modes/modes.toml yet, so it is not run" in text
