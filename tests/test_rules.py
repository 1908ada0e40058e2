"""Tests of layout/rules.py on small layouts drawn here."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

# kit layer numbers (Activ, pSD, NWell and metals)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("sample")
for layer, datatype, x0, y0, x1, y1 in {boxes!r}:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
layout.write(sys.argv[1])
"""


def python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE, the Python with the klayout module, is not set")
    return executable


def draw(path, boxes):
    flat = [(*layer, *corners) for layer, *corners in boxes]
    subprocess.run([python(), "-c", DRAW.format(boxes=flat), str(path)], check=True)
    return path


def run(*paths):
    result = subprocess.run([python(), str(RULES), *map(str, paths)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    counts = {rule: int(count) for rule, count in re.findall(r"^\s+(\S+)\s+(\d+) violations", result.stdout, re.M)}
    return result.returncode, counts


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def test_tie_in_reach(tmp_path):
    gds = draw(tmp_path / "near.gds", [(ACTIV, 0, 0, 2, 2)] + tie(15, 0))
    code, counts = run(gds)
    assert code == 0
    assert counts["LU.b"] == 0


def test_tie_out_of_reach(tmp_path):
    gds = draw(tmp_path / "far.gds", [(ACTIV, 0, 0, 2, 2)] + tie(25, 0))
    code, counts = run(gds)
    assert code != 0
    assert counts["LU.b"] == 1


def test_far_end_of_long_area(tmp_path):
    # The near end of a 40 um strip touches the reach, the far end does not.
    gds = draw(tmp_path / "long.gds", [(ACTIV, 0, 0, 40, 2)] + tie(-5, 0))
    code, counts = run(gds)
    assert code != 0
    assert counts["LU.b"] == 1


def test_well_tie_needs_no_substrate_tie(tmp_path):
    gds = draw(tmp_path / "well.gds", [(NWELL, -1, -1, 3, 3), (ACTIV, 0, 0, 2, 2)] + tie(40, 0))
    code, counts = run(gds)
    assert code == 0
    assert counts["LU.b"] == 0


@pytest.mark.parametrize("layer, width, gap, run_length, rule, fails", [
    (METAL1, 0.5, 0.23, 5, "M1.e", False),
    (METAL1, 0.5, 0.20, 5, "M1.e", True),
    (METAL1, 0.3, 0.20, 5, "M1.e", False),
    (METAL1, 0.5, 0.20, 0.8, "M1.e", False),
    (METAL3, 0.5, 0.25, 5, "M3.e", False),
    (METAL3, 0.5, 0.22, 5, "M3.e", True),
    (METAL2, 12, 0.61, 12, "M2.f", False),
    (METAL2, 12, 0.50, 12, "M2.f", True),
    (TOPMETAL2, 6, 5.1, 60, "TM2.bR", False),
    (TOPMETAL2, 6, 4.0, 60, "TM2.bR", True),
    (TOPMETAL2, 6, 4.0, 40, "TM2.bR", False),
])
def test_wide_line_spacing(tmp_path, layer, width, gap, run_length, rule, fails):
    # a wide line and a 0.3 um neighbour, both as long as the run
    neighbour = 2.0 if layer == TOPMETAL2 else 0.3
    boxes = [(layer, 0, 0, run_length, width), (layer, 0, width + gap, run_length, width + gap + neighbour)]
    gds = draw(tmp_path / "lines.gds", boxes)
    code, counts = run(gds)
    assert counts[rule] == (1 if fails else 0)
    assert (code != 0) == fails


def test_wide_line_on_both_sides(tmp_path):
    boxes = [(METAL1, 0, 0, 5, 0.3), (METAL1, 0, 0.5, 5, 1.5), (METAL1, 0, 1.7, 5, 2.0)]
    gds = draw(tmp_path / "both.gds", boxes)
    code, counts = run(gds)
    assert code != 0
    assert counts["M1.e"] == 2


def test_gap_between_two_wide_lines_counts_once(tmp_path):
    boxes = [(METAL1, 0, 0, 5, 1.0), (METAL1, 0, 1.2, 5, 2.2)]
    gds = draw(tmp_path / "pair.gds", boxes)
    code, counts = run(gds)
    assert code != 0
    assert counts["M1.e"] == 1


def test_missing_file(tmp_path):
    code, counts = run(tmp_path / "absent.gds")
    assert code != 0
    assert counts == {}


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    code, counts = run(garbled)
    assert code != 0
    assert counts == {}


def test_one_bad_file_fails_the_run(tmp_path):
    good = draw(tmp_path / "good.gds", [(ACTIV, 0, 0, 2, 2)] + tie(5, 0))
    code, counts = run(good, tmp_path / "absent.gds")
    assert code != 0
