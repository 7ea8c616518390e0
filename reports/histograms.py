#!/usr/bin/env python3
"""Histograms of the table error against the kit's tables, one column per library."""

import argparse
import math
import os
import sys

from release1 import ReportError, reference_errors

BIN_PCT = 5
LIMIT_PCT = 50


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


def render(columns, run):
    keys = list(range(-LIMIT_PCT - BIN_PCT, LIMIT_PCT + BIN_PCT, BIN_PCT))
    counted = [(name, values, counts_of(values)) for name, values in columns]
    lines = [
        "# Table error against the kit",
        "",
        f"Made by `reports/histograms.py` from {run}. Each entry is (own − kit) / |kit| of one table",
        "value at one of the kit's index points, as signoff's reference check lists them in",
        f"`models/reference.*.csv`; entries whose kit value is zero are left out. Bins are {BIN_PCT} % wide.",
        "",
        "| Error | " + " | ".join(name for name, _, _ in counted) + " |",
        "|---|" + "---|" * len(counted),
    ]
    for key in keys:
        cells = [str(counts.get(key, 0)) for _, _, counts in counted]
        lines.append(f"| {label(key)} | " + " | ".join(cells) + " |")
    lines.append("| entries | " + " | ".join(str(len(values)) for _, values, _ in counted) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--column", action="append", nargs=2, metavar=("NAME", "CSV"), required=True)
    parser.add_argument("--run", required=True, help="words that name the runs")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        columns = [(name, errors_of(path)) for name, path in arguments.column]
    except ReportError as error:
        print(f"histograms.py: {error}", file=sys.stderr)
        return 1
    with open(arguments.out + ".tmp", "w") as handle:
        handle.write(render(columns, arguments.run))
    os.replace(arguments.out + ".tmp", arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
