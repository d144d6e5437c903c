# ------------------------------------------------------------
# plots.py  datasheet plots from the whole IP's run
# ------------------------------------------------------------
import argparse
import io
import sys
from pathlib import Path

import matplotlib
import numpy as np
import matplotlib.pyplot as plt
from PIL import Image

from doc.datasheet.generate import (
    CONFIGS, IMAGES, MODE_PLOTS, RUNS, TYPICAL, DatasheetError, at, netlists, read_config, read_report, run_command, run_date)
from measure import detector
from measure.bandwidth import edge
from measure.sparam import GHZ, db
from measure.wrdata import MeasureError, need, read

matplotlib.use("Agg")

DPI = 100
SIZE_LIMIT = 60_000
COLOURS = ["black", "tab:red", "tab:blue", "tab:green", "tab:orange", "tab:purple"]

# bands of the specification's S-parameter rows, GHz
BANDS = {"s21": (1, 22), "s11": (1, 15), "s22": (1, 15)}


def table(path, *names, min_rows=2):
    try:
        return need(read(path, min_rows=min_rows), *names)
    except MeasureError as error:
        raise at(path, 0, f"unreadable ({error}); run `signoff run` on the whole IP first") from None


def bench_file(folder, bench, corner, name):
    path = Path(folder) / "spec" / bench / corner / name
    if not path.is_file():
        raise at(path, 0, f"no such file; the {bench} bench has not run at {corner} in this folder")
    return path


def save(figure, path):
    """PNG with an adaptive palette, which keeps a line plot far under the size limit."""
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = path.stat().st_size
    print(f"{path}: {size // 1024} kB")
    if size > SIZE_LIMIT:
        raise at(path, 0, f"{size} bytes, over the {SIZE_LIMIT} of a datasheet plot")


def limit_of(config, name):
    row = next((row for row in config.rows if row.name == name), None)
    if row is None:
        raise at(config.path, 0, f"no row {name}")
    return row.low if row.low is not None else row.high


# ============================================================
# plots
# ============================================================
def sparam_plot(folder, config, title, out):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.4), sharex=True)
    vectors = [("s21", "s_2_1"), ("s11", "s_1_1"), ("s22", "s_2_2")]
    for colour, corner in zip(COLOURS, (corner["name"] for corner in config.corners)):
        path = bench_file(folder, "sparam", corner, "sparam.dat")
        columns = table(path, "frequency", *(vector for _, vector in vectors))
        frequency = columns[0].real / GHZ
        for axis, values in zip(axes, columns[1:]):
            axis.plot(frequency, db(values), color=colour, linewidth=1, label=corner)

    for axis, (name, _) in zip(axes, vectors):
        low, high = BANDS[name]
        bar = limit_of(config, name)
        axis.plot([low, high], [bar, bar], color="grey", linestyle="--", linewidth=1, label="limit")
        bottom, top = axis.get_ylim()
        axis.set_ylim(min(bottom, bar - 2), max(top, bar + 2))
        axis.set_title(f"{name.upper()}", fontsize=9)
        axis.set_xlabel("Frequency (GHz)", fontsize=8)
        axis.set_ylabel(f"{name.upper()} (dB)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        axis.set_xlim(0, frequency.max())
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out / "sparam.png")


