"""Known-answer tests of the figures that the bench decks compute."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from bench_runner import ROOT, parse_values, run

BOLTZMANN = 1.380649e-23
OUTPUT_CAP = 99.85e-12


def figures(tmp_path, bench, standin, newton=False, **params):
    print(f"running {bench} around {standin}")
    values, log = run(bench, standin, tmp_path, params, newton)
    return values, log


def known_loop():
    """Loop gain of tests/cases/loop_known.spice with a current-sink load, worked out by hand.

    The sink adds no conductance, so only the divider loads VOUT whatever the current.
    """
    r1, rz, cz, gm = 60e3, 100e3, 0.1e-12, 0.1
    pole = 1 / (1e3 * 15.915494e-12)
    load = 10e-9 + OUTPUT_CAP
    conductance = 1 / r1

    def gain(f):
        s = 2j * math.pi * f
        return (1 / r1) * rz / (1 + s * rz * cz) / (1 + s / pole) * gm / (conductance + s * load)

    def phase(f):
        return -math.degrees(math.atan(2 * math.pi * f * rz * cz) + math.atan(2 * math.pi * f / pole)
                             + math.atan(2 * math.pi * f * load / conductance))

    crossover = brentq(lambda f: abs(gain(f)) - 1, 1e3, 1e9)
    inversion = brentq(lambda f: phase(f) + 180, crossover, 1e9)
    return crossover, 180 + phase(crossover), -20 * math.log10(abs(gain(inversion)))


def test_loop_margin_matches_hand_analysis(tmp_path):
    values, _ = figures(tmp_path, "loop", "loop_known", newton=True)
    crossover, margin, gain_margin = known_loop()
    for case in ("light", "heavy", "min", "mid", "topcode", "r2high", "r2low"):
        print(f"{case}: expect {margin:.2f} deg and {gain_margin:.2f} dB")
        assert values[f"pm_{case}_deg"] == pytest.approx(margin, abs=0.5)
        assert values[f"ugf_{case}_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
        assert values[f"gm_{case}_db"] == pytest.approx(gain_margin, abs=0.2)
    assert values["vout_r2high_v"] == pytest.approx(1.04, abs=0.01)
    assert values["vout_r2low_v"] == pytest.approx(1.29, abs=0.01)


def coupled_loop(r2):
    """Loop gain of tests/cases/loop_coupled.spice, whose tap moves Y through 2 pF, worked out by hand."""
    r1, rz, cz, gm = 60e3, 100e3, 0.1e-12, 0.1
    follower, coupling, source = 10e3, 2e-12, 10e3 + 50e3
    pole = 1 / (1e3 * 15.915494e-12)
    load = 10e-9 + OUTPUT_CAP

    def gain(f):
        s = 2j * math.pi * f
        lift = s * coupling * source / (1 + s * coupling * source)
        tap = (1 / r1) / (1 / r1 + 1 / r2 + 1 / follower + s * coupling - lift * (1 / follower + s * coupling))
        into_z = (1 - lift) * tap / follower
        return into_z * rz / (1 + s * rz * cz) / (1 + s / pole) * gm / (s * load + (1 - tap) / r1)

    crossover = brentq(lambda f: abs(gain(f)) - 1, 1e3, 1e9)
    inversion = brentq(lambda f: np.angle(-gain(f)), crossover, 1e9)
    return crossover, math.degrees(np.angle(-gain(crossover))), -20 * math.log10(abs(gain(inversion)))


def test_loop_margin_with_the_tap_coupled_into_the_reference(tmp_path):
    values, _ = figures(tmp_path, "loop", "loop_coupled", newton=True)
    cases = {"light": 60e3, "heavy": 60e3, "min": 60e3, "mid": 60e3, "topcode": 60e3, "r2high": 72e3, "r2low": 48e3}
    for case, r2 in cases.items():
        crossover, margin, gain_margin = coupled_loop(r2)
        print(f"{case}: expect {crossover / 1e6:.3f} MHz, {margin:.2f} deg and {gain_margin:.2f} dB")
        assert values[f"ugf_{case}_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
        assert values[f"pm_{case}_deg"] == pytest.approx(margin, abs=0.5)
        assert values[f"gm_{case}_db"] == pytest.approx(gain_margin, abs=0.2)


def test_loop_margin_after_a_full_turn_of_phase(tmp_path):
    values, _ = figures(tmp_path, "loop", "loop_turned", newton=True)
    r1, rz, cz, gm = 60e3, 100e3, 0.1e-12, 0.1
    pole, allpass = 1 / (1e3 * 15.915494e-12), 1e4
    conductance = 1 / r1

    def gain(f):
        s = 2j * math.pi * f
        turn = ((1 - 1j * f / allpass) / (1 + 1j * f / allpass)) ** 2
        return (1 / r1) * rz / (1 + s * rz * cz) / (1 + s / pole) * gm / (conductance + s * (10e-9 + OUTPUT_CAP)) * turn

    crossover = brentq(lambda f: abs(gain(f)) - 1, 1e5, 1e9)
    margin = math.degrees(np.angle(-gain(crossover)))
    inversion = brentq(lambda f: np.angle(-gain(f)), crossover, 1e9)
    gain_margin = -20 * math.log10(abs(gain(inversion)))
    for case in ("light", "heavy"):
        print(f"{case}: expect {margin:.2f} deg and {gain_margin:.2f} dB")
        assert values[f"pm_{case}_deg"] == pytest.approx(margin, abs=0.5)
        assert values[f"gm_{case}_db"] == pytest.approx(gain_margin, abs=0.2)


def test_loop_phase_above_inversion_gives_no_crossing_figure(tmp_path):
    values, _ = figures(tmp_path, "loop", "loop_single_pole", newton=True)
    for case in ("light", "heavy", "min", "mid", "topcode", "r2high", "r2low"):
        assert values[f"pm_{case}_deg"] > 85
        assert values[f"gm_{case}_db"] == 999


def test_loop_past_inversion_at_crossover_fails(tmp_path):
    values, _ = figures(tmp_path, "loop", "loop_unstable", newton=True)
    assert values["pm_heavy_deg"] < 0
    assert values["gm_heavy_db"] == "failed"


def test_loop_away_from_regulation_fails(tmp_path):
    values, _ = figures(tmp_path, "loop", "loop_low_level", newton=True)
    assert values["vout_light_v"] == pytest.approx(0.6, abs=0.01)
    assert values["pm_light_deg"] == "failed"
    assert values["gm_light_db"] == "failed"


def test_loop_without_crossover_fails(tmp_path):
    values, _ = figures(tmp_path, "loop", "loop_flat", newton=True)
    assert values["pm_light_deg"] == "failed"
    assert values["pm_heavy_deg"] == "failed"
    assert values["gm_light_db"] == "failed"
    assert values["gm_heavy_db"] == "failed"


@pytest.mark.parametrize("standin, settle", [("step_up", 15.0), ("step_down", 20.0)])
def test_loadstep_dip_and_settling(tmp_path, standin, settle):
    values, _ = figures(tmp_path, "loadstep", standin)
    assert values["undershoot_mv"] == pytest.approx(100.0, abs=0.5)
    assert values["settle_err_mv"] == pytest.approx(settle, abs=0.5)


def crossing(start, peak, t_peak, t_end, final=1.2, band=0.024):
    """Time at which a falling line from the peak enters the band around the final value."""
    return t_peak + (peak - (final + band)) / (peak - final) * (t_end - t_peak)


@pytest.mark.parametrize("standin, settle, peak", [
    ("startup_late", crossing(0, 1.28, 19, 20), 1.28),
    ("startup_light", crossing(0, 1.30, 21, 22), 1.30),
])
def test_startup_takes_the_worst_case(tmp_path, standin, settle, peak):
    values, _ = figures(tmp_path, "startup", standin)
    assert values["settle_us"] == pytest.approx(settle, abs=0.05)
    assert values["vout_peak_v"] == pytest.approx(peak, abs=1e-3)


def test_startup_without_output_fails(tmp_path):
    values, log = figures(tmp_path, "startup", "output_dead")
    assert not isinstance(values.get("settle_us"), float)
    assert "meas tran settled_light when band_light=0 fall=last from=0 to=40u failed" in log


def test_psrr_reads_the_right_frequencies(tmp_path):
    values, _ = figures(tmp_path, "psrr", "psrr_pole")
    base = -20 * math.log10(0.05)
    assert values["psrr_100k_db"] == pytest.approx(base + 10 * math.log10(1 + (100e3 / 300e3) ** 2), abs=0.05)
    assert values["psrr_1m_db"] == pytest.approx(base + 10 * math.log10(1 + (1e6 / 300e3) ** 2), abs=0.05)


def test_psrr_of_an_unregulated_output_fails(tmp_path):
    values, _ = figures(tmp_path, "psrr", "psrr_low_level")
    assert values["vout_v"] == pytest.approx(0.165, abs=1e-3)
    assert values["psrr_100k_db"] == "failed"
    assert values["psrr_1m_db"] == "failed"


def test_ground_current_excludes_the_load(tmp_path):
    values, _ = figures(tmp_path, "iq", "iq_known")
    assert values["ignd_ua"] == pytest.approx(50.0, abs=0.5)


def stand_in_output(supply, heavy, offset, slope):
    """Output of the dc stand-ins, V = 1.2 + 0.01 (VIN - 3) + offset - slope * I, with I the load current."""
    conductance = 1 / 12e3 + (1 / 121.2 if heavy else 0)
    return (1.2 + 0.01 * (supply - 3.0) + offset) / (1 + slope * conductance)


@pytest.mark.parametrize("standin, offset, slope", [("dc_heavy", 0, 2), ("dc_light", 3 * 0.0101, 3)])
def test_dc_error_takes_the_worst_load_and_supply(tmp_path, standin, offset, slope):
    values, _ = figures(tmp_path, "dc", standin)
    errors = [abs(stand_in_output(supply, heavy, offset, slope) - 1.2) * 1e3 for heavy in (False, True) for supply in (3.0, 3.3, 3.6)]
    line = (stand_in_output(3.6, True, offset, slope) - stand_in_output(3.0, True, offset, slope)) * 1e3
    assert max(errors[:3]) != pytest.approx(max(errors[3:]), abs=1.0)
    assert values["vout_err_mv"] == pytest.approx(max(errors), abs=0.05)
    assert values["line_mv"] == pytest.approx(line, abs=0.05)


def test_noise_of_a_known_resistor(tmp_path):
    values, _ = figures(tmp_path, "noise", "noise_resistor")
    resistance, temperature = 1 / (1 / 1e3 + 1 / 120), 300.15
    corner = 1 / (2 * math.pi * resistance * OUTPUT_CAP)
    band = corner * (math.atan(100e3 / corner) - math.atan(10 / corner))
    expected = math.sqrt(4 * BOLTZMANN * temperature * resistance * band) * 1e6
    assert values["vn_rms_uv"] == pytest.approx(expected, rel=0.03)


def test_noise_of_an_unregulated_output_fails(tmp_path):
    values, _ = figures(tmp_path, "noise", "noise_low_level")
    assert values["vn_rms_uv"] == "failed"


def noise_share_figures(tmp_path, standin):
    """Run the noise deck around a stand-in, then its post script on the table it wrote."""
    values, _ = figures(tmp_path, "noise", standin)
    print(f"adding up the blocks of {standin}")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_shares.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                                   SIGNOFF_NETLIST=str(ROOT / "tests" / "cases" / f"{standin}.spice")), timeout=60)
    values.update(parse_values(done.stdout))
    return values, done


def test_noise_shares_of_known_resistors(tmp_path):
    values, done = noise_share_figures(tmp_path, "noise_blocks")
    assert done.returncode == 0
    parallel = 1 / (1 / 2e3 + 1 / 3e3 + 1 / 4e3 + 1 / 120)
    corner = 1 / (2 * math.pi * parallel * OUTPUT_CAP)
    band = corner * (math.atan(100e3 / corner) - math.atan(10 / corner))

    def share(*resistors):
        return math.sqrt(4 * BOLTZMANN * 300.15 * parallel ** 2 * sum(1 / r for r in resistors) * band) * 1e6

    assert values["vn_ccii_uv"] == pytest.approx(share(2e3, 3e3), rel=0.03)
    assert values["vn_bank_reference_uv"] == pytest.approx(share(3e3), rel=0.03)
    assert values["vn_divider_uv"] == pytest.approx(share(4e3), rel=0.03)
    assert values["vn_load_uv"] == pytest.approx(share(120), rel=0.03)
    for block in ("bias", "reffilter", "sfbuf", "pass"):
        assert values[f"vn_{block}_uv"] < 0.01 * share(4e3)
    assert values["vn_sum_uv"] == pytest.approx(values["vn_rms_uv"], rel=0.01)


def test_noise_shares_of_an_unregulated_output_fail(tmp_path):
    values, done = noise_share_figures(tmp_path, "noise_low_level")
    assert done.returncode != 0
    assert values["vn_sum_uv"] == "failed"


def test_noise_shares_without_a_block_fail(tmp_path):
    values, done = noise_share_figures(tmp_path, "noise_no_bias")
    assert done.returncode != 0
    assert values["vn_bias_uv"] == "failed"


@pytest.mark.parametrize("table", [
    "",
    "onoise_total = 2e-4\n" + "".join(f"onoise_total_r.xdut.x{block}.r1 = 1e-5\n"
                                       for block in ("bias", "ccii", "reffilter", "sfbuf", "pass", "divider")),
])
def test_noise_shares_of_a_garbled_table_fail(tmp_path, table):
    (tmp_path / "noise_table.txt").write_text(table)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_shares.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
    assert done.returncode != 0
    assert parse_values(done.stdout)["vn_sum_uv"] == "failed"


@pytest.mark.parametrize("bench, standin, flag", [
    ("selftest", "selftest_passes", ("pass_flag", 1)),
    ("selftest", "selftest_flags", ("pass_flag", 0)),
    ("selftest", "selftest_pass_dropped", ("pass_flag", 0)),
    ("selftest", "selftest_undone", ("pass_flag", 0)),
    ("selftest_pullup", "selftest_flags", ("fail_flag", 1)),
    ("selftest_pullup", "selftest_passes", ("fail_flag", 0)),
    ("selftest_pullup", "selftest_pass_dropped", ("fail_flag", 1)),
    ("selftest_pullup", "selftest_undone", ("fail_flag", 0)),
    ("selftest_pullup", "selftest_passes_early", ("fail_flag", 0)),
    ("selftest", "output_dead", ("pass_flag", 0)),
    ("selftest_pullup", "output_dead", ("fail_flag", 0)),
])
def test_selftest_flags_read_at_the_end(tmp_path, bench, standin, flag):
    values, _ = figures(tmp_path, bench, standin, iload=1e-4)
    name, expected = flag
    assert values[name] == expected


def test_function_error_at_both_loads(tmp_path):
    values, _ = figures(tmp_path, "func", "func_known")
    assert values["vout_err_mv"] == pytest.approx(25.0, abs=0.2)


def test_output_before_code_zero_with_test_high(tmp_path):
    values, _ = figures(tmp_path, "selftest", "selftest_flags")
    assert values["vout_err_testhigh_mv"] == pytest.approx(15.0, abs=0.2)


def gate_figures(tmp_path, standin):
    """Run the gates deck around a stand-in, then its post script on the table it wrote."""
    values, _ = figures(tmp_path, "gates", standin, vdd=3.6)
    print(f"reading the gate table of {standin}")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "gate_voltage.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
    values.update(parse_values(done.stdout))
    return values, done


def gate_stand_in(drive):
    """Supply and output levels of the gate stand-ins, with both cores loading the 1 Ohm supply resistor."""
    light, heavy = 12e3, 1 / (1 / 12e3 + 1 / 121.2)
    supply = 3.6 / (1 + 1 / (drive + light) + 1 / (drive + heavy))
    return supply, supply * light / (drive + light), supply * heavy / (drive + heavy)


@pytest.mark.parametrize("standin, drive", [("gates_light_source", 1e3), ("gates_heavy_drain", 2e3)])
def test_gate_voltage_takes_the_worst_device_edge_and_load(tmp_path, standin, drive):
    values, done = gate_figures(tmp_path, standin)
    supply, light, heavy = gate_stand_in(drive)
    source, drain = max(light, heavy), max(supply - light, supply - heavy)
    assert source != pytest.approx(drain, abs=0.05)
    assert done.returncode == 0
    assert values["devices_checked"] == 4
    assert values["vgs_core_max_v"] == pytest.approx(source, abs=2e-3)
    assert values["vgd_core_max_v"] == pytest.approx(drain, abs=2e-3)
    assert values["gate_voltage_core_v"] == pytest.approx(max(source, drain), abs=2e-3)


def test_gate_voltage_without_devices_fails(tmp_path):
    values, done = gate_figures(tmp_path, "gates_no_mos")
    assert done.returncode != 0
    assert values["gate_voltage_core_v"] == "failed"


@pytest.mark.parametrize("table", [
    "",
    " PSP103VA: A simulator independent device loaded with OSDI\n     device n.xa n.xb\n        vgs 1.0 ?????????\n        vds 0.5 0.5\n",
    " PSP103VA: A simulator independent device loaded with OSDI\n     device n.xa n.xb\n        vgs 1.0\n        vds 0.5 0.5\n",
])
def test_gate_voltage_of_a_garbled_table_fails(tmp_path, table):
    (tmp_path / "gate_table.txt").write_text(table)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "gate_voltage.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
    assert done.returncode != 0
    assert parse_values(done.stdout)["gate_voltage_core_v"] == "failed"


def known_follower():
    """Crossover and margin of tests/cases/xloop_known.spice, worked out by hand."""
    inner, outer, resistance, pole = 1e-3, 0.2e-3, 1e3, 1 / (2 * math.pi * 1e3 * 15.915494e-12)
    node = 1 / (1 / 60e3 + 1 / (60e3 + 100))

    # X carries its own 1 pF and the 10 fF of the sense gate
    def gain(f):
        s = 2j * math.pi * f
        return inner * resistance / (1 + s / (2 * math.pi * pole)) * outer / (1 / node + s * 1.01e-12)

    crossover = brentq(lambda f: abs(gain(f)) - 1, 1e3, 1e9)
    return crossover, 180 + math.degrees(np.angle(gain(crossover)))


def test_follower_margin_matches_hand_analysis(tmp_path):
    values, _ = figures(tmp_path, "xloop", "xloop_known", vdd=3.3)
    crossover, margin = known_follower()
    print(f"expect {crossover / 1e6:.3f} MHz and {margin:.2f} deg")
    assert values["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert values["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_follower_without_crossover_gives_no_margin(tmp_path):
    values, _ = figures(tmp_path, "xloop", "xloop_flat", vdd=3.3)
    assert not isinstance(values.get("pm_deg"), float)


def test_bias_start_time_flag_and_currents(tmp_path):
    values, _ = figures(tmp_path, "biasstart", "bias_known", vdd=3.3)
    assert values["start_us"] == pytest.approx(5.8, abs=0.05)
    assert values["bgood_us"] == pytest.approx(12.5, abs=0.05)
    assert values["iref_ua"] == pytest.approx(5.0, abs=0.01)
    assert values["ibias_ua"] == pytest.approx(6.6, abs=0.02)


def test_bias_that_never_starts_gives_no_start_time(tmp_path):
    values, _ = figures(tmp_path, "biasstart", "bias_dead", vdd=3.3)
    assert values["start_us"] == "failed"
    assert values["iref_ua"] < 0.01


@pytest.mark.parametrize("standin, weights", [
    ("sink_small_step_late", (1.5, 2.6, 5.0)),
    ("sink_small_step_early", (1.0, 2.4, 4.4)),
])
def test_sink_codes_and_worst_steps(tmp_path, standin, weights):
    values, _ = figures(tmp_path, "sink", standin, vdd=3.3, vlogic=1.2)
    offset = 2e-3
    codes = [offset + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(8)]
    steps = [codes[code + 1] - codes[code] for code in range(7)]
    lsb = codes[7] / 7
    print(f"expect steps {[round(step / lsb, 4) for step in steps]} LSB")
    assert values["i7_ma"] == pytest.approx(codes[7], rel=1e-3)
    assert values["i1_ma"] == pytest.approx(codes[1], rel=1e-3)
    assert values["i0_ua"] == pytest.approx(offset * 1e3, rel=0.01)
    assert values["step_min_lsb"] == pytest.approx(min(steps) / lsb, rel=1e-3)
    assert values["step_max_lsb"] == pytest.approx(max(steps) / lsb, rel=1e-3)
    assert values["ivin_off_ua"] == pytest.approx(0.33, abs=0.01)
    assert values["ivout_off_ua"] == pytest.approx(0, abs=0.01)
    assert offset <= values["dip34_ma"] <= min(codes[3], codes[4]) + 1e-3


def test_sink_that_sinks_nothing_gives_no_steps(tmp_path):
    values, _ = figures(tmp_path, "sink", "sink_dead", vdd=3.3, vlogic=1.2)
    assert values["i7_ma"] == pytest.approx(0, abs=1e-3)
    assert not isinstance(values.get("step_min_lsb"), float)


@pytest.mark.parametrize("standin, high, low, errors, gate", [
    ("wcomp_known", [0, 0, 0, 0, 1], [1, 0, 0, 0, 0], 0, 2.6),
    ("wcomp_swapped_taps", [0, 1, 1, 1, 1], [1, 1, 1, 1, 0], 6, 2.7),
    ("wcomp_stuck", [0, 0, 0, 0, 0], [0, 0, 0, 0, 0], 2, 2.6),
])
def test_window_readings_errors_and_gate_voltage(tmp_path, standin, high, low, errors, gate):
    values, _ = figures(tmp_path, "wcomp", standin, vdd=3.3, vlogic=1.2)
    for level, hi, lo in zip((113, 116, 120, 124, 127), high, low):
        assert values[f"hi_{level}"] == hi
        assert values[f"lo_{level}"] == lo
    assert values["wcomp_errors"] == errors
    assert values["vgs_max_v"] == pytest.approx(gate, abs=2e-3)
    assert values["vlr_off_v"] == pytest.approx(2.3, abs=2e-3)
    assert values["vlr_on_v"] == pytest.approx(2.3, abs=2e-3)


@pytest.mark.parametrize("standin, low, high", [("xdrive_known", 30.0, 50.0), ("xdrive_swapped", 50.0, 30.0)])
def test_conveyor_drive_and_z_resistance(tmp_path, standin, low, high):
    values, _ = figures(tmp_path, "xdrive", standin, vdd=3.3)
    assert values["iq_ua"] == pytest.approx(10.0, abs=0.05)
    assert values["xsink_ua"] == pytest.approx(45.0, abs=0.3)
    assert values["xsource_ua"] == pytest.approx(25.0, abs=0.3)
    assert values["xsink_ratio"] == pytest.approx(4.5, abs=0.05)
    assert values["rz_low"] == pytest.approx(low, rel=0.01)
    assert values["rz_high"] == pytest.approx(high, rel=0.01)
    assert values["rz_mohm"] == pytest.approx(30.0, rel=0.01)


def test_conveyor_drive_without_limit_fails(tmp_path):
    values, log = figures(tmp_path, "xdrive", "xdrive_unlimited", vdd=3.3)
    assert "xsink_ratio" not in values
    assert "meas dc sinkedge when deviation=0.05 rise=1 failed" in log


def test_conveyor_drive_without_fixed_sink_node_fails(tmp_path):
    values, log = figures(tmp_path, "xdrive", "xdrive_nosink", vdd=3.3)
    assert "iq_ua" not in values
    assert "xsink_ratio" not in values


@pytest.mark.parametrize("standin, peak, settle", [("release_known", 1.30, 15.0), ("release_dip", 1.26, 20.0)])
def test_release_peak_and_settling(tmp_path, standin, peak, settle):
    values, _ = figures(tmp_path, "release", standin)
    assert values["vout_peak_v"] == pytest.approx(peak, abs=1e-3)
    assert values["settle_err_mv"] == pytest.approx(settle, abs=0.5)


def test_release_without_output_fails(tmp_path):
    values, _ = figures(tmp_path, "release", "output_dead")
    assert values["vout_peak_v"] == "failed"
    assert values["settle_err_mv"] == "failed"
