"""Resolution time against split, model against transistors, at tt and the slowest corner.

Reads the model.json that the model bench leaves in each run folder given.
"""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import model  # noqa: E402

OUTPUT = pathlib.Path(__file__).resolve().parents[1] / "doc" / "model_resolution.png"


def records(folders):
    found = {}
    for folder in folders:
        for path in sorted(pathlib.Path(folder).glob("**/model.json")):
            record = json.loads(path.read_text())
            found[record["corner"]] = record
    if "tt" not in found:
        raise SystemExit("no model bench output at tt among the folders given")
    return found


def draw(found, output):
    slowest = model.worst_corner({corner: record["slice"]["time"] for corner, record in found.items()})
    figure, axes = plt.subplots(figsize=(7.2, 3.6), dpi=100)
    splits = np.geomspace(3e-3, 0.1, 60)
    for corner, colour in (("tt", "tab:blue"), (slowest, "tab:red")):
        record = found[corner]
        vdd, tau, t0 = record["vdd"], record["tau"], record["t0"]
        axes.plot(splits * 1e3, model.resolution_time(splits, vdd, tau, t0) * 1e12, color=colour,
                  label=f"{corner} model, tau {tau * 1e12:.0f} ps")
        fit = record["fit"]
        axes.plot([point["net"] * 1e3 for point in fit], [point["time"] * 1e12 for point in fit], "o",
                  color=colour, fillstyle="none", label=f"{corner} sense amplifier, drawn loads")
        net = abs(record["slice"]["split"] - record["offset_mean"])
        axes.plot([net * 1e3], [record["slice"]["time"] * 1e12], "s", color=colour,
                  label=f"{corner} column, extracted")
        if corner == slowest:
            break
    axes.set_xscale("log")
    ticks = [3, 5, 10, 20, 50, 100]
    axes.set_xticks(ticks, [str(tick) for tick in ticks])
    axes.minorticks_off()
    axes.set_xlabel("split at the sample end (mV)")
    axes.set_ylabel("PWR to 90% of VDD apart (ps)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: plot_model.py RUN_FOLDER...")
    draw(records(sys.argv[1:]), OUTPUT)
