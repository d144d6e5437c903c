# ------------------------------------------------------------
# tone.py  transient gain of the test tones
# ------------------------------------------------------------
import numpy as np

from measure.wrdata import MeasureError, main, need, read

TONES = (2e9, 10e9, 20e9)
WINDOW = 1e-9          # whole periods of every tone
POINTS = 4000


def amplitude(time, signal, frequency, window=WINDOW):
    """Complex amplitude of one tone over the last window of the record."""
    if time[-1] - time[0] < window:
        raise MeasureError(f"the record is shorter than the {window * 1e9:g} ns window")
    grid = np.linspace(time[-1] - window, time[-1], POINTS, endpoint=False)
    samples = np.interp(grid, time, signal)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def gains_db(time, source, load, tones=TONES):
    """Gain from the open-circuit source behind 50 ohm into the 50 ohm load, as |S21|."""
    gains = {}
    for frequency in tones:
        incident = abs(amplitude(time, source, frequency)) / 2
        if incident == 0:
            raise MeasureError(f"no {frequency / 1e9:g} GHz tone at the source")
        gains[frequency] = 20 * np.log10(abs(amplitude(time, load, frequency)) / incident)
    return gains


def measure(folder):
    time, source, load = need(read(folder / "tone.dat"), "time", "v(src)", "v(load)")
    gains = gains_db(time, source, load)
    figures = {f"gain_{frequency / 1e9:g}ghz_db": value for frequency, value in gains.items()}
    figures["gain_min_db"] = min(gains.values())
    return figures


if __name__ == "__main__":
    main(measure)
