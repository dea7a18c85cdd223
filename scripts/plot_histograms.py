#!/usr/bin/env python3
# Mismatch histograms of table points

import argparse
import csv
import math
import re
import sys
from pathlib import Path
from statistics import NormalDist

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SAMPLE_COLUMNS = [
    "kind", "table", "when", "edge", "row", "column", "axis_1", "axis_2", "quantity",
    "sample", "value", "nominal", "status", "point", "reason",
]
STATISTICS_COLUMNS = [
    "cell", "kind", "table", "when", "edge", "row", "column", "axis_1", "axis_2", "quantity",
    "status", "count", "nominal", "mean", "winsorized_mean", "sigma", "skew", "skew_error",
    "kurtosis", "excess_kurtosis", "kurtosis_error", "jarque_bera",
    "q_minus3", "q_minus2", "q_minus1", "q_0", "q_plus1", "q_plus2", "q_plus3", "beyond",
    "mode", "late_shape", "early_shape", "late_scale", "early_scale", "late_share", "early_share",
    "late_point", "early_point", "normal_late_point", "normal_early_point", "late_sigma", "early_sigma",
    "zero_fail_count", "zero_fail_share", "zero_fail_bound", "floor", "floor_count", "reason",
]

# Figures each kind of statistics row must carry
COMMON_FIGURES = ["nominal", "mean", "sigma"]
FIT_FIGURES = [
    "skew", "skew_error", "kurtosis", "kurtosis_error", "jarque_bera", "mode",
    "late_shape", "early_shape", "late_scale", "early_scale", "late_share", "early_share",
    "late_point", "early_point", "normal_late_point", "normal_early_point",
]
FLOOR_FIGURES = ["floor"]

# A floor point may have no spread at all, so its moments can be left empty
FLOOR_OPTIONAL_FIGURES = ["skew", "skew_error", "kurtosis", "kurtosis_error", "jarque_bera"]

PICOSECONDS = 1e12
FEMTOFARADS = 1e15
ROW_COLUMN = re.compile(r"\d+,\d*")
BINS = 20

# Agreement of the nominal and axis values repeated in both files
SAME_VALUE = 1e-9

SPEC_HELP = """\
SPEC names a table point as TABLE/EDGE/QUANTITY/ROW,COLUMN, optionally followed
by /WHEN. TABLE is spelt exactly as in the CSV table column and may itself
contain '/', so SPEC is read from the right: the ROW,COLUMN field is the last
field, or the one before last when a WHEN condition follows it. WHEN must not
contain '/'. A one-dimensional table has no column, so its SPEC ends in ROW,
(for example 4,).

Examples:
  --point D-Q/rise/delay/3,3
  --point D/setup_rising/GATE_N/rise/constraint/2,4
  --point CLK/min_pulse_width/CLK/fall/constraint/4,

Each point gives CELL_TABLE_EDGE_QUANTITY_ROW_COLUMN.png, with '/' in the
table written as '-', no _COLUMN for a one-dimensional table and _WHEN added
where a condition is given. CELL is the name of the samples file without .csv.
"""


class Failure(Exception):
    pass


class Point:
    def __init__(self, text):
        self.text = text
        fields = text.split("/")
        if ROW_COLUMN.fullmatch(fields[-1]):
            at = len(fields) - 1
            self.when = ""
        elif len(fields) >= 2 and ROW_COLUMN.fullmatch(fields[-2]):
            at = len(fields) - 2
            self.when = fields[-1]
        else:
            raise argparse.ArgumentTypeError(f"point {text!r}: no ROW,COLUMN field at the end")
        if at < 3 or not all(fields[at - 3:at]):
            raise argparse.ArgumentTypeError(f"point {text!r}: expected TABLE/EDGE/QUANTITY/ROW,COLUMN[/WHEN]")
        self.table = "/".join(fields[:at - 2])
        self.edge = fields[at - 2]
        self.quantity = fields[at - 1]
        self.row, self.column = fields[at].split(",")

    def key(self):
        return (self.table, self.when, self.edge, self.quantity, self.row, self.column)

    def __str__(self):
        return self.text


def row_key(record):
    return (record["table"], record["when"], record["edge"], record["quantity"], record["row"], record["column"])


