# ------------------------------------------------------------------
# plot.py  model against transistors at the corners
# ------------------------------------------------------------------
import argparse
import datetime
import io
import shutil
import sys
from pathlib import Path

import numpy as np
import skrf
from matplotlib.figure import Figure
from PIL import Image

from model import tolnar

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
GHZ = 1e9


def collect(runs, corner):
    """Copy one corner's Touchstone pair out of its signoff run folder."""
    folder = runs / corner / "spec" / "model" / corner
    pair = []
    for name in (f"tolnar_{corner}_model.s2p", f"tolnar_{corner}.s2p"):
        source = folder / name
        if not source.is_file():
            raise FileNotFoundError(f"{source}: the model bench left no such file")
        target = runs / name
        shutil.copyfile(source, target)
        pair.append(skrf.Network(str(target)))
    return pair


def draw(networks, target, made):
    figure = Figure(figsize=(10, 4.0), dpi=80)
    axes = figure.subplots(1, 3)
    panels = [("S21", 1, 0), ("S11", 0, 0), ("S22", 1, 1)]
    for corner, (model, transistors) in networks.items():
        for axis, (title, row, column) in zip(axes, panels):
            axis.plot(transistors.f / GHZ, tolnar.db(transistors.s[:, row, column]),
                      color=COLOURS[corner], linewidth=1.2, label=f"{corner}, transistors")
            axis.plot(model.f / GHZ, tolnar.db(model.s[:, row, column]),
                      color=COLOURS[corner], linewidth=1.0, linestyle="--", label=f"{corner}, model")
    for axis, (title, _, _) in zip(axes, panels):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("GHz", fontsize=8)
        axis.set_xlim(0, 60)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("dB", fontsize=8)
    axes[0].set_ylim(8, 18)
    axes[1].set_ylim(-40, 0)
    axes[2].set_ylim(-40, 0)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="lower center", ncol=4, frameon=False)
    figure.suptitle("TOLNAR model (dashed) against the extracted core (solid), "
                    f"from make model: signoff sim model at each corner, {made}", fontsize=9)
    figure.tight_layout(rect=(0, 0.12, 1, 1))

    # An adaptive palette keeps the picture small enough for the repository.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").convert("P", palette=Image.Palette.ADAPTIVE, colors=32)
    target.parent.mkdir(parents=True, exist_ok=True)
    picture.save(target, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Touchstone files and plot of the model bench's corners")
    parser.add_argument("runs", type=Path, help="folder holding one signoff run folder per corner")
    parser.add_argument("png", type=Path, help="plot to write")
    args = parser.parse_args(argv)

    try:
        networks = {corner: collect(args.runs, corner) for corner in CORNERS}
    except (FileNotFoundError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':10} {'s21_error_db':>12} {'at GHz':>7}")
    for corner, (model, transistors) in networks.items():
        error, worst = tolnar.largest_difference_db(model.f, model.s[:, 1, 0], transistors.s[:, 1, 0])
        if not np.isfinite(error):
            print(f"error: {corner}: the S21 difference is not finite", file=sys.stderr)
            return 1
        print(f"{corner:10} {error:12.3f} {worst / GHZ:7.1f}")
    stamp = max((args.runs / corner / "spec" / "model" / corner / f"tolnar_{corner}.s2p").stat().st_mtime
                for corner in CORNERS)
    made = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    draw(networks, args.png, made)
    print(f"{args.png}: {args.png.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
