# model tests

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import dc_error, kit, loop, noise, parameters, spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(1, 8, 141)
NOISE_FREQUENCY = np.logspace(1, 5, 81)

# one-pole loop: T(s) = T0 / (1 + s/wp), Z_out = 1 / (1/R_L + 1/R1)
R1 = 60e3
R_LOAD = 120.0
GM = 0.05
R_Z = 20e6
C_Z = 2.5e-12
G_SUPPLY = 0.02


def one_pole(**changes):
    """A parameter file whose loop has one pole at Z and whose only supply path is the pass device."""
    s = 2j * np.pi * FREQUENCY
    zero = np.zeros_like(FREQUENCY, dtype=complex)
    one = np.ones_like(FREQUENCY, dtype=complex)
    data = {
        "frequency_hz": FREQUENCY.tolist(),
        "corner": {"name": "tt", "temperature_c": 27.0, "vin_v": 3.3, "vin_low_v": 3.0, "vin_high_v": 3.6,
                   "load_a": 0.01, "load_light_a": 1e-4},
        "operating_point": {"vout_v": 1.2, "x_v": 0.6, "y_v": 0.6, "z_v": 1.2, "pg_v": 2.1},
        "divider": {"r1_ohm": R1, "r2_ohm": R1, "cc_f": 0.0, "ratio": 0.5},
        "output": {"y_load": parameters.encode(one / R_LOAD)},
        "conveyor": {"a_i": parameters.encode(one), "y_zz": parameters.encode(1 / R_Z + s * C_Z),
                     "g_zv": parameters.encode(zero), "g_zy": parameters.encode(zero), "x_open_v": 0.6,
                     "z_open_a": 0.0},
        "follower": {"a_sf": parameters.encode(one), "a_sv": parameters.encode(zero), "y_in": parameters.encode(zero),
                     "y_out": parameters.encode(zero), "g_zv": parameters.encode(zero),
                     "g_zo": parameters.encode(zero)},
        "pass": {"g_p": parameters.encode(-GM * one), "g_pv": parameters.encode(G_SUPPLY * one)},
        "noise": {"frequency_hz": NOISE_FREQUENCY.tolist(), "reference_v2": [0.0] * 81, "divider_a2": [0.0] * 81,
                  "conveyor_a2": [0.0] * 81, "output_a2": [0.0] * 81, "supply_ohm": 0.0, "load_ohm": 1e30},
        "mismatch": {"roles": {name: {"current_a": 5e-6, "gm_per_a": 20.0, "degeneration_v": 0.2}
                               for name in dc_error.ROLES}},
    }
    for path, value in changes.items():
        group, key = path.split(".")
        data[group][key] = value
    return data