def read_table(path, columns):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise Failure(f"{path}: cannot read ({error.strerror})")
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise Failure(f"{path}: empty file")
        missing = [name for name in columns if name not in header]
        if missing:
            raise Failure(f"{path} line 1: missing column {', '.join(missing)}")
        records = []
        for fields in reader:
            if len(fields) != len(header):
                raise Failure(f"{path} line {reader.line_num}: {len(fields)} fields, the header has {len(header)}")
            records.append((reader.line_num, dict(zip(header, fields))))
    return records


def number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{path} line {line}: {column} {text!r} is not a number")
    if not math.isfinite(value):
        raise Failure(f"{path} line {line}: {column} {text!r} is not finite")
    return value


def integer(text, path, line, column):
    if not re.fullmatch(r"\d+", text):
        raise Failure(f"{path} line {line}: {column} {text!r} is not a count")
    return int(text)


def same(first, second):
    return abs(first - second) <= SAME_VALUE * max(abs(first), abs(second))


def axis_value(text, path, line, column):
    return None if text == "" else number(text, path, line, column)


class Selection:
    def __init__(self, point, cell):
        self.point = point
        self.cell = cell
        self.values = None
        self.figures = {}
        self.record = None


def select_samples(selection, records, path):
    point = selection.point
    found = [(line, record) for line, record in records if row_key(record) == point.key()]
    if not found:
        raise Failure(f"point {point}: absent from {path}")

    for line, record in found:
        if record["status"] != "ok":
            raise Failure(f"{path} line {line}: point {point} sample {record['sample']} has status "
                          f"{record['status']!r} ({record['reason'] or 'no reason given'})")

    numbers = sorted((integer(record["sample"], path, line, "sample"), line, record) for line, record in found)
    expected = list(range(1, len(numbers) + 1))
    if [sample for sample, _, _ in numbers] != expected:
        raise Failure(f"{path}: point {point} has samples {[sample for sample, _, _ in numbers][:5]}..., "
                      f"expected 1 to {len(numbers)} once each")

    selection.values = np.array([number(record["value"], path, line, "value") for _, line, record in numbers])
    nominals = {number(record["nominal"], path, line, "nominal") for _, line, record in numbers}
    if len(nominals) != 1:
        raise Failure(f"{path}: point {point} has {len(nominals)} different nominal values")
    selection.sample_nominal = nominals.pop()

    line, first = found[0]
    selection.kind = first["kind"]
    selection.axes = (axis_value(first["axis_1"], path, line, "axis_1"), axis_value(first["axis_2"], path, line, "axis_2"))


def select_statistics(selection, records, path):
    point = selection.point
    found = [(line, record) for line, record in records
             if record["cell"] == selection.cell and row_key(record) == point.key()]
    if not found:
        raise Failure(f"point {point}: absent from {path} for cell {selection.cell}")
    if len(found) > 1:
        raise Failure(f"{path} lines {', '.join(str(line) for line, _ in found)}: point {point} appears more than once")
    line, record = found[0]
    selection.record = record

    status = record["status"]
    if status == "failed":
        raise Failure(f"{path} line {line}: point {point} failed ({record['reason'] or 'no reason given'})")
    if status not in ("ok", "floor"):
        raise Failure(f"{path} line {line}: point {point} has unknown status {status!r}")

    # Read the figures of the row's kind
    count = integer(record["count"], path, line, "count")
    required = COMMON_FIGURES + (FIT_FIGURES if status == "ok" else FLOOR_FIGURES)
    for name in required:
        selection.figures[name] = number(record[name], path, line, name)
    if status == "floor":
        selection.figures["floor_count"] = integer(record["floor_count"], path, line, "floor_count")
        for name in FLOOR_OPTIONAL_FIGURES:
            if record[name] != "":
                selection.figures[name] = number(record[name], path, line, name)

    # Hold both files to the same point
    if count != len(selection.values):
        raise Failure(f"{path} line {line}: point {point} has count {count}, the samples file has {len(selection.values)} samples")
    if record["kind"] != selection.kind:
        raise Failure(f"{path} line {line}: point {point} is of kind {record['kind']!r}, {selection.kind!r} in the samples file")
    if not same(selection.figures["nominal"], selection.sample_nominal):
        raise Failure(f"{path} line {line}: point {point} has nominal {record['nominal']}, "
                      f"{selection.sample_nominal!r} in the samples file")
    axes = (axis_value(record["axis_1"], path, line, "axis_1"), axis_value(record["axis_2"], path, line, "axis_2"))
    for name, ours, theirs in zip(["axis_1", "axis_2"], axes, selection.axes):
        if (ours is None) != (theirs is None) or (ours is not None and not same(ours, theirs)):
            raise Failure(f"{path} line {line}: point {point} has {name} {record[name]!r}, not that of the samples file")


