#!/usr/bin/env python3
# ------------------------------------------------------------
# run.py  crossing corners of every block, outside CI
# ------------------------------------------------------------
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "crossings" / "corners.toml"

# configuration, benches (None: every bench of the block's own configuration)
PLAN = [
    ("crossings/tolnar_crossings.toml",    ["sparam", "dc", "ripple", "vbb_step", "startup", "toggle", "detector", "power", "testmode"]),
    ("crossings/gain_cell_crossings.toml", None),
    ("crossings/nr_cell_crossings.toml",   None),
]

# Cell configurations appear as the cells are drawn, so a missing one is
# recorded as not drawn. The amplifier's own must be there.
REQUIRED = {"crossings/tolnar_crossings.toml"}

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<rest>.*)$")
FIGURE = re.compile(r"^\w+=\S+$")
SHORTENED = re.compile(r"^(?P<last>\w+=\S+) and (?P<more>\d+) more$")
PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$", re.MULTILINE)
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>.*)$")
KNOWN = re.compile(r"^(Not a sign-off\.|note:)")


# ============================================================
# one configuration at one corner
# ============================================================
def signoff_sim(config, benches, corner, folder, cores, at=()):
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", str(folder), *(f"--at={setting}" for setting in at)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.with_suffix(".log").write_text(done.stdout + done.stderr)
    return done


def whole_list(pairs, more, folder, bench):
    """A shortened line of figures, completed from the run's own logs when they agree with it."""
    runs = list((folder / "spec" / bench).glob("*/"))
    if len(runs) != 1:
        return None
    logs = [runs[0] / name for name in ("run.log", "post.log") if (runs[0] / name).is_file()]
    printed = {match["name"]: match["value"] for log in logs for match in PRINTED.finditer(log.read_text())}
    shown = [pair.split("=")[0] for pair in pairs]
    if len(printed) != len(pairs) + more or not set(shown) <= set(printed):
        return None
    return pairs + [f"{name}={value}" for name, value in printed.items() if name not in shown]


def figure_list(text, folder, bench):
    pairs = text.split(", ")
    shortened = SHORTENED.match(pairs[-1])
    if shortened:
        pairs[-1] = shortened["last"]
    if not all(FIGURE.match(pair) for pair in pairs):
        return None
    if shortened:
        # signoff shortens a long line (dc prints 43 figures), so the rest comes from the logs
        return whole_list(pairs, int(shortened["more"]), folder, bench) or [*pairs, f"and {shortened['more']} more"]
    return pairs


def read_output(done, benches, corner, folder):
    """Figures, verdicts and failures of one signoff sim, from its printed lines."""
    figures, verdicts, failures = {}, [], []
    for line in (done.stdout + done.stderr).splitlines():
        line = line.strip()
        if not line or KNOWN.match(line):
            continue

        row = ROW.match(line)
        if row:
            verdict = row["verdict"]
            verdicts.append((row["row"], corner, verdict))
            if not verdict.startswith(("met", "missed")):
                failures.append(f"row {row['row']} at {corner}: {verdict}")
            continue

        printed = FIGURES.match(line)
        if printed and printed["bench"] in benches and printed["corner"] == corner:
            pairs = figure_list(printed["rest"], folder, printed["bench"])
            figures[printed["bench"]] = " ".join(pairs) if pairs else None
            if not pairs:
                failures.append(f"{printed['bench']} at {corner}{printed['at']}: {printed['rest']}")
            continue

        failures.append(f"unread line at {corner}: {line}")

    for bench in benches:
        if bench not in figures:
            figures[bench] = None
            failures.append(f"{bench} at {corner}: no line printed")
    if done.returncode not in (0, 1):
        failures.append(f"signoff sim at {corner} exited with {done.returncode}")
    return figures, verdicts, failures


# ============================================================
# record
# ============================================================
def table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines + [""]


def literal(text):
    return f"``{text}``"


def plain(text):
    return re.sub(r"([\\*|`_])", r"\\\1", text)


