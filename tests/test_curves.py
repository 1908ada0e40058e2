"""Waveform reader of the datasheet plots"""

import sys

import numpy as np
import pytest

from bench_runner import ROOT

sys.path.insert(0, str(ROOT / "benches" / "curves"))
from plot import read_waveforms  # noqa: E402

HEADER = " time              v(VOUT)           v(xdut.bgood) \n"


def write_table(path, times, header=HEADER):
    rows = [f" {time:.10e}  {1.2 + time:.10e}  {3.3 * time / times[-1]:.10e} \n" for time in times]
    path.write_text(header + "".join(rows))
    return path


def test_columns_by_name(tmp_path):
    print("reading a written table")
    times = np.linspace(0, 60e-6, 101)
    path = write_table(tmp_path / "load.dat", times)
    wave = read_waveforms(path, ["v(xdut.bgood)", "v(vout)"], 60e-6)
    assert wave["time"][-1] == pytest.approx(60e-6)
    assert wave["v(vout)"][50] == pytest.approx(1.2 + 30e-6)
    assert wave["v(xdut.bgood)"][50] == pytest.approx(1.65)


def test_missing_file_fails(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(FileNotFoundError):
        read_waveforms(tmp_path / "load.dat", ["v(vout)"], 60e-6)


def test_missing_column_fails(tmp_path):
    print("asking for a vector that was not written")
    path = write_table(tmp_path / "load.dat", np.linspace(0, 60e-6, 101))
    with pytest.raises(ValueError, match="no column"):
        read_waveforms(path, ["v(vin)"], 60e-6)


def test_garbled_line_fails(tmp_path):
    print("reading a table with a broken line")
    path = write_table(tmp_path / "load.dat", np.linspace(0, 60e-6, 101))
    lines = path.read_text().split("\n")
    lines[40] = " 2.4e-05  nan?  1.0"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        read_waveforms(path, ["v(vout)"], 60e-6)


def test_run_that_stopped_early_fails(tmp_path):
    print("reading a run that ended at 45 us")
    path = write_table(tmp_path / "load.dat", np.linspace(0, 45e-6, 101))
    with pytest.raises(ValueError, match="stops at 45.00 us"):
        read_waveforms(path, ["v(vout)"], 60e-6)


def test_time_running_backwards_fails(tmp_path):
    print("reading a table whose time steps back")
    times = np.linspace(0, 60e-6, 101)
    times[30], times[31] = times[31], times[30]
    path = write_table(tmp_path / "load.dat", times)
    with pytest.raises(ValueError, match="backwards"):
        read_waveforms(path, ["v(vout)"], 60e-6)
