# ------------------------------------------------------------------
# tolnar.py  gain, match and noise of TOLNAR from its blocks
# ------------------------------------------------------------------
import functools
import math
from pathlib import Path

import numpy as np
import skrf

from model import noise, sections
from model.lines import read_checked

DESIGN = Path(__file__).with_name("design.toml")
GHZ = 1e9

# Each key: allowed range in the file's own unit
SCHEMA = {
    "line": {
        "l_line_ph":  (10.0,  2000.0),
        "l_nr_ph":    (1.0,   2000.0),
        "l_mid_ph":   (1.0,   2000.0),
        "l_g_ph":     (1.0,   2000.0),
        "q":          (1.0,   1e12),
        "q_freq_ghz": (0.1,   200.0),
        "c_e_ff":     (0.0,   500.0),
    },
    "input": {
        "c_in_pf":    (0.1,   1e6),
        "c_wire_ff":  (0.0,   100.0),
    },
    "terminations": {
        "c_vbb_pf":   (0.1,   1e6),
        "c_td_pf":    (0.1,   1e6),
        "c_wire_ff":  (0.0,   100.0),
    },
    "output": {
        "c_rfout_ff": (0.0,   500.0),
        "l_tee_uh":   (0.01,  1e6),
        "r_tee_ohm":  (0.0,   100.0),
        "c_block_uf": (1e-3,  1e6),
    },
}


def read_design(path=DESIGN):
    """The line's designed values, in SI units."""
    return read_checked(path, SCHEMA)


# ==================================================================
# Lines
# ==================================================================
# Base line    C_IN  L/2  G1  L  G2  L'  NR1  Lm  NR2  L'  G3  L  G4  L/2  R_TG
# Collector    R_TD  L/2  G1  L  G2  L'  Ce   Lm  Ce   L'  G3  L  G4  L/2  RFOUT
NODES = ["gain", "gain", "nr", "nr", "gain", "gain"]


def line_inductors(design):
    """Series inductors along either line, from RFIN's end.

    L' and Lm are the design's values, sized by L' = (L + Z0^2 C_ek) / 2,
    equation (2) of "On the compensation of losses in the distributed
    amplifier with a negative-resistance circuit", Section 2, and Lm =
    Z0^2 C_ek where the two NR sections meet.
    """
    line = design["line"]
    l, l_nr, l_mid = line["l_line"], line["l_nr"], line["l_mid"]
    return [l / 2, l, l_nr, l_mid, l_nr, l, l / 2]


def arms(design):
    """Left and right arm inductance of each node's T section.

    An inner inductor is shared by its two nodes, half to each, and the
    half sections at the ends belong whole to the end nodes. The ind_q10
    resistance scales with L, so splitting keeps it exact.
    """
    inductors = line_inductors(design)
    last = len(inductors) - 1
    share = [1.0 if index in (0, last) else 0.5 for index in range(len(inductors))]
    return [(inductors[k] * share[k], inductors[k + 1] * share[k + 1]) for k in range(len(NODES))]


def arm_impedance(design, frequency, inductance):
    """Equal arms on both lines, shaped (points, 2)."""
    line = design["line"]
    z = sections.inductor(frequency, inductance, line["q"], line["q_freq"])
    return np.stack([z, z], -1)


def nr_tap_admittance(design, blocks):
    """NR cell admittance at its tap, with the model's Lg from base to nb.

    The block is a three-port (tap, base, nb). Lg joins base and nb as in
    the amplifier, and only the tap is left as a port.
    """
    frequency = blocks.frequency
    line = design["line"]
    cell = sections.from_y(frequency, blocks.nr_cell, "nr_cell")
    z_g = sections.inductor(frequency, line["l_g"], line["q"], line["q_freq"])
    lg = sections.network(frequency, sections.series(z_g), "lg")
    held = skrf.network.connect(cell, 1, lg, 0)
    tap = skrf.network.innerconnect(held, 1, 2)
    return tap.y[:, 0, 0]


def shunts(design, blocks):
    """Nodal admittance across the two lines at each node, (points, 2, 2)."""
    frequency = blocks.frequency
    y_nr = nr_tap_admittance(design, blocks)
    y_e = sections.capacitor(frequency, design["line"]["c_e"])
    result, gain = [], iter(blocks.gain_cells)
    for kind in NODES:
        if kind == "gain":
            result.append(next(gain))
        else:
            y = np.zeros((len(frequency), 2, 2), dtype=complex)
            y[:, 0, 0], y[:, 1, 1] = y_nr, y_e
            result.append(y)
    return result


def core_chains(design, blocks):
    """Chain matrices (points, 4, 4) of the six T sections across both lines."""
    frequency = blocks.frequency
    return [sections.t_section(arm_impedance(design, frequency, left), y,
                               arm_impedance(design, frequency, right))
            for (left, right), y in zip(arms(design), shunts(design, blocks))]


# ==================================================================
# Ends of the lines
# ==================================================================
def collector_end(design, blocks):
    """Admittance at the collector line's input end: R_TD into vcol and C_TD."""
    end, frequency = design["terminations"], blocks.frequency
    z = 1 / blocks.terminations[:, 1] + 1 / sections.capacitor(frequency, end["c_td"])
    return 1 / z + sections.capacitor(frequency, end["c_wire"])


