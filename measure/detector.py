# ------------------------------------------------------------
# detector.py  detector prediction of S21 at 10 GHz
# ------------------------------------------------------------
import tomllib
from pathlib import Path

import numpy as np

from measure.wrdata import MeasureError, main, need, read

CALIBRATION = Path(__file__).parent.parent / "benches" / "detector_calibration.toml"
RF_ON = 60e-9          # tone start in the bench
SETTLE = 10e-9         # averaging span of each level
PERIOD = 0.1e-9        # one period of the 10 GHz tone
INCIDENT_W = 4e-6      # -24 dBm, 20 mV peak on 50 ohm
NO_STEP_V = 1e-6       # largest DET shift read as no step


def levels(time, det, start=RF_ON):
    """DET before the tone and at the end of the record, each averaged over SETTLE."""
    if time[0] > start - SETTLE or time[-1] < start + 3 * SETTLE:
        raise MeasureError("the record does not span the off and on levels")
    before = (time >= start - SETTLE) & (time < start)
    after = time >= time[-1] - SETTLE
    return det[before].mean(), det[after].mean()


def time_constant(time, det, start=RF_ON):
    """Time from the tone's start until the period-averaged DET has made 63% of its shift."""
    off, on = levels(time, det, start)
    step = np.median(np.diff(time))
    width = max(1, int(round(PERIOD / step)))
    smooth = np.convolve(det, np.ones(width) / width, mode="same")
    target = off + (1 - np.exp(-1)) * (on - off)
    crossed = np.nonzero((time > start) & (np.sign(on - off) * (smooth - target) >= 0))[0]
    # Averages of a flat DET differ by rounding, so a shift below NO_STEP_V is refused rather than timed.
    if abs(on - off) < NO_STEP_V or len(crossed) == 0:
        raise MeasureError("DET never moves toward its RF-on level")
    return time[crossed[0]] - start


def s21_db(source, load):
    """S21 from the open-circuit source behind 50 ohm into the 50 ohm load."""
    return 20 * np.log10(abs(2 * load / source))


def constant(shift, gain_db, incident_w=INCIDENT_W):
    """Square-law constant: DET shift per watt at the output."""
    return shift / (incident_w * 10 ** (gain_db / 10))


def predicted_db(shift, k_per_w, incident_w=INCIDENT_W):
    if shift <= 0 or k_per_w <= 0:
        raise MeasureError(f"a square-law reading needs a positive shift and constant, not {shift:g} and {k_per_w:g}")
    return 10 * np.log10(shift / (k_per_w * incident_w))


def read_calibration(path=CALIBRATION):
    try:
        table = tomllib.loads(Path(path).read_text())
        value = float(table["detector"]["k_v_per_w"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: no usable calibration ({error})") from None
    if not 0 < value < np.inf:
        raise MeasureError(f"{path}: calibration constant {value} is not positive and finite")
    return value


def reading(folder):
    time, det = need(read(folder / "detector.dat"), "time", "v(xdut.det)")
    source, load = need(read(folder / "detector_ac.dat", min_rows=1), "v(src)", "v(load)")
    off, on = levels(time, det)
    return {
        "shift_mv": 1e3 * (on - off),
        "tau_ns": 1e9 * time_constant(time, det),
        "s21_10ghz_db": s21_db(source[0], load[0]),
    }


def measure(folder, calibration=CALIBRATION):
    figures = reading(folder)
    predicted = predicted_db(figures["shift_mv"] / 1e3, read_calibration(calibration))
    figures["predicted_db"] = predicted
    figures["error_db"] = abs(predicted - figures["s21_10ghz_db"])
    return figures


if __name__ == "__main__":
    main(measure)