def loaded(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return parameters.load(path)


def one_pole_answer():
    z_out = 1 / (1 / R_LOAD + 1 / R1)
    t0 = (1 / R1) * R_Z * GM * z_out
    pole = 1 / (2 * np.pi * R_Z * C_Z)
    gain = t0 / (1 + 1j * FREQUENCY / pole)
    return z_out, t0, pole, z_out * G_SUPPLY / (1 + gain)


# loop and supply rejection

def test_one_pole_loop_gain_and_rejection(tmp_path):
    print("one-pole loop against its closed form")
    model = loaded(tmp_path, one_pole())
    z_out, t0, pole, expected = one_pole_answer()
    gain = loop.loop_gain(model)
    assert np.allclose(gain, t0 / (1 + 1j * FREQUENCY / pole), rtol=1e-9)
    response, rejection = loop.psrr(model)
    assert np.allclose(response, expected, rtol=1e-9)
    assert rejection[0] == pytest.approx(-20 * math.log10(z_out * G_SUPPLY / (1 + t0)), abs=1e-3)

    # the closed loop recovers at the loop's own crossover, a decade above the pole times T0
    crossover = pole * t0
    assert abs(loop.at(FREQUENCY, gain, crossover)) == pytest.approx(1.0, rel=0.02)


def test_loop_with_the_wrong_feedback_sign_does_not_match(tmp_path):
    print("a swapped conveyor sign turns the loop positive")
    data = one_pole()
    data["conveyor"]["a_i"] = parameters.encode(-np.ones_like(FREQUENCY, dtype=complex))
    model = loaded(tmp_path, data)
    _, t0, _, expected = one_pole_answer()
    assert loop.loop_gain(model)[0].real == pytest.approx(-t0, rel=1e-4)
    response, _ = loop.psrr(model)
    assert expected[0].real > 0 > response[0].real


def test_gate_path_cancels_the_pass_device(tmp_path):
    print("a gate that follows VIN exactly cancels the pass device's feed-through")
    data = one_pole(**{"pass.g_pv": parameters.encode(GM * np.ones_like(FREQUENCY, dtype=complex))})
    data["follower"]["a_sv"] = parameters.encode(np.ones_like(FREQUENCY, dtype=complex))
    model = loaded(tmp_path, data)
    paths = loop.supply_paths(model)
    assert np.allclose(paths["pass"] + paths["gate"], 0, atol=1e-12)
    assert np.all(np.abs(paths["pass"]) > 1)


def test_z_path_adds_with_its_own_sign(tmp_path):
    print("current into Z from VIN raises the gate and lowers VOUT")
    data = one_pole()
    data["conveyor"]["g_zv"] = parameters.encode(1e-6 * np.ones_like(FREQUENCY, dtype=complex))
    model = loaded(tmp_path, data)
    z_path = loop.supply_paths(model)["z"]
    z_out = 1 / (1 / R_LOAD + 1 / R1)
    assert z_path[0].real == pytest.approx(-z_out * GM * 1e-6 / (1 / R_Z), rel=1e-3)


def test_interpolation_between_grid_points():
    print("log-frequency interpolation")
    grid = np.array([10.0, 100.0])
    assert loop.at(grid, np.array([0.0, 2.0]), math.sqrt(1000)) == pytest.approx(1.0)
    assert loop.at(grid, np.array([0.0, 2.0 + 2j]), math.sqrt(1000)) == pytest.approx(1.0 + 1j)
    with pytest.raises(ValueError):
        loop.at(grid, np.array([0.0, 2.0]), 1000.0)


# noise

def test_resistor_noise_and_its_band_integral():
    print("4kTR of 10 kOhm at 27 C and its integral from 10 Hz to 100 kHz")
    density = noise.resistor_voltage_density(10e3, 27)
    assert math.sqrt(density) == pytest.approx(12.87e-9, rel=2e-3)
    flat = np.full(NOISE_FREQUENCY.size, density)
    assert noise.integrate(NOISE_FREQUENCY, flat) == pytest.approx(math.sqrt(density * (1e5 - 10)), rel=1e-9)
    assert noise.resistor_current_density(10e3, 27) == pytest.approx(density / 1e8, rel=1e-12)


def test_flicker_integral_on_a_log_grid():
    print("1/f noise from 10 Hz to 100 kHz is K ln(10^4)")
    constant = 1e-12
    total = noise.integrate(NOISE_FREQUENCY, constant / NOISE_FREQUENCY)
    assert total == pytest.approx(math.sqrt(constant * math.log(1e4)), rel=0.01)


def test_output_noise_through_the_closed_loop(tmp_path):
    print("a load resistor's noise current reaches VOUT through Z_out / (1 + T)")
    model = loaded(tmp_path, one_pole(**{"noise.load_ohm": R_LOAD}))
    density, _, parts = noise.output_noise(model)
    z_out, t0, _, _ = one_pole_answer()
    expected = noise.resistor_current_density(R_LOAD, 27) * (z_out / (1 + t0)) ** 2
    assert density[0] == pytest.approx(expected, rel=1e-3)
    assert parts["load"][0] == pytest.approx(expected, rel=1e-3)


def test_z_noise_current_is_referred_by_the_loop_transconductance(tmp_path):
    print("a Z noise current well inside the loop's band appears as R1/A_i at VOUT")
    data = one_pole()
    data["noise"]["conveyor_a2"] = [1e-24] * 81
    density, _, _ = noise.output_noise(loaded(tmp_path, data))
    z_out, t0, _, _ = one_pole_answer()
    expected = 1e-24 * (R1 * t0 / (1 + t0)) ** 2
    assert density[0] == pytest.approx(expected, rel=1e-3)


# output level error

def test_degenerated_source_error():
    print("relative error of a degenerated source")
    roles = {name: {"current_a": 5e-6, "gm_per_a": 20.0, "degeneration_v": 0.2} for name in dc_error.ROLES}
    sigmas = {name: (1e-3, 0.0, 0.0) for name in dc_error.ROLES}
    normal = np.zeros((1, 3 * len(dc_error.ROLES) + 2))
    normal[0, 0] = 1.0
    errors = dc_error.relative_errors(roles, sigmas, normal)
    assert errors["pair_y"][0] == pytest.approx(-20 * 1e-3 / (1 + 20 * 0.2))
    assert errors["pair_xs"][0] == 0.0


def test_offset_and_imbalance_signs():
    print("each term moves VOUT the way the circuit does")
    roles = {name: {"current_a": 0.0, "gm_per_a": 25.0, "degeneration_v": 0.0} for name in dc_error.ROLES}
    roles["fold"]["current_a"] = 40e-6
    roles["fixed_sink"]["current_a"] = 15e-6
    zero = np.zeros(1)
    errors = {name: zero for name in dc_error.ROLES}

    # more fold current pushes Z up
    assert dc_error.z_imbalance(roles, dict(errors, fold=np.array([0.01])))[0] == pytest.approx(0.4e-6)
    # more fixed sink current leaves less for Z
    assert dc_error.z_imbalance(roles, dict(errors, fixed_sink=np.array([0.01])))[0] == pytest.approx(-0.15e-6)
    # a shift of the common bias line cancels when fold and sinks balance
    roles["z_sink"]["current_a"] = 25e-6
    assert dc_error.z_imbalance(roles, dict(errors, bias_diode=np.array([0.01])))[0] == pytest.approx(0, abs=1e-15)
    # the input pair's own error is an offset at X
    assert dc_error.input_offset(roles, dict(errors, pair_y=np.array([0.025])))[0] == pytest.approx(1e-3)


def test_sensitivities_and_their_signs(tmp_path):
    print("dVOUT/dVos = 1 + R1/R2, dVOUT/dI_Z = -R1/A_i, and the divider's two legs")
    model = loaded(tmp_path, one_pole())
    sensitivity = dc_error.sensitivities(model)
    assert sensitivity["offset"] == pytest.approx(2.0)
    assert sensitivity["z_current"] == pytest.approx(-R1)
    assert sensitivity["r1"] == pytest.approx(0.6)
    assert sensitivity["r2"] == pytest.approx(-0.6)
    assert sensitivity["load"] < 0


def test_known_offsets_add_in_root_sum_square(tmp_path, monkeypatch):
    print("two independent terms of 3 and 4 mV give 5 mV")
    model = loaded(tmp_path, one_pole())
    monkeypatch.setattr(dc_error, "role_sigmas", lambda *arguments: {
        name: ((1.5e-3 if name == "pair_y" else 0.0), 0.0, 0.0) for name in dc_error.ROLES})
    monkeypatch.setattr(dc_error, "divider_sigma", lambda *arguments: (4e-3 / 0.6, 0.0))
    monkeypatch.setattr(kit, "mos_mismatch", lambda root=None: {})
    monkeypatch.setattr(kit, "rppd_mismatch", lambda root=None: {})
    model["mismatch"]["roles"]["pair_y"].update(gm_per_a=1000.0, degeneration_v=0.0)
    result = dc_error.draws(model, None, None, count=40000)

    # pair offset: 1.5 mV at X, times 1 + R1/R2
    assert np.std(result["terms"]["offset"]) == pytest.approx(3e-3, rel=0.02)
    assert np.std(result["terms"]["divider"]) == pytest.approx(4e-3, rel=0.02)
    assert np.std(result["random"]) == pytest.approx(5e-3, rel=0.02)
    assert np.corrcoef(result["terms"]["offset"], result["terms"]["divider"])[0, 1] == pytest.approx(0, abs=0.03)


def test_nominal_level_follows_the_divider_ratio(tmp_path):
    print("a wrong divider ratio moves the nominal level")
    model = loaded(tmp_path, one_pole())
    level = dc_error.nominal_level(model, dc_error.sensitivities(model))
    assert level == pytest.approx(1.2)
    model["divider"]["ratio"] = 0.55
    assert dc_error.nominal_level(model, dc_error.sensitivities(model)) == pytest.approx(0.6 / 0.55)


def test_worst_case_takes_either_sign():
    print("the worst error is the largest magnitude in either direction")
    result = {"level": 1.2, "random": np.array([0.0, 0.0]),
              "cases": {"low": np.array([1.19, 1.21]), "high": np.array([1.205, 1.17])}}
    assert dc_error.summary(result)["worst_mv"] == pytest.approx(30.0)
    result["cases"] = {"low": np.array([1.23, 1.21]), "high": np.array([1.205, 1.195])}
    assert dc_error.summary(result)["worst_mv"] == pytest.approx(30.0)


# kit and cells

def fake_kit(root, delvto="0.007"):
    folder = root / kit.MODELS
    folder.mkdir(parents=True)
    (folder / "sg13g2_moshv_mismatch.lib").write_text(
        f".param sg13g2_hv_nmos_delvto_mm  = {delvto}\n.param sg13g2_hv_nmos_factuo_mm  = 0.005\n"
        ".param sg13g2_hv_pmos_delvto_mm  = 0.0045\n.param sg13g2_hv_pmos_factuo_mm  = 0.004\n")
    (folder / "resistors_mod_mismatch.lib").write_text(
        ".model res_rppd r3_cmc\n+rsh=rsh_rppd\n+smm_rsh=1.5 ; percent\n+smm_w=0.01\n+smm_l=0.01\n\n")
    return root


def test_kit_mismatch_constants(tmp_path):
    print("mismatch constants from the kit's files")
    root = fake_kit(tmp_path)
    constants = kit.mos_mismatch(root)
    assert constants["nmos_delvto"] == 0.007 and constants["pmos_factuo"] == 0.004
    threshold, factor = kit.mos_sigma(constants, "pmos", 60.0)
    assert threshold == pytest.approx(0.0045 / math.sqrt(60))
    rppd = kit.rppd_mismatch(root)
    expected = math.sqrt((0.015 / math.sqrt(2 * 77.1)) ** 2 + (0.01 / (2 * math.sqrt(77.1))) ** 2
                         + (0.01 / (77.1 * math.sqrt(2))) ** 2)
    assert kit.rppd_sigma(rppd, 2, 77.1) == pytest.approx(expected)


def test_kit_without_a_constant_fails(tmp_path):
    print("a kit file without a mismatch constant")
    root = fake_kit(tmp_path)
    path = root / kit.MODELS / "sg13g2_moshv_mismatch.lib"
    path.write_text(path.read_text().replace("sg13g2_hv_pmos_delvto_mm", "sg13g2_hv_pmos_other"))
    with pytest.raises(kit.KitError):
        kit.mos_mismatch(root)
    with pytest.raises(kit.KitError):
        kit.mos_mismatch(tmp_path / "nokit")


def test_drawn_sizes_of_the_cells():
    print("areas read from the conveyor and divider cells")
    drawn = kit.devices(ROOT / "cells" / "ccii.spice")
    assert drawn["xm1"] == ("sg13_hv_pmos", 60.0, 1.0)
    assert drawn["xmpf"][1] * drawn["xmpf"][2] == pytest.approx(640.0)
    assert drawn["xrpf8"] == ("rppd", 1.0, 195.0)
    divider = kit.devices(ROOT / "cells" / "divider.spice")
    assert all(name in divider for name in dc_error.DIVIDER_UPPER + dc_error.DIVIDER_LOWER)


def test_chain_sigma_falls_with_the_number_of_units(tmp_path):
    print("a chain of six equal units has 1/sqrt(6) of one unit's error")
    path = tmp_path / "divider.spice"
    lines = [f"{name} a b VSS rppd w=2u l=77.1u" for name in dc_error.DIVIDER_UPPER + dc_error.DIVIDER_LOWER]
    path.write_text("\n".join(lines) + "\n")
    rppd = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}
    upper, lower = dc_error.divider_sigma(path, rppd)
    assert upper == pytest.approx(kit.rppd_sigma(rppd, 2, 77.1) / math.sqrt(6))
    assert lower == upper


