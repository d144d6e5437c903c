# ------------------------------------------------------------
# vbb_loop.py  phase margin of the VBB loop from Tian's probe
# ------------------------------------------------------------
import numpy as np

from measure.wrdata import MeasureError, main, need, read

MHZ = 1e6


def loop_gain(voltage_run, current_run):
    """Loop gain T from the two injections at a series probe.

    The probe is a series source whose + side (the driver) sits 1 V above its - side (the load)
    in the voltage run, and the current run injects 1 A into the load side. Each run gives the
    load side's voltage v and the probe's current i, positive from the load side into the driver
    side. The rest of the circuit is a two-port with admittances y11 (load side) and y22 (driver
    side), and T = (y12 + y21) / (y11 + y22), which is the return ratio where the loop is
    unilateral.
    """
    v1, i1 = voltage_run
    v2, i2 = current_run
    if np.any(v2 == 0):
        raise MeasureError("the current run leaves the probe node at 0 V")
    a = (1 - i2) / v2
    b = i2 / v2
    y12 = -i1 - a * v1
    y11 = a - y12
    y22 = i1 - b * v1
    y21 = b - y22
    return (y12 + y21) / (y11 + y22)


def margin(frequency, gain):
    """Worst phase margin over the unity crossings, with its crossover frequency.

    The phase is unwrapped from the lowest frequency, where negative feedback reads 0 degrees.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, no crossover to find")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:g} Hz, not negative feedback")

    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)
    crossings = np.nonzero((log_m[:-1] > 0) != (log_m[1:] > 0))[0]
    if len(crossings) == 0:
        raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:g} Hz")

    worst = None
    for k in crossings:
        share = log_m[k] / (log_m[k] - log_m[k + 1])
        crossover = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
        phase_margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or phase_margin < worst[0]:
            worst = (phase_margin, crossover)
    return worst


NODE = "v(xdut.xbias.rep)"
PROBE = "i(v.xdut.xbias.vloop)"


def measure(folder):
    frequency, v1, i1 = need(read(folder / "vbb_loop_voltage.dat"), "frequency", NODE, PROBE)
    frequency2, v2, i2 = need(read(folder / "vbb_loop_current.dat"), "frequency", NODE, PROBE)
    if len(frequency) != len(frequency2) or np.any(frequency.real != frequency2.real):
        raise MeasureError("the two runs have different frequencies")

    # ngspice's source current flows from its + node (the driver side) through the source
    # to the load side, against the sense used here
    gain = loop_gain((v1, -i1), (v2, -i2))
    phase_margin, crossover = margin(frequency.real, gain)
    return {
        "phase_margin_deg": phase_margin,
        "crossover_mhz": crossover / MHZ,
        "dc_gain_db": 20 * np.log10(abs(gain[0])),
    }


if __name__ == "__main__":
    main(measure)
