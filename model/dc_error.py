# output level error

import numpy as np

from . import kit, loop

TARGET_V = 1.2
SEED = 20261223
DRAWS = 1000

# Matching roles of the conveyor: kind, drawn devices and degeneration resistors in cells/ccii.spice,
# and the nets that find the same devices in an extracted netlist (gate, then drain and source).
ROLES = {
    "pair_y": ("pmos", ["xm1"], [], [("y", {"a1", "tail"})]),
    "pair_xs": ("pmos", ["xm2"], [], [("xs", {"drive", "tail"})]),
    "load_a1": ("nmos", ["xmn1"], ["xrn1"], [("a1", {"a1", "sn1"})]),
    "load_drive": ("nmos", ["xmn2"], ["xrn2"], [("a1", {"drive", "sn2"})]),
    "bias_diode": ("pmos", ["xmbd"], ["xrbd"], [("ibcc", {"ibcc", "sbd"})]),
    "fold": ("pmos", ["xmpf"], [f"xrpf{k}" for k in range(1, 9)], [("ibcc", {"f", "spf"})]),
    "bank_feed": ("pmos", ["xmpn"], [f"xrpn{k}" for k in range(1, 5)], [("ibcc", {"pnc", "spn"})]),
    "bank_reference": ("nmos", ["xmnd"], [f"xrnd{k}" for k in range(1, 5)], [("ng", {"ndc", "snd"})]),
    "fixed_sink": ("nmos", ["xmsx"], [f"xrsx{k}" for k in range(1, 4)], [("ng", {"x", "ssx"})]),
    "z_sink": ("nmos", ["xmzs"], [f"xrzs{k}" for k in range(1, 6)], [("ng", {"nz", "szs"})]),
    "control_feed": ("pmos", ["xmpm"], [f"xrpm{k}" for k in range(1, 6)], [("ibcc", {"m", "spm"})]),
    "return_sub": ("nmos", ["xmsub"], [f"xrsub{k}" for k in range(1, 6)], [("ng", {"f", "ssub"})]),
    "return_mirror_in": ("pmos", ["xmrd"], [], [("rd", {"rd", "vin"})]),
    "return_mirror_out": ("pmos", ["xmro"], [], [("rd", {"f", "vin"})]),
    "return_copy": ("nmos", ["xmrc"], [], [("g", {"rc", "vss"})]),
    "driven_sink": ("nmos", ["xmdr", "xmd"], [], [("g", {"x", "vss"}), ("g", {"g", "vss"})]),
}
# degeneration node of each role, measured from VIN for PMOS and from VSS for NMOS
SOURCES = {"load_a1": "sn1", "load_drive": "sn2", "bias_diode": "sbd", "fold": "spf", "bank_feed": "spn",
           "bank_reference": "snd", "fixed_sink": "ssx", "z_sink": "szs", "control_feed": "spm",
           "return_sub": "ssub"}
DIVIDER_UPPER = [f"xr1{letter}" for letter in "abcdef"]
DIVIDER_LOWER = [f"xr2{letter}" for letter in "abcdef"]


def role_sigmas(ccii_cell, mos, rppd):
    """One-sigma threshold, current factor and resistor errors of every role, from the drawn sizes."""
    drawn = kit.devices(ccii_cell)
    sigmas = {}
    for name, (kind, transistors, resistors, _) in ROLES.items():
        area = 0.0
        for device in transistors:
            if device not in drawn:
                raise kit.KitError(f"the conveyor cell has no device {device}")
            _, width, length = drawn[device]
            area += width * length
        threshold, factor = kit.mos_sigma(mos, kind, area)
        resistor = 0.0
        if resistors:
            units = []
            for device in resistors:
                if device not in drawn:
                    raise kit.KitError(f"the conveyor cell has no resistor {device}")
                _, width, length = drawn[device]
                units.append(kit.rppd_sigma(rppd, width, length))
            resistor = float(np.sqrt(np.mean(np.square(units)) / len(units)))
        sigmas[name] = (threshold, factor, resistor)
    return sigmas


def divider_sigma(divider_cell, rppd):
    """One-sigma relative error of R1 and of R2, each a chain of units."""
    drawn = kit.devices(divider_cell)
    legs = []
    for names in (DIVIDER_UPPER, DIVIDER_LOWER):
        units = []
        for device in names:
            if device not in drawn:
                raise kit.KitError(f"the divider cell has no resistor {device}")
            _, width, length = drawn[device]
            units.append(kit.rppd_sigma(rppd, width, length))
        legs.append(float(np.sqrt(np.sum(np.square(units))) / len(units)))
    return legs


def relative_errors(roles, sigmas, normal):
    """Relative current error of each role for unit normal draws (three per role).

    A degenerated source of transconductance efficiency gm/I and drop V_R moves by
    (-(gm/I) dVT + dbeta - (gm/I) V_R dR/R) / (1 + (gm/I) V_R).
    """
    errors = {}
    for index, name in enumerate(ROLES):
        gm_per_a = roles[name]["gm_per_a"]
        drop = roles[name]["degeneration_v"]
        threshold, factor, resistor = sigmas[name]
        shift = normal[:, 3 * index] * threshold
        beta = normal[:, 3 * index + 1] * factor
        resistance = normal[:, 3 * index + 2] * resistor
        errors[name] = (-gm_per_a * shift + beta - gm_per_a * drop * resistance) / (1 + gm_per_a * drop)
    return errors


