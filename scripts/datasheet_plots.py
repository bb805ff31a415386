"""Datasheet plots from the output folder of a signoff run of signoff/lyssram.toml."""

import argparse
import csv
import math
import pathlib
import re
import sys

CORNERS = {"ff_hot": "ff, 1.32 V", "tt": "tt, 1.2 V", "fs_hot": "fs, 1.08 V", "sf_cold": "sf, 1.08 V",
           "ss_cold": "ss, 1.08 V"}
OFFSET_LINE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
WHERE = re.compile(r"^(\w+) temp=(-?\d+(?:\.\d+)?)$")


def read_access(values_csv):
    """Read access in ns by corner and temperature, from the run's values.csv."""
    access = {}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "read_access":
                continue
            match = WHERE.match(row["where"])
            if not match:
                raise ValueError(f"read_access: unreadable place {row['where']!r}")
            if row["unit"] != "ns":
                raise ValueError(f"read_access: unit {row['unit']!r}, not ns")
            access[(match.group(1), float(match.group(2)))] = float(row["value"])
    if not access:
        raise ValueError(f"no read_access row in {values_csv}")
    return access


def read_offsets(offset_folder):
    """The last printed offset of each mismatch sample, in mV."""
    offsets = []
    logs = sorted(pathlib.Path(offset_folder).glob("*_sample_*/run.log"))
    if not logs:
        raise ValueError(f"no sample logs under {offset_folder}")
    for log in logs:
        found = OFFSET_LINE.findall(log.read_text())
        if not found:
            raise ValueError(f"{log}: no offset_mv line")
        offset = float(found[-1])
        if not math.isfinite(offset):
            raise ValueError(f"{log}: offset_mv is {found[-1]}")
        offsets.append(offset)
    return offsets


def plot_access(access, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temperatures = sorted({temp for _, temp in access})
    corners = [corner for corner in CORNERS if any(key[0] == corner for key in access)]
    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=100)
    for index, temp in enumerate(temperatures):
        times = [access.get((corner, temp)) for corner in corners]
        positions = [number + (index - 0.5 * (len(temperatures) - 1)) * 0.3 for number in range(len(corners))]
        axes.bar(positions, [time or 0 for time in times], width=0.28, label=f"{temp:g} C")
    axes.axhline(5.0, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xticks(range(len(corners)))
    axes.set_xticklabels([CORNERS[corner] for corner in corners], fontsize=8)
    axes.set_ylabel("read access (ns)")
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_offsets(offsets, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy

    sigma = float(numpy.std(offsets, ddof=1))
    mean = float(numpy.mean(offsets))
    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=100)
    axes.hist(offsets, bins=12, color="tab:blue", edgecolor="white")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(offsets)} samples at tt, mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/lyssram", help="output folder of the run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args()

    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)
    access = read_access(run / "spec" / "values.csv")
    offsets = read_offsets(run / "spec" / "offset")
    plot_access(access, out / "access_by_corner.png")
    plot_offsets(offsets, out / "offset_spread.png")
    print(f"access: {len(access)} points, offsets: {len(offsets)} samples")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)
