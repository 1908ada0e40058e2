# ngspice runs and their output

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

VALUE = re.compile(r"^\s*([A-Za-z_@][\w.#\[\]()@]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|.*fatal|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)", re.I)


class SimulationError(RuntimeError):
    pass


def prepare(folder):
    """Give the run folder the kit's .spiceinit, which loads the OSDI device models."""
    init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not init.is_file():
        raise SimulationError(f"no ngspice start-up file at {init}")
    shutil.copy(init, Path(folder) / ".spiceinit")


def run(deck, folder, timeout=600):
    """Run one deck in batch mode on one thread and return its log."""
    folder = Path(folder)
    name = Path(deck).name
    print(f"running {name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} took longer than {timeout} s")
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the path")
    log = done.stdout + done.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name} exited with {done.returncode}, see {Path(name).stem}.log")
    for line in log.split("\n"):
        if FAILURE.match(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}")
    return log


def values(text):
    """Every "name = number" line of a log, with lower-case names."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2].split(",")[0])
        except ValueError:
            continue
    return found


def need(found, names, source):
    """The named values, or an error naming the first one missing."""
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{source} has no value for {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def table(path):
    """A wrdata file with vector names: (scale, {name: array}), complex where a name has two columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise SimulationError(f"{path.name} has no vector names")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path.name} holds a value that is not a number")
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != len(names):
        raise SimulationError(f"{path.name} has no rows or ragged rows")
    scale = rows[:, 0]
    columns = {}
    index = 1
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return scale, columns


def operating_point(path):
    """Node voltages from a "print all" listing, without device-internal nodes and branch currents."""
    nodes = {}
    for name, number in values(Path(path).read_text()).items():
        if "#" in name or name.startswith(("n.", "@")) or "(" in name:
            continue
        nodes[name] = number
    if not nodes:
        raise SimulationError(f"{Path(path).name} holds no node voltages")
    return nodes
