"""Results table of the datasheet and the README, from the figures that a sign-off run left
in build/signoff/NAME/spec/values.csv."""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/ring_core.toml", "signoff/fostile.toml")
BEGIN, END = "results begin", "results end"


class ResultsError(RuntimeError):
    pass


def load_config(path):
    """Rows, benches and cells of a configuration and of the files it includes."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError("cannot read %s: %s" % (path, error)) from None
    rows, benches, cells = [], {}, {}
    include = data.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            more = load_config(ROOT / name if not pathlib.Path(name).is_absolute() else name)
            rows += more["rows"]
            benches.update(more["benches"])
            cells.update(more["cells"])
    rows += data.get("spec", [])
    for bench in data.get("bench", []):
        listed = bench.get("cell", [])
        benches[bench["name"]] = [listed] if isinstance(listed, str) else list(listed)
    for cell in data.get("cell", []):
        cells[cell["name"]] = "layout" in cell
    return {"name": data.get("name", path.stem), "kind": data.get("kind"), "rows": rows,
            "benches": benches, "cells": cells}


def read_values(path):
    """Values of each row, in file order, as (where, value, unit)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError("no figures at %s: run make signoff first" % path)
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError("%s has no row, where, value and unit columns" % path)
        for number, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ResultsError("%s line %d: value %r is not a number"
                                   % (path, number, entry["value"])) from None
            if not math.isfinite(value):
                raise ResultsError("%s line %d: value %r" % (path, number, entry["value"]))
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    return values


def margin(row, value):
    """Distance inside the nearer limit; negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ResultsError("row %s has no limit" % row["name"])
    return min(sides)


def worst(row, values):
    """The value with the least margin, the first of equals."""
    if not values:
        raise ResultsError("row %s has no value" % row["name"])
    return min(values, key=lambda entry: margin(row, entry[1]))


# the loop bench's two runs: lock is reached in the model's settling run
LOOP_RUNS = {
    "locked": "lock reached in the settling run (model), held on transistors",
    "static_phase_error_ps": "settling run (model), then transistors in lock",
    "spur_dbc": "settling run (model), then transistors in lock",
    "power_mw": "transistors in lock",
    "step_error_pct": "model replay of the transistor run",
}


def source(config, row):
    """Model, schematic or extracted layout, from the cells of the row's bench, and for the
    loop bench the run that the figure comes from."""
    bench, _, figure = row["figure"].partition(".")
    if bench == "loop":
        if figure not in LOOP_RUNS:
            raise ResultsError("row %s: no run is known for loop figure %s"
                               % (row["name"], figure))
        return "%s; %s" % (LOOP_RUNS[figure], netlists(config, row, bench))
    return netlists(config, row, bench)


def netlists(config, row, bench):
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "driver":
        return "driver on RTL"
    if bench == "flow":
        return "routed layout"
    cells = config["benches"].get(bench)
    if cells is None:
        raise ResultsError("row %s names bench %s, which is not listed" % (row["name"], bench))
    drawn = [cell for cell in cells if config["cells"].get(cell)]
    if config["kind"] == "analog" or (drawn and len(drawn) == len(cells)):
        return "extracted layout"
    if drawn:
        return "%s extracted, other blocks schematic" % ", ".join(drawn)
    return "schematic"


def limit_text(row, unit):
    unit = (" " + unit) if unit else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return "%g%s" % (row["min"], unit)
        return "%g to %g%s" % (row["min"], row["max"], unit)
    if "min" in row:
        return "≥ %g%s" % (row["min"], unit)
    return "≤ %g%s" % (row["max"], unit)


def pending_keys(path):
    keys = set()
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def table(configs, value_files, pending):
    """One entry a row: name, limit, figure, margin, where, source, status."""
    entries = []
    for config, path in zip(configs, value_files):
        values = read_values(path)
        names = {row["name"] for row in config["rows"]}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ResultsError("%s holds rows that %s does not: %s"
                               % (path, config["name"], ", ".join(unknown)))
        for row in config["rows"]:
            unit = row.get("unit", "")
            entry = {"name": row["name"], "about": row.get("about", ""),
                     "limit": limit_text(row, unit), "source": source(config, row),
                     "stretch": bool(row.get("stretch"))}
            key = "%s:spec:%s" % (config["name"], row["name"])
            if row["name"] not in values:
                entry.update(figure="", margin="", where="",
                             status="pending" if key in pending else "not measured")
            else:
                where, value, printed = worst(row, values[row["name"]])
                unit = printed or unit
                entry.update(figure="%g%s" % (value, (" " + unit) if unit else ""),
                             margin="%.4g" % margin(row, value), where=where,
                             status="met" if margin(row, value) >= 0 else "missed")
                if entry["status"] == "missed" and key in pending:
                    entry["status"] = "missed, pending"
            if entry["stretch"]:
                entry["status"] += " (stretch)"
            entries.append(entry)
    return entries


COLUMNS = (("Row", "name"), ("Limit", "limit"), ("Worst figure", "figure"),
           ("Margin", "margin"), ("Worst at", "where"), ("Source", "source"),
           ("Status", "status"))


def markdown(entries):
    lines = ["| " + " | ".join(title for title, _ in COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    for entry in entries:
        lines.append("| " + " | ".join(str(entry[key]) for _, key in COLUMNS) + " |")
    return "\n".join(lines)


def rst(entries):
    columns = COLUMNS[:1] + (("Meaning", "about"),) + COLUMNS[1:]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [{key: title for title, key in columns}] + entries:
        for position, (_, key) in enumerate(columns):
            lines.append("   %s %s" % ("* -" if position == 0 else "  -", row[key] or "\\-"))
    return "\n".join(lines)


def replace_between(text, begin, end, body, path):
    start, stop = text.find(begin), text.find(end)
    if start < 0 or stop < start:
        raise ResultsError("%s has no %r and %r markers in that order" % (path, begin, end))
    start = text.index("\n", start) + 1
    stop = text.rindex("\n", 0, stop) + 1
    return text[:start] + body + "\n" + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    if not args.run.strip():
        print("results: say which run made the figures (--run)", file=sys.stderr)
        return 2
    try:
        configs = [load_config(ROOT / name) for name in CONFIGS]
        files = [pathlib.Path(args.build) / config["name"] / "spec" / "values.csv"
                 for config in configs]
        entries = table(configs, files, pending_keys(args.pending))
        note = "This table is written by benches/results.py from the figures of %s." % args.run
        for path, body in ((args.datasheet, "\n%s\n\n%s\n" % (note, rst(entries))),
                           (args.readme, "\n%s\n\n%s\n" % (note, markdown(entries)))):
            path = pathlib.Path(path)
            text = path.read_text()
            path.write_text(replace_between(text, BEGIN, END, body, path))
    except (ResultsError, OSError) as error:
        print("results: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