# parameter file

def test_parameter_file_round_trip(tmp_path):
    model = loaded(tmp_path, one_pole())
    assert model["conveyor"]["y_zz"][0] == pytest.approx(1 / R_Z + 2j * np.pi * 10 * C_Z)
    assert model["corner"]["name"] == "tt"


def test_missing_parameter_file_fails(tmp_path):
    print("no parameter file")
    with pytest.raises(parameters.ParameterError, match="no parameter file"):
        parameters.load(tmp_path / "parameters.json")


@pytest.mark.parametrize("garble", ["not json", "missing key", "short array", "not finite", "missing group",
                                    "negative spectrum", "role without current"])
def test_garbled_parameter_file_fails(tmp_path, garble):
    print(f"garbled parameter file: {garble}")
    data = one_pole()
    if garble == "missing key":
        del data["divider"]["r1_ohm"]
    elif garble == "short array":
        data["pass"]["g_p"]["re"] = data["pass"]["g_p"]["re"][:-1]
    elif garble == "not finite":
        data["divider"]["cc_f"] = float("nan")
    elif garble == "missing group":
        del data["follower"]
    elif garble == "negative spectrum":
        data["noise"]["divider_a2"][3] = -1.0
    elif garble == "role without current":
        del data["mismatch"]["roles"]["fold"]["current_a"]
    path = tmp_path / "parameters.json"
    path.write_text("{ this is not" if garble == "not json" else json.dumps(data))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


