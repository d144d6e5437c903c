# ------------------------------------------------------------------
# test_density.py  tests of the own current-density check
# ------------------------------------------------------------------
import importlib.util
import os
import subprocess
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "density.py"

spec = importlib.util.spec_from_file_location("density", SCRIPT)
density = importlib.util.module_from_spec(spec)
spec.loader.exec_module(density)


# ------------------------------------------------------------------
# Test layout
# ------------------------------------------------------------------
# Cell "sample" in um: a 2 um Metal1 strap, a 0.3 um Metal1 strap, three
# Metal2 fingers 0.4 um wide and five Via1 cuts.
WRITER = textwrap.dedent("""
    import sys
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sample")
    metal1 = layout.layer(8, 0)
    metal2 = layout.layer(10, 0)
    via1 = layout.layer(19, 0)
    cell.shapes(metal1).insert(db.DBox(0, 0, 10, 2))
    cell.shapes(metal1).insert(db.DBox(0, 5, 10, 5.3))
    for finger in range(3):
        cell.shapes(metal2).insert(db.DBox(finger * 1.0, 10, finger * 1.0 + 0.4, 14))
    for cut in range(5):
        cell.shapes(via1).insert(db.DBox(20 + cut * 0.41, 0, 20.19 + cut * 0.41, 0.19))
    layout.write(sys.argv[1])
""")


