#!/usr/bin/env python3
"""The datasheet's curves, drawn from the figures of one signoff run of signoff/fusesense.toml."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fs_model as model  # noqa: E402

CORNERS = ("slow", "tt", "fast")
STYLE = {"slow": ("tab:blue", "s"), "tt": ("black", "o"), "fast": ("tab:red", "^")}
MODE_NAMES = {"margin_intact": "margin-intact", "normal": "normal", "margin_blown": "margin-blown"}
DIE_SIGMAS = 3
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class PlotFailed(Exception):
    """A run folder that lacks a figure the curves need."""


# RUN FIGURES
def command_figures(text):
    """Figures that a command bench printed, as name = number lines."""
    figures = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            figures[match[1]] = float(match[2])
    if not figures:
        raise PlotFailed("the command log holds no figure")
    return figures


def row_places(values_csv, row, place):
    """[(match of the place pattern, value)] of every record of one row; a place it can't read fails."""
    found = []
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["row"] != row:
                continue
            match = re.fullmatch(place, record["where"].strip())
            if not match:
                raise PlotFailed(f"{row}: can't read the place '{record['where']}'")
            found.append((match, float(record["value"])))
    if not found:
        raise PlotFailed(f"{values_csv} holds no value of {row}")
    return found


def row_points(values_csv, row):
    """{corner: [(temperature, value)]} of one row with an 'at' temperature list, sorted by temperature."""
    points = {}
    for match, value in row_places(values_csv, row, r"(\w+) temp=([-+0-9.]+)"):
        points.setdefault(match[1], []).append((float(match[2]), value))
    return {corner: sorted(pairs) for corner, pairs in points.items()}


def read_path(figures):
    """The model's read path and each tap's offset sigma, from the model bench's printed figures."""
    try:
        path = model.ReadPath(
            i_fuse={tap: figures["i_fuse_ua"] * 1e-6 for tap in ("t1k", "t2k", "top")},
            i_ladder=figures["i_ladder_ua"] * 1e-6, r_switch=figures["r_switch_ohm"],
            r_dummy=figures["r_dummy_ohm"],
            r_tap={tap: figures[f"r_{tap}_ohm"] for tap in ("t1k", "t2k", "top")},
            offset={tap: figures[f"vos_{tap}_mv"] * 1e-3 for tap in ("t1k", "t2k", "top")})
        sigma = {tap: figures[f"model_offset_sigma_{tap}_mv"] * 1e-3 for tap in ("t1k", "t2k", "top")}
        return path, sigma, figures["model_noise_estimate_uv"] * 1e-6
    except KeyError as error:
        raise PlotFailed(f"the model bench printed no {error}") from error


def sample_counts(values_csv, row):
    """{corner: (samples, sigma)} of a sigma row, from its places such as 'fast, sigma of 30 samples'."""
    return {match[1]: (int(match[2]), value)
            for match, value in row_places(values_csv, row, r"(\w+), sigma of (\d+) samples")}


# OFFSET SIGMA BOUNDS
# A 30-sample sigma is known only to about 13 %, so the datasheet prints the one-sided upper bound
# beside it: sigma sqrt((n - 1) / chi2(1 - confidence, n - 1)), 1.28 times the sample sigma at 30.
SIGMA_ROWS = ("offset_sigma", "offset_sigma_t1k", "offset_sigma_top", "core_offset_sigma_t1k")
CONFIDENCE = 0.95


def sigma_upper_bound(sigma, samples, confidence=CONFIDENCE):
    """Upper confidence bound of a normal population's sigma from the sigma of samples draws."""
    from scipy.stats import chi2
    if samples < 2 or not sigma >= 0 or not 0 < confidence < 1:
        raise PlotFailed(f"no bound from a sigma of {sigma} over {samples} samples")
    return sigma * math.sqrt((samples - 1) / chi2.ppf(1 - confidence, samples - 1))


def sigma_bounds(values_files, rows=SIGMA_ROWS):
    """[(row, corner, samples, sigma, bound)] of every sigma row, from one or more values.csv files.
    A row found in none of them fails."""
    held = {}
    for values_csv in values_files:
        with open(values_csv, newline="") as stream:
            held[values_csv] = {record["row"] for record in csv.DictReader(stream)}
    table = []
    for row in rows:
        found = []
        for values_csv in values_files:
            if row in held[values_csv]:
                found += sorted(sample_counts(values_csv, row).items())
        if not found:
            raise PlotFailed(f"no values of {row} in {', '.join(map(str, values_files))}")
        table += [(row, corner, count, sigma, sigma_upper_bound(sigma, count)) for corner, (count, sigma) in found]
    return table


def printed_once(text, name):
    """The one number printed as 'name = number'; a second value or any other word fails."""
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    values = [float(match[2]) for line in lines if (match := FIGURE.match(line))]
    if len(lines) != 1 or len(values) != 1:
        raise PlotFailed(f"{name} is printed {len(lines)} times, {len(values)} as a number")
    return values[0]


