#!/usr/bin/python3
"""Histograms of the table error against the kit's tables, one column per library, written as a
markdown table and as an SVG plot beside it."""

import argparse
import math
import os
import re
import sys

from release1 import ReportError, reference_errors

BIN_PCT = 5
LIMIT_PCT = 50
KEYS = list(range(-LIMIT_PCT - BIN_PCT, LIMIT_PCT + BIN_PCT, BIN_PCT))


def errors_of(path):
    values = [error for _, error in reference_errors(path)]
    if not values:
        raise ReportError(f"{path}: no table entry to compare")
    return values


def bin_of(error):
    # the two outer bins collect everything beyond the limit
    if error < -LIMIT_PCT:
        return -LIMIT_PCT - BIN_PCT
    if error >= LIMIT_PCT:
        return LIMIT_PCT
    return math.floor(error / BIN_PCT) * BIN_PCT


def counts_of(values):
    counts = {}
    for value in values:
        key = bin_of(value)
        counts[key] = counts.get(key, 0) + 1
    return counts


def label(key):
    if key < -LIMIT_PCT:
        return f"below -{LIMIT_PCT} %"
    if key >= LIMIT_PCT:
        return f"{LIMIT_PCT} % and above"
    return f"{key} to {key + BIN_PCT} %"


def render(counted, kit, run, plot_name):
    lines = [
        f"# Table error against the kit, {kit}",
        "",
        f"Made by `reports/histograms.py` from {run}. Each entry is (own − kit) / |kit| of one table",
        "value at one of the kit's index points, as signoff's reference check lists them in",
        f"`models/reference.*.csv`; entries whose kit value is zero are left out. Bins are {BIN_PCT} % wide.",
        f"The plot `{plot_name}` is drawn by the same script from the same counts.",
        "",
        f"![Table error against the kit, {kit}]({plot_name})",
        "",
        "| Error | " + " | ".join(name for name, _, _ in counted) + " |",
        "|---|" + "---|" * len(counted),
    ]
    for key in KEYS:
        cells = [str(counts.get(key, 0)) for _, _, counts in counted]
        lines.append(f"| {label(key)} | " + " | ".join(cells) + " |")
    lines.append("| entries | " + " | ".join(str(len(values)) for _, values, _ in counted) + " |")
    return "\n".join(lines) + "\n"


def plot(counted, kit, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # a fixed salt and no date keep the file the same from run to run
    matplotlib.rcParams["svg.hashsalt"] = "idelcalc"
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    width = BIN_PCT * 0.8 / len(counted)
    for number, (name, values, counts) in enumerate(counted):
        heights = [counts.get(key, 0) for key in KEYS]
        positions = [key + BIN_PCT * 0.1 + width * (number + 0.5) for key in KEYS]
        bars = axes.bar(positions, heights, width, label=f"{name}, {len(values)} entries")
        # each bar names its column, bin and count so that the file can be read back
        for index, (bar, height) in enumerate(zip(bars, heights)):
            bar.set_gid(f"{name}-bin{index:02d}-count{height}")

    axes.set_xlim(-LIMIT_PCT - BIN_PCT, LIMIT_PCT + BIN_PCT)
    axes.set_xticks(range(-LIMIT_PCT, LIMIT_PCT + 1, 10))
    axes.set_xlabel(f"(own − kit) / |kit| in %, the outer bars hold all beyond ±{LIMIT_PCT} %")
    axes.set_ylabel("table entries")
    axes.set_title(f"Table error against the kit, {kit}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None})
    pyplot.close(figure)


def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def replace(path, write):
    try:
        write(path + ".tmp")
    except BaseException:
        if os.path.exists(path + ".tmp"):
            os.remove(path + ".tmp")
        raise
    os.replace(path + ".tmp", path)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True, help="the kit named in the titles")
    parser.add_argument("--column", action="append", nargs=2, metavar=("NAME", "CSV"), required=True)
    parser.add_argument("--run", required=True, help="words that name the runs")
    parser.add_argument("--out", required=True, help="the markdown file; the plot goes beside it as .svg")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.out.endswith(".md"):
            raise ReportError(f"{arguments.out}: the report must be a .md file")
        for name, _ in arguments.column:
            if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
                raise ReportError(f"column name {name!r} is not a word")
        columns = [(name, errors_of(path)) for name, path in arguments.column]
    except ReportError as error:
        print(f"histograms.py: {error}", file=sys.stderr)
        return 1

    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print(f"histograms.py: {sys.executable} has no matplotlib (Debian's python3-matplotlib)", file=sys.stderr)
        return 1

    counted = [(name, values, counts_of(values)) for name, values in columns]
    plot_path = os.path.splitext(arguments.out)[0] + ".svg"
    replace(plot_path, lambda path: plot(counted, arguments.kit, path))
    text = render(counted, arguments.kit, arguments.run, os.path.basename(plot_path))
    replace(arguments.out, lambda path: write_text(path, text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
