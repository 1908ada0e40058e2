"""Datasheet curves from the waveform benches"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

# Draw tt on top, because the three release peaks fall on the same instant and tt's is the lowest.
LAYERS = {"tt": 3, "slow_cold": 2, "fast_hot": 1}
SOURCE = "ccii and bias extracted, other blocks from schematics"

UNDERSHOOT_LIMIT = 0.180
PEAK_LIMIT = 1.32
STARTUP_BOUND = 20e-6

# times of the load and start-up stimuli, as in the decks
STEP_EDGE = 30e-6
RELEASE_EDGE = 40e-6
STARTUP_CASES = (
    (0.0, "0.1 mA"),
    (60e-6, "10 mA"),
    (120e-6, "0.1 mA, VREF 12 us late"),
)
STARTUP_SPAN = 40e-6
LOAD_END = 60e-6
STARTUP_END = 165e-6


def read_waveforms(path, names, end):
    """Columns of a wrdata file by vector name, up to END seconds. Fails on a missing, short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().strip().split("\n")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in ["time", *names] if name.lower() not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} has a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(header):
        raise ValueError(f"{path} holds no complete table")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise ValueError(f"{path} has time running backwards")
    if table[-1, 0] < end * (1 - 1e-6):
        raise ValueError(f"{path} stops at {table[-1, 0] * 1e6:.2f} us, before {end * 1e6:.2f} us")
    return {name: table[:, header.index(name.lower())] for name in ["time", *names]}


def run_file(folder, bench, corner, name):
    return Path(folder) / f"{bench}_{corner}" / "spec" / bench / corner / name


def style(axes):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.tick_params(labelsize=7)


def plot_load(folder, output):
    figure, (step, release) = plt.subplots(1, 2, figsize=(6, 3.5), dpi=100)

    for corner in CORNERS:
        print(f"reading load_curve at {corner}")
        wave = read_waveforms(run_file(folder, "load_curve", corner, "load.dat"), ["v(vout)"], LOAD_END)
        time, vout = wave["time"], wave["v(vout)"]

        # level before the step, the same window as the loadstep bench
        before = (time >= STEP_EDGE - 2e-6) & (time <= STEP_EDGE)
        level = vout[before].mean()

        shown = (time >= STEP_EDGE - 1e-6) & (time <= STEP_EDGE + 9e-6)
        step.plot((time[shown] - STEP_EDGE) * 1e6, (vout[shown] - level) * 1e3, color=COLORS[corner],
                  linewidth=1, zorder=LAYERS[corner], label=corner)

        shown = (time >= RELEASE_EDGE - 1e-6) & (time <= RELEASE_EDGE + 9e-6)
        release.plot((time[shown] - RELEASE_EDGE) * 1e6, vout[shown], color=COLORS[corner], linewidth=1,
                     zorder=LAYERS[corner], label=corner)

    step.axhline(-UNDERSHOOT_LIMIT * 1e3, color="black", linestyle="--", linewidth=0.8)
    step.text(8.8, -UNDERSHOOT_LIMIT * 1e3 + 6, "undershoot limit", fontsize=7, ha="right")
    step.set_ylim(-200, 80)
    step.set_title("0.1 to 10 mA in 1 us", fontsize=8)
    step.set_xlabel("time from the step (us)", fontsize=7)
    step.set_ylabel("VOUT change from the 0.1 mA level (mV)", fontsize=7)

    release.axhline(PEAK_LIMIT, color="black", linestyle="--", linewidth=0.8)
    release.text(8.8, PEAK_LIMIT + 0.006, "1.32 V limit", fontsize=7, ha="right")
    release.set_ylim(1.15, 1.5)
    release.set_title("10 to 0.1 mA in 1 us", fontsize=8)
    release.set_xlabel("time from the release (us)", fontsize=7)
    release.set_ylabel("VOUT (V)", fontsize=7)
    release.legend(fontsize=7, loc="upper right", bbox_to_anchor=(1.0, 0.93))

    for axes in (step, release):
        style(axes)
    figure.suptitle(f"Load step and release at tt, slow_cold and fast_hot\n{SOURCE}", fontsize=8)
    figure.tight_layout()
    save(figure, output)


def plot_startup(folder, output):
    figure, axes = plt.subplots(2, 3, figsize=(6, 3.5), dpi=100, sharex=True, sharey="row")

    for corner in CORNERS:
        print(f"reading startup_curve at {corner}")
        names = ["v(vin)", "v(vout)", "v(vref)", "v(xdut.bgood)"]
        wave = read_waveforms(run_file(folder, "startup_curve", corner, "startup.dat"), names, STARTUP_END)
        time = wave["time"]

        for column, (start, _) in enumerate(STARTUP_CASES):
            shown = (time >= start) & (time <= start + STARTUP_SPAN)
            since = (time[shown] - start) * 1e6
            axes[0, column].plot(since, wave["v(vout)"][shown], color=COLORS[corner], linewidth=1,
                                zorder=LAYERS[corner], label=corner)
            axes[1, column].plot(since, wave["v(xdut.bgood)"][shown], color=COLORS[corner], linewidth=1,
                                zorder=LAYERS[corner])
            if column == 2 and corner == "tt":
                axes[1, column].plot(since, wave["v(vref)"][shown] * 5, color="black", linestyle=":", linewidth=1,
                                     label="VREF x 5")

    for column, (_, label) in enumerate(STARTUP_CASES):
        top, bottom = axes[0, column], axes[1, column]
        top.set_title(label, fontsize=8)
        top.axhline(PEAK_LIMIT, color="black", linestyle="--", linewidth=0.8)
        for row in (top, bottom):
            row.axvline(STARTUP_BOUND * 1e6, color="black", linestyle="--", linewidth=0.8)
            style(row)
        bottom.set_xlabel("time from ramp start (us)", fontsize=7)
    axes[0, 0].set_ylim(-0.05, 1.5)
    axes[0, 0].set_ylabel("VOUT (V)", fontsize=7)
    axes[1, 0].set_ylabel("BGOOD (V)", fontsize=7)
    axes[0, 0].text(39, PEAK_LIMIT + 0.04, "1.32 V", fontsize=7, ha="right")
    axes[0, 0].text(19, 0.1, "20 us", fontsize=7, ha="right")
    axes[0, 2].legend(fontsize=6, loc="lower right")
    axes[1, 2].legend(fontsize=6, loc="lower right")
    figure.suptitle(f"Start-up from a 10 us VIN ramp at tt, slow_cold and fast_hot\n{SOURCE}", fontsize=8)
    figure.tight_layout()
    save(figure, output)


def save(figure, output):
    figure.savefig(output, dpi=100, metadata={"Description": "generated by benches/curves/plot.py (make curves)"})
    plt.close(figure)
    print(f"wrote {output}, {Path(output).stat().st_size // 1024} kB")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py RUN_FOLDER DOC_FOLDER")
    folder, doc = sys.argv[1], Path(sys.argv[2])
    plot_load(folder, doc / "loadstep.png")
    plot_startup(folder, doc / "startup.png")


if __name__ == "__main__":
    main()
