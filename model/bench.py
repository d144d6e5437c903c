# ------------------------------------------------------------------
# bench.py  model bench: block runs, model, transistor S21
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from model import blocks, simulate, tolnar
from model.lines import ParameterError
from measure.wrdata import MeasureError

ROOT = simulate.ROOT
DECKS = ROOT / "benches" / "model"
SPARAM_DECK = ROOT / "benches" / "sparam.sp"
GHZ = 1e9

# settling of the whole IP's levels over the last 10% of its transient
DRIFT_LIMIT_V = 1e-3
# the NR block must find the whole IP's own operating point
NR_OFFSET_LIMIT_V = 0.05

NODES = ["vbb", "vcas", "vline", "vcol", "vnf", "pcas",
         "b1", "b2", "b3", "b4", "b5", "b6", "bt", "c1", "c2", "c5", "c6", "n1", "nr_col"]
GAIN_CELL_NODES = [("b1", "c1"), ("b2", "c2"), ("b5", "c5"), ("b6", "c6")]


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# ==================================================================
# Block runs
# ==================================================================
def operating_point(header, netlist, folder):
    text = simulate.run(simulate.assemble(DECKS / "operating_point.sp", header, netlist),
                        "operating_point", folder)
    names = NODES + [f"drift_{node}" for node in NODES]
    levels = simulate.echoed_levels(text, names, folder / "operating_point.log")
    moving = [node for node in NODES if abs(levels[f"drift_{node}"]) > DRIFT_LIMIT_V]
    if moving:
        raise BenchError(f"the whole IP has not settled at {', '.join(moving)} "
                         f"(more than {DRIFT_LIMIT_V * 1e3:g} mV over the last 0.2 us)")
    return levels


def gain_cells(header, netlist, folder, levels):
    parameters = {"cascode_level": levels["vcas"]}
    for index, (base, collector) in enumerate(GAIN_CELL_NODES, 1):
        parameters[f"base{index}_level"] = levels[base]
        parameters[f"collector{index}_level"] = levels[collector]
    text = simulate.run(simulate.assemble(DECKS / "gain_cells.sp", header, netlist, parameters),
                        "gain_cells", folder, [blocks.GAIN_BASE, blocks.GAIN_COLLECTOR])
    return simulate.echoed_levels(text, blocks.bias_level_names(), folder / "gain_cells.log")


def nr_cell(header, netlist, folder, levels):
    parameters = {
        "line_end_level":  levels["vline"],
        "tap1_level":      levels["b3"],
        "tap2_level":      levels["b4"],
        "collector_level": levels["nr_col"],
        "nb_level":        levels["n1"],
    }
    text = simulate.run(simulate.assemble(DECKS / "nr_cell.sp", header, netlist, parameters),
                        "nr_cell", folder, blocks.NR_TABLES)
    found = simulate.echoed_levels(text, ["col"], folder / "nr_cell.log")
    offset = found["col"] - levels["nr_col"]
    if abs(offset) > NR_OFFSET_LIMIT_V:
        raise BenchError(f"the NR block's collector sits {offset * 1e3:.0f} mV away from the "
                         f"whole IP's, so its admittance is not the amplifier's")


def terminations(header, netlist, folder, levels):
    parameters = {
        "base_end_level":      levels["bt"],
        "vbb_level":           levels["vbb"],
        "collector_end_level": levels["vline"],
        "vcol_level":          levels["vcol"],
    }
    simulate.run(simulate.assemble(DECKS / "terminations.sp", header, netlist, parameters),
                 "terminations", folder, [blocks.TERMINATIONS])


def transistors(header, netlist, folder):
    simulate.run(simulate.assemble(SPARAM_DECK, header, netlist), "sparam", folder, [blocks.SPARAM])


# ==================================================================
# Model against the transistors
# ==================================================================
def figures(model, transistor_s, model_nf):
    frequency = model.f
    s21_error, s21_worst = tolnar.largest_difference_db(frequency, model.s[:, 1, 0], transistor_s[:, 1, 0])
    match = tolnar.band(frequency, 1 * GHZ, 15 * GHZ)
    gain = tolnar.band(frequency, 1 * GHZ, 22 * GHZ)
    at_10ghz = int(np.argmin(np.abs(frequency - 10 * GHZ)))
    if abs(frequency[at_10ghz] - 10 * GHZ) > 1e6:
        raise BenchError("the sweep has no point at 10 GHz")
    return {
        "s21_error_db":     s21_error,
        "s21_error_ghz":    s21_worst / GHZ,
        "s11_error":        np.abs(model.s[match, 0, 0] - transistor_s[match, 0, 0]).max(),
        "s22_error":        np.abs(model.s[match, 1, 1] - transistor_s[match, 1, 1]).max(),
        "model_s21_min_db": tolnar.db(model.s[gain, 1, 0]).min(),
        "model_s11_max_db": tolnar.db(model.s[match, 0, 0]).max(),
        "model_s22_max_db": tolnar.db(model.s[match, 1, 1]).max(),
        "model_k_min":      model.stability.min(),
        "model_nf_db":      10 * np.log10(model_nf[at_10ghz]),
    }


def run(folder, header, netlist, corner, ambient_celsius):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    folder = simulate.prepare_folder(folder)

    # blocks at this corner
    levels = operating_point(header, netlist, folder)
    bias_levels = gain_cells(header, netlist, folder, levels)
    nr_cell(header, netlist, folder, levels)
    terminations(header, netlist, folder, levels)
    transistors(header, netlist, folder)

    # model
    design = tolnar.read_design()
    data = blocks.read_blocks(folder)
    biases = blocks.cell_bias(bias_levels, ambient_celsius)
    model = tolnar.amplifier(design, data, name=f"tolnar_{corner}_model")
    model_nf = tolnar.noise_figure(design, data, biases, ambient_celsius + 273.15)
    _, transistor_s = blocks.read_sparam(folder, data.frequency)

    # S parameters for later plots, next to the run's own tables
    model.write_touchstone(filename=f"tolnar_{corner}_model", dir=str(folder))
    measured = model.copy()
    measured.s = transistor_s
    measured.name = f"tolnar_{corner}"
    measured.write_touchstone(filename=f"tolnar_{corner}", dir=str(folder))
    return figures(model, transistor_s, model_nf)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        try:
            ambient = float(environment("SIGNOFF_TEMP"))
        except ValueError:
            raise BenchError("SIGNOFF_TEMP is not a number") from None
        result = run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), corner, ambient)
    except (BenchError, simulate.SimulationError, blocks.BlockError, ParameterError,
            MeasureError, ValueError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
