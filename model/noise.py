# output noise

import numpy as np

from . import loop

BOLTZMANN = 1.380649e-23


def resistor_voltage_density(resistance, temperature_c):
    """Thermal noise of a resistor, 4kTR in V^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def resistor_current_density(resistance, temperature_c):
    """Thermal noise current of a resistor, 4kT/R in A^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / resistance


def integrate(frequency, density):
    """RMS value of a power spectral density over its grid, by the trapezoid rule in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("spectrum and grid differ in length")
    return float(np.sqrt(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency))))


def transfers(parameters):
    """VOUT per unit source with the loop closed, on the noise grid."""
    frequency = parameters["frequency_hz"]
    grid = parameters["noise"]["frequency_hz"]
    stage = loop.stages(parameters)
    gain = loop.loop_gain(parameters)
    response, _ = loop.psrr(parameters)

    # current into Z, referred through the loop
    into_z = -(gain / stage["g_zo"]) / (1 + gain)
    # current into VOUT
    into_out = stage["z_out"] / (1 + gain)

    def on_grid(values):
        return np.array([loop.at(frequency, values, point) for point in grid])

    return {
        "z": on_grid(into_z),
        "x": on_grid(into_z * stage["a_i"]),
        "y": on_grid(into_z * parameters["conveyor"]["g_zy"]),
        "out": on_grid(into_out),
        "supply": on_grid(response),
    }


def contributions(parameters):
    """Output noise density (V^2/Hz) of each source on the noise grid."""
    noise = parameters["noise"]
    temperature = parameters["corner"]["temperature_c"]
    transfer = transfers(parameters)
    power = {name: np.abs(value) ** 2 for name, value in transfer.items()}
    return {
        "conveyor": power["z"] * noise["conveyor_a2"],
        "divider": power["x"] * noise["divider_a2"],
        "reference": power["y"] * noise["reference_v2"],
        "output stage": power["out"] * noise["output_a2"],
        "load": power["out"] * resistor_current_density(noise["load_ohm"], temperature),
        "supply": power["supply"] * resistor_voltage_density(noise["supply_ohm"], temperature),
    }


def output_noise(parameters):
    """Total output density on the noise grid and its RMS value over that grid."""
    parts = contributions(parameters)
    total = sum(parts.values())
    return total, integrate(parameters["noise"]["frequency_hz"], total), parts
