"""Largest steady gate voltage across the MOS devices of a bench's device table."""

import os
import sys
from pathlib import Path

TABLE = "gate_table.txt"
MOS_TYPES = ("PSP103VA", "PSPNQS103VA")


def read_table(text):
    """Each MOS device of a `show n : vgs vds` listing, as {name: (vgs, vds)}."""
    devices = {}
    in_mos = False
    names = []
    columns = {}
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if line.startswith(" ") and words[0].endswith(":") and len(words) > 1:
            in_mos = words[0].rstrip(":") in MOS_TYPES
            names = []
            continue
        if not in_mos:
            continue
        if words[0] == "device":
            names = words[1:]
            columns = {name: {} for name in names}
        elif words[0] in ("vgs", "vds"):
            if len(words) != len(names) + 1:
                raise ValueError(f"{words[0]} row does not match {len(names)} devices")
            for name, value in zip(names, words[1:]):
                columns[name][words[0]] = float(value)
            for name in names:
                if "vgs" in columns[name] and "vds" in columns[name]:
                    devices[name] = (columns[name]["vgs"], columns[name]["vds"])
    return devices


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / TABLE}")
    try:
        devices = read_table((folder / TABLE).read_text())
        if not devices:
            raise ValueError("no MOS device in the table")
    except (OSError, ValueError) as error:
        print(f"gate table unusable: {error}")
        print("gate_voltage_core_v = failed")
        return 1

    # take both gate-source and gate-drain, because either can be the larger
    source = {name: abs(vgs) for name, (vgs, vds) in devices.items()}
    drain = {name: abs(vgs - vds) for name, (vgs, vds) in devices.items()}
    worst_source = max(source, key=source.get)
    worst_drain = max(drain, key=drain.get)
    if source[worst_source] >= drain[worst_drain]:
        worst, edge, value = worst_source, "gate-source", source[worst_source]
    else:
        worst, edge, value = worst_drain, "gate-drain", drain[worst_drain]

    print(f"largest {edge} voltage on {worst}")
    print(f"devices_checked = {len(devices)}")
    print(f"vgs_core_max_v = {source[worst_source]:.4f}")
    print(f"vgd_core_max_v = {drain[worst_drain]:.4f}")
    print(f"gate_voltage_core_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