# ngspice output

def test_values_of_a_log():
    print("name = number lines of a log")
    found = spice.values((CASES / "model_log.txt").read_text())
    assert found["v(copen_fb)"] == pytest.approx(0.5997147)
    assert found["@n.xc.xccii.x27.nsg13_hv_pmos[ids]"] == pytest.approx(6.44999e-7)
    assert spice.need(found, ["core_vout_v"], "log") == [1.2035]


def test_a_missing_or_failed_figure_fails():
    print("a figure that is absent or printed as failed")
    found = spice.values((CASES / "model_log.txt").read_text())
    with pytest.raises(spice.SimulationError, match="v\\(xc.yf\\)"):
        spice.need(found, ["v(xc.yf)"], "log")
    with pytest.raises(spice.SimulationError, match="psrr_100k_db"):
        spice.need(found, ["core_vout_v", "psrr_100k_db"], "log")


def test_wrdata_table_with_complex_columns():
    print("a wrdata table with complex vectors")
    scale, columns = spice.table(CASES / "model_wrdata.txt")
    assert list(scale) == [10.0, 100.0]
    assert columns["i(vcz)"][0] == 2 - 1j
    assert columns["v(xc.yf)"][1] == 0.25 + 1j


def test_ragged_or_missing_table_fails(tmp_path):
    print("a ragged or missing wrdata table")
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "model_wrdata_ragged.txt")
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "absent.txt")


