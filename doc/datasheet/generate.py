# ------------------------------------------------------------
# generate.py  TOLNAR datasheet from the sign-off runs
# ------------------------------------------------------------
import argparse
import csv
import dataclasses
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from fnmatch import fnmatchcase
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE / "template.rst"
RECORDS = HERE / "records.toml"
CELL_SIZE = HERE / "cell_size.py"
FAILURES = Path("doc/failures.rst")
PENDING = Path("signoff/pending")
RUNS = Path("build/signoff")
OUTPUT = Path("doc/datasheet.rst")
IMAGES = Path("doc/img")
COMMAND = "make datasheet"

# configuration of the whole IP first, then the drawn cells
CONFIGS = ["signoff/tolnar.toml", "signoff/gain_cell.toml", "signoff/nr_cell.toml"]
TYPICAL = "tt"
NETLISTS = ("layout", "schematic", "configured")
STATUS = re.compile(r"^(?P<word>met|missed|measured|not measured)(?: on the schematic)?(?P<stretch> \(stretch\))?$")
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"

# benches whose rows belong to the test-mode and model sections
TEST_BENCHES = ("testmode", "sequencer", "flow")
MODEL_BENCHES = ("model",)

# plots of doc/img, made by doc/datasheet/plots.py from the whole IP's run
PLOTS = [
    ("sparam.png", "S21, S11 and S22 of the whole IP at each corner, with the specification's limits over their bands"),
    ("bandwidth.png", "S21 of the whole IP to 120 GHz with NR enabled and disabled, at tt"),
    ("noise.png", "Noise figure of the whole IP from 1 to 22 GHz at tt, estimated from .noise"),
]
MODEL_PLOT = "model_s21.png"
DETECTOR_PLOT = "detector.png"
DETECTOR_RUNS = Path("build/detector_transfer")

# plots of both NR states, with the benches that each one reads
MODE_PLOTS = [
    ("modes_sparam.png", ("sparam", "sparam_low_noise"), "The S-parameter plot of both modes",
     "S21, S11 and S22 of the whole IP at each corner with NR enabled (wideband) and disabled (low noise)"),
    ("modes_noise.png", ("noise", "noise_low_noise"), "The noise plot of both modes",
     "Noise figure of the whole IP from 1 to 22 GHz at each corner with NR enabled and disabled, estimated "
     "from .noise"),
]

# rows of the modes and power-up sections, which leave the additional rows
LOW_NOISE_ROWS = ("low_noise_s21", "low_noise_s11", "low_noise_s22", "low_noise_k", "low_noise_delta",
                  "low_noise_nf", "low_noise_power")
STANDBY_ROWS = ("standby_current", "standby_vce", "standby_feed_lv", "standby_recovery", "standby_history")
SEQUENCE_ROWS = ("sequence_vce", "sequence_feed_lv", "sequence_nr_vcc_absent")
IREF_ROWS = ("iref_vce", "iref_replica_current", "iref_cell_current_nr", "iref_phase_margin")
IREF_RANGE = ["80u", "120u"]
SEQUENCE_RECORD = Path("doc/sequence.rst")


class DatasheetError(Exception):
    pass


def at(path, line, text):
    return DatasheetError(f"{path}:{line}: {text}" if line else f"{path}: {text}")


# ============================================================
# configurations
# ============================================================
@dataclasses.dataclass
class Row:
    config: str
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    corners: list | None = None
    samples: int = 0
    sweep: dict = dataclasses.field(default_factory=dict)
    locked: bool = False
    path: Path = Path()
    line: int = 0

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "none"

    @property
    def table_name(self):
        return self.about or self.name