def safe_name(text):
    replacements = {"/": "-", "!": "not", "&": "and", "|": "or", "^": "xor", "*": "and", "+": "or", "'": "not"}
    pieces = []
    for character in text:
        if re.fullmatch(r"[A-Za-z0-9._-]", character):
            pieces.append(character)
        elif character in replacements:
            pieces.append(replacements[character])
        elif not character.isspace():
            pieces.append("_")
    return "".join(pieces)


def file_name(selection):
    point = selection.point
    place = point.row + (f"_{point.column}" if point.column else "")
    parts = [selection.cell, safe_name(point.table), safe_name(point.edge), safe_name(point.quantity), place]
    if point.when:
        parts.append(safe_name(point.when))
    return "_".join(parts) + ".png"


def axis_text(selection):
    first, second = selection.axes
    texts = [f"{first * PICOSECONDS:.1f} ps"] if first is not None else []
    if second is not None:
        texts.append(f"{second * FEMTOFARADS:.2f} fF" if selection.kind == "delay" else f"{second * PICOSECONDS:.1f} ps")
    return ", ".join(texts)


def moments_text(figures):
    def pair(name, error, digits):
        if name not in figures:
            return "undefined"
        text = f"{figures[name]:.{digits}f}"
        return text + (f" ± {figures[error]:.{digits}f}" if error in figures else "")

    jarque_bera = f"{figures['jarque_bera']:.1f}" if "jarque_bera" in figures else "undefined"
    return f"skew {pair('skew', 'skew_error', 2)}, Pearson kurtosis {pair('kurtosis', 'kurtosis_error', 2)}, JB {jarque_bera}"


def generalized_gaussian(distance, shape, scale, share):
    return share * shape / (scale * math.gamma(1 / shape)) * np.exp(-(distance / scale) ** shape)


