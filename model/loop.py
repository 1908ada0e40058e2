# regulation loop and supply rejection

import numpy as np


def divider_admittance(r1, cc, frequency):
    """Current into the held X node per volt at VOUT: 1/R1 + sC_c."""
    return 1 / r1 + 2j * np.pi * frequency * cc


def z_impedance(conveyor, follower):
    """Impedance of the gain node Z: the conveyor's output with the gate buffer's input beside it."""
    return 1 / (conveyor["y_zz"] + follower["y_in"])


def output_impedance(output, follower, y1):
    """Impedance of VOUT with the loop open: load, capacitor, pass device and buffer, divider."""
    return 1 / (output["y_load"] + follower["y_out"] + y1)


def stages(parameters):
    """Every transfer of the loop at each frequency of the grid."""
    frequency = parameters["frequency_hz"]
    divider = parameters["divider"]
    conveyor = parameters["conveyor"]
    follower = parameters["follower"]
    passing = parameters["pass"]

    y1 = divider_admittance(divider["r1_ohm"], divider["cc_f"], frequency)
    z_z = z_impedance(conveyor, follower)
    z_out = output_impedance(parameters["output"], follower, y1)
    gm_pass = -passing["g_p"]

    # Z current per volt at VOUT: through R1 and C_c into X and on to Z, plus the buffer's own
    # reverse path into Z
    g_zo = y1 * conveyor["a_i"] + follower["g_zo"]

    return {"y1": y1, "a_i": conveyor["a_i"], "z_z": z_z, "a_sf": follower["a_sf"], "gm_pass": gm_pass,
            "z_out": z_out, "g_zo": g_zo}


def loop_gain(parameters):
    """T(s) = (1/R1 + sC_c) A_i Z_Z A_sf gm_pass Z_out."""
    stage = stages(parameters)
    return stage["g_zo"] * stage["z_z"] * stage["a_sf"] * stage["gm_pass"] * stage["z_out"]


def supply_paths(parameters):
    """Open-loop VOUT per volt of VIN along each path, before the loop acts."""
    stage = stages(parameters)
    conveyor = parameters["conveyor"]
    follower = parameters["follower"]
    passing = parameters["pass"]
    z_out = stage["z_out"]
    gm_pass = stage["gm_pass"]

    # pass device alone, gate held
    through_pass = z_out * passing["g_pv"]

    # gate buffer: PG follows VIN with Z held, which turns the pass device off again
    through_gate = -z_out * gm_pass * follower["a_sv"]

    # gain node: C_Z and the conveyor's VIN-to-Z transconductance, and the buffer's pull on Z
    g_zv = conveyor["g_zv"] + follower["g_zv"]
    through_z = -z_out * gm_pass * follower["a_sf"] * stage["z_z"] * g_zv

    return {"pass": through_pass, "gate": through_gate, "z": through_z}


def closed_loop(open_loop, gain):
    """Closed-loop response of an open-loop path: open / (1 + T)."""
    return open_loop / (1 + gain)


def psrr(parameters):
    """VOUT per volt of VIN with the loop closed, and the rejection in dB."""
    gain = loop_gain(parameters)
    paths = supply_paths(parameters)
    response = closed_loop(sum(paths.values()), gain)
    return response, -20 * np.log10(np.abs(response))


def at(frequency, values, target):
    """Value at one frequency of a log grid, interpolated in log frequency (real or complex)."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target} Hz lies outside the grid")
    position = np.log10(target)
    grid = np.log10(frequency)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return np.interp(position, grid, values.real) + 1j * np.interp(position, grid, values.imag)
    return float(np.interp(position, grid, values))