def bandwidth_plot(folder, title, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for colour, state, words in (("black", "on", "NR enabled"), ("tab:red", "off", "NR disabled")):
        path = bench_file(folder, "bandwidth", TYPICAL, f"bandwidth_{state}.dat")
        frequency, s21 = table(path, "frequency", "s_2_1")
        frequency, gain = frequency.real, db(s21)
        try:
            corner = edge(frequency, gain)
        except MeasureError as error:
            raise at(path, 0, str(error)) from None
        axis.plot(frequency / GHZ, gain, color=colour, linewidth=1, label=f"{words}, -3 dB at {corner / GHZ:.1f} GHz")
        axis.axvline(corner / GHZ, color=colour, linestyle=":", linewidth=1)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("S21 (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.set_xlim(0, frequency.max() / GHZ)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    save(figure, out / "bandwidth.png")


def noise_plot(folder, config, title, out):
    path = bench_file(folder, "noise", TYPICAL, "noise.dat")
    frequency, figure_db = table(path, "frequency", "nf_sweep_db")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(frequency.real / GHZ, figure_db.real, color="black", marker="o", markersize=3, linewidth=1,
              label="noise figure")
    axis.plot([10], [limit_of(config, "noise_figure")], color="grey", marker="v", linestyle="none",
              label="stretch limit at 10 GHz")
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("Noise figure (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    save(figure, out / "noise.png")


def modes_sparam_plot(folder, config, title, out):
    figure, axes = plt.subplots(2, 3, figsize=(9, 5.4), sharex=True, sharey="col")
    vectors = [("s21", "s_2_1"), ("s11", "s_1_1"), ("s22", "s_2_2")]
    states = [("sparam", "NR enabled", ""), ("sparam_low_noise", "NR disabled", "low_noise_")]
    for row, (bench, words, prefix) in zip(axes, states):
        for colour, corner in zip(COLOURS, (corner["name"] for corner in config.corners)):
            path = bench_file(folder, bench, corner, "sparam.dat")
            columns = table(path, "frequency", *(vector for _, vector in vectors))
            frequency = columns[0].real / GHZ
            for axis, values in zip(row, columns[1:]):
                axis.plot(frequency, db(values), color=colour, linewidth=1, label=corner)

        for axis, (name, _) in zip(row, vectors):
            low, high = BANDS[name]
            bar = limit_of(config, prefix + name)
            axis.plot([low, high], [bar, bar], color="grey", linestyle="--", linewidth=1, label="limit")
            bottom, top = axis.get_ylim()
            axis.set_ylim(min(bottom, bar - 2), max(top, bar + 2))
            axis.set_title(f"{name.upper()}, {words}", fontsize=8)
            axis.set_ylabel(f"{name.upper()} (dB)", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(True, linewidth=0.3)
            axis.set_xlim(0, frequency.max())
    for axis in axes[1]:
        axis.set_xlabel("Frequency (GHz)", fontsize=8)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "modes_sparam.png")


def modes_noise_plot(folder, config, title, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    states = [("noise", "NR enabled", "-"), ("noise_low_noise", "NR disabled", "--")]
    for bench, words, style in states:
        for colour, corner in zip(COLOURS, (corner["name"] for corner in config.corners)):
            path = bench_file(folder, bench, corner, "noise.dat")
            frequency, figure_db = table(path, "frequency", "nf_sweep_db")
            axis.plot(frequency.real / GHZ, figure_db.real, color=colour, linestyle=style, linewidth=1,
                      label=f"{corner}, {words}")
    axis.plot([10], [limit_of(config, "noise_figure")], color="grey", marker="v", linestyle="none",
              label="stretch limit, NR enabled")
    axis.plot([10], [limit_of(config, "low_noise_nf")], color="black", marker="v", linestyle="none",
              label="limit, NR disabled")
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("Noise figure (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    save(figure, out / "modes_noise.png")


SUFFIX = {"m": 1e-3, "u": 1e-6}
SOURCE_OHM = 50


def source_peak(name):
    """Peak source voltage from a run folder named as signoff names it (tt_det_vpk_20m)."""
    text = name.rpartition("det_vpk_")[2]
    scale = SUFFIX.get(text[-1:], 1.0)
    try:
        value = float(text[:-1] if text[-1:] in SUFFIX else text) * scale
    except ValueError:
        raise at(Path(name), 0, "no det_vpk value in the folder's name") from None
    if not value > 0:
        raise at(Path(name), 0, "det_vpk must be positive")
    return value


def incident_dbm(peak):
    """Power that a source of this open-circuit peak delivers into a matched 50 ohm."""
    return 10 * np.log10((peak / 2) ** 2 / (2 * SOURCE_OHM) / 1e-3)


def detector_plot(folder, out):
    runs = sorted((folder / "spec" / "detector").glob(f"{TYPICAL}_det_vpk_*"))
    if len(runs) < 3:
        raise at(folder, 0, "fewer than three detector levels; run `make detector-transfer` first")
    title = (f"Detector transfer at {TYPICAL}, 10 GHz, extracted core\n"
             f"make detector-transfer ({run_date(runs[0] / 'run.sp')})")
    points = []
    for run in runs:
        try:
            shift = detector.reading(run)["shift_mv"]
        except MeasureError as error:
            raise at(run, 0, f"unreadable ({error})") from None
        points.append((incident_dbm(source_peak(run.name)), shift))
    points.sort()
    power, shift = np.array(points).T
    if np.any(shift <= 0):
        raise at(folder, 0, "a DET shift is not positive")

    # square law through the calibration level
    reference = incident_dbm(0.04)
    anchor = np.interp(reference, power, np.log10(shift))
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.semilogy(power, shift, color="black", marker="o", markersize=3, linewidth=1, label="DET shift")
    axis.semilogy(power, 10 ** (anchor + (power - reference) / 10), color="grey", linestyle="--",
                  linewidth=0.8, label="square law through -24 dBm")
    axis.set_xlabel("Power incident at RFIN, 10 GHz (dBm)", fontsize=8)
    axis.set_ylabel("DET shift (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    save(figure, out / "detector.png")


# ============================================================
# command
# ============================================================
def main(arguments=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's plots from the whole IP's run")
    parser.add_argument("--run", default=str(RUNS / "tolnar"), help="run folder of the whole IP")
    parser.add_argument("--out", default=str(IMAGES), help="folder for the PNG files")
    parser.add_argument("--detector", default=str(RUNS.parent / "detector_transfer"),
                        help="signoff sim folder of the detector at several levels")
    options = parser.parse_args(arguments)
    folder, out = Path(options.run), Path(options.out)
    try:
        config = read_config(CONFIGS[0])
        if not folder.is_dir():
            raise at(folder, 0, f"no run folder; run `signoff run {CONFIGS[0]}` first")
        report = read_report(folder / "report.json")
        extracted, _ = netlists(folder)
        core = "extracted core" if extracted else "schematic"
        run = f"{run_command(config, folder)}\n{run_date(folder / 'report.json')}, {core}"
        if report["name"] != config.name:
            raise at(folder / "report.json", 0, f"a run of {report['name']}, not of {config.name}")

        sparam_plot(folder, config, f"S-parameters at each corner\n{run}", out)
        bandwidth_plot(folder, f"S21 with NR enabled and disabled at {TYPICAL}\n{run}", out)
        noise_plot(folder, config, f"Noise figure at {TYPICAL}, estimated from .noise\n{run}", out)

        # the datasheet says which benches of the modes did not run
        drawers = {"modes_sparam.png": (modes_sparam_plot, "S-parameters in both modes at each corner"),
                   "modes_noise.png": (modes_noise_plot, "Noise figure in both modes, estimated from .noise")}
        for name, benches, _, _ in MODE_PLOTS:
            missing = [bench for bench in benches if not (folder / "spec" / bench).is_dir()]
            draw, words = drawers[name]
            if missing:
                print(f"{out / name}: not drawn, {', '.join(missing)} did not run in {folder}")
            else:
                draw(folder, config, f"{words}\n{run}", out)

        transfer = Path(options.detector)
        if not transfer.is_dir():
            raise at(transfer, 0, "no detector runs; run `make detector-transfer` first")
        detector_plot(transfer, out)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
