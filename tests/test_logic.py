"""Known-answer tests of the sequencer's bench script and figure readers."""

import os
import subprocess
import sys

import pytest

from bench_runner import ROOT

sys.path.insert(0, str(ROOT / "logic"))
import figures  # noqa: E402

DRC_TWO = """violation type: Short
  srcs: net:_042_ net:clk
  bbox = ( 12.48, 30.24 ) - ( 12.68, 30.66 ) on Layer Metal2
violation type: Metal3.Spacing
  srcs: net:code[1] net:_017_
  bbox = ( 40.1, 8.4 ) - ( 40.3, 8.9 ) on Layer Metal3
"""


def timing_log(path, corner, setup, hold):
    lines = ["Startpoint: test (input port clocked by clk)", "  78.783   slack (MET)"]
    if setup is not None:
        lines.append(f"corner {corner} setup slack {setup} ns")
    if hold is not None:
        lines.append(f"corner {corner} hold slack {hold} ns")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(tmp_path, source):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SEQUENCER_SOURCE=source)
    print(f"running logic/bench.sh on {source}")
    return subprocess.run(["bash", "logic/bench.sh"], cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(output):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# bench logs
def test_bench_counts_read(tmp_path):
    bench = tmp_path / "bench.log"
    reset = tmp_path / "reset.log"
    bench.write_text("case: correct part\n  FAIL at 1.0 us: x\nfailures = 3\n")
    reset.write_text("reset test: 864 scenarios\nunknown_outputs = 12\n")
    assert figures.bench_figures(bench, reset) == {"failures": 3, "unknown_outputs": 12}


@pytest.mark.parametrize("text", ["case: correct part\n", "failures = 0\nfailures = 0\n", "failures = x\n",
                                  "failures = -1\n", "failures = 1.5\n"])
def test_bench_count_missing_or_garbled_fails(tmp_path, text):
    bench = tmp_path / "bench.log"
    reset = tmp_path / "reset.log"
    bench.write_text(text)
    reset.write_text("unknown_outputs = 0\n")
    with pytest.raises(figures.FigureError):
        figures.bench_figures(bench, reset)


def test_bench_log_missing_fails(tmp_path):
    (tmp_path / "reset.log").write_text("unknown_outputs = 0\n")
    with pytest.raises(figures.FigureError):
        figures.bench_figures(tmp_path / "bench.log", tmp_path / "reset.log")


# bench and reset test around stand-ins
def test_reset_test_counts_one_loose_output_in_every_scenario(tmp_path):
    result = run_bench(tmp_path, "tests/cases/sequencer_loose_done.sv")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["unknown_outputs"] == 864
    assert values["failures"] > 0


def test_tied_outputs_are_known_but_fail_the_bench(tmp_path):
    result = run_bench(tmp_path, "tests/cases/sequencer_tied.sv")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["unknown_outputs"] == 0
    assert values["failures"] > 0


def test_bench_fails_on_a_compile_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text((ROOT / "tests/cases/sequencer_tied.sv").read_text().replace("endmodule", ""))
    result = run_bench(tmp_path, str(broken))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# timing logs
@pytest.mark.parametrize("slow, fast", [((1.5, 0.3), (2.0, 0.1)), ((2.0, 0.1), (1.5, 0.3))])
def test_worst_slack_of_either_corner(tmp_path, slow, fast):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    values = figures.flow_figures(timing_log(tmp_path / "slow.log", "slow", *slow),
                                  timing_log(tmp_path / "fast.log", "fast", *fast), drc)
    assert values == {"setup_slack_ns": 1.5, "hold_slack_ns": 0.1, "route_violations": 0}


def test_negative_slack_read_with_its_sign(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    values = figures.flow_figures(timing_log(tmp_path / "slow.log", "slow", "-0.2500", "0.0400"),
                                  timing_log(tmp_path / "fast.log", "fast", "3.1", "-0.0150"), drc)
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == -0.015


@pytest.mark.parametrize("setup, hold", [(1.0, None), (None, 0.2), ("INF", 0.2), (1.0, "nan"), (1.0, "1e+30")])
def test_missing_or_unconstrained_slack_fails(tmp_path, setup, hold):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    with pytest.raises(figures.FigureError):
        figures.flow_figures(timing_log(tmp_path / "slow.log", "slow", setup, hold),
                             timing_log(tmp_path / "fast.log", "fast", 2.0, 0.3), drc)


# detailed-route report
def test_route_violations_counted(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text(DRC_TWO)
    slow = timing_log(tmp_path / "slow.log", "slow", 1.0, 0.2)
    fast = timing_log(tmp_path / "fast.log", "fast", 1.0, 0.2)
    assert figures.flow_figures(slow, fast, drc)["route_violations"] == 2


def test_route_report_missing_or_garbled_fails(tmp_path):
    slow = timing_log(tmp_path / "slow.log", "slow", 1.0, 0.2)
    fast = timing_log(tmp_path / "fast.log", "fast", 1.0, 0.2)
    with pytest.raises(figures.FigureError):
        figures.flow_figures(slow, fast, tmp_path / "absent.rpt")
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text(DRC_TWO + "Segmentation fault\n")
    with pytest.raises(figures.FigureError):
        figures.flow_figures(slow, fast, garbled)


def test_command_prints_figures_and_fails_without_them(tmp_path):
    slow = timing_log(tmp_path / "slow.log", "slow", 78.7831, 0.2982)
    fast = timing_log(tmp_path / "fast.log", "fast", 79.4903, 0.126)
    drc = tmp_path / "drc.rpt"
    drc.write_text(DRC_TWO)
    script = str(ROOT / "logic" / "figures.py")
    result = subprocess.run([sys.executable, script, "flow", slow, fast, drc], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:3] == ["setup_slack_ns = 78.7831", "hold_slack_ns = 0.1260", "route_violations = 2"]
    result = subprocess.run([sys.executable, script, "flow", slow, fast, tmp_path / "absent.rpt"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