def base_end(design, blocks):
    """Admittance at the base line's far end: R_TG to VBB and its decoupling."""
    end, frequency = design["terminations"], blocks.frequency
    z = 1 / blocks.terminations[:, 0] + 1 / sections.capacitor(frequency, end["c_vbb"])
    return 1 / z + sections.capacitor(frequency, end["c_wire"])


def input_network(design, frequency):
    """C_IN in series, then the wire load at the line's input."""
    block = 1 / sections.capacitor(frequency, design["input"]["c_in"])
    chain = sections.series(block) @ sections.shunt(sections.capacitor(frequency, design["input"]["c_wire"]))
    return sections.network(frequency, chain, "input")


def output_network(design, frequency):
    """Detector tap and bench bias tee at RFOUT, then the 1 uF block."""
    out = design["output"]
    tee = 1 / (out["r_tee"] + 2j * math.pi * frequency * out["l_tee"])
    chain = (sections.shunt(tee + sections.capacitor(frequency, out["c_rfout"]))
             @ sections.series(1 / sections.capacitor(frequency, out["c_block"])))
    return sections.network(frequency, chain, "output")


# ==================================================================
# Whole amplifier
# ==================================================================
def core_network(design, blocks):
    """Both lines with their cells and terminations, from base input to RFOUT."""
    frequency = blocks.frequency
    cascade = functools.reduce(lambda left, right: left ** right,
                               [sections.network(frequency, chain) for chain in core_chains(design, blocks)])
    collector = sections.one_port(frequency, 1 / collector_end(design, blocks), "r_td")
    base = sections.one_port(frequency, 1 / base_end(design, blocks), "r_tg")

    # ports: base in, collector in, base out, collector out
    terminated = skrf.network.connect(cascade, 1, collector, 0)
    terminated = skrf.network.connect(terminated, 1, base, 0)
    terminated.name = "core"
    return terminated


def amplifier(design, blocks, name="tolnar_model"):
    """S parameters from RFIN to the bench's load, as a scikit-rf network."""
    frequency = blocks.frequency
    result = input_network(design, frequency) ** core_network(design, blocks) ** output_network(design, frequency)
    result.name = name
    return result


def refer(chain, jump):
    return (chain @ jump[..., None])[..., 0]


def section_sources(design, frequency, left, shunt, right, cell, ambient):
    """Noise sources of one T section as (jump, density), referred to its input.

    A series source steps the state's voltages and a shunt injection its
    currents. Sources past the left arm are carried back through it.
    """
    left_arm = sections.series(arm_impedance(design, frequency, left))
    past_shunt = left_arm @ sections.shunt(shunt)
    points = len(frequency)
    sources = []

    # arm resistances, one source per line and arm
    for arm, behind in ((left, None), (right, past_shunt)):
        z = arm_impedance(design, frequency, arm)[:, 0]
        for line in (0, 1):
            jump = np.zeros((points, 4), dtype=complex)
            jump[:, line] = 1
            sources.append((jump if behind is None else refer(behind, jump), noise.thermal(z, ambient)))

    # gain cell
    if cell is not None:
        y, bias = cell
        for injection, density in noise.gain_cell_sources(y, bias):
            jump = np.zeros((points, 4), dtype=complex)
            jump[:, 2:] = -injection
            sources.append((refer(left_arm, jump), density))
    return sources


def noise_figure(design, blocks, biases, ambient):
    """Noise figure (ratio) against a source at the ambient temperature in kelvin.

    The lines' and terminations' resistances are at the ambient
    temperature, and each gain cell adds its shot noise and the thermal
    noise of rb and re at its junction temperature. The NR cells and
    their feeds are taken as noiseless.
    """
    frequency = blocks.frequency
    cells = iter(zip(blocks.gain_cells, biases))
    sources = [section_sources(design, frequency, left, shunt, right,
                               next(cells) if kind == "gain" else None, ambient)
               for (left, right), shunt, kind in zip(arms(design), shunts(design, blocks), NODES)]

    y_collector, y_base = collector_end(design, blocks), base_end(design, blocks)
    densities = (noise.thermal(y_collector, ambient), noise.thermal(y_base, ambient))
    correlation_y = noise.terminated_noise(core_chains(design, blocks), sources, y_collector, y_base, densities)

    core = core_network(design, blocks)
    noise.set_chain_noise(core, noise.admittance_to_chain(correlation_y, core.a))
    front = noise.noiseless(input_network(design, frequency))
    back = noise.twiss(output_network(design, frequency), ambient)
    return noise.noise_figure(front ** core ** back, ambient)


# ==================================================================
# Figures
# ==================================================================
def db(value):
    return 20 * np.log10(np.abs(value))


def band(frequency, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if frequency.min() > low * (1 + 1e-6) or frequency.max() < high * (1 - 1e-6) or inside.sum() < 3:
        raise ValueError(f"the sweep does not cover {low / GHZ:g} to {high / GHZ:g} GHz")
    return inside


def largest_difference_db(frequency, model, transistors, low=1 * GHZ, high=22 * GHZ):
    """Largest |dB(model) - dB(transistors)| in the band, and its frequency."""
    inside = band(frequency, low, high)
    difference = np.abs(db(model[inside]) - db(transistors[inside]))
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(frequency[inside][worst])