def sample_offsets(spec):
    """{corner: offset_mv of every sample}, from the offset bench's run folders of offset_sigma.
    Each sample's sigma must come back to the row's own, so the samples read are those it judged."""
    offsets = {}
    for corner, (count, row_sigma) in sample_counts(spec / "values.csv", "offset_sigma").items():
        values = []
        for sample in range(1, count + 1):
            log = spec / "offset" / f"{corner}_sample_{sample}" / "run.log"
            if not log.is_file():
                raise PlotFailed(f"{log} is missing")
            try:
                values.append(printed_once(log.read_text(errors="replace"), "offset_mv"))
            except PlotFailed as error:
                raise PlotFailed(f"{log}: {error}") from error
        if count < 2 or not math.isclose(np.std(values, ddof=1), row_sigma, rel_tol=1e-6, abs_tol=1e-9):
            raise PlotFailed(f"the {count} samples at {corner} don't give offset_sigma's {row_sigma:.6g} mV")
        offsets[corner] = np.array(values)
    return offsets


def worst_corner(offsets):
    """The corner whose samples have the largest sigma."""
    return max(offsets, key=lambda corner: np.std(offsets[corner], ddof=1))


# CURVES
def plot_trip_temperature(spec, output, plt):
    points = row_points(spec / "values.csv", "trip_ohm_temperature")
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=120)
    for corner in CORNERS:
        if corner not in points:
            raise PlotFailed(f"trip_ohm_temperature has no value at {corner}")
        temperature, trip = zip(*points[corner])
        color, marker = STYLE[corner]
        axes.plot(temperature, trip, color=color, marker=marker, label=corner)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Normal-mode trip (ohm)")
    axes.set_title("Trip against temperature (transistors, extracted core)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, output, spec)


def plot_misread(spec, output, plt):
    figure, (dies, reads) = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=120, sharey=True)
    resistance = np.linspace(300, 2600, 23001)
    for corner in CORNERS:
        log = spec / "model" / corner / "command.log"
        if not log.is_file():
            raise PlotFailed(f"{log} is missing")
        path, sigma, noise = read_path(command_figures(log.read_text()))
        color, _ = STYLE[corner]
        for mode, tap in model.TAPS.items():
            against = DIE_SIGMAS * sigma[tap] * np.sign(model.read_margin(path, mode, resistance))
            label = corner if mode == "normal" else None
            dies.semilogy(resistance, 10 ** model.die_misread_log10(path, mode, resistance, sigma[tap], noise),
                          color=color, label=label, linewidth=1)
            reads.semilogy(resistance, 10 ** model.read_misread_log10(path, mode, resistance, against, noise),
                           color=color, label=label, linewidth=1)
    for axes in (dies, reads):
        for fuse in (700, 1500):
            axes.axvline(fuse, color="gray", linestyle=":", linewidth=0.8)
        axes.set_ylim(1e-12, 2)
        axes.set_xlabel("Fuse resistance (ohm)")
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=8)
    dies.set_ylabel("Share of dies that misread")
    reads.set_ylabel("Misread probability per read")
    dies.set_title("Model: share of dies that misread (offset and noise)", fontsize=9)
    reads.set_title(f"Model: misread per read, die {DIE_SIGMAS} sigma out (noise alone)", fontsize=9)
    save(figure, output, spec)


def plot_offset_histogram(spec, output, plt):
    offsets = sample_offsets(spec)
    corner = worst_corner(offsets)
    values = offsets[corner]
    mean, sigma = values.mean(), np.std(values, ddof=1)
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=120)
    edges = np.arange(math.floor(values.min() * 2) / 2, values.max() + 0.5, 0.5)
    axes.hist(values, bins=edges, color=STYLE[corner][0], alpha=0.7, edgecolor="black", linewidth=0.6)
    axes.axvline(mean, color="black", linewidth=1)
    axes.text(0.02, 0.96, f"{corner}, {values.size} samples\nmean {mean:.2f} mV\nsigma {sigma:.2f} mV",
              transform=axes.transAxes, va="top", fontsize=8)
    axes.set_xlabel("Input-referred offset at the normal tap (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Offset at the worst corner, {corner} (transistors, extracted core)", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, output, spec)


PLOTS = {"trip_temperature": plot_trip_temperature, "misread": plot_misread,
         "offset_histogram": plot_offset_histogram}


def save(figure, output, spec):
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": f"generated by model/plot_datasheet.py from {spec}"})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder, build/signoff/fusesense/spec")
    parser.add_argument("folder", type=Path, help="where the PNG files go")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS), help="draw only these")
    parser.add_argument("--bounds", nargs="+", type=Path, default=[],
                        help="also print the offset sigmas with their upper bounds from these spec folders")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        for name in args.only:
            PLOTS[name](args.spec, args.folder / f"{name}.png", plt)
        if args.bounds:
            print(f"| Row | Corner | Samples | Sigma (mV) | {CONFIDENCE:.0%} upper bound (mV) |")
            print("|---|---|---|---|---|")
            for row, corner, count, sigma, bound in sigma_bounds([spec / "values.csv" for spec in args.bounds]):
                print(f"| {row} | {corner} | {count} | {sigma:.3g} | {bound:.3g} |")
    except (PlotFailed, OSError, model.ModelError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
