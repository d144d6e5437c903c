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
