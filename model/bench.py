# model bench

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import dc_error, kit, loop, noise, parameters, spice  # noqa: E402

AC_SWEEP = "dec 20 10 100meg"
NOISE_SWEEP = "dec 20 10 100k"
POWER_UP = "optran 0 0 0 100n 30u 10u"
# Newton from the nodesets first, the power-up transient only if that fails
FALLBACK = "optran 1 1 1 100n 30u 10u"
LOAD_OHM = 120
LIGHT_LOAD_A = 1e-4
SUPPLY_OHM = 1
VIN_LOW = 3.0
VIN_HIGH = 3.6
MATCH_TOLERANCE_V = 0.01
OUTPUT_CAP = "cap_cmim w=258u l=258u"

CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def deck(folder, name, body, env):
    """Write a deck that starts from the corner header and the bench's netlist."""
    text = (f"* {name}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            + body.strip() + "\n.end\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


# regulator core

def core_circuit():
    return f"""
.include {ROOT}/cells/torrid_core.spice
vsupply VSUP 0 dc {{vdd}} ac 1
rsupply VSUP VIN {SUPPLY_OHM}
vreference VR 0 0.6
rreference VR VREF 10k
xdut VIN 0 VOUT VREF IBWC BGOOD torrid_core
xoutputcap VOUT 0 {OUTPUT_CAP}
rload VOUT 0 {LOAD_OHM}
"""


def core_supply_rejection(folder, env):
    """The regulator's own PSRR, from a power-up operating point as the psrr bench takes it."""
    body = core_circuit() + f"""
.option noopiter gminsteps=0 srcsteps=0
{CONTROL_HEAD}{POWER_UP}
op
set width=256
print all > core_op.txt
let level = v(VOUT)
echo "core_vout_v = $&level"
save v(VOUT)
ac {AC_SWEEP}
wrdata core_psrr.txt v(VOUT)
.endc
"""
    log = spice.run(deck(folder, "core_psrr", body, env), folder)
    level, = spice.need(spice.values(log), ["core_vout_v"], "core_psrr")
    if abs(level - dc_error.TARGET_V) > 0.1:
        raise BenchError(f"the regulator is not regulating: VOUT = {level:.4f} V")
    nodes = spice.operating_point(Path(folder) / "core_op.txt")
    frequency, columns = spice.table(Path(folder) / "core_psrr.txt")
    return nodes, frequency, columns["v(vout)"]


def nodesets(nodes, renames):
    """Nodesets for the copies of a block, taken from the regulator's operating point."""
    lines = []
    for node, level in sorted(nodes.items()):
        for old, new in renames:
            if node == old or (old.endswith(".") and node.startswith(old)):
                lines.append(f".nodeset v({new}{node[len(old):]})={level:.10e}")
    return "\n".join(lines)


def core_noise(folder, env, nodes):
    """The regulator's output noise from the same operating point."""
    body = core_circuit() + nodesets(nodes, [(name, name) for name in nodes]) + f"""
{CONTROL_HEAD}{FALLBACK}
op
let level = v(VOUT)
echo "noise_vout_v = $&level"
noise v(VOUT) vsupply {NOISE_SWEEP}
print onoise_total
setplot previous
wrdata core_noise.txt onoise_spectrum
.endc
"""
    log = spice.run(deck(folder, "core_noise", body, env), folder)
    level, total = spice.need(spice.values(log), ["noise_vout_v", "onoise_total"], "core_noise")
    if abs(level - nodes["vout"]) > 1e-3:
        raise BenchError(f"the noise run found another operating point: VOUT = {level:.4f} V")
    frequency, columns = spice.table(Path(folder) / "core_noise.txt")
    return frequency, np.abs(columns["onoise_spectrum"]) ** 2, total


# passive blocks

def passive_blocks(folder, env, nodes):
    """Divider, output load and reference filter at the regulator's node voltages."""
    vout, fb = nodes["vout"], nodes["xdut.fb"]
    body = f"""
* divider with X held
vd1out d1_vout 0 dc {vout} ac 1
vd1fb d1_fb 0 dc {fb}
xd1 d1_vout d1_fb 0 divider
hd1 d1_noise 0 vd1fb 1

* divider alone, for its ratio
vd2out d2_vout 0 dc {dc_error.TARGET_V}
xd2 d2_vout d2_fb 0 divider

* output capacitor and load
vl1out l1_vout 0 dc {vout} ac 1
xl1cap l1_vout 0 {OUTPUT_CAP}
rl1 l1_vout 0 {LOAD_OHM}

* reference source and filter
vr1 r1_vref 0 dc 0.6 ac 1
rr1 r1_vref r1_source 10k
xr1 r1_source r1_yf 0 reffilter
{CONTROL_HEAD}op
print v(d2_fb)
ac {AC_SWEEP}
wrdata passive_ac.txt i(vd1fb) i(vd1out) i(vl1out)
noise v(d1_noise) vd1out {NOISE_SWEEP}
setplot previous
wrdata divider_noise.txt onoise_spectrum
noise v(r1_yf) vr1 {NOISE_SWEEP}
setplot previous
wrdata reference_noise.txt onoise_spectrum
.endc
"""
    log = spice.run(deck(folder, "passive", body, env), folder)
    tap, = spice.need(spice.values(log), ["v(d2_fb)"], "passive")
    frequency, columns = spice.table(Path(folder) / "passive_ac.txt")
    y1 = columns["i(vd1fb)"]
    r1 = 1 / y1[0].real
    ratio = tap / dc_error.TARGET_V
    cc = loop.at(frequency, y1, 1e5).imag / (2 * np.pi * 1e5)
    noise_frequency, divider_noise = spice.table(Path(folder) / "divider_noise.txt")
    _, reference_noise = spice.table(Path(folder) / "reference_noise.txt")
    return {
        "frequency": frequency,
        "divider": {"r1_ohm": r1, "r2_ohm": r1 * ratio / (1 - ratio), "cc_f": cc, "ratio": ratio},
        "y_load": -columns["i(vl1out)"],
        "noise_frequency": noise_frequency,
        "divider_a2": np.abs(divider_noise["onoise_spectrum"]) ** 2,
        "reference_v2": np.abs(reference_noise["onoise_spectrum"]) ** 2,
    }


# active blocks

WRAPPERS = """
* Y takes the reference through 10 kOhm and the filter, as in the core, because VIN reaches Y
* through the input pair's gate capacitance and the filter's impedance sets how much
.subckt conveyor VIN VOUT Z FB REFERENCE IBSF
xbias VIN 0 IBCC IBSF IBWC BGOOD bias
rreference REFERENCE VREF 10k
xreffilter VREF YF 0 reffilter
xccii YF FB FB Z VIN 0 IBCC BGOOD ccii
xdivider VOUT FB 0 divider
.ends conveyor

.subckt conveyor_open VIN Z FB YF IBSF
xbias VIN 0 IBCC IBSF IBWC BGOOD bias
xccii YF FB FB Z VIN 0 IBCC BGOOD ccii
.ends conveyor_open

* X loaded by noiseless copies of the divider, so its own noise is counted once
.subckt conveyor_quiet VIN VOUT Z FB YF IBSF r1=60k r2=60k cc=2p
xbias VIN 0 IBCC IBSF IBWC BGOOD bias
xccii YF FB FB Z VIN 0 IBCC BGOOD ccii
rupper VOUT FB {r1} noisy=0
rlower FB 0 {r2} noisy=0
cupper VOUT FB {cc}
.ends conveyor_quiet

.subckt follower VIN VOUT Z IBCC
xbias VIN 0 IBCC IBSF IBWC BGOOD bias
xsfbuf Z PG VOUT VIN 0 ISENSE IBSF BGOOD sfbuf
xpass PG VIN VOUT ISENSE pass
.ends follower
"""


def conveyor_copy(name, wrapper, nodes, extra=""):
    """One conveyor held at the regulator's node voltages, every AC drive off."""
    vin, vout = nodes["vin"], nodes["vout"]
    ports = {"conveyor": f"{name}_vin {name}_vout {name}_z {name}_fb {name}_yf {name}_ibsf",
             "conveyor_open": f"{name}_vin {name}_z {name}_fb {name}_yf {name}_ibsf",
             "conveyor_quiet": f"{name}_vin {name}_vout {name}_z {name}_fb {name}_yf {name}_ibsf"}[wrapper]
    reference = nodes["vr"] if wrapper == "conveyor" else nodes["xdut.yf"]
    lines = [f"v{name}in {name}_vin 0 dc {vin} ac 0",
             f"v{name}z {name}_z 0 dc {nodes['xdut.z']} ac 0",
             f"v{name}y {name}_yf 0 dc {reference} ac 0",
             f"v{name}ibsf {name}_vin {name}_ibsf dc {vin - nodes['xdut.ibsf']}",
             f"i{name}x 0 {name}_fb dc 0 ac 0",
             f"x{name} {ports} {wrapper}{extra}"]
    if wrapper != "conveyor_open":
        lines.append(f"v{name}out {name}_vout 0 dc {vout}")
    renames = [("xdut.xbias.", f"x{name}.xbias."), ("xdut.xccii.", f"x{name}.xccii."),
               ("xdut.ibcc", f"x{name}.ibcc"), ("bgood", f"x{name}.bgood"), ("ibwc", f"x{name}.ibwc"),
               ("xdut.fb", f"{name}_fb")]
    if wrapper == "conveyor":
        renames += [("xdut.xdivider.", f"x{name}.xdivider."), ("xdut.xreffilter.", f"x{name}.xreffilter."),
                    ("xdut.yf", f"x{name}.yf"), ("vref", f"x{name}.vref")]
    else:
        renames.append(("xdut.yf", f"{name}_yf"))
    return "\n".join(lines) + "\n" + nodesets(nodes, renames)


def at_bias(found, copy, node, nodes, what):
    """Fail unless a block copy sits at the regulator's own level on one node."""
    level, = spice.need(found, [f"v(x{copy}.{node})"], what)
    if abs(level - nodes[f"xdut.{node}"]) > MATCH_TOLERANCE_V:
        raise BenchError(f"{what} is not at the regulator's operating point: {node} at {level:.4f} V")


def follower_copy(name, nodes, drive):
    vin, vout = nodes["vin"], nodes["vout"]
    ac = {key: (" ac 1" if key == drive else "") for key in ("vin", "z", "out")}
    lines = [f"v{name}in {name}_vin 0 dc {vin}{ac['vin']}",
             f"v{name}z {name}_z 0 dc {nodes['xdut.z']}{ac['z']}",
             f"v{name}out {name}_vout 0 dc {vout}{ac['out']}",
             f"v{name}ibcc {name}_vin {name}_ibcc dc {vin - nodes['xdut.ibcc']}",
             f"x{name} {name}_vin {name}_vout {name}_z {name}_ibcc follower"]
    renames = [("xdut.xbias.", f"x{name}.xbias."), ("xdut.xsfbuf.", f"x{name}.xsfbuf."),
               ("xdut.xpass.", f"x{name}.xpass."), ("xdut.pg", f"x{name}.pg"), ("xdut.isense", f"x{name}.isense"),
               ("xdut.ibsf", f"x{name}.ibsf"), ("bgood", f"x{name}.bgood"), ("ibwc", f"x{name}.ibwc")]
    return "\n".join(lines) + "\n" + nodesets(nodes, renames)


def pass_copy(name, nodes, drive):
    ac = {key: (" ac 1" if key == drive else "") for key in ("vin", "pg")}
    return "\n".join([f"v{name}in {name}_vin 0 dc {nodes['vin']}{ac['vin']}",
                      f"v{name}pg {name}_pg 0 dc {nodes['xdut.pg']}{ac['pg']}",
                      f"v{name}out {name}_vout 0 dc {nodes['vout']}",
                      f"v{name}sense {name}_isense 0 dc {nodes['xdut.isense']}",
                      f"x{name} {name}_pg {name}_vin {name}_vout {name}_isense pass"])


def conveyor_instances(netlist):
    """Instances of the extracted conveyor: name -> (model, gate, {drain, source})."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+ccii\b.*?^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise BenchError("the bench's netlist has no ccii")
    found = {}
    for line in match[0].split("\n"):
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            found[words[0].lower()] = (words[5], words[2].lower(), {words[1].lower(), words[3].lower()})
    if not found:
        raise BenchError("the extracted ccii holds no transistors")
    return found


def role_queries(instances, copy):
    """Operating-point vectors of every device of every matching role."""
    queries = {}
    for role, (_, _, _, nets) in dc_error.ROLES.items():
        members = [name for name, (_, gate, ends) in instances.items() if (gate, ends) in nets]
        if not members:
            raise BenchError(f"no device of role {role} in the extracted ccii")
        queries[role] = [f"@n.x{copy}.xccii.{name}.n{instances[name][0]}" for name in members]
    return queries


def conveyor_responses(folder, env, nodes):
    """Z current of the conveyor for a drive at VIN, at X, at Z and at Y, one AC run each."""
    drives = [("vin", "@vcin[acmag]"), ("x", "@icx[acmag]"), ("z", "@vcz[acmag]"), ("y", "@vcy[acmag]")]
    runs = []
    for index, (drive, source) in enumerate(drives):
        previous = f"alter {drives[index - 1][1]} = 0\n" if index else ""
        runs.append(f"{previous}alter {source} = 1\nac {AC_SWEEP}\nwrdata conveyor_{drive}.txt i(vcz) v(xc.yf)")
    body = WRAPPERS + conveyor_copy("c", "conveyor", nodes) + f"""
{CONTROL_HEAD}{FALLBACK}
op
print v(xc.ibcc)
save i(vcz) v(xc.yf)
{chr(10).join(runs)}
.endc
"""
    log = spice.run(deck(folder, "conveyor", body, env), folder)
    at_bias(spice.values(log), "c", "ibcc", nodes, "the conveyor bench")
    responses = {}
    for drive, _ in drives:
        frequency, columns = spice.table(Path(folder) / f"conveyor_{drive}.txt")
        responses[drive] = columns["i(vcz)"]
    # per volt at Y, behind the filter
    responses["y"] = responses["y"] / columns["v(xc.yf)"]
    return frequency, responses


def conveyor_open(folder, env, nodes):
    """X voltage and Z current with no current at X, and the bias of every matching role."""
    instances = conveyor_instances(env["SIGNOFF_NETLIST"])
    queries = role_queries(instances, "c")
    prints = [f"print {vector}[ids] {vector}[gm]" for vectors in queries.values() for vector in vectors]
    sources = " ".join(f"v(xc.xccii.{node})" for node in sorted(set(dc_error.SOURCES.values())))
    body = WRAPPERS + conveyor_copy("c", "conveyor_open", nodes) + f"""
{CONTROL_HEAD}{FALLBACK}
op
print v(xc.ibcc) v(c_fb) i(vcz) v(c_vin) {sources}
{chr(10).join(prints)}
.endc
"""
    log = spice.run(deck(folder, "conveyor_open", body, env), folder)
    found = spice.values(log)
    at_bias(found, "c", "ibcc", nodes, "the open conveyor bench")
    vin, x_open, z_open = spice.need(found, ["v(c_vin)", "v(c_fb)", "i(vcz)"], "conveyor_open")
    roles = {}
    for role, vectors in queries.items():
        currents = spice.need(found, [vector + "[ids]" for vector in vectors], "conveyor_open")
        gms = spice.need(found, [vector + "[gm]" for vector in vectors], "conveyor_open")
        current = float(np.sum(np.abs(currents)))
        if current <= 0:
            raise BenchError(f"role {role} carries no current")
        drop = 0.0
        if role in dc_error.SOURCES:
            level, = spice.need(found, [f"v(xc.xccii.{dc_error.SOURCES[role]})"], "conveyor_open")
            drop = vin - level if dc_error.ROLES[role][0] == "pmos" else level
        roles[role] = {"current_a": current, "gm_per_a": float(np.sum(gms)) / current, "degeneration_v": drop}
    return x_open, z_open, roles


def conveyor_noise(folder, env, nodes, divider):
    """Noise current out of Z with X on a noiseless divider and Y on a quiet source."""
    quiet = f" r1={divider['r1_ohm']} r2={divider['r2_ohm']} cc={divider['cc_f']}"
    body = WRAPPERS + conveyor_copy("c", "conveyor_quiet", nodes, quiet) + f"""
hc c_noise 0 vcz 1
{CONTROL_HEAD}{FALLBACK}
alter @vcin[acmag] = 1
op
print v(xc.ibcc)
noise v(c_noise) vcin {NOISE_SWEEP}
setplot previous
wrdata conveyor_noise.txt onoise_spectrum
.endc
"""
    log = spice.run(deck(folder, "conveyor_noise", body, env), folder)
    at_bias(spice.values(log), "c", "ibcc", nodes, "the conveyor noise bench")
    frequency, columns = spice.table(Path(folder) / "conveyor_noise.txt")
    return frequency, np.abs(columns["onoise_spectrum"]) ** 2


def follower_blocks(folder, env, nodes):
    """Gate buffer with the pass device as its load, and the pass device alone."""
    parts = [follower_copy(name, nodes, drive) for name, drive in [("fvin", "vin"), ("fz", "z"), ("fout", "out")]]
    parts.append(pass_copy("pvin", nodes, "vin"))
    parts.append(pass_copy("ppg", nodes, "pg"))
    saved = ["v(xfvin.pg)", "v(xfz.pg)", "i(vfzz)", "i(vfvinz)", "i(vfoutz)", "i(vfoutout)", "i(vpvinout)",
             "i(vppgout)"]
    body = WRAPPERS + "\n".join(parts) + f"""
hfvin fvin_noise 0 vfvinout 1
{CONTROL_HEAD}{FALLBACK}
op
print v(xfvin.pg) v(xfz.pg) v(xfout.pg)
save {' '.join(saved)}
ac {AC_SWEEP}
wrdata follower_ac.txt {' '.join(saved)}
save all
noise v(fvin_noise) vfvinin {NOISE_SWEEP}
setplot previous
wrdata output_noise.txt onoise_spectrum
.endc
"""
    log = spice.run(deck(folder, "follower", body, env), folder)
    found = spice.values(log)
    for copy in ("fvin", "fz", "fout"):
        at_bias(found, copy, "pg", nodes, "the gate buffer bench")
    frequency, columns = spice.table(Path(folder) / "follower_ac.txt")
    noise_frequency, output_noise = spice.table(Path(folder) / "output_noise.txt")
    follower = {"a_sf": columns["v(xfz.pg)"], "a_sv": columns["v(xfvin.pg)"], "y_in": -columns["i(vfzz)"],
                "y_out": -columns["i(vfoutout)"], "g_zv": columns["i(vfvinz)"], "g_zo": columns["i(vfoutz)"]}
    passing = {"g_p": columns["i(vppgout)"], "g_pv": columns["i(vpvinout)"]}
    return frequency, follower, passing, noise_frequency, np.abs(output_noise["onoise_spectrum"]) ** 2


def active_blocks(folder, env, nodes, passive):
    """Conveyor, gate buffer and pass device at the regulator's node voltages."""
    frequency, response = conveyor_responses(folder, env, nodes)
    x_open, z_open, roles = conveyor_open(folder, env, nodes)
    noise_frequency, conveyor_a2 = conveyor_noise(folder, env, nodes, passive["divider"])
    follower_frequency, follower, passing, output_frequency, output_a2 = follower_blocks(folder, env, nodes)
    if not (np.allclose(frequency, follower_frequency) and np.allclose(noise_frequency, output_frequency)):
        raise BenchError("the active block benches ran on different frequency grids")
    return {
        "frequency": frequency,
        "conveyor": {"a_i": response["x"], "y_zz": -response["z"], "g_zv": response["vin"], "g_zy": response["y"],
                     "x_open_v": x_open, "z_open_a": z_open},
        "follower": follower,
        "pass": passing,
        "roles": roles,
        "noise_frequency": noise_frequency,
        "conveyor_a2": conveyor_a2,
        "output_a2": output_a2,
    }


# parameter file

def parameter_file(env, nodes, passive, active):
    frequency = passive["frequency"]
    if frequency.shape != active["frequency"].shape or not np.allclose(frequency, active["frequency"]):
        raise BenchError("the block benches ran on different frequency grids")
    if not np.allclose(passive["noise_frequency"], active["noise_frequency"]):
        raise BenchError("the noise benches ran on different frequency grids")

    def encoded(group):
        return {key: parameters.encode(value) if isinstance(value, np.ndarray) else value
                for key, value in group.items()}

    return {
        "frequency_hz": frequency.tolist(),
        "corner": {"name": env["SIGNOFF_CORNER"], "temperature_c": float(env["SIGNOFF_TEMP"]),
                   "vin_v": float(env["SIGNOFF_VDD"]), "vin_low_v": VIN_LOW, "vin_high_v": VIN_HIGH,
                   "load_a": nodes["vout"] / LOAD_OHM, "load_light_a": LIGHT_LOAD_A},
        "operating_point": {"vout_v": nodes["vout"], "x_v": nodes["xdut.fb"], "y_v": nodes["xdut.yf"],
                            "z_v": nodes["xdut.z"], "pg_v": nodes["xdut.pg"]},
        "divider": passive["divider"],
        "output": {"y_load": parameters.encode(passive["y_load"])},
        "conveyor": encoded(active["conveyor"]),
        "follower": encoded(active["follower"]),
        "pass": encoded(active["pass"]),
        "noise": {"frequency_hz": passive["noise_frequency"].tolist(),
                  "reference_v2": passive["reference_v2"].tolist(), "divider_a2": passive["divider_a2"].tolist(),
                  "conveyor_a2": active["conveyor_a2"].tolist(), "output_a2": active["output_a2"].tolist(),
                  "supply_ohm": SUPPLY_OHM, "load_ohm": LOAD_OHM},
        "mismatch": {"roles": active["roles"]},
    }


# model against transistors

def write_csv(path, header, columns):
    rows = np.column_stack(columns)
    np.savetxt(path, rows, delimiter=",", header=",".join(header), comments="", fmt="%.6e")


def compare(folder, model, transistor_frequency, transistor_response, transistor_noise):
    frequency = model["frequency_hz"]
    if not np.allclose(frequency, transistor_frequency):
        raise BenchError("the regulator and the blocks ran on different frequency grids")

    # supply rejection
    response, model_db = loop.psrr(model)
    transistor_db = -20 * np.log10(np.abs(transistor_response))
    model_100k = loop.at(frequency, model_db, 1e5)
    transistor_100k = loop.at(frequency, transistor_db, 1e5)
    gain = loop.loop_gain(model)
    paths = loop.supply_paths(model)
    write_csv(folder / "psrr.csv", ["frequency_hz", "model_db", "transistor_db", "loop_gain_db"],
              [frequency, model_db, transistor_db, 20 * np.log10(np.abs(gain))])

    # output noise
    density, model_rms, parts = noise.output_noise(model)
    noise_frequency, transistor_density, transistor_rms = transistor_noise
    write_csv(folder / "noise.csv", ["frequency_hz", "model_v2_per_hz", "transistor_v2_per_hz"] + list(parts),
              [noise_frequency, density, transistor_density] + list(parts.values()))

    # output level error
    result = dc_error.draws(model, ROOT / "cells" / "ccii.spice", ROOT / "cells" / "divider.spice")
    level = dc_error.summary(result)
    write_csv(folder / "dc_error.csv", ["draw", "vout_error_mv", "worst_error_mv"],
              [np.arange(dc_error.DRAWS), 1000 * (result["level"] + result["random"] - dc_error.TARGET_V),
               level["worst_each_mv"]])

    # report the figures
    print(f"model at {model['corner']['name']}, ccii and bias extracted, {dc_error.DRAWS} draws with seed {dc_error.SEED}")
    print(f"loop_gain_100k_db = {20 * np.log10(abs(loop.at(frequency, gain, 1e5))):.2f}")
    for name, path in paths.items():
        print(f"path_{name}_100k_db = {20 * np.log10(abs(loop.at(frequency, path, 1e5))):.2f}")
    print(f"model_psrr_100k_db = {model_100k:.2f}")
    print(f"transistor_psrr_100k_db = {transistor_100k:.2f}")
    print(f"model_psrr_1m_db = {loop.at(frequency, model_db, 1e6):.2f}")
    print(f"transistor_psrr_1m_db = {loop.at(frequency, transistor_db, 1e6):.2f}")
    print(f"psrr_100k_error_db = {abs(model_100k - transistor_100k):.3f}")
    for name, part in parts.items():
        print(f"model_noise_{name.replace(' ', '_')}_uvrms = {1e6 * noise.integrate(noise_frequency, part):.2f}")
    print(f"model_noise_uvrms = {1e6 * model_rms:.1f}")
    print(f"transistor_noise_uvrms = {1e6 * transistor_rms:.1f}")
    print(f"model_vout_nominal_v = {result['level']:.5f}")
    for name, term in result["terms"].items():
        print(f"model_dc_{name}_sigma_mv = {1000 * np.std(term):.3f}")
    print(f"model_dc_error_mean_mv = {level['mean_mv']:.3f}")
    print(f"model_dc_error_sigma_mv = {level['sigma_mv']:.3f}")
    print(f"model_dc_error_worst_mv = {level['worst_mv']:.2f}")
    print(f"model_dc_error_worst30_mv = {level['worst_first_mv']:.2f}")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    spice.prepare(folder)

    print("regulator operating point and supply rejection", flush=True)
    nodes, transistor_frequency, transistor_response = core_supply_rejection(folder, env)
    print("divider, load and reference filter", flush=True)
    passive = passive_blocks(folder, env, nodes)
    print("conveyor, gate buffer and pass device", flush=True)
    active = active_blocks(folder, env, nodes, passive)
    print("regulator noise", flush=True)
    transistor_noise = core_noise(folder, env, nodes)

    path = folder / "parameters.json"
    path.write_text(json.dumps(parameter_file(env, nodes, passive, active), indent=1))
    print(f"parameters written to {path}", flush=True)
    model = parameters.load(path)
    compare(folder, model, transistor_frequency, transistor_response, transistor_noise)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, parameters.ParameterError, kit.KitError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
