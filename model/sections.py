# ------------------------------------------------------------------
# sections.py  ABCD sections of the two artificial lines
# ------------------------------------------------------------------
import math

import numpy as np
import skrf

Z_PORT = 50.0


# ------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------
def inductor(frequency, inductance, q=10.0, q_frequency=20e9):
    """Impedance of ind_q10: L in series with R = 2 pi f_q L / Q."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return 2 * math.pi * q_frequency * inductance / q + 1j * omega * inductance


def capacitor(frequency, capacitance):
    """Admittance of an ideal capacitor."""
    return 2j * math.pi * np.asarray(frequency, dtype=float) * capacitance


def series(impedance):
    """Chain matrix of series impedances, one per line: [[1, Z], [0, 1]] for each.

    impedance is shaped (points,) for one line or (points, lines) for
    several lines side by side, which then share the chain matrix's blocks.
    """
    z = np.atleast_2d(np.asarray(impedance, dtype=complex).T).T
    points, lines = z.shape
    chain = np.zeros((points, 2 * lines, 2 * lines), dtype=complex)
    identity = np.eye(lines)
    chain[:, :lines, :lines] = identity
    chain[:, lines:, lines:] = identity
    chain[:, :lines, lines:] = z[:, :, None] * identity
    return chain


def shunt(admittance):
    """Chain matrix of a shunt admittance, [[1, 0], [Y, 1]].

    admittance is shaped (points,) for one node or (points, n, n) for the
    nodal matrix of n nodes across the lines, such as a gain cell's Y.
    """
    y = np.asarray(admittance, dtype=complex)
    if y.ndim == 1:
        y = y[:, None, None]
    points, nodes, _ = y.shape
    chain = np.zeros((points, 2 * nodes, 2 * nodes), dtype=complex)
    identity = np.eye(nodes)
    chain[:, :nodes, :nodes] = identity
    chain[:, nodes:, nodes:] = identity
    chain[:, nodes:, :nodes] = y
    return chain


def t_section(left, admittance, right):
    """T section: series arm, shunt admittance, series arm."""
    return series(left) @ shunt(admittance) @ series(right)


# ------------------------------------------------------------------
# Chain matrix to network
# ------------------------------------------------------------------
def chain_to_y(chain):
    """Y parameters of a 2N-port from its chain matrix [[A, B], [C, D]].

    Ports 0 to N-1 are the left ends and N to 2N-1 the right ends, with
    every current flowing into its port.
    """
    n = chain.shape[-1] // 2
    a, b = chain[:, :n, :n], chain[:, :n, n:]
    c, d = chain[:, n:, :n], chain[:, n:, n:]
    b_inverse = np.linalg.inv(b)
    y = np.empty_like(chain)
    y[:, :n, :n] = d @ b_inverse
    y[:, :n, n:] = c - d @ b_inverse @ a
    y[:, n:, :n] = -b_inverse
    y[:, n:, n:] = b_inverse @ a
    return y


def network(frequency, chain, name=""):
    """scikit-rf network of a 2N-port chain matrix, in 50 ohm."""
    return from_y(frequency, chain_to_y(chain), name)


def from_y(frequency, y, name=""):
    grid = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    return skrf.Network(frequency=grid, s=skrf.network.y2s(y, z0=Z_PORT), z0=Z_PORT, name=name)


def one_port(frequency, impedance, name=""):
    """scikit-rf one-port of an impedance to ground."""
    grid = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    z = np.asarray(impedance, dtype=complex)
    gamma = (z - Z_PORT) / (z + Z_PORT)
    return skrf.Network(frequency=grid, s=gamma[:, None, None], z0=Z_PORT, name=name)