def python_exe():
    """$PYTHON_EXE with klayout, or a failed test: these tests never skip."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set, so the GDS tests cannot run")
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{exe} has no klayout module: {probe.stderr.strip()}")
    return exe


@pytest.fixture
def gds(tmp_path):
    path = tmp_path / "sample.gds"
    subprocess.run([python_exe(), "-c", WRITER, str(path)], check=True)
    return path


def table(tmp_path, body, name="table.toml"):
    path = tmp_path / name
    path.write_text(f'layout = "{tmp_path}/{{cell}}.gds"\n' + textwrap.dedent(body))
    return path


def check(table_path, *extra):
    run = subprocess.run([python_exe(), str(SCRIPT), "--table", str(table_path), *extra],
                         capture_output=True, text=True, cwd=ROOT)
    return run.returncode, run.stdout + run.stderr


def wide(current, name="wide"):
    return f"""
    [[path]]
    cell    = "sample"
    name    = "{name}"
    layer   = "Metal1"
    cut     = [5.0, -1.0, 5.0, 3.0]
    current = {current}
    why     = "test"
    """


# ------------------------------------------------------------------
# Rules arithmetic, no klayout
# ------------------------------------------------------------------
def test_wide_metal_scales_with_width():
    assert density.wire_allowed("Metal1", 2.0) == pytest.approx(2.0)
    assert density.wire_allowed("Metal3", 1.5) == pytest.approx(3.0)
    assert density.wire_allowed("TopMetal1", 2.0) == pytest.approx(30.0)
    assert density.wire_allowed("TopMetal2", 2.0) == pytest.approx(32.0)


def test_narrow_metal_has_a_fixed_limit():
    assert density.wire_allowed("Metal1", 0.16) == pytest.approx(0.36)
    assert density.wire_allowed("Metal1", 0.30) == pytest.approx(0.36)
    assert density.wire_allowed("Metal2", 0.25) == pytest.approx(0.6)
    assert density.wire_allowed("Metal1", 0.10) == 0.0


def test_vias_count():
    assert density.cut_allowed("Via1", 4) == pytest.approx(1.6)
    assert density.cut_allowed("TopVia1", 3) == pytest.approx(4.2)
    assert density.cut_allowed("Cont", 2) == pytest.approx(0.6)


def test_unknown_layer_is_refused():
    with pytest.raises(density.TableError):
        density.wire_allowed("Metal9", 1.0)


def test_worst_path_whatever_the_order():
    def verdict(name, current, allowed):
        route = density.Route(cell="sample", name=name, layers=["Metal1"], current=current,
                              why="test", cut=(0, 0, 0, 1))
        return density.Verdict(route, allowed, "test")

    verdicts = [verdict("light", 1.0, 4.0), verdict("heavy", 3.0, 2.0), verdict("middle", 2.1, 2.0)]
    for order in (verdicts, verdicts[::-1], verdicts[1:] + verdicts[:1]):
        line = density.summary(order)
        assert "FAIL 2 of 3 paths fail" in line
        assert "worst sample heavy at 150%" in line


# ------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------
def test_two_micron_strap_passes_1p9_ma(tmp_path, gds):
    code, output = check(table(tmp_path, wide(1.9)))
    assert code == 0, output
    assert "density: PASS 0 of 1 paths fail" in output


def test_two_micron_strap_fails_2p1_ma(tmp_path, gds):
    code, output = check(table(tmp_path, wide(2.1)))
    assert code == 1, output
    assert "density: FAIL sample wide: 2.10 mA on 2.00 um of Metal1 allows 2.00 mA" in output


def test_narrow_strap(tmp_path, gds):
    body = """
    [[path]]
    cell    = "sample"
    name    = "narrow"
    layer   = "Metal1"
    cut     = [5.0, 4.0, 5.0, 6.0]
    current = {}
    why     = "test"
    """
    assert check(table(tmp_path, body.format(0.35)))[0] == 0
    code, output = check(table(tmp_path, body.format(0.4)))
    assert code == 1
    assert "0.40 mA on 0.30 um of Metal1 allows 0.36 mA" in output


def test_via_count(tmp_path, gds):
    body = """
    [[path]]
    cell    = "sample"
    name    = "vias"
    layer   = "Via1"
    region  = [19.5, -0.5, 23.0, 0.5]
    current = {}
    why     = "test"
    """
    assert check(table(tmp_path, body.format(2.0)))[0] == 0
    code, output = check(table(tmp_path, body.format(2.1)))
    assert code == 1
    assert "2.10 mA on 5 Via1 allows 2.00 mA" in output


def test_fingers(tmp_path, gds):
    body = """
    [[path]]
    cell    = "sample"
    name    = "fingers"
    layer   = "Metal2"
    cut     = [-1.0, 12.0, 3.0, 12.0]
    current = {current}
    pieces  = {pieces}
    why     = "test"
    """
    assert check(table(tmp_path, body.format(current=1.8, pieces=3)))[0] == 0
    code, output = check(table(tmp_path, body.format(current=2.5, pieces=3)))
    assert code == 1
    assert "0.83 mA on 0.40 um of Metal2 allows 0.80 mA" in output
    code, output = check(table(tmp_path, body.format(current=1.8, pieces=4)))
    assert code == 1
    assert "crosses 3 pieces, not the 4 listed" in output


def test_worst_path_in_the_run(tmp_path, gds):
    paths = [wide(1.0, "light"), wide(3.0, "heavy"), wide(2.5, "middle")]
    for order in (paths, paths[::-1]):
        code, output = check(table(tmp_path, "".join(order)))
        assert code == 1
        assert "worst sample heavy at 150%" in output.splitlines()[-1]


# ------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------
def test_missing_gds(tmp_path):
    python_exe()
    code, output = check(table(tmp_path, wide(1.0)))
    assert code == 2
    assert "density: ERROR no GDS" in output


def test_missing_cell(tmp_path, gds):
    code, output = check(table(tmp_path, wide(1.0).replace('"sample"', '"other"')),
                         "--layout", str(gds))
    assert code == 2
    assert "holds no cell other" in output


def test_unknown_layer(tmp_path, gds):
    code, output = check(table(tmp_path, wide(1.0).replace('"Metal1"', '"Metal9"')))
    assert code == 2
    assert "unknown layer Metal9" in output


def test_garbled_table(tmp_path, gds):
    garbled = table(tmp_path, wide(1.0).replace("current = 1.0", "current = [1.0"))
    code, output = check(garbled)
    assert code == 2
    assert "is not TOML" in output

    code, output = check(table(tmp_path, wide(1.0).replace("current = 1.0\n", "")))
    assert code == 2
    assert "garbled" in output


def test_missing_table(tmp_path):
    python_exe()
    code, output = check(tmp_path / "absent.toml")
    assert code == 2
    assert "no table" in output