def test_operating_point_keeps_node_voltages_only():
    print("node voltages of a print-all listing")
    nodes = spice.operating_point(CASES / "model_op.txt")
    assert nodes == {"bgood": 3.2897, "vout": 1.203525, "xdut.fb": 0.5997151, "xdut.z": 1.190222}


def test_nodesets_follow_the_copy():
    print("nodesets renamed for a block copy")
    from model import bench
    text = bench.nodesets({"xdut.xccii.f": 2.5, "xdut.ibcc": 1.9, "xdut.ibccx": 1.0, "vout": 1.2},
                          [("xdut.xccii.", "xc.xccii."), ("xdut.ibcc", "xc.ibcc")])
    assert text.split("\n") == [".nodeset v(xc.ibcc)=1.9000000000e+00", ".nodeset v(xc.xccii.f)=2.5000000000e+00"]


def test_role_devices_found_by_their_nets(tmp_path):
    print("matching roles found in an extracted conveyor")
    from model import bench
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ccii Y X XS Z VIN VSS IBCC BGOOD\n"
                    "X0 spf IBCC f VIN sg13_hv_pmos w=20u l=4u\nX1 f IBCC spf VIN sg13_hv_pmos w=20u l=4u\n"
                    "X2 a1 Y tail VIN sg13_hv_pmos w=15u l=1u\n.ends ccii\n")
    instances = bench.conveyor_instances(path)
    assert instances["x0"] == ("sg13_hv_pmos", "ibcc", {"f", "spf"})
    with pytest.raises(bench.BenchError, match="role pair_xs"):
        bench.role_queries(instances, "c")
