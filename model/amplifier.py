# ------------------------------------------------------------------
# amplifier.py  nodal small-signal model of the amplifier
# ------------------------------------------------------------------
import math

import numpy as np
import skrf

from model.lines import inductor_resistance, nr_section_inductances

Z_PORT = 50.0
F_REFERENCE = 1e9

BASE_NODES = ["rfin", "b0", "b1", "b2", "n1", "n2", "b3", "b4", "bt"]
COLLECTOR_NODES = ["dt", "d0", "d1", "d2", "e1", "e2", "d3", "d4", "rfout"]
NODES = BASE_NODES + COLLECTOR_NODES
INDEX = {name: i for i, name in enumerate(NODES)}
PORTS = ["rfin", "rfout"]
CELLS = [("b1", "d1"), ("b2", "d2"), ("b3", "d3"), ("b4", "d4")]


# ------------------------------------------------------------------
# Cell admittances
# ------------------------------------------------------------------
def two_point_line(f, f_low, value_low, f_high, value_high):
    slope = (value_high - value_low) / (f_high - f_low)
    return value_low + slope * (f - f_low)


def interpolate_f2(f, table_f, table_value):
    """Piecewise linear in f^2 through the table, extended along the end segments."""
    x = np.asarray(f, dtype=float) ** 2
    xp = table_f**2
    value = np.interp(x, xp, table_value)
    low_slope = (table_value[1] - table_value[0]) / (xp[1] - xp[0])
    high_slope = (table_value[-1] - table_value[-2]) / (xp[-1] - xp[-2])
    value = np.where(x < xp[0], table_value[0] + low_slope * (x - xp[0]), value)
    return np.where(x > xp[-1], table_value[-1] + high_slope * (x - xp[-1]), value)


def gain_cell(params, f):
    """Transconductance with its delay, input and output admittance of one cell."""
    cell = params["gain_cell"]
    omega = 2 * math.pi * f
    gm = two_point_line(f, cell["lf_freq"], cell["gm"], cell["hf_freq"], cell["gm_hf"])
    cin = two_point_line(f, cell["lf_freq"], cell["cin"], cell["hf_freq"], cell["cin_hf"])
    gin = interpolate_f2(f, cell["gin_freq"], cell["gin"])
    y_m = gm * np.exp(-1j * omega * cell["delay"])
    return y_m, gin + 1j * omega * cin, cell["gout"] + 1j * omega * cell["cout"]


def resonance_shape(f, f_r, q_r):
    """-w^2 Re(1 / (1 - x^2 + j x / Q)), negative below f_r and positive above."""
    x = f / f_r
    return -(2 * math.pi * f) ** 2 * np.real(1.0 / (1.0 - x**2 + 1j * x / q_r))


def nr_conductance(params, f):
    """G_NR(f) = g0 + a * resonance_shape(f), fitted to the NR table.

    The rising negative conductance and the sign change at the Lg
    resonance follow the shape, and g0 and a are least-squares fits to
    the table points.
    """
    nr = params["nr_cell"]

    # Normalise the shape before the fit. Left in SI it is about 1e22 times
    # the constant column, and lstsq then drops g0 as a null direction.
    shape_scale = (2 * math.pi * nr["resonance"]) ** 2
    shape = resonance_shape(nr["gnr_freq"], nr["resonance"], nr["resonance_q"]) / shape_scale
    basis = np.column_stack([np.ones_like(shape), shape])
    (g0, a), *_ = np.linalg.lstsq(basis, nr["gnr"], rcond=None)
    shape = resonance_shape(np.asarray(f, dtype=float), nr["resonance"], nr["resonance_q"])
    return g0 + a * shape / shape_scale


