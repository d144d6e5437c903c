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


def loss_conductance(f, cbe, rb):
    """Input loss conductance of a gain cell, G = w^2 Cbe^2 rb.

    Equation (1) of "On the compensation of losses in the distributed
    amplifier with a negative-resistance circuit", Section 2.
    """
    omega = 2.0 * math.pi * np.asarray(f, dtype=float)
    return omega**2 * cbe**2 * rb


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------
class ParameterError(ValueError):
    pass


UNIT_SCALE = {
    "ph":  1e-12,
    "pf":  1e-12,
    "ff":  1e-15,
    "ghz": 1e9,
    "ohm": 1.0,
    "uh":  1e-6,
    "uf":  1e-6,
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
    (l_line_ph becomes l_line, in henry).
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
        for key, (low, high) in keys.items():
            where = f"{path}: {section}.{key}"
            if key not in raw[section]:
                raise ParameterError(f"{where} is missing")
            stem, unit = split_unit(key)
            scale = UNIT_SCALE.get(unit, 1.0)
            values[stem] = check_number(where, raw[section][key], low, high) * scale
        params[section] = values
    return params

