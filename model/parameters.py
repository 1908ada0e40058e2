# model parameter file

import json
import math
from pathlib import Path

import numpy as np

# every figure that the model reads, by group
REQUIRED = {
    "corner": ["name", "temperature_c", "vin_v", "vin_low_v", "vin_high_v", "load_a", "load_light_a"],
    "operating_point": ["vout_v", "x_v", "y_v", "z_v", "pg_v"],
    "divider": ["r1_ohm", "r2_ohm", "cc_f", "ratio"],
    "output": ["y_load"],
    "conveyor": ["a_i", "y_zz", "g_zv", "g_zy", "x_open_v", "z_open_a"],
    "follower": ["a_sf", "a_sv", "y_in", "y_out", "g_zv", "g_zo"],
    "pass": ["g_p", "g_pv"],
    "noise": ["frequency_hz", "reference_v2", "divider_a2", "conveyor_a2", "output_a2", "supply_ohm", "load_ohm"],
    "mismatch": ["roles"],
}
COMPLEX = {"output": ["y_load"], "conveyor": ["a_i", "y_zz", "g_zv", "g_zy"],
           "follower": ["a_sf", "a_sv", "y_in", "y_out", "g_zv", "g_zo"], "pass": ["g_p", "g_pv"]}
SPECTRA = ["reference_v2", "divider_a2", "conveyor_a2", "output_a2"]
ROLE_FIELDS = ["current_a", "gm_per_a", "degeneration_v"]


class ParameterError(RuntimeError):
    pass


def encode(array):
    """A complex array as two lists, for JSON."""
    array = np.asarray(array, dtype=complex)
    return {"re": array.real.tolist(), "im": array.imag.tolist()}


def _complex(value, where, length):
    if not isinstance(value, dict) or set(value) != {"re", "im"}:
        raise ParameterError(f"{where} is not a complex array")
    real = np.asarray(value["re"], dtype=float)
    imaginary = np.asarray(value["im"], dtype=float)
    if real.shape != (length,) or imaginary.shape != (length,):
        raise ParameterError(f"{where} has {real.size} points, the frequency grid has {length}")
    array = real + 1j * imaginary
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{where} holds a value that is not finite")
    return array


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number")
    return float(value)


def load(path):
    """Read and check the parameter file; every missing or garbled figure is an error."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"parameter file {path.name} is not valid JSON: {error}")
    if not isinstance(data, dict):
        raise ParameterError(f"parameter file {path.name} does not hold a table")

    # check every group and key
    for group, keys in REQUIRED.items():
        if not isinstance(data.get(group), dict):
            raise ParameterError(f"parameter file has no group {group}")
        for key in keys:
            if key not in data[group]:
                raise ParameterError(f"parameter file has no {group}.{key}")
    if "frequency_hz" not in data:
        raise ParameterError("parameter file has no frequency_hz")

    # frequency grids
    frequency = np.asarray(data["frequency_hz"], dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ParameterError("frequency_hz is not a rising list of positive frequencies")
    noise_frequency = np.asarray(data["noise"]["frequency_hz"], dtype=float)
    if noise_frequency.ndim != 1 or noise_frequency.size < 2 or np.any(np.diff(noise_frequency) <= 0):
        raise ParameterError("noise.frequency_hz is not a rising list of frequencies")

    # convert values
    model = {"frequency_hz": frequency}
    for group, keys in REQUIRED.items():
        model[group] = {}
        for key in keys:
            value = data[group][key]
            where = f"{group}.{key}"
            if key in COMPLEX.get(group, []):
                model[group][key] = _complex(value, where, frequency.size)
            elif group == "noise" and key in SPECTRA:
                array = np.asarray(value, dtype=float)
                if array.shape != noise_frequency.shape or np.any(~np.isfinite(array)) or np.any(array < 0):
                    raise ParameterError(f"{where} is not a spectrum on the noise grid")
                model[group][key] = array
            elif key in ("frequency_hz",):
                model[group][key] = noise_frequency
            elif key == "name":
                model[group][key] = str(value)
            elif key == "roles":
                model[group][key] = _roles(value)
            else:
                model[group][key] = _number(value, where)
    return model


def _roles(value):
    if not isinstance(value, dict) or not value:
        raise ParameterError("mismatch.roles is empty")
    roles = {}
    for name, role in value.items():
        if not isinstance(role, dict):
            raise ParameterError(f"mismatch.roles.{name} is not a table")
        roles[name] = {}
        for field in ROLE_FIELDS:
            if field not in role:
                raise ParameterError(f"mismatch.roles.{name} has no {field}")
            roles[name][field] = _number(role[field], f"mismatch.roles.{name}.{field}")
    return roles