def record(command, corners, results, skipped, failures):
    misses = [verdict for result in results for verdict in result["verdicts"] if verdict[2].startswith("missed")]
    lines = [
        ".. ------------------------------------------------------------",
        ".. crossings.rst  TOLNAR at the crossing corners",
        ".. ------------------------------------------------------------",
        ".. Generated by crossings/run.py. Do not edit, run `make crossings` again.",
        "",
        "Crossing corners",
        "================",
        "",
        "The locked corners pair each transistor corner with the supply, temperature",
        "and passives that make it worst. The crossing corners pair them the other",
        "way, and every block's shortest benches run once at each of them, outside CI.",
        "signoff judges every row of the block's configuration at each crossing,",
        "including rows that the specification gives at typical only, which bind",
        "nothing here.",
        "",
        f"This record was made by ``{command}`` on {datetime.date.today().isoformat()}.",
        f"It holds {len(misses)} missed rows and {len(failures)} runs or rows that did not complete.",
        "",
        "1. Corners",
        "----------",
        "",
        "The crossing corners are listed below. The HBT corner follows the MOS corner.",
        "",
    ]
    lines += table("Crossing corners", ["Corner", "MOS", "VCC (V)", "VDD (V)", "Temperature (C)", "Passives", "HBT"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['params']['vdd_d']:g}",
                     f"{corner['temp']:g}", corner["res"], corner["hbt"]] for corner in corners],
                   [16, 8, 10, 10, 16, 10, 8])

    lines += ["2. Misses and failures", "----------------------", ""]
    if misses:
        lines += ["The rows missed are listed below.", ""]
        lines += table("Missed rows", ["Row", "Corner", "Verdict"],
                       [[row, corner, plain(verdict)] for row, corner, verdict in misses], [16, 16, 68])
    else:
        lines += ["No row was missed.", ""]
    if failures:
        lines += ["The runs and rows below did not complete.", ""]
        lines += [f"- {literal(failure)}" for failure in failures] + [""]
    else:
        lines += ["Every run completed.", ""]

    for number, result in enumerate(results, start=3):
        heading = f"{number}. {result['name']}"
        lines += [heading, "-" * len(heading), "",
                  f"The figures printed by each bench of ``{result['config']}`` are listed below.", ""]
        rows = [[bench, corner, literal(text) if text else "**no figures**"]
                for corner, figures in result["figures"].items() for bench, text in figures.items()]
        lines += table(f"Figures of {result['name']}", ["Bench", "Corner", "Figures"], rows, [12, 16, 72])
        lines += ["The verdict that signoff printed for each row is listed below.", ""]
        lines += table(f"Rows of {result['name']}", ["Row", "Corner", "Verdict"],
                       [[row, corner, plain(verdict)] for row, corner, verdict in result["verdicts"]], [16, 16, 68])

    if skipped:
        heading = f"{len(results) + 3}. Blocks not run"
        lines += [heading, "-" * len(heading), "", "The configurations below were not run.", ""]
        lines += table("Blocks not run", ["Configuration", "Reason"], skipped, [40, 60])
    return "\n".join(lines)


# ============================================================
# plan
# ============================================================
def own_config(config):
    included = tomllib.loads((ROOT / config).read_text())["include"]
    return next(path for path in included if path.startswith("signoff/"))


def bench_names(config):
    return [bench["name"] for bench in tomllib.loads((ROOT / config).read_text()).get("bench", [])]


def main():
    parser = argparse.ArgumentParser(description="run every block's benches at the crossing corners")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--record", default="doc/crossings.rst", help="record to write")
    parser.add_argument("-j", dest="cores", type=int, default=6, help="cores for signoff, at most 6")
    arguments = parser.parse_args()
    if not 1 <= arguments.cores <= 6:
        parser.error("-j takes 1 to 6 cores")
    command = " ".join(["python3", "crossings/run.py", *sys.argv[1:]])

    corners = tomllib.loads(CORNERS.read_text())["corner"]
    results, skipped, failures = [], [], []
    for config, benches in PLAN:
        block = own_config(config)
        if not (ROOT / block).is_file():
            if config in REQUIRED:
                failures.append(f"{block} does not exist")
            else:
                skipped.append([literal(config), f"{literal(block)} does not exist yet"])
            continue

        benches = benches or bench_names(block)
        name = Path(config).stem
        result = {"name": name, "config": config, "figures": {}, "verdicts": []}
        for corner in corners:
            print(f"{name} at {corner['name']}: {', '.join(benches)}", flush=True)
            folder = ROOT / arguments.out / name / corner["name"]
            done = signoff_sim(config, benches, corner["name"], folder, arguments.cores)
            figures, verdicts, missing = read_output(done, benches, corner["name"], folder)
            result["figures"][corner["name"]] = figures
            result["verdicts"] += verdicts
            failures += [f"{name}: {failure}" for failure in missing]
        results.append(result)

    (ROOT / arguments.record).write_text(record(command, corners, results, skipped, failures) + "\n")
    for result in results:
        for row, corner, verdict in result["verdicts"]:
            if verdict.startswith("missed"):
                print(f"missed: {result['name']} {row} at {corner}: {verdict}")
    for failure in failures:
        print(f"not complete: {failure}", file=sys.stderr)
    print(f"{arguments.record}: {len(failures)} runs or rows did not complete")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