@dataclasses.dataclass
class Config:
    name: str
    path: Path
    kind: str
    corners: list
    rows: list
    cells: list


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise at(path, 0, "no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise at(path, 0, f"not TOML ({error})") from None


def spec_lines(path):
    """Line of each [[spec]] entry's name in a TOML file."""
    lines, inside = {}, False
    for number, text in enumerate(Path(path).read_text().splitlines(), start=1):
        stripped = text.strip()
        if stripped.startswith("["):
            inside = stripped == "[[spec]]"
        elif inside and (match := re.match(r'name\s*=\s*"([^"]+)"', stripped)):
            lines[match[1]] = number
    return lines


def rows_of(table, config, path, locked):
    lines = spec_lines(path)
    rows = []
    for entry in table.get("spec", []):
        try:
            rows.append(Row(config=config, name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                            about=entry.get("about", ""), low=entry.get("min"), high=entry.get("max"),
                            stretch=entry.get("stretch", False), corners=entry.get("corners"),
                            samples=entry.get("samples", 0), sweep=entry.get("at", {}), locked=locked,
                            path=Path(path), line=lines.get(entry.get("name"), 0)))
        except KeyError as error:
            raise at(path, lines.get(entry.get("name"), 0), f"a [[spec]] entry has no {error}") from None
    return rows


def read_config(path):
    """Rows in signoff's order: those of included files first, then the configuration's own."""
    path = Path(path)
    table = read_toml(path)
    included = table.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows, corners, kind = [], list(table.get("corner", [])), table.get("kind")
    for name in included:
        part = read_toml(name)
        rows += rows_of(part, path.stem, name, locked=name.endswith(".limits.toml"))
        corners += part.get("corner", [])
        kind = kind or part.get("kind")
    rows += rows_of(table, path.stem, path, locked=False)
    if not corners or not any(corner.get("name") == TYPICAL for corner in corners):
        raise at(path, 0, f"no [[corner]] named {TYPICAL}")
    cells = table.get("library", {}).get("cells", [])
    return Config(name=table.get("name", path.stem), path=path, kind=kind, corners=corners, rows=rows, cells=cells)


def read_pending(path=PENDING):
    """Keys and reasons of the pending list, one row a line."""
    path = Path(path)
    if not path.is_file():
        raise at(path, 0, "no such file")
    pending = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise at(path, number, f"'{parts[0]}' has no reason")
        pending.append((parts[0], parts[1].strip()))
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatchcase(config, parts[0]) and fnmatchcase(row, parts[2]):
            return reason
    return None


# ============================================================
# run folders
# ============================================================
@dataclasses.dataclass
class Value:
    where: str
    corner: str
    sample: int | None
    conditions: dict
    value: float
    netlist: str


@dataclasses.dataclass
class Status:
    word: str
    worst: str
    where: str
    line: int


@dataclasses.dataclass
class Run:
    config: Config
    folder: Path
    command: str
    date: str
    verdict: str
    report: dict
    values: dict
    status: dict
    extracted: list
    schematic: list

    @property
    def label(self):
        return f"``{self.command}`` of {self.date}"


def parse_where(text, corners, path, line):
    words = text.split()
    if not words or words[0] not in corners:
        raise at(path, line, f"'{text}' names no corner of the configuration")
    sample, conditions, index = None, {}, 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
        elif re.fullmatch(r"\w+=\S+", word):
            name, value = word.split("=", 1)
            conditions[name] = value
            index += 1
        else:
            raise at(path, line, f"'{text}' is not CORNER [NAME=VALUE ...] [sample N]")
    return words[0], sample, conditions


def read_values(path, config):
    """values.csv as {row: [Value]}, every line checked against the configuration."""
    path = Path(path)
    if not path.is_file():
        raise at(path, 0, "no such file")
    rows = {row.name: row for row in config.rows}
    corners = {corner["name"] for corner in config.corners}
    values, seen = {}, set()
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise at(path, 1, "the header is not row,where,value,unit,netlist")
        for fields in table:
            line = table.line_num
            if not fields:
                continue
            if len(fields) != 5:
                raise at(path, line, f"{len(fields)} fields where 5 were expected")
            name, where, text, unit, netlist = (field.strip() for field in fields)
            if name not in rows:
                raise at(path, line, f"row '{name}' is in no [[spec]] of {config.path}")
            try:
                number = float(text)
            except ValueError:
                raise at(path, line, f"figure '{text}' of {name} is not a number") from None
            if not math.isfinite(number):
                raise at(path, line, f"figure '{text}' of {name} is not finite")
            if unit != rows[name].unit:
                raise at(path, line, f"unit '{unit}' of {name} differs from '{rows[name].unit}' in {rows[name].path}")
            if netlist not in NETLISTS:
                raise at(path, line, f"netlist '{netlist}' is not one of {', '.join(NETLISTS)}")
            if (name, where) in seen:
                raise at(path, line, f"{name} at '{where}' appears twice")
            seen.add((name, where))
            corner, sample, conditions = parse_where(where, corners, path, line)
            values.setdefault(name, []).append(Value(where, corner, sample, conditions, number, netlist))
    return values


def split_cells(text):
    cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", text.strip())]
    return cells[1:-1] if len(cells) >= 2 and cells[0] == "" and cells[-1] == "" else None


def read_table(path, config):
    """table.md's status, worst value and place of each row, matched to the rows in order."""
    path = Path(path)
    if not path.is_file():
        raise at(path, 0, "no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TABLE_HEADER:
        raise at(path, 1, "the header is not signoff's row table")
    body = [(number, text) for number, text in enumerate(lines[2:], start=3) if text.strip()]
    if len(body) != len(config.rows):
        raise at(path, 0, f"{len(body)} rows where {config.path} has {len(config.rows)}")
    status = {}
    for (number, text), row in zip(body, config.rows):
        cells = split_cells(text)
        if cells is None or len(cells) != 8:
            raise at(path, number, "not a row of eight cells")
        if cells[0] != row.table_name:
            raise at(path, number, f"row '{cells[0]}' where {row.name} was expected")
        match = STATUS.match(cells[7])
        if not match:
            raise at(path, number, f"status '{cells[7]}' is not one that signoff writes")
        status[row.name] = Status(match["word"], cells[2], cells[4], number)
    return status


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise at(path, 0, "no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise at(path, error.lineno, f"not JSON ({error.msg})") from None
    if not isinstance(report, dict) or "verdict" not in report or "name" not in report:
        raise at(path, 0, "no verdict or name")
    return report


def run_date(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def run_command(config, folder):
    command = f"signoff run {config.path.as_posix()}"
    if Path(folder).resolve() != (RUNS / config.name).resolve():
        command += f" --out {Path(folder).as_posix()}"
    return command


def netlists(folder):
    """Cells simulated from their extraction and from their schematic, by the run's netlist files."""
    folder = Path(folder) / "netlists"
    if not folder.is_dir():
        raise at(folder, 0, "no such folder")
    names = sorted(path.name for path in folder.glob("*.spice"))
    schematic = [name.removesuffix(".schematic.spice") for name in names if name.endswith(".schematic.spice")]
    extracted = [name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")]
    return extracted, schematic


def read_run(config, folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise at(folder, 0, f"no run folder; run `signoff run {config.path.as_posix()}` first")
    report = read_report(folder / "report.json")
    if report["name"] != config.name:
        raise at(folder / "report.json", 0, f"a run of {report['name']}, not of {config.name}")
    if report["verdict"] == "PARTIAL":
        raise at(folder / "report.json", 0, "a partial run (--only or --early), which judged only some checks")
    values = read_values(folder / "spec" / "values.csv", config)
    status = read_table(folder / "spec" / "table.md", config)
    extracted, schematic = netlists(folder)
    return Run(config=config, folder=folder, command=run_command(config, folder),
               date=run_date(folder / "report.json"), verdict=report["verdict"], report=report,
               values=values, status=status, extracted=extracted, schematic=schematic)


# ============================================================
# rows
# ============================================================
@dataclasses.dataclass
class Line:
    row: Row
    run: Run
    low: float | None
    typical: list
    high: float | None
    verdict: str
    source: str
    conditions: str
    worst: str
    where: str
    pending: str | None

    @property
    def missed(self):
        return self.verdict.startswith("missed")


def source_of(row, run, values):
    if row.bench in MODEL_BENCHES:
        return "model against extracted core"
    if not values:
        return ""
    kinds = {value.netlist for value in values}
    if kinds == {"layout"}:
        return "extracted cell"
    if kinds == {"schematic"}:
        return "extracted core" if run.extracted else "schematic"
    if kinds == {"configured"}:
        return "configured netlist"
    return " and ".join(sorted(kinds))


def conditions_of(row):
    words = []
    if row.samples:
        words.append(f"{row.samples} mismatch samples at {TYPICAL}")
    elif row.corners:
        words.append(", ".join(row.corners) + " only")
    else:
        words.append("every corner")
    for name, value in row.sweep.items():
        shown = ", ".join(f"{item:g}" if isinstance(item, (int, float)) else str(item)
                          for item in (value if isinstance(value, list) else [value]))
        words.append({"vdd": f"VCC {shown} V", "temp": f"{shown} C"}.get(name, f"{name} = {shown}"))
    return ", ".join(words)


def summarise(row, run, pending):
    """Least, typical and greatest value of one row, and its verdict."""
    values = run.values.get(row.name, [])
    reason = pending_reason(pending, run.config.name, row.name)
    status = run.status[row.name]
    table = run.folder / "spec" / "table.md"
    if not values:
        if status.word != "not measured":
            raise at(table, status.line, f"{row.name} is '{status.word}' but has no value in values.csv")
        if reason is None:
            raise at(row.path, row.line, f"row {row.name} has no value in {run.folder / 'spec' / 'values.csv'} "
                                         "and is not in the pending list")
        return Line(row, run, None, [], None, "not run (pending)", source_of(row, run, values),
                    conditions_of(row), "", "", reason)

    if status.word == "not measured":
        raise at(table, status.line, f"{row.name} is 'not measured' but has values in values.csv")
    numbers = [value.value for value in values]
    typical = [value.value for value in values if value.corner == TYPICAL and value.sample is None]
    verdict = status.word
    if row.stretch:
        verdict += " (stretch)"
    elif status.word == "missed" and reason is not None:
        verdict += " (pending)"
    return Line(row, run, min(numbers), typical, max(numbers), verdict, source_of(row, run, values),
                conditions_of(row), status.worst, status.where, reason)


def section_of(line):
    if line.row.bench in TEST_BENCHES:
        return "test"
    if line.row.bench in MODEL_BENCHES:
        return "model"
    if line.run.config.kind == "analog":
        return "cells"
    for section, names in (("low_noise", LOW_NOISE_ROWS), ("standby", STANDBY_ROWS),
                           ("sequence", SEQUENCE_ROWS), ("iref", IREF_ROWS)):
        if line.row.name in names:
            return section
    if line.row.stretch:
        return "stretch"
    return "binding" if line.row.locked else "own"


# ============================================================
# text
# ============================================================
def plain(text):
    return re.sub(r"([\\*|`_])", r"\\\1", text)


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def paragraph(text):
    return textwrap.wrap(text, width=76, break_long_words=False, break_on_hyphens=False) + [""]


def number(value):
    return "" if value is None else f"{value:.4g}"


def worst_text(line):
    try:
        return f"{number(float(line.worst))} {line.row.unit}".strip()
    except ValueError:
        raise at(line.run.folder / "spec" / "table.md", line.run.status[line.row.name].line,
                 f"worst figure '{line.worst}' of {line.row.name} is not a number") from None


def typical_text(line):
    if line.verdict.startswith("not run"):
        return "not run"
    if not line.typical:
        return ""
    if len(line.typical) == 1:
        return number(line.typical[0])
    return f"{number(min(line.typical))} to {number(max(line.typical))}"


def parameter(row):
    """The row's description up to its first full stop, colon or semicolon."""
    text = re.split(r"\. |: |; ", row.about or row.name, maxsplit=1)[0]
    text = plain(text[:1].upper() + text[1:])
    return "\\" + text if text.startswith("-") else text


def table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return lines + [""]


def unit_text(unit):
    # A lone % on its line reads to docutils as a section adornment.
    return "\\" + unit if re.fullmatch(r"[^\w\s]+", unit) else unit


def row_table(title, lines):
    header = ["Row", "Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Verdict", "Source"]
    body = [[f"``{line.row.name}``", parameter(line.row), line.conditions, number(line.low), typical_text(line),
             number(line.high), unit_text(line.row.unit), line.row.limit, line.verdict, line.source] for line in lines]
    return table(title, header, body, [12, 26, 12, 6, 6, 6, 5, 9, 9, 9])


def failure_sections(path=FAILURES):
    path = Path(path)
    if not path.is_file():
        raise at(path, 0, "no such file")
    return {int(match[1]): match[2].strip()
            for match in re.finditer(r"^(\d+)\. (.+)$", path.read_text(), re.MULTILINE)}


def records(path=RECORDS, failures=FAILURES):
    """Rows that are missed, and the sections of Design failures that record their attempts."""
    table = read_toml(path)
    sections = failure_sections(failures)
    for row, numbers in table.items():
        for section in numbers:
            if section not in sections:
                raise at(path, 0, f"{row} names section {section}, which {failures} does not have")
    return {row: [(section, sections[section]) for section in numbers] for row, numbers in table.items()}


def record_text(line, known):
    sections = known.get(line.row.name)
    if sections:
        listed = listing(f"{section} ({plain(title)})" for section, title in sections)
        word = "sections" if len(sections) > 1 else "section"
        return f"`Design failures <failures.rst>`__, {word} {listed}"
    if line.pending:
        return f"Pending: {plain(line.pending)}"
    return "none"


def unmet_table(lines, known):
    header = ["Row", "Configuration", "Limit", "Worst", "At", "Typ", "Verdict", "Record"]
    body = [[f"``{line.row.name}``", line.run.config.name, f"{line.row.limit} {line.row.unit}".strip(),
             worst_text(line), line.where, typical_text(line), line.verdict, record_text(line, known)]
            for line in lines]
    return table("Unmet rows", header, body, [14, 10, 12, 10, 12, 8, 10, 24])


def runs_table(runs):
    body = [[run.config.name, f"``{run.command}``", run.date, run.verdict] for run in runs]
    return table("Sign-off runs", ["Configuration", "Command", "Date", "Verdict"], body, [16, 50, 20, 14])


def blocks_text(run):
    if not run.extracted:
        return paragraph(f"In {run.label} every block is simulated from its schematic.")
    text = f"In {run.label} the cells {plain(listing(run.extracted))} are extracted from their layouts"
    if run.schematic:
        text += f", and {plain(listing(run.schematic))} are simulated from their schematics"
    return paragraph(text + ".")


def corner_table(config):
    body = []
    for corner in config.corners:
        params = corner.get("params", {})
        passives = "/".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))
        body.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g}",
                     f"{params['vdd_d']:g}" if "vdd_d" in params else "", f"{corner['temp']:g}", passives])
    return table("Corners", ["Corner", "Process", "VCC (V)", "VDD (V)", "Temperature (C)", "Resistors/capacitors/HBTs"],
                 body, [16, 12, 12, 12, 18, 30])


def ranges_text(config):
    corners = config.corners
    vcc = [corner["vdd"] for corner in corners]
    vdd = [corner.get("params", {}).get("vdd_d") for corner in corners]
    temp = [corner["temp"] for corner in corners]
    text = f"TOLNAR is specified for VCC from {min(vcc):g} to {max(vcc):g} V"
    if None not in vdd:
        text += f", VDD from {min(vdd):g} to {max(vdd):g} V"
    return text + f" and temperatures from {min(temp):g} to {max(temp):g} C."


# ============================================================
# modes and power-up
# ============================================================
SEQUENCE_HEADERS = {
    "sequence_vce": "Largest HBT Vce",
    "sequence_feed_lv": "Largest feed MOS voltage",
    "sequence_nr_vcc_absent": "NR current with VCC absent",
}


def point_folder(run, bench, where):
    return run.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def printed(run, bench, name, where=TYPICAL):
    """A figure that a bench printed beside its rows, or None where the bench did not run."""
    folder = point_folder(run, bench, where)
    if not folder.is_dir():
        return None
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for number, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            if match := re.match(rf"{re.escape(name)}\s*=\s*(\S*)", text):
                try:
                    value = float(match[1])
                except ValueError:
                    raise at(path, number, f"figure '{match[1]}' of {name} is not a number") from None
                if not math.isfinite(value):
                    raise at(path, number, f"figure '{match[1]}' of {name} is not finite")
                return value
    raise at(folder, 0, f"the {bench} bench printed no {name} in run.log or post.log")


def printed_text(run, bench, name, unit):
    value = printed(run, bench, name)
    return "not run" if value is None else f"{number(value)} {unit}"


def worst_of(line):
    return line.high if line.row.high is not None else line.low


def row_text(lines, name, worst=False):
    """A row's value at typical, or its worst over the corners."""
    line = lines.get(name)
    if line is None or line.verdict.startswith("not run"):
        return "not run"
    if worst:
        value = worst_of(line)
    elif len(line.typical) == 1:
        value = line.typical[0]
    else:
        raise at(line.row.path, line.row.line, f"{name} has {len(line.typical)} values at {TYPICAL} where one "
                                               "was expected")
    return f"{number(value)} {line.row.unit}".strip()


def row_names(names):
    return listing(f"``{name}``" for name in names)


def absent_text(run, lines, names):
    """A sentence on the rows that the configuration does not hold yet."""
    known = {line.row.name for line in lines}
    absent = [name for name in names if name not in known]
    if not absent:
        return []
    noun, verb = ("The row", "has") if len(absent) == 1 else ("The rows", "have")
    return paragraph(f"{noun} {row_names(absent)} {verb} no entry in {run.config.path.as_posix()} yet, so "
                     f"{'it is' if len(absent) == 1 else 'they are'} not run.")


def modes_table(run, lines):
    rows = {line.row.name: line for line in lines}
    body = [
        ["Wideband", "NR_EN high, TMODE low, IREF 100 uA", printed_text(run, "power", "supply_ma", "mA"),
         row_text(rows, "power"), printed_text(run, "bandwidth", "edge_on_ghz", "GHz"),
         "the binding rows (section 4.1)"],
        ["Low noise", "NR_EN low, TMODE low, IREF 100 uA", printed_text(run, "power_low_noise", "supply_ma", "mA"),
         row_text(rows, "low_noise_power"), printed_text(run, "bandwidth", "edge_off_ghz", "GHz"),
         f"{row_names(LOW_NOISE_ROWS)} (section 5.1)"],
        ["Standby", "IREF at 0, TMODE low. NR is forced off without IREF, whatever NR_EN says",
         row_text(rows, "standby_current", worst=True), "", "", f"{row_names(STANDBY_ROWS)} (section 5.2)"],
        ["Test", "TMODE high, TCK running", "not measured", "", "", "``test_mode`` and ``test_steps`` (section 7)"],
    ]
    header = ["Mode", "Pins", "Supply current", "Power", "Bandwidth (-3 dB)", "Rows"]
    return table("Modes", header, body, [10, 24, 12, 10, 10, 34])


def modes_part(run, lines):
    text = paragraph(f"The modes are listed below with their pins and figures from {run.label}. Supply current "
                     f"and power are taken at {TYPICAL} and include IREF, and the -3 dB edges come from the "
                     f"bandwidth bench at {TYPICAL}. The standby current is the largest over the corners. No "
                     "bench measures the supply current in test mode, and power and bandwidth are given for the "
                     "mission modes only.")
    return text + modes_table(run, lines)


def rows_part(run, lines, names, title, intro, lead=""):
    present = [line for line in lines if line.row.name in names]
    words = " ".join(word for word in [lead, intro + not_run_text(present) if present else ""] if word)
    text = paragraph(words) if words else []
    if present:
        text += row_table(title, present)
    return text + absent_text(run, lines, names)


def mode_plot_blocks(run, images):
    core = "extracted core" if run.extracted else "schematic"
    made = (run.folder / "report.json").stat().st_mtime
    lines = []
    for name, benches, subject, caption in MODE_PLOTS:
        missing = [bench for bench in benches if not (run.folder / "spec" / bench).is_dir()]
        if missing:
            noun = "bench" if len(missing) == 1 else "benches"
            lines += paragraph(f"{subject} is not shown, because the {listing(missing)} {noun} did not run in "
                               f"{run.label}.")
            continue
        path = Path(images) / name
        if not path.is_file():
            raise at(path, 0, "no such plot; run `python3 -m doc.datasheet.plots` first")
        if path.stat().st_mtime < made:
            raise at(path, 0, f"older than the run in {run.folder}; run `python3 -m doc.datasheet.plots` again")
        lines += figure(f"img/{name}", f"{plain(caption)} ({core}, {run.label}).", plain(caption))
    return lines


def histories(run, lines):
    """Worst value of each sequence row and the points that gave it, for each history that the bench ran."""
    found = {}
    for line in lines:
        for value in run.values.get(line.row.name, []):
            history = " ".join(f"{name}={setting}" for name, setting in value.conditions.items())
            entry = found.setdefault(history, {"points": [], "rows": {}, "conditions": value.conditions})
            if value.where not in entry["points"]:
                entry["points"].append(value.where)
            entry["rows"].setdefault(line.row.name, []).append(value)
    return found


def iref_absent(conditions):
    """True for a history run with IREF off, which never reaches mission mode."""
    setting = conditions.get("iref_on")
    if setting is None:
        return False
    try:
        return float(setting) == 0
    except ValueError:
        raise DatasheetError(f"iref_on = {setting} is not a number") from None


def sequence_table(run, lines):
    header = ["History"] + [f"{SEQUENCE_HEADERS[line.row.name]} ({line.row.unit})".replace(" ()", "")
                            for line in lines] + ["Mission mode after (us)"]
    body = []
    for history, entry in histories(run, lines).items():
        cells = [plain(history) or "every history of one run"]
        for line in lines:
            values = entry["rows"].get(line.row.name)
            if not values:
                cells.append("not run")
                continue
            pick = max if line.row.high is not None else min
            worst = pick(values, key=lambda value: value.value)
            cells.append(f"{number(worst.value)} at {worst.corner}")
        if iref_absent(entry["conditions"]):
            cells.append("none, IREF absent")
            body.append(cells)
            continue
        times, bench = [], lines[0].row.bench
        for where in entry["points"]:
            time = printed(run, bench, "mission_us", where)
            if time is None:
                raise at(point_folder(run, bench, where), 0, "no run folder for a point that values.csv holds")
            times.append(time)
        cells.append(number(max(times)))
        body.append(cells)
    widths = [24] + [18] * len(lines) + [14]
    return table("Supply histories", header, body, widths)


def record_title(path):
    lines = Path(path).read_text().splitlines()
    for first, second in zip(lines, lines[1:]):
        if first.strip() and not first.startswith("..") and re.fullmatch(r"([=\-~])\1+", second.strip()):
            return first.strip()
    raise at(path, 0, "no title")


def sequence_part(run, lines, record=SEQUENCE_RECORD):
    present = [line for line in lines if line.row.name in SEQUENCE_ROWS]
    measured = [line for line in present if run.values.get(line.row.name)]
    if measured:
        text = paragraph(f"The supply histories that the sequence bench ran in {run.label} are listed below, each "
                         "with the worst figures over the corners and the time from the last supply until the "
                         "IP is in mission mode, the longest over the corners.")
        text += sequence_table(run, present)
    else:
        text = paragraph(f"The sequence bench is not run in {run.label}, so no supply order is characterised "
                         "here.")
    text += absent_text(run, lines, SEQUENCE_ROWS)
    record = Path(record)
    if record.is_file():
        target = os.path.relpath(record, OUTPUT.parent)
        text += paragraph(f"The histories that CI does not run are recorded in `{plain(record_title(record))} "
                          f"<{target}>`__.")
    else:
        text += paragraph("The histories that CI does not run have no committed record yet, so none of them is "
                          "characterised here.")
    return text


def iref_part(run, lines):
    present = [line for line in lines if line.row.name in IREF_ROWS]
    for line in present:
        sweep = line.row.sweep.get("iref")
        if sweep != IREF_RANGE:
            raise at(line.row.path, line.row.line, f"{line.row.name} runs at iref = {sweep}, not at both ends of "
                                                   f"IREF's range ({', '.join(IREF_RANGE)})")
    span = " to ".join(value.removesuffix("u") for value in IREF_RANGE)
    return rows_part(run, lines, IREF_ROWS, "Rows over the IREF range",
                     f"The rows below judge the bias at both ends of that range, from {run.label}.",
                     lead=f"IREF may take any value from {span} uA.")


# ============================================================
# layout
# ============================================================
def cell_sizes(runs, python=None):
    """Width and height of each drawn cell, read from the GDS that its run judged."""
    python = python or os.environ.get("PYTHON_EXE")
    if not python:
        raise DatasheetError("PYTHON_EXE is not set: a Python with klayout.db reads the drawn cells' size")
    sizes = {}
    for run in runs:
        for cell in run.config.cells:
            gds = run.folder / "cells" / cell / "flat.gds"
            if not gds.is_file():
                raise at(gds, 0, "no such file")
            done = subprocess.run([python, str(CELL_SIZE), str(gds)], capture_output=True, text=True)
            try:
                width, height = (float(word) for word in done.stdout.split())
            except ValueError:
                raise at(gds, 0, f"no size read ({done.stderr.strip() or done.stdout.strip()})") from None
            if done.returncode != 0:
                raise at(gds, 0, f"{CELL_SIZE.name} exited with {done.returncode}")
            sizes[cell] = (width, height)
    return sizes


def check_item(report, check, name):
    items = report.get("checks", {}).get(check, {}).get("items", [])
    item = next((item for item in items if item.get("name") == name), None)
    if item is None:
        return "not run"
    text = plain(item.get("text", ""))
    return text if item.get("status") == "pass" else f"{item.get('status')}: {text}"


def layout_table(runs, sizes):
    body = []
    for run in runs:
        for cell in run.config.cells:
            width, height = sizes[cell]
            area = run.report.get("figures", {}).get(f"{cell}.area_um2")
            wiring = run.report.get("figures", {}).get(f"{cell}.wiring_fF")
            body.append([cell, f"{width:.1f}", f"{height:.1f}", number(area), number(wiring),
                         check_item(run.report, "drc", cell), check_item(run.report, "lvs", cell)])
    return table("Drawn cells", ["Cell", "Width (um)", "Height (um)", "Area (um2)", "Wiring (fF)", "DRC", "LVS"],
                 body, [12, 10, 10, 10, 10, 24, 24])


# ============================================================
# document
# ============================================================
def figure(path, caption, alt):
    return [f".. figure:: {path}", f"   :alt: {alt}", ""] + ["   " + line for line in paragraph(caption)[:-1]] + [""]


def plot_blocks(run, images, detector_runs):
    """Figures of the plots, each checked to be newer than the run that it shows."""
    core = "extracted core" if run.extracted else "schematic"
    lines = paragraph(f"The plots below are drawn from the run folders of {run.label}, on the {core}.")
    made = (run.folder / "report.json").stat().st_mtime
    for name, caption in PLOTS:
        path = Path(images) / name
        if not path.is_file():
            raise at(path, 0, "no such plot; run `python3 -m doc.datasheet.plots` first")
        if path.stat().st_mtime < made:
            raise at(path, 0, f"older than the run in {run.folder}; run `python3 -m doc.datasheet.plots` again")
        lines += figure(f"img/{name}", f"{plain(caption)} ({core}, {run.label}).", plain(caption))

    # the detector's levels come from a run of their own
    levels = sorted(Path(detector_runs).glob("spec/detector/*/run.sp"))
    path = Path(images) / DETECTOR_PLOT
    if not levels:
        raise at(Path(detector_runs), 0, "no detector runs; run `make detector-transfer` first")
    if not path.is_file() or path.stat().st_mtime < levels[-1].stat().st_mtime:
        raise at(path, 0, "missing or older than the detector runs; run `python3 -m doc.datasheet.plots` again")
    caption = "DET shift against the power incident at RFIN at 10 GHz and tt"
    lines += figure(f"img/{DETECTOR_PLOT}", f"{caption} (extracted core, ``make detector-transfer`` of "
                    f"{run_date(levels[0])}, {len(levels)} levels).", caption)
    return lines


def model_block(lines, images, label):
    text = []
    if lines:
        text += paragraph(f"The model's row from {label} is given below." + not_run_text(lines))
        text += row_table("Model", lines)
    path = Path(images) / MODEL_PLOT
    if path.is_file():
        text += figure(f"img/{MODEL_PLOT}", "S21 of the model against the extracted core at each corner (``make model``).",
                       "model S21 against the extracted core")
    else:
        text += paragraph(f"The model's plot ``doc/img/{MODEL_PLOT}`` is made by ``make model`` and is not made yet.")
    return text


def not_run_text(lines):
    return " A row marked not run has no testbench yet." if any(line.verdict.startswith("not run") for line in lines) else ""


def block(lines):
    return "\n".join(lines)


def render(runs, pending, known, sizes, images=IMAGES, template=TEMPLATE, detector_runs=DETECTOR_RUNS,
           record=SEQUENCE_RECORD):
    main = runs[0]
    lines = [summarise(row, run, pending) for run in runs for row in run.config.rows]
    main_lines = [line for line in lines if line.run is main]
    sections = {}
    for line in lines:
        sections.setdefault(section_of(line), []).append(line)
    cell_runs = [run for run in runs if run.config.kind == "analog"]
    cell_labels = " and ".join(run.label for run in cell_runs)
    unmet = [line for line in lines if line.missed]

    parts = {
        "ranges": "\n".join(paragraph(ranges_text(main.config))[:-1]),
        "corners": block(corner_table(main.config)),
        "runs": block(paragraph("The runs are listed below with their verdicts.") + runs_table(runs)
                      + blocks_text(main)),
        "binding": block(paragraph(f"The specification's binding rows from {main.label} are given below.")
                         + row_table("Binding rows", sections.get("binding", []))),
        "own": block(paragraph(f"The rows below are the project's own, beyond the specification's, from "
                               f"{main.label}.") + row_table("Additional rows", sections.get("own", []))),
        "stretch": block(paragraph(f"The stretch rows from {main.label} are given below.")
                         + row_table("Stretch rows", sections.get("stretch", []))),
        "cells": block(paragraph(f"The drawn cells' rows from {cell_labels} are given below.")
                       + row_table("Drawn cells' rows", sections.get("cells", []))),
        "unmet": block(paragraph("The missed rows are listed below, each with its worst figure and the record "
                                 "of the attempts on it.") + unmet_table(unmet, known)
                       if unmet else paragraph("Every measured row is met.")),
        "plots": block(plot_blocks(main, images, detector_runs)),
        "test": block(paragraph(f"The test-mode and sequencer rows from {main.label} are given below."
                                + not_run_text(sections.get("test", [])))
                      + row_table("Test-mode rows", sections.get("test", []))),
        "layout": block(paragraph(f"The drawn cells' size and checks from {cell_labels} are given below. Width "
                                  "and height are those of the cell's bounding box in the GDS that the run "
                                  "judged.") + layout_table(cell_runs, sizes)),
        "model": block(model_block(sections.get("model", []), images, main.label)),
        "modes": block(modes_part(main, main_lines)),
        "low_noise": block(rows_part(main, main_lines, LOW_NOISE_ROWS, "Low-noise mode rows",
                                     f"The low-noise mode's rows from {main.label} are given below.")),
        "standby": block(rows_part(main, main_lines, STANDBY_ROWS, "Standby rows",
                                   f"The standby rows from {main.label} are given below.")),
        "mode_plots": block(mode_plot_blocks(main, images)),
        "sequence": block(sequence_part(main, main_lines, record)),
        "iref": block(iref_part(main, main_lines)),
    }
    text = Path(template).read_text()
    body = text.split("\n\n", 1)[1] if text.startswith("..") else text
    try:
        body = Template(body).substitute(parts)
    except (KeyError, ValueError) as error:
        raise at(template, 0, f"placeholder {error} has no text") from None
    header = [
        ".. ------------------------------------------------------------",
        ".. datasheet.rst  TOLNAR datasheet",
        ".. ------------------------------------------------------------",
        f".. Generated by `{COMMAND}` (python3 -m doc.datasheet.generate) from",
        ".. doc/datasheet/template.rst and the sign-off runs. Do not edit.",
        "",
    ]
    return "\n".join(header) + "\n" + body


# ============================================================
# command
# ============================================================
def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the datasheet from the sign-off runs")
    parser.add_argument("--config", action="append", help="configurations, the whole IP's first (default: signoff's three)")
    parser.add_argument("--runs", default=str(RUNS), help="folder that holds one run folder for each configuration")
    parser.add_argument("--pending", default=str(PENDING), help="pending list")
    parser.add_argument("--images", default=str(IMAGES), help="folder of the plots")
    parser.add_argument("--out", default=str(OUTPUT), help="datasheet to write")
    parser.add_argument("--detector", default=str(DETECTOR_RUNS), help="signoff sim folder of make detector-transfer")
    options = parser.parse_args(arguments)
    try:
        configs = [read_config(path) for path in options.config or CONFIGS]
        runs = [read_run(config, Path(options.runs) / config.name) for config in configs]
        pending = read_pending(options.pending)
        sizes = cell_sizes([run for run in runs if run.config.kind == "analog"])
        text = render(runs, pending, records(), sizes, options.images, detector_runs=options.detector)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"{options.out}: from {', '.join(run.command for run in runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
