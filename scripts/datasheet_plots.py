#!/usr/bin/env python3
"""Draws the datasheet's curves (doc/datasheet_*.png) from the folders of the last `signoff run`."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CODE_LINE = re.compile(r"^\s+([+-]?\d+)\s+([+-]?[\d.]+) (deg|dB)\s+([+-]?[\d.]+) (deg|dB)")


class MissingRun(Exception):
    pass


def read(path):
    if not path.is_file():
        raise MissingRun(f"{path} is missing; run `signoff run signoff/onaquad.toml` first")
    return path.read_text()


def trim_tables(run):
    """Phase code and gain code tables that the trim bench printed."""
    text = read(run / "spec" / "trim" / "tt" / "command.log")
    tables, current = {"phase": {}, "gain": {}}, None
    for line in text.splitlines():
        if line.startswith("phase code:"):
            current = "phase"
        elif line.startswith("gain code:"):
            current = "gain"
        elif current and (match := CODE_LINE.match(line)):
            tables[current][int(match.group(1))] = float(match.group(2))
        elif current and not line.startswith(" "):
            current = None
    for name, table in tables.items():
        if sorted(table) != list(range(-31, 32)):
            raise MissingRun(f"the trim bench's {name} table holds {len(table)} of 63 codes")
    return tables


def bench_figures(path):
    """name = value lines of a bench's log."""
    figures = {}
    for line in read(path).splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+|inf|nan)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def plot_trim(run, out):
    tables = trim_tables(run)
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    codes = list(range(-31, 32))
    gain_axis.plot(codes, [tables["gain"][code] for code in codes], ".-", markersize=3)
    gain_axis.set(xlabel="GAIN code", ylabel="I/Q gain moved (dB)", title="Gain trim")
    phase_axis.plot(codes, [tables["phase"][code] for code in codes], ".-", markersize=3, color="tab:red")
    phase_axis.set(xlabel="PHASE code", ylabel="phase error moved (deg)", title="Phase trim")
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("Trim transfer curves, tt, transistors with the core extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_trim.png", dpi=90)
    plt.close(figure)


def plot_s11(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        rows = read(run / "spec" / "match" / corner / "match.dat").split("\n")[1:]
        points = [tuple(map(float, row.split())) for row in rows if row.strip()]
        if len(points) < 10:
            raise MissingRun(f"match.dat at {corner} holds {len(points)} points")
        axis.plot([point[0] / 1e9 for point in points], [point[1] for point in points], label=corner)
    axis.axhline(-8, color="k", linestyle="--", linewidth=0.8, label="limit")
    axis.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", title="RF match, LO idle, core extracted")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_s11.png", dpi=90)
    plt.close(figure)


def values(run):
    with open(run / "spec" / "values.csv") as stream:
        return list(csv.DictReader(stream))


def plot_mismatch(run, out):
    rows = values(run)
    gain = [float(row["value"]) for row in rows if row["row"] == "untrimmed_gain_mismatch"]
    phase = [float(row["value"]) for row in rows if row["row"] == "untrimmed_phase_mismatch"]
    if len(gain) != 8 or len(phase) != 8:
        raise MissingRun(f"values.csv holds {len(gain)} and {len(phase)} mismatch samples, not 8")
    figure, axis = plt.subplots(figsize=(4.5, 3.4))
    axis.scatter(phase, gain, s=14)
    axis.set(xlabel="untrimmed phase error (deg)", ylabel="untrimmed gain imbalance (dB)",
             title="Mismatch, 8 seeds at tt, core extracted")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_mismatch.png", dpi=90)
    plt.close(figure)


BAND = [(2.400, "2400"), (2.44175, "2442"), (2.4835, "2484")]


def model_figures(run, corner):
    figures = bench_figures(run / "spec" / "model" / corner / "command.log")
    for _, label in BAND:
        for name in (f"irr_{label}mhz_db", f"conversion_gain_{label}mhz_db"):
            if name not in figures:
                raise MissingRun(f"the model bench at {corner} printed no {name}")
    return figures


def production_figures(run, corner):
    figures = bench_figures(run / "spec" / "production" / corner / "command.log")
    for _, label in BAND:
        if f"image_rejection_{label}mhz_db" not in figures:
            raise MissingRun(f"the production bench at {corner} printed no image_rejection_{label}mhz_db")
    return figures


def plot_irr(run, out):
    figure, axis = plt.subplots(figsize=(5.5, 4.2))
    frequencies = [frequency for frequency, _ in BAND]
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        model = model_figures(run, corner)
        axis.plot(frequencies, [model[f"irr_{label}mhz_db"] for _, label in BAND], "o--", color=colour,
                  label=f"{corner}, model")
        production = production_figures(run, corner)
        axis.plot(frequencies, [production[f"image_rejection_{label}mhz_db"] for _, label in BAND], "s-",
                  color=colour, label=f"{corner}, transistors")
    finish_irr(figure, axis, "Image rejection with production codes", out / "datasheet_irr.png")


def finish_irr(figure, axis, title, path, stretch=False):
    """Limit lines, labels and legend of an image rejection plot over the band, then the file."""
    axis.axhline(32, color="k", linestyle="--", linewidth=0.8, label="limit")
    if stretch:
        axis.axhline(40, color="k", linestyle=":", linewidth=0.8, label="stretch")
    axis.set(xlabel="LO frequency (GHz), image 10 MHz below", ylabel="image rejection (dB)", title=title)
    axis.grid(alpha=0.3)
    # the legend sits under the axes, clear of the curves wherever they fall
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=3, frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_gain(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        figures = model_figures(run, corner)
        axis.plot([frequency for frequency, _ in BAND],
                  [figures[f"conversion_gain_{label}mhz_db"] for _, label in BAND], "o-", label=corner)
    axis.axhline(4, color="k", linestyle="--", linewidth=0.8, label="limit")
    axis.set(xlabel="LO frequency (GHz)", ylabel="conversion gain (dB)",
             title="Conversion gain with production codes, model")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_gain.png", dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "onaquad"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)
    for plot in (plot_trim, plot_s11, plot_mismatch, plot_gain):
        plot(run, out)
        print(f"{plot.__name__}: done")
    plot_irr(run, out)
    print("plot_irr: done")


if __name__ == "__main__":
    try:
        main()
    except (MissingRun, ValueError, OSError) as error:
        sys.exit(f"datasheet_plots: {error}")