# ------------------------------------------------------------------
# Nodal analysis
# ------------------------------------------------------------------
def admittance_matrix(params, f, nr_strength=1.0):
    """Nodal matrix of both lines, shape (len(f), nodes, nodes).

    nr_strength scales G_NR. Zero is NR off, with C_ek kept at the NR nodes.
    """
    line = params["line"]
    cell = params["gain_cell"]
    nr = params["nr_cell"]
    f = np.asarray(f, dtype=float)
    omega = 2 * math.pi * f
    y = np.zeros((len(f), len(NODES), len(NODES)), dtype=complex)

    def series(a, b, admittance):
        i, j = INDEX[a], INDEX[b]
        y[:, i, i] += admittance
        y[:, j, j] += admittance
        y[:, i, j] -= admittance
        y[:, j, i] -= admittance

    def shunt(a, admittance):
        y[:, INDEX[a], INDEX[a]] += admittance

    def inductor(a, b, l):
        r = inductor_resistance(l, line["q"], line["q_freq"])
        series(a, b, 1.0 / (r + 1j * omega * l))

    l, c = line["l"], line["c"]
    l_prime, l_m = nr_section_inductances(l, c, nr["c_ek"])
    y_m, y_in, y_out = gain_cell(params, f)
    y_nr = 1j * omega * nr["c_ek"] + nr_strength * nr_conductance(params, f)

    # Base line
    series("rfin", "b0", 1j * omega * line["c_in"])
    for a, b, value in [("b0", "b1", l / 2), ("b1", "b2", l), ("b2", "n1", l_prime),
                        ("n1", "n2", l_m), ("n2", "b3", l_prime), ("b3", "b4", l),
                        ("b4", "bt", l / 2)]:
        inductor(a, b, value)
    shunt("bt", 1.0 / line["r_tg"])
    shunt("n1", y_nr)
    shunt("n2", y_nr)

    # Collector line
    shunt("dt", 1j * omega * line["c_td"])
    series("dt", "d0", 1.0 / line["r_td"])
    for a, b, value in [("d0", "d1", l / 2), ("d1", "d2", l), ("d2", "e1", l_prime),
                        ("e1", "e2", l_m), ("e2", "d3", l_prime), ("d3", "d4", l),
                        ("d4", "rfout", l / 2)]:
        inductor(a, b, value)
    shunt("e1", 1j * omega * nr["c_ek"])
    shunt("e2", 1j * omega * nr["c_ek"])

    # Gain cells with padding to the line's C
    for base, collector in CELLS:
        shunt(base, y_in + 1j * omega * (c - cell["cin"]))
        shunt(collector, y_out + 1j * omega * (c - cell["cout"]))
        series(base, collector, 1j * omega * cell["cfb"])
        y[:, INDEX[collector], INDEX[base]] += y_m

    return y


def two_port_y(params, f, nr_strength=1.0):
    """Y parameters at RFIN and RFOUT, with every inner node eliminated."""
    y = admittance_matrix(params, f, nr_strength)
    ports = [INDEX[name] for name in PORTS]
    inner = [i for i in range(len(NODES)) if i not in ports]
    y_pp = y[:, ports][:, :, ports]
    y_pi = y[:, ports][:, :, inner]
    y_ip = y[:, inner][:, :, ports]
    y_ii = y[:, inner][:, :, inner]
    return y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)


def s_matrix(params, f, nr_strength=1.0):
    """S parameters in 50 ohm, shape (len(f), 2, 2)."""
    return skrf.network.y2s(two_port_y(params, f, nr_strength), z0=Z_PORT)


def network(params, f, nr_strength=1.0, name="tolnar"):
    """The same S parameters as a scikit-rf Network, for Touchstone output."""
    frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=s_matrix(params, f, nr_strength),
                        z0=Z_PORT, name=name)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def rollett(s):
    """Rollett k and |Delta| of S parameters shaped (len(f), 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def edge_3db(f, s21):
    """First frequency above 1 GHz where |S21| falls 3 dB below its value at 1 GHz.

    The crossing is interpolated linearly in dB between sweep points.
    Raises ValueError when the sweep does not reach the edge.
    """
    f = np.asarray(f, dtype=float)
    gain_db = 20 * np.log10(np.abs(s21))
    if f[0] > F_REFERENCE or f[-1] <= F_REFERENCE:
        raise ValueError("the sweep must span 1 GHz")
    target = np.interp(F_REFERENCE, f, gain_db) - 3.0
    below = np.nonzero((f > F_REFERENCE) & (gain_db < target))[0]
    if len(below) == 0:
        raise ValueError(f"S21 stays within 3 dB up to {f[-1] / 1e9:.1f} GHz")
    i = below[0]
    fraction = (gain_db[i - 1] - target) / (gain_db[i - 1] - gain_db[i])
    return f[i - 1] + fraction * (f[i] - f[i - 1])


def bandwidth_increase_pct(f, s21_off, s21_on):
    """Increase of the -3 dB edge with NR on over NR off, in percent."""
    return 100.0 * (edge_3db(f, s21_on) / edge_3db(f, s21_off) - 1.0)
