"""Output noise shares of the blocks"""

import os
import re
import sys
from pathlib import Path

TABLE = "noise_table.txt"
BLOCKS = ("bias", "ccii", "reffilter", "sfbuf", "pass", "divider")
LOAD = ("rload", "xoutputcap")
BANK_NETS = {"spn", "pnc", "ndc", "snd"}
RESISTORS = {"rppd", "rhigh", "rsil"}
LINE = re.compile(r"^onoise_total_(\S.*?)\s*=\s*(\S+)\s*$")


def read_table(text):
    """The total and every generator of the summary, as (total, {name: V rms})."""
    values = {}
    for line in text.split("\n"):
        match = LINE.match(line)
        if match:
            values[match[1]] = float(match[2])
    if not values:
        raise ValueError("no integrated output noise in the table")
    total = next((float(match[1]) for match in re.finditer(r"(?m)^onoise_total\s*=\s*(\S+)", text)), None)
    if total is None:
        raise ValueError("no onoise_total in the table")

    # Drop a device's own line where its generators follow, because for the kit's OSDI devices
    # that line is not their sum.
    heads = {name[:k] for name in values for k, letter in enumerate(name) if letter in "_ "}
    return total, {name: value for name, value in values.items() if name not in heads}


def bank_devices(netlist):
    """Instances of the conveyor with a terminal on a net of its NMOS bank reference chain."""
    devices, ports, inside = {}, {"0"}, False
    for line in netlist.split("\n"):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "ccii"
            if inside:
                ports |= {word for word in words[2:] if "=" not in word}
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xrm":
            end = next((k for k, word in enumerate(words) if "=" in word), len(words))
            devices[words[0]] = (set(words[1:end - 1]), words[end - 1])

    # follow the inner nets of resistors drawn as segments in series, up to the ports
    nets = set(BANK_NETS)
    while True:
        grown = nets | {net for terminals, model in devices.values() if model in RESISTORS and terminals & nets
                        for net in terminals if net not in ports}
        if grown == nets:
            break
        nets = grown
    return {name for name, (terminals, model) in devices.items() if terminals & nets}


def owner(name):
    """The block of a generator, or the bench's load and sources."""
    match = re.search(r"(?:^|\.)xdut\.x([^.\s]+)\.", name)
    if match:
        return match[1]
    return "load" if any(part in name for part in LOAD) else "sources"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / TABLE}")
    try:
        total, generators = read_table((folder / TABLE).read_text())
    except (OSError, ValueError) as error:
        print(f"noise table unusable: {error}")
        print("vn_sum_uv = failed")
        return 1

    # add the powers of each block
    power = {}
    for name, value in generators.items():
        block = owner(name)
        power[block] = power.get(block, 0.0) + value ** 2
    summed = sum(power.values()) ** 0.5
    status = 0
    if abs(summed - total) > 0.01 * total:
        print(f"the generators add up to {summed * 1e6:.3f} uVrms, not the {total * 1e6:.3f} uVrms of the analysis")
        print("vn_sum_uv = failed")
        status = 1
    else:
        print(f"vn_sum_uv = {summed * 1e6:.4g}")
    for block in (*BLOCKS, "load", "sources"):
        if block in power:
            print(f"vn_{block}_uv = {power[block] ** 0.5 * 1e6:.4g}")
        else:
            print(f"no generator of {block} in the table")
            print(f"vn_{block}_uv = failed")
            status = 1

    # share of the conveyor's bank reference chain, found by its nets
    netlist = os.environ.get("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    try:
        bank = bank_devices(Path(netlist).read_text())
    except OSError as error:
        print(f"netlist unusable: {error}")
        bank = set()
    chain = [value for name, value in generators.items()
             if (match := re.search(r"(?:^|\.)xdut\.xccii\.(.+)$", name))
             and any(match[1].startswith(device + ".") or match[1].startswith(device + "_") for device in bank)]
    if not chain:
        print("no generator of the bank reference chain found")
        print("vn_bank_reference_uv = failed")
        return 1
    print(f"bank reference chain: {len(bank)} devices")
    print(f"vn_bank_reference_uv = {sum(value ** 2 for value in chain) ** 0.5 * 1e6:.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
