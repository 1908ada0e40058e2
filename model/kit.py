# kit mismatch and drawn device sizes

import math
import os
import re
from pathlib import Path

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", re.I)
MODEL_VALUE = re.compile(r"^\s*\+\s*(smm_\w+)\s*=\s*([-+0-9.eE]+)", re.I)
SIZE = re.compile(r"\b(w|l)\s*=\s*([0-9.eE+-]+)(u?)", re.I)


class KitError(RuntimeError):
    pass


def _models(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root, MODELS)
    if not folder.is_dir():
        raise KitError(f"no ngspice models at {folder}")
    return folder


def mos_mismatch(root=None):
    """The thick-oxide delvto and factuo mismatch constants, per square root of um2."""
    path = _models(root) / "sg13g2_moshv_mismatch.lib"
    if not path.is_file():
        raise KitError(f"missing {path.name}")
    found = {}
    for line in path.read_text().split("\n"):
        match = PARAMETER.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    constants = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            key = f"sg13g2_hv_{kind}_{name}_mm"
            if key not in found:
                raise KitError(f"{path.name} has no {key}")
            constants[f"{kind}_{name}"] = found[key]
    return constants


def rppd_mismatch(root=None):
    """The rppd model's smm_rsh (percent), smm_w and smm_l (um) from the mismatch resistor library."""
    path = _models(root) / "resistors_mod_mismatch.lib"
    if not path.is_file():
        raise KitError(f"missing {path.name}")
    text = path.read_text()
    start = text.find(".model res_rppd")
    if start < 0:
        raise KitError(f"{path.name} has no res_rppd model")
    found = {}
    for line in text[start:].split("\n")[1:]:
        if not line.startswith("+"):
            break
        match = MODEL_VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    for key in ("smm_rsh", "smm_w", "smm_l"):
        if key not in found:
            raise KitError(f"res_rppd in {path.name} has no {key}")
    return found


def mos_sigma(constants, kind, area_um2):
    """One-sigma threshold shift (V) and relative current factor of one device of the given gate area."""
    root = math.sqrt(area_um2)
    return constants[f"{kind}_delvto"] / root, constants[f"{kind}_factuo"] / root


def rppd_sigma(constants, width_um, length_um):
    """One-sigma relative resistance error of one rppd resistor, from sheet, width and length terms."""
    sheet = constants["smm_rsh"] / 100 / math.sqrt(width_um * length_um)
    width = constants["smm_w"] / (width_um * math.sqrt(length_um))
    length = constants["smm_l"] / (length_um * math.sqrt(width_um))
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def _micron(number, suffix):
    value = float(number)
    return value if suffix else value * 1e6


def devices(path):
    """Drawn devices of a cell file: name -> (model, width um, length um)."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"missing cell file {path}")
    found = {}
    for line in path.read_text().split("\n"):
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")), None)
        if model is None:
            continue
        sizes = {key.lower(): _micron(number, suffix) for key, number, suffix in SIZE.findall(line)}
        if "w" not in sizes or "l" not in sizes:
            raise KitError(f"{path.name}: {words[0]} has no width or length")
        found[words[0].lower()] = (model, sizes["w"], sizes["l"])
    if not found:
        raise KitError(f"{path.name} holds no kit devices")
    return found
