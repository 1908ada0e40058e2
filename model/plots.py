# datasheet plots of the model bench

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LIMIT_MV = 36
SIZE = (6, 3.5)
DPI = 100


def read(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}: run the model bench first")
    return np.genfromtxt(path, delimiter=",", names=True)


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def main(run, out, commit):
    run, out = Path(run), Path(out)
    corners = [corner for corner in CORNERS if (run / corner / "psrr.csv").is_file()]
    if "tt" not in corners:
        raise SystemExit(f"no tt run of the model bench in {run}")
    source = f"signoff sim model, commit {commit}, ccii and bias extracted"

    # supply rejection
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        data = read(run / corner / "psrr.csv")
        axes.semilogx(data["frequency_hz"], data["transistor_db"], color=COLORS[corner], lw=2, alpha=0.4,
                      label=f"{corner}, extracted regulator")
        axes.semilogx(data["frequency_hz"], data["model_db"], color=COLORS[corner], lw=1, ls="--",
                      label=f"{corner}, model")
    axes.axhline(26, color="black", lw=0.8, ls=":")
    axes.axvline(1e5, color="gray", lw=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR at 10 mA (dB)")
    axes.set_title(f"Supply rejection, model against extracted regulator\n{source}", fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6, ncol=2)
    finish(figure, out / "psrr.png")

    # output noise
    data = read(run / "tt" / "noise.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for name in ("conveyor", "divider", "reference", "output_stage"):
        if name in data.dtype.names:
            axes.loglog(data["frequency_hz"], np.sqrt(np.maximum(data[name], 1e-40)) * 1e9, lw=0.7,
                        label=f"model, {name.replace('_', ' ')}")

    # draw the totals last, because the conveyor's share lies almost on them
    axes.loglog(data["frequency_hz"], np.sqrt(data["transistor_v2_per_hz"]) * 1e9, color="black", lw=3,
                alpha=0.3, label="extracted regulator (.noise)")
    axes.loglog(data["frequency_hz"], np.sqrt(data["model_v2_per_hz"]) * 1e9, color="black", lw=1, ls="--",
                label="model, total")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise at 10 mA (nV/√Hz)")
    axes.set_title(f"Output noise at tt, model against extracted regulator\n{source}", fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6)
    finish(figure, out / "noise.png")

    # output level error
    data = read(run / "tt" / "dc_error.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(data["worst_error_mv"], bins=40, color="tab:blue", alpha=0.7,
              label="model, worst over VIN 3.0 to 3.6 V and 0.1 to 10 mA")
    axes.axvline(LIMIT_MV, color="black", ls=":", label="specification, 36 mV")
    axes.set_xlabel("|VOUT - 1.2 V| (mV)")
    axes.set_ylabel("draws")
    axes.set_title(f"Output level error at tt, {data.size} mismatch draws of the model\n{source}", fontsize=8)
    axes.legend(fontsize=6)
    finish(figure, out / "dc_error.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plots.py RUN_FOLDER DOC_FOLDER COMMIT")
    main(*sys.argv[1:])
