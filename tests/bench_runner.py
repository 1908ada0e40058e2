"""Run a bench deck by hand around stand-in cells, for the measurement tests."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODELS = "{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = """* {title}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
"""
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def _inline(path, replace):
    """The deck with its project includes written out, and the cells' includes swapped for stand-ins."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and match[1] in replace:
            lines.append(replace[match[1]])
        elif match:
            lines += _inline(path.parent / match[1], replace).split("\n")
        else:
            lines.append(line)
    return "\n".join(lines)


POWER_UP_OPTION = ".option noopiter gminsteps=0 srcsteps=0"


def run(bench, standin, folder, params=None, newton=False):
    """Run benches/BENCH.sp with the cells taken from tests/cases/STANDIN.spice. Returns (values, log).

    With newton, the deck's power-up operating point is replaced by ngspice's usual Newton
    iteration. The loop stand-ins are ideal linear circuits, and one of them is unstable on
    purpose, so a transient could not settle it.
    """
    pdk = os.environ["PDK_ROOT"]
    cells = (CASES / f"{standin}.spice").read_text()
    body = _inline(ROOT / "benches" / f"{bench}.sp", {"../cells/torrid_rail.spice": cells, "../cells/torrid_core.spice": cells})
    body = body.split("\n", 1)[1]
    if newton:
        if POWER_UP_OPTION not in body:
            raise ValueError(f"{bench} has no power-up operating point to replace")
        body = body.replace(POWER_UP_OPTION, "")
    if "cells/torrid_" not in (ROOT / "benches" / f"{bench}.sp").read_text():
        body = cells + "\n" + body
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    body = body.replace("\n.control", "\n" + extra + ".control", 1)
    deck = Path(folder) / f"{bench}.sp"
    deck.write_text(HEADER.format(title=f"{bench} around {standin}", models=MODELS.format(pdk=pdk), pdk=pdk) + body)
    init = Path(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (Path(folder) / ".spiceinit").write_text(init)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    log = done.stdout + done.stderr
    return parse_values(log), log


def parse_values(text):
    """Every "name = value" line of a log, as floats where they parse."""
    values = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                values[match[1].lower()] = match[2]
    return values
