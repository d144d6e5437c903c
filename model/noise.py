# ------------------------------------------------------------------
# noise.py  noise sources and their path through the lines
# ------------------------------------------------------------------
import numpy as np
import skrf

BOLTZMANN = skrf.constants.K_BOLTZMANN
T0 = skrf.constants.T0
CHARGE = 1.602176634e-19


# ------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------
def thermal(resistance, temperature):
    """One-sided density 4 k T R, of a voltage in series or, with a conductance, of a current."""
    return 4 * BOLTZMANN * temperature * np.real(resistance)


def shot(current):
    return 2 * CHARGE * abs(current)


def gain_cell_sources(y, bias):
    """Noise of one cell as currents injected at its base and collector pins.

    Each entry is (injection, density) with injection shaped (points, 2)
    per unit source. The base shot noise sits at the internal base, so it
    is seen at the pins as a current into the base plus a series voltage
    i_b rb. The thermal noise of rb and re is a series voltage in the
    input loop. A series voltage e at the base makes the cell draw y11 e
    and y21 e more, which is the same as injecting -y11 e and -y21 e.
    """
    y11, y21 = y[:, 0, 0], y[:, 1, 0]
    ones = np.ones_like(y11)
    flat = np.ones(len(y11))
    base_shot = np.stack([ones - y11 * bias.rb, -y21 * bias.rb], -1)
    series_thermal = np.stack([-y11, -y21], -1)
    collector_shot = np.stack([0 * ones, -ones], -1)
    return [
        (base_shot, shot(bias.base_current) * flat),
        (series_thermal, thermal(bias.rb + bias.re, bias.temperature) * flat),
        (collector_shot, shot(bias.collector_current) * flat),
    ]


# ------------------------------------------------------------------
# Two lines with their terminations
# ------------------------------------------------------------------
def boundary(chain, y_collector_end, y_base_end):
    """Matrix G that ties the terminated two-line core's unknowns to its sources.

    The state is (Vb, Vc, Ib, Ic) with currents flowing towards RFOUT.
    The unknowns are Vc and Ib at the input end and Vb and Ic at the output
    end, with the base input and the collector output as the ports. G z
    equals the right-hand side that a port voltage or a source sets.
    """
    points = chain.shape[0]
    start = np.zeros((points, 4, 4), dtype=complex)
    end = np.zeros((points, 4, 4), dtype=complex)
    start[:, 1, 0] = 1
    start[:, 3, 0] = -y_collector_end
    start[:, 2, 1] = 1
    end[:, 0, 2] = 1
    end[:, 2, 2] = y_base_end
    end[:, 3, 3] = 1
    return start - chain @ end


def port_currents(solution):
    """Currents into the base input port and the collector output port."""
    return np.stack([solution[:, 1], -solution[:, 3]], -1)


def terminated_y(chain, y_collector_end, y_base_end):
    """Y parameters of the core between the base input and the collector output."""
    g = boundary(chain, y_collector_end, y_base_end)
    points = chain.shape[0]
    y = np.empty((points, 2, 2), dtype=complex)
    drive_input = np.zeros((points, 4), dtype=complex)
    drive_input[:, 0] = -1
    drive_output = (chain @ np.array([0, 1, 0, 0], dtype=complex))
    for column, drive in enumerate([drive_input, drive_output]):
        y[:, :, column] = port_currents(np.linalg.solve(g, drive[..., None])[..., 0])
    return y


def terminated_noise(chains, sources, y_collector_end, y_base_end, termination_densities):
    """Correlation matrix of the short-circuit noise currents at the two ports.

    chains holds each section's chain matrix, and sources[k] the noise of
    section k as (jump, density), where the jump is the state step at the
    section's input per unit source. termination_densities are the current
    densities of the collector-end and base-end terminations.
    """
    points = chains[0].shape[0]
    prefix = np.broadcast_to(np.eye(4, dtype=complex), (points, 4, 4))
    steps = []
    for chain, section_sources in zip(chains, sources):
        for jump, density in section_sources:
            steps.append(((prefix @ jump[..., None])[..., 0], density))
        prefix = prefix @ chain
    whole = prefix

    # terminations, as currents into the end nodes
    collector_end = np.zeros((points, 4), dtype=complex)
    collector_end[:, 3] = -1
    base_end = (whole @ np.array([0, 0, -1, 0], dtype=complex))
    steps.append((collector_end, termination_densities[0]))
    steps.append((base_end, termination_densities[1]))

    g = boundary(whole, y_collector_end, y_base_end)
    correlation = np.zeros((points, 2, 2), dtype=complex)
    for step, density in steps:
        current = port_currents(np.linalg.solve(g, step[..., None])[..., 0])
        correlation += density[:, None, None] * current[:, :, None] * np.conj(current[:, None, :])
    return correlation


# ------------------------------------------------------------------
# Correlation matrices in chain form
# ------------------------------------------------------------------
def admittance_to_chain(correlation_y, abcd):
    """C_A = T C_Y T^H with T = [[0, B], [1, D]].

    Hillbrand and Russer, "An efficient method for computer aided noise
    analysis of linear amplifier networks", their table of transformations.
    """
    t = np.zeros_like(abcd)
    t[:, 0, 1] = abcd[:, 0, 1]
    t[:, 1, 0] = 1
    t[:, 1, 1] = abcd[:, 1, 1]
    return t @ correlation_y @ np.conj(np.swapaxes(t, 1, 2))


def twiss(network, temperature):
    """Set the noise of a passive two-port at one temperature.

    Twiss' theorem gives C_Z = 2 k T (Z + Z^H), which T = [[1, -A11],
    [0, -A21]] takes to chain form. The network must have a Z matrix.
    """
    z = network.z
    abcd = network.a
    correlation_z = 2 * BOLTZMANN * temperature * (z + np.conj(np.swapaxes(z, 1, 2)))
    t = np.zeros_like(abcd)
    t[:, 0, 0] = 1
    t[:, 0, 1] = -abcd[:, 0, 0]
    t[:, 1, 1] = -abcd[:, 1, 0]
    set_chain_noise(network, t @ correlation_z @ np.conj(np.swapaxes(t, 1, 2)))
    return network


def noiseless(network):
    set_chain_noise(network, np.zeros((len(network.f), 2, 2), dtype=complex))
    return network


def set_chain_noise(network, correlation):
    network.noise = correlation
    network.noise_freq = network.frequency.copy()


def noise_figure(network, source_temperature, z_source=50.0):
    """Noise figure against a source at source_temperature, as a ratio.

    scikit-rf refers its figure to T0 = 290 K, so the added noise is
    rescaled to the source's own temperature.
    """
    figure_t0 = np.real(network.nf(z_source))
    return 1 + (figure_t0 - 1) * T0 / source_temperature