def input_offset(roles, errors):
    """Offset of X against Y from the input pair and its loads (V)."""
    gm_per_a = roles["pair_y"]["gm_per_a"]
    pair = errors["pair_y"] - errors["pair_xs"]
    loads = errors["load_a1"] - errors["load_drive"]
    return (pair + loads) / gm_per_a


def z_imbalance(roles, errors):
    """Extra current into Z (A): fold source against the fixed X sink and the Z sink, and the class-AB return."""
    current = {name: roles[name]["current_a"] for name in ROLES}
    reference = errors["bias_diode"]
    bank = errors["bank_feed"] - reference - errors["bank_reference"]
    fold = current["fold"] * (errors["fold"] - reference)
    sinks = (current["fixed_sink"] * (bank + errors["fixed_sink"])
             + current["z_sink"] * (bank + errors["z_sink"])
             + current["return_sub"] * (bank + errors["return_sub"]))
    control = current["control_feed"] * (errors["control_feed"] - reference)
    mirror = errors["return_mirror_out"] - errors["return_mirror_in"]
    copy = errors["return_copy"] - errors["driven_sink"]
    returned = current["return_copy"] * (mirror + copy)
    return fold - sinks + control + returned


def sensitivities(parameters):
    """dVOUT per volt of offset, per ampere into Z, per unit relative R1 and R2 error, per volt of VIN, per ampere of load."""
    divider = parameters["divider"]
    frequency = parameters["frequency_hz"]
    a_i = loop.at(frequency, parameters["conveyor"]["a_i"], frequency[0]).real
    gain = loop.loop_gain(parameters)
    stage = loop.stages(parameters)
    response, _ = loop.psrr(parameters)
    closed_output = (stage["z_out"] / (1 + gain))[0].real
    x_level = parameters["operating_point"]["x_v"]
    ratio = divider["r1_ohm"] / divider["r2_ohm"]
    return {
        "offset": 1 / divider["ratio"],
        "z_current": -divider["r1_ohm"] / a_i,
        "r1": x_level * ratio,
        "r2": -x_level * ratio,
        "line": response[0].real,
        "load": -closed_output,
    }


def nominal_level(parameters, sensitivity):
    """VOUT with nominal devices at the bench's load and supply: X over the divider ratio, less Z's own imbalance."""
    conveyor = parameters["conveyor"]
    return conveyor["x_open_v"] / parameters["divider"]["ratio"] + sensitivity["z_current"] * conveyor["z_open_a"]


def draws(parameters, ccii_cell, divider_cell, root=None, count=DRAWS, seed=SEED):
    """VOUT of every draw at the two supply ends and two load ends, and the terms behind it."""
    mos = kit.mos_mismatch(root)
    rppd = kit.rppd_mismatch(root)
    sigmas = role_sigmas(ccii_cell, mos, rppd)
    upper, lower = divider_sigma(divider_cell, rppd)
    roles = parameters["mismatch"]["roles"]
    missing = [name for name in ROLES if name not in roles]
    if missing:
        raise ValueError(f"no operating point for roles {', '.join(missing)}")

    # draw every device and resistor with a fixed seed
    generator = np.random.default_rng(seed)
    normal = generator.standard_normal((count, 3 * len(ROLES) + 2))
    errors = relative_errors(roles, sigmas, normal)
    r1_error = normal[:, -2] * upper
    r2_error = normal[:, -1] * lower

    # sum the terms at VOUT
    sensitivity = sensitivities(parameters)
    offset = input_offset(roles, errors)
    imbalance = z_imbalance(roles, errors)
    level = nominal_level(parameters, sensitivity)
    terms = {
        "offset": sensitivity["offset"] * offset,
        "z_current": sensitivity["z_current"] * imbalance,
        "divider": sensitivity["r1"] * r1_error + sensitivity["r2"] * r2_error,
    }
    random = sum(terms.values())

    # move to each end of supply and load
    corner = parameters["corner"]
    cases = {}
    for supply in ("vin_low_v", "vin_high_v"):
        for load in ("load_light_a", "load_a"):
            shift = (sensitivity["line"] * (corner[supply] - corner["vin_v"])
                     + sensitivity["load"] * (corner[load] - corner["load_a"]))
            cases[(supply, load)] = level + shift + random
    return {"level": level, "random": random, "terms": terms, "cases": cases, "sensitivity": sensitivity}


def summary(result, first=30):
    """Mean and sigma of VOUT - 1.2 V at the bench point, and the worst |VOUT - 1.2 V| over every case (mV)."""
    nominal = result["level"] + result["random"] - TARGET_V
    worst = np.max(np.abs(np.array(list(result["cases"].values())) - TARGET_V), axis=0)
    return {
        "mean_mv": 1000 * float(np.mean(nominal)),
        "sigma_mv": 1000 * float(np.std(nominal)),
        "worst_mv": 1000 * float(np.max(worst)),
        "worst_first_mv": 1000 * float(np.max(worst[:first])),
        "worst_each_mv": 1000 * worst,
    }
