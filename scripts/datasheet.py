"""Print every figure of the last whole sign-off run with its limit, worst corner, margin and source.

Reads what `signoff run` leaves in build/signoff/NAME/ (report.json and spec/values.csv) and the rows
of the configuration it ran, so the table is the run's and nothing is typed in by hand.
"""
import argparse
import csv
import json
import math
import os
import sys
import time
import tomllib

# where each bench's figures come from
SOURCES = {
    "model": "model",
    "logic": "RTL, Icarus",
    "flow": "routed logic, OpenROAD",
    "startup": "transistors, schematic",
}
CHANNEL_SOURCE = "transistors, drawn core extracted"
CORE_SOURCE = "extracted layout"


class DatasheetError(ValueError):
    pass


def rows_of(config_path):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    # includes count from the project's root, as signoff reads them
    include = config.get("include")
    if include:
        rows += rows_of(include)
    rows += config.get("spec", [])
    return rows


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for line in reader:
            if len(line) != 5:
                raise DatasheetError(f"{path}: unparsed line {line}")
            row, where, value, unit, _ = line
            number = float(value)
            if math.isnan(number):
                raise DatasheetError(f"{path}: {row} at {where} is not a number")
            values.setdefault(row, []).append((where, number))
    return values


def margin(value, low, high):
    """Distance to the nearer limit, negative when outside."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    return min(distances) if distances else None


def worst(points, low, high):
    """The point with the least margin; with no limit, the greatest."""
    if not points:
        raise DatasheetError("no values")
    if low is None and high is None:
        return max(points, key=lambda point: point[1])
    return min(points, key=lambda point: margin(point[1], low, high))


def typical(points):
    at_typical = [value for where, value in points if where.split()[0] == "tt" and ("temp" not in where or "temp=27" in where)]
    chosen = at_typical or [value for where, value in points if where.startswith("tt")]
    return sum(chosen) / len(chosen) if chosen else None


def source(figure, core_rows):
    bench = figure.split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    return CORE_SOURCE if core_rows else CHANNEL_SOURCE


def limit_text(low, high):
    parts = ([f">= {low:g}"] if low is not None else []) + ([f"<= {high:g}"] if high is not None else [])
    return ", ".join(parts) or "reported"


def figure_text(value):
    return "" if value is None else f"{value:.4g}"


def table(config_path, run_folder, core_rows=False):
    report_path = os.path.join(run_folder, "report.json")
    values_path = os.path.join(run_folder, "spec", "values.csv")
    for path in (report_path, values_path):
        if not os.path.exists(path):
            raise DatasheetError(f"{path} is missing: run `signoff run {config_path}` first")
    with open(report_path) as handle:
        report = json.load(handle)
    if "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{report_path} has no spec section")
    status = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = read_values(values_path)

    lines = []
    for row in rows_of(config_path):
        name = row["name"]
        low, high = row.get("min"), row.get("max")
        kind = "stretch" if row.get("stretch") else "row"
        # stretch rows gate nothing, so the report lists them only as notes
        item = status.get(name) or ({"status": "stretch", "text": "not measured"} if kind == "stretch" else None)
        if item is None:
            raise DatasheetError(f"{report_path}: no result for row {name}")
        points = values.get(name, [])
        if not points:
            state = "pending: " + item["pending"] if item.get("pending") else item["status"] + ": " + item["text"]
            lines.append((name, kind, limit_text(low, high), "", "", "", "", "", row.get("unit", ""), "", state))
            continue
        where, value = worst(points, low, high)
        least = min(number for _, number in points)
        greatest = max(number for _, number in points)
        state = item["status"] + (" (pending)" if item.get("pending") else "")
        lines.append((name, kind, limit_text(low, high), figure_text(least), figure_text(typical(points)),
                      figure_text(greatest), figure_text(value), where, row.get("unit", ""),
                      figure_text(margin(value, low, high)), state + "; " + source(row["figure"], core_rows)))
    return report, lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", default="signoff/channel.toml")
    parser.add_argument("--channel-run", default="build/signoff/channel")
    parser.add_argument("--core", default="signoff/core.toml")
    parser.add_argument("--core-run", default="build/signoff/core")
    options = parser.parse_args(arguments)

    header = ("row", "kind", "limit", "min", "typ", "max", "worst", "at", "unit", "margin", "status; source")
    for config, folder, core_rows in ((options.channel, options.channel_run, False), (options.core, options.core_run, True)):
        report, lines = table(config, folder, core_rows)
        stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(os.path.join(folder, "report.json"))))
        print(f"## {report['name']}: {report['verdict']}, run of {stamp} ({folder})")
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for line in lines:
            print("| " + " | ".join(line) + " |")
        print()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
