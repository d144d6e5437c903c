# ------------------------------------------------------------
# kick.py  residue of the output after an input pulse
# ------------------------------------------------------------
import numpy as np

from measure.wrdata import MeasureError, main, need, read

START, STOP = 3e-9, 4e-9   # after the pulse


def residue_db(time, source, load):
    """Largest output 3 to 4 ns after the input pulse's peak, against the output's peak, in dB."""
    pulse = time[np.argmax(np.abs(source - source[0]))]
    if time[-1] < pulse + STOP:
        raise MeasureError("the record ends before the residue window")
    baseline = np.interp(pulse - 20e-12, time, load) if pulse - 20e-12 >= time[0] else load[0]
    swing = np.abs(load - baseline)
    late = (time >= pulse + START) & (time <= pulse + STOP)
    if late.sum() < 3:
        raise MeasureError("too few points in the residue window")
    peak = swing.max()
    if peak == 0:
        raise MeasureError("no output pulse")
    return 20 * np.log10(max(swing[late].max(), peak * 1e-9) / peak)


def measure(folder):
    time, source, load = need(read(folder / "kick.dat"), "time", "v(src)", "v(load)")
    return {"residue_db": residue_db(time, source, load)}


if __name__ == "__main__":
    main(measure)
