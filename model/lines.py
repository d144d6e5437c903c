# ------------------------------------------------------------------
# lines.py  artificial-line equations and parameter reader
# ------------------------------------------------------------------
import math
import tomllib

import numpy as np


# ------------------------------------------------------------------
# Line equations
# ------------------------------------------------------------------
def cutoff_frequency(l, c):
    """Cut-off of a T section with series L and shunt C: 1 / (pi sqrt(L C)).

    Equation (6) of "Ultra-broadband distributed cascaded amplifier",
    Section 4.1, writes it per half-section inductance (L = 2 Lg1).
    """
    return 1.0 / (math.pi * math.sqrt(l * c))


def section_z0(l, c, f=0.0):
    """Image impedance of the T section, equation (6) of the same section.

    Real below cut-off and imaginary above it.
    """
    ratio = np.asarray(f, dtype=float) / cutoff_frequency(l, c)
    return np.sqrt(l / c * (1.0 - ratio**2) + 0j)


def loss_conductance(f, cbe, rb):
    """Input loss conductance of a gain cell, G = w^2 Cbe^2 rb.

    Equation (1) of "On the compensation of losses in the distributed
    amplifier with a negative-resistance circuit", Section 2.
    """
    omega = 2.0 * math.pi * np.asarray(f, dtype=float)
    return omega**2 * cbe**2 * rb


def nr_section_inductances(l, c, c_ek):
    """Inductances around two NR cells placed as T sections, (L', Lm).

    L' = (L + Z0^2 C_ek) / 2 is equation (2) of the same paper, Section 2.
    Two NR sections in a row share their inner halves, so Lm = Z0^2 C_ek.
    """
    z0_squared = l / c
    return 0.5 * (l + z0_squared * c_ek), z0_squared * c_ek


def inductor_resistance(l, q=10.0, f_q=20e9):
    """Series resistance of a lumped inductor with quality factor q at f_q."""
    return 2.0 * math.pi * f_q * l / q


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------
class ParameterError(ValueError):
    pass


UNIT_SCALE = {
    "ph":  1e-12,
    "pf":  1e-12,
    "ff":  1e-15,
    "ps":  1e-12,
    "ghz": 1e9,
    "ms":  1e-3,
    "ohm": 1.0,
    "uh":  1e-6,
    "uf":  1e-6,
}

# Each key gives its allowed range in the file's own unit and whether it
# holds a list. Keys without a unit suffix are dimensionless.
SCHEMA = {
    "line": {
        "l_ph":         (20.0,  2000.0, False),
        "c_ff":         (5.0,   1000.0, False),
        "q":            (1.0,   1e9,    False),
        "q_freq_ghz":   (0.1,   200.0,  False),
        "c_in_pf":      (0.1,   1e5,    False),
        "c_td_pf":      (0.1,   1e5,    False),
        "r_tg_ohm":     (10.0,  200.0,  False),
        "r_td_ohm":     (10.0,  200.0,  False),
    },
    "gain_cell": {
        "gm_ms":        (1.0,   500.0,  False),
        "gm_hf_ms":     (1.0,   500.0,  False),
        "cin_ff":       (1.0,   1000.0, False),
        "cin_hf_ff":    (1.0,   1000.0, False),
        "lf_freq_ghz":  (0.01,  10.0,   False),
        "hf_freq_ghz":  (2.0,   200.0,  False),
        "delay_ps":     (0.0,   20.0,   False),
        "gin_freq_ghz": (0.01,  200.0,  True),
        "gin_ms":       (0.0,   100.0,  True),
        "cout_ff":      (0.0,   1000.0, False),
        "gout_ms":      (0.0,   100.0,  False),
        "cfb_ff":       (0.0,   50.0,   False),
    },
    "nr_cell": {
        "c_ek_ff":       (0.0,   200.0,  False),
        "gnr_freq_ghz":  (0.01,  200.0,  True),
        "gnr_ms":        (-50.0, 50.0,   True),
        "resonance_ghz": (10.0,  500.0,  False),
        "resonance_q":   (0.5,   1000.0, False),
    },
}

TABLES = {
    "gain_cell": ("gin_freq_ghz", "gin_ms"),
    "nr_cell":   ("gnr_freq_ghz", "gnr_ms"),
}


def split_unit(key):
    stem, _, unit = key.rpartition("_")
    if unit in UNIT_SCALE and stem:
        return stem, unit
    return key, ""


def check_number(where, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not finite")
    if not low <= value <= high:
        raise ParameterError(f"{where}: {value:g} is outside {low:g} to {high:g}")
    return float(value)


def unknown_key_message(schema, section, key):
    stem, _, unit = key.rpartition("_")
    for known in schema[section]:
        if known.rpartition("_")[0] == stem and stem:
            return (f"{section}.{key}: unit '{unit}' is not accepted, "
                    f"give it as {section}.{known}")
    return f"{section}.{key}: unknown key"


def read_checked(path, schema):
    """Read a parameter file against a schema, returning values in SI units.

    The result maps each section to a dict keyed by the stem of each key
    (l_ph becomes l, in henry). Lists become numpy arrays.
    """
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: cannot be read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from error

    for section in raw:
        if section not in schema:
            raise ParameterError(f"{path}: unknown section [{section}]")

    params = {}
    for section, keys in schema.items():
        if section not in raw:
            raise ParameterError(f"{path}: section [{section}] is missing")
        if not isinstance(raw[section], dict):
            raise ParameterError(f"{path}: [{section}] must be a table")
        for key in raw[section]:
            if key not in keys:
                raise ParameterError(f"{path}: {unknown_key_message(schema, section, key)}")

        values = {}
        for key, (low, high, is_list) in keys.items():
            where = f"{path}: {section}.{key}"
            if key not in raw[section]:
                raise ParameterError(f"{where} is missing")
            stem, unit = split_unit(key)
            scale = UNIT_SCALE.get(unit, 1.0)
            value = raw[section][key]
            if is_list:
                if not isinstance(value, list) or not value:
                    raise ParameterError(f"{where}: must be a non-empty list of numbers")
                numbers = [check_number(f"{where}[{i}]", item, low, high)
                           for i, item in enumerate(value)]
                values[stem] = np.array(numbers) * scale
            else:
                values[stem] = check_number(where, value, low, high) * scale
        params[section] = values
    return params


def read_parameters(path):
    """Read and check a parameter file of the line-equation run."""
    params = read_checked(path, SCHEMA)

    # Tables
    for section, (freq_key, value_key) in TABLES.items():
        freq = params[section][split_unit(freq_key)[0]]
        value = params[section][split_unit(value_key)[0]]
        if len(freq) != len(value):
            raise ParameterError(f"{path}: {section}.{freq_key} and {section}.{value_key} "
                                 f"differ in length ({len(freq)} and {len(value)})")
        if len(freq) < 2 or np.any(np.diff(freq) <= 0):
            raise ParameterError(f"{path}: {section}.{freq_key} must hold at least two "
                                 f"strictly increasing frequencies")

    # Cross checks
    line = params["line"]
    cell = params["gain_cell"]
    if cell["hf_freq"] <= cell["lf_freq"]:
        raise ParameterError(f"{path}: gain_cell.hf_freq_ghz must lie above "
                             f"gain_cell.lf_freq_ghz")
    for key in ("cin", "cout"):
        if cell[key] > line["c"]:
            raise ParameterError(f"{path}: gain_cell.{key}_ff exceeds line.c_ff, "
                                 f"so the node cannot be padded to the line's C")

    return params