def plot(selection, out_folder):
    point = selection.point
    figures = selection.figures
    fitted = selection.record["status"] == "ok"
    samples = selection.values * PICOSECONDS
    nominal = figures["nominal"] * PICOSECONDS
    mean = figures["mean"] * PICOSECONDS
    sigma = figures["sigma"] * PICOSECONDS
    unit_label = f"{point.quantity} (ps)"

    # Span the samples and every marked point
    marks = [samples.min(), samples.max(), nominal]
    if fitted:
        marks += [figures[name] * PICOSECONDS for name in ("late_point", "early_point", "normal_late_point", "normal_early_point")]
    elif sigma > 0:
        marks += [mean - 3 * sigma, mean + 3 * sigma]
    low, high = min(marks), max(marks)
    margin = 0.05 * (high - low) if high > low else 1.0
    grid = np.linspace(low - margin, high + margin, 1200)

    figure, (histogram, quantiles) = plt.subplots(1, 2, figsize=(14, 6), gridspec_kw={"width_ratios": [3, 2]})

    # Draw the histogram and the normal fit
    histogram.hist(samples, bins=BINS, density=True, color="0.82", edgecolor="0.45", label=f"{len(samples)} samples")
    if sigma > 0:
        normal = np.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
        histogram.plot(grid, normal, color="tab:blue", label=f"normal fit, mean {mean:.2f} ps, sigma {sigma:.2f} ps")

    # Draw each side of the generalized-Gaussian fit
    if fitted:
        mode = figures["mode"] * PICOSECONDS
        for side, sign, color in (("late", 1, "tab:red"), ("early", -1, "tab:green")):
            shape = figures[f"{side}_shape"]
            scale = figures[f"{side}_scale"] * PICOSECONDS
            share = figures[f"{side}_share"]
            span = grid[grid >= mode] if sign > 0 else grid[grid <= mode]
            density = generalized_gaussian(np.abs(span - mode), shape, scale, share)
            histogram.plot(span, density, color=color, linewidth=1.8,
                           label=f"{side} fit, b = {shape:.2f}, a = {scale:.2f} ps, share {share:.2f}")

    # Mark nominal, mode and the 3-sigma points
    histogram.axvline(nominal, color="black", linewidth=1.2, label=f"nominal {nominal:.2f} ps")
    if fitted:
        late = figures["late_point"] * PICOSECONDS
        early = figures["early_point"] * PICOSECONDS
        normal_late = figures["normal_late_point"] * PICOSECONDS
        normal_early = figures["normal_early_point"] * PICOSECONDS
        histogram.axvline(mode, color="0.3", linestyle=":", label=f"mode {mode:.2f} ps")
        histogram.axvline(early, color="tab:purple", linestyle="--",
                          label=f"fitted 0.135 % points {early:.2f}, {late:.2f} ps")
        histogram.axvline(late, color="tab:purple", linestyle="--")
        histogram.axvline(normal_early, color="tab:blue", linestyle="-.",
                          label=f"normal 3-sigma points {normal_early:.2f}, {normal_late:.2f} ps")
        histogram.axvline(normal_late, color="tab:blue", linestyle="-.")
    else:
        floor = figures["floor"] * PICOSECONDS
        histogram.axvline(floor, color="tab:orange", linestyle="--", label=f"floor {floor:.2f} ps")
    histogram.set_xlabel(unit_label)
    histogram.set_ylabel("density (1/ps)")
    histogram.set_xlim(grid[0], grid[-1])
    histogram.legend(fontsize=8, loc="upper right")
    histogram.grid(alpha=0.3)

    # Draw sample quantiles against normal scores
    count = len(samples)
    scores = np.array([NormalDist().inv_cdf((index - 0.5) / count) for index in range(1, count + 1)])
    quantiles.plot(scores, np.sort(samples), "o", markersize=3, color="0.25", label="samples, (i - 0.5)/n")
    reach = np.array([-3.2, 3.2]) if fitted else scores[[0, -1]]
    quantiles.plot(reach, mean + sigma * reach, color="tab:blue", label="normal fit")
    if fitted:
        quantiles.plot([-3, 3], [early, late], "D", color="tab:purple", label="fitted 0.135 % points")
    quantiles.axhline(nominal, color="black", linewidth=1.0, label="nominal")
    quantiles.set_xlabel("normal score")
    quantiles.set_ylabel(unit_label)
    quantiles.legend(fontsize=8, loc="upper left")
    quantiles.grid(alpha=0.3)

    # Name the point and its moments
    when = f" when {point.when}" if point.when else ""
    place = f"{point.row},{point.column}" if point.column else point.row
    lines = [
        f"{selection.cell}   {point.table}{when}   {point.edge} {point.quantity}   point {place} ({axis_text(selection)})",
        f"n = {count}   {moments_text(figures)}",
    ]
    if not fitted:
        drawn = "histogram and normal fit only" if sigma > 0 else "histogram only, no spread for a normal fit"
        lines.append(f"set by the driver waveform's floor ({figures['floor_count']} samples above it): {drawn}, no tail fit")
    figure.suptitle("\n".join(lines), fontsize=11)
    figure.tight_layout()

    path = out_folder / file_name(selection)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def main():
    parser = argparse.ArgumentParser(
        description="Plot the mismatch histogram and normal quantile plot of table points.",
        epilog=SPEC_HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("--samples", required=True, type=Path, help="raw samples CSV of one cell, named CELL.csv")
    parser.add_argument("--statistics", required=True, type=Path, help="statistics CSV")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    parser.add_argument("--point", required=True, action="append", type=Point, metavar="SPEC",
                        help="table point to plot, may be given more than once")
    arguments = parser.parse_args()

    try:
        # Read both files and hold every point to them before plotting
        cell = arguments.samples.name.removesuffix(".csv")
        samples = read_table(arguments.samples, SAMPLE_COLUMNS)
        statistics = read_table(arguments.statistics, STATISTICS_COLUMNS)
        selections = []
        for point in arguments.point:
            selection = Selection(point, cell)
            select_samples(selection, samples, arguments.samples)
            select_statistics(selection, statistics, arguments.statistics)
            selections.append(selection)

        names = [file_name(selection) for selection in selections]
        for name in set(names):
            if names.count(name) > 1:
                raise Failure(f"two points give the same file {name}")

        # Write one figure per point
        arguments.out.mkdir(parents=True, exist_ok=True)
        for selection in selections:
            path = plot(selection, arguments.out)
            print(f"wrote {path}")
    except Failure as failure:
        print(f"plot_histograms: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
