#!/usr/bin/env python3
"""Per-cell release 1 figures of one kit from a signoff run: kit median error, worst table
error against fresh ngspice at the same point, and index values added by refinement."""

import argparse
import csv
import glob
import json
import math
import os
import statistics
import sys


class ReportError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}:{error.lineno}: not JSON ({error.msg})")


def reference_errors(reference_csv):
    # (cell, signed error in %) of every entry of signoff's reference list with a non-zero kit value
    entries = []
    try:
        handle = open(reference_csv, newline="")
    except OSError as error:
        raise ReportError(f"{reference_csv}: cannot read ({error.strerror})")
    with handle:
        rows = csv.DictReader(handle)
        if rows.fieldnames is None:
            raise ReportError(f"{reference_csv}: empty file")
        for field in ("cell", "own_ps", "kit_ps"):
            if field not in (rows.fieldnames or []):
                raise ReportError(f"{reference_csv}: no column {field}")
        for number, row in enumerate(rows, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{reference_csv}:{number}: unreadable row")
            if kit != 0:
                entries.append((row["cell"], (own - kit) / abs(kit) * 100))
    return entries


def kit_medians(reference_csv):
    errors = {}
    for cell, error in reference_errors(reference_csv):
        errors.setdefault(cell, []).append(abs(error))
    return {cell: statistics.median(values) for cell, values in errors.items()}


def ngspice_range(item):
    # signoff lists the least and the greatest ngspice value over the side states the item allows
    values = item.get("ngspice_ps")
    if "table_ps" not in item or values is None:
        raise ReportError(f"arcs item {item['name']} has no table_ps or ngspice_ps")
    try:
        table = float(item["table_ps"])
        least, greatest = (float(value) for value in values)
    except (TypeError, ValueError):
        raise ReportError(f"arcs item {item['name']}: table_ps or ngspice_ps is not a number and a pair of numbers")
    if not all(math.isfinite(value) for value in (table, least, greatest)):
        raise ReportError(f"arcs item {item['name']}: table_ps or ngspice_ps is not finite")
    if least > greatest:
        raise ReportError(f"arcs item {item['name']}: ngspice_ps is not in ascending order")
    return table, least, greatest


def worst_errors(report):
    # largest relative error per cell and kind among signoff's arcs items, and the count of
    # slew items over several side states per cell
    worst, spans = {}, {}
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError("report.json has no arcs items")
    for item in items:
        parts = item.get("name", "").split("/")
        if len(parts) < 4 or parts[2] not in ("delay", "slew"):
            continue
        cell = parts[0]
        table, least, greatest = ngspice_range(item)

        # a delay table holds the slowest side state, so it pairs with the greatest value. A slew
        # over several side states is that of the state with the slowest delay, which the report
        # does not name, so only its distance outside the range is certain.
        if parts[2] == "delay":
            kind, simulated = "delay", greatest
        elif least == greatest:
            kind, simulated = "slew", least
        else:
            kind, simulated = "range", min(max(table, least), greatest)
            spans[cell] = spans.get(cell, 0) + 1

        error_ps = table - simulated
        if error_ps == 0:
            error_pct = 0.0
        else:
            error_pct = error_ps / abs(simulated) * 100 if simulated else float("inf")
        key = (cell, kind)
        if key not in worst or abs(error_pct) > abs(worst[key]["pct"]):
            worst[key] = {"pct": error_pct, "ps": error_ps, "item": item["name"], "status": item.get("status")}
    return worst, spans


def added_index_values(summary_folder):
    added = {}
    files = sorted(glob.glob(os.path.join(summary_folder, "*.json")))
    if not files:
        raise ReportError(f"{summary_folder}: no cell summaries")
    for path in files:
        summary = read_json(path)
        if "cell" not in summary or "added_index_values" not in summary:
            raise ReportError(f"{path}: not a cell summary")
        added[summary["cell"]] = int(summary["added_index_values"])
    return added


def render(kit, run, figure, medians, worst, spans, added):
    cells = sorted(set(added) | set(medians) | {cell for cell, _ in worst})
    lines = [
        f"# Release 1 figures, {kit}",
        "",
        f"Made by `reports/release1.py` from {run}. The overall kit median error of that run is",
        f"{figure:.2f} %. A cell's kit median is the median over its table entries of",
        "|own − kit| / |kit| in `models/reference.*.csv`. Refined index values are the values added",
        "to the kit's grids.",
        "",
        "The worst errors are taken over the delay and slew items of signoff's arcs check for that",
        "cell. Each item is one point of one table, and signoff gives the least and greatest ngspice",
        "value at that point over the side states the item allows. A delay is compared with the",
        "greatest, the slowest state, as the arcs check requires. A slew of one side state is",
        "compared with its one value. A slew over several side states is that of the state with the",
        "slowest delay, which signoff does not name, so such items are counted apart with the",
        "largest distance of a table value outside the range. The error against that state is at",
        "least as large.",
        "",
        "| Cell | Kit median | Worst delay error | Worst slew error, one state | Slews over several states "
        "| Refined index values |",
        "|---|---|---|---|---|---|",
    ]
    for cell in cells:
        def shown(kind):
            entry = worst.get((cell, kind))
            if entry is None:
                return "not simulated"
            return f"{entry['pct']:+.2f} % ({entry['ps']:+.2f} ps)"

        if cell not in spans:
            spread = "none"
        elif worst[(cell, "range")]["ps"] == 0:
            spread = f"{spans[cell]}, all within the range"
        else:
            spread = f"{spans[cell]}, {shown('range')} outside"
        median = f"{medians[cell]:.2f} %" if cell in medians else "not compared"
        lines.append(f"| {cell} | {median} | {shown('delay')} | {shown('slew')} | {spread} "
                     f"| {added.get(cell, 'no summary')} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--signoff", required=True, help="signoff's output folder of the run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--summaries", required=True, help="folder of the cells' .json summaries")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        report = read_json(os.path.join(arguments.signoff, "report.json"))
        if not isinstance(report, dict) or not isinstance(report.get("figures", {}), dict):
            raise ReportError("report.json is not signoff's report")
        figures = report.get("figures", {})
        keys = [key for key in figures if key.startswith(f"kit_median_error_{arguments.corner}_")]
        if len(keys) != 1:
            raise ReportError(f"report.json has no single kit median figure for {arguments.corner}")
        figure = figures[keys[0]]
        figure = figure.get("value") if isinstance(figure, dict) else figure
        if isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise ReportError(f"report.json: figure {keys[0]} is not a number")
        medians = kit_medians(os.path.join(arguments.signoff, "models", f"reference.{arguments.corner}.csv"))
        worst, spans = worst_errors(report)
        text = render(arguments.kit, arguments.run, float(figure), medians, worst, spans,
                      added_index_values(arguments.summaries))
    except ReportError as error:
        print(f"release1.py: {error}", file=sys.stderr)
        return 1
    with open(arguments.out + ".tmp", "w") as handle:
        handle.write(text)
    os.replace(arguments.out + ".tmp", arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
