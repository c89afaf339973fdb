#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet"""

import argparse
import csv
import fnmatch
import math
import sys
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]
CONFIG_NAME = "hoysar"
NOT_JUDGED = "n/a"

# benches that run no transistor-level deck, and what their figures come from
BENCH_SOURCES = {
    "model": "model",
    "agreement": "model against the extracted layout",
    "logic": "RTL",
    "flow": "routed logic",
}


class TableError(ValueError):
    """Raised for an input that the table cannot be made from."""


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_limits(path):
    """Corners and [[spec]] rows of the locked limits file."""
    limits = read_toml(path)
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    rows = limits.get("spec", [])
    if not corners or not all(corners):
        raise TableError(f"{path}: no named corners")
    if not rows:
        raise TableError(f"{path}: no [[spec]] rows")
    names = set()
    for row in rows:
        name = row.get("name")
        if not name or "figure" not in row:
            raise TableError(f"{path}: a [[spec]] row without a name or a figure")
        if "min" not in row and "max" not in row:
            raise TableError(f"{path}: row {name} has neither min nor max")
        if name in names:
            raise TableError(f"{path}: row {name} is given twice")
        names.add(name)
    processes = {corner["name"]: corner.get("process") for corner in limits["corner"]}
    return corners, processes, rows


def read_config(path):
    """The configuration's own row names and the layout key of each cell."""
    config = read_toml(path)
    own_rows = {row.get("name") for row in config.get("spec", [])}
    layouts = {}
    for cell in config.get("cell", []):
        if "name" not in cell:
            raise TableError(f"{path}: a [[cell]] without a name")
        layouts[cell["name"]] = cell.get("layout", "")
    library = config.get("library", {})
    for cell in library.get("cells", []):
        layouts.setdefault(cell, library.get("layout", "").replace("{cell}", cell))
    return own_rows, layouts


def read_pending(path):
    """Keys and reasons of the pending list, one 'KEY reason' a line."""
    entries = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise TableError(f"{path}:{number}: a key without a reason")
        entries.append((fields[0], fields[1].strip()))
    return entries


def pending_reason(entries, row):
    """The pending list's reason for a row, keyed NAME:spec:ROW or by the row alone."""
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) == 1 and parts[0] == row:
            return reason
        if (len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(CONFIG_NAME, parts[0])
                and fnmatch.fnmatchcase(row, parts[2])):
            return reason
    return None


def read_values(path, known_rows, corners):
    """Values of a run's spec/values.csv: {row: [(corner, qualifier, value, unit, netlist)]}."""
    values = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}:1: expected the header {','.join(HEADER)}, got {header}")
        for fields in reader:
            number = reader.line_num
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{number}: expected {len(HEADER)} fields, got {len(fields)}")
            row, where, text, unit, netlist = (field.strip() for field in fields)
            if row not in known_rows:
                raise TableError(f"{path}:{number}: unknown row {row!r}")
            words = where.split(None, 1)
            if not words or words[0] not in corners:
                raise TableError(f"{path}:{number}: {where!r} names no corner of the limits")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {text!r} is not finite")
            if not netlist:
                raise TableError(f"{path}:{number}: no netlist")
            qualifier = words[1] if len(words) > 1 else ""
            values.setdefault(row, []).append((words[0], qualifier, value, unit, netlist))
    return values


def margin(row, value):
    """How far a value lies inside the row's limits; negative outside."""
    room = math.inf
    if "max" in row:
        room = min(room, row["max"] - value)
    if "min" in row:
        room = min(room, value - row["min"])
    return room


def judged_corners(row, corners, processes):
    """Corners at which a row must have a value."""
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return [name for name in corners if processes.get(name) == "tt"]
    return list(corners)


def number(value, limit=None):
    """A value in four significant digits, more if that would hide a miss of the limit."""
    text = f"{value:.4g}"
    if limit is not None and value != limit and float(text) == limit:
        text = f"{value:.7g}"
    return text


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}{unit}")
    return " and ".join(parts)


def source(row, layouts):
    """Model, schematic or extracted layout, from the row's bench and cell.

    The run's netlist column is not used: it reads "schematic" also for rows
    whose cell was simulated from its extracted layout.
    """
    bench = row["figure"].split(".", 1)[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    cell = row.get("cell")
    if cell:
        if cell not in layouts:
            raise TableError(f"row {row['name']}: cell {cell} is not in the configuration")
        return "extracted layout" if layouts[cell] else "schematic"
    extracted = sorted(name for name, layout in layouts.items() if layout)
    if extracted:
        return "schematic, with the extracted " + ", ".join(extracted)
    return "schematic"


def table_rows(limits_rows, corners, processes, values, layouts, pending, pending_rows):
    """One line a row: words, limit, worst at each corner, source and status."""
    lines = []
    for row in limits_rows:
        name = row["name"]
        words = f"``{name}``: {row.get('about', name)}"
        if row.get("stretch"):
            words += " (stretch row, gates nothing)"
        expected = judged_corners(row, corners, processes)
        found = values.get(name, [])

        if name in pending_rows:
            if found:
                raise TableError(f"row {name} is given as pending but the run has its values")
            reason = pending_reason(pending, name)
            if reason is None:
                raise TableError(f"row {name} is given as pending but the pending list has no reason for it")
            cells = ["" if corner in expected else NOT_JUDGED for corner in corners]
            lines.append([words, limit_words(row)] + cells + [source(row, layouts),
                                                              f"not measured: {reason}"])
            continue
        if not found:
            raise TableError(f"row {name} has no value in the run")

        # worst value at each corner
        cells = []
        met = True
        for corner in corners:
            here = [entry for entry in found if entry[0] == corner]
            if corner not in expected:
                if here:
                    raise TableError(f"row {name} has a value at {corner}, where it is not judged")
                cells.append(NOT_JUDGED)
                continue
            if not here:
                raise TableError(f"row {name} has no value at {corner}")
            for entry in here:
                if row.get("unit", "") != entry[3]:
                    raise TableError(f"row {name} at {corner}: unit {entry[3]!r}, "
                                     f"the limit's is {row.get('unit', '')!r}")
            worst = min(here, key=lambda entry: margin(row, entry[2]))
            met = met and all(margin(row, entry[2]) >= 0 for entry in here)
            limit = row.get("max", row.get("min"))
            text = number(worst[2], limit)
            if len(here) > 1 and len({entry[2] for entry in here}) == 1:
                text += f" (all {len(here)})"
            elif len(here) > 1 and worst[1]:
                text += f" ({worst[1]})"
            cells.append(text)
        lines.append([words, limit_words(row)] + cells + [source(row, layouts), "met" if met else "unmet"])
    return lines


def render(run, corners, lines):
    """The table as reStructuredText, for an include in the datasheet."""
    out = [".. Generated by doc/datasheet_table.py from a run's spec/values.csv and the",
           "   locked limits. Do not edit: run the script again.", ""]
    out.append(f".. list-table:: Worst values of the {run}")
    out.append("   :header-rows: 1")
    out.append("")
    for cells in [["Row", "Limit"] + corners + ["Source", "Status"]] + lines:
        for column, cell in enumerate(cells):
            marker = "   * -" if column == 0 else "     -"
            out.append(f"{marker} {cell}" if cell else marker)
    out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's electrical table from a run.")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True,
                        help='name of the run, e.g. "signoff run of commit abc1234 on a clean clone"')
    parser.add_argument("--limits", default="signoff/hoysar.limits.toml")
    parser.add_argument("--config", default="signoff/hoysar.toml")
    parser.add_argument("--pending-list", default="signoff/pending")
    parser.add_argument("--pending", action="append", default=[], metavar="ROW",
                        help="a row with no value, printed as not measured with its pending reason")
    parser.add_argument("--out", default="doc/electrical.rst")
    args = parser.parse_args(argv)

    try:
        print(f"reading the limits from {args.limits}")
        corners, processes, rows = read_limits(args.limits)
        own_rows, layouts = read_config(args.config)
        pending = read_pending(args.pending_list)
        names = {row["name"] for row in rows}
        unknown = sorted(set(args.pending) - names)
        if unknown:
            raise TableError(f"--pending names rows that the limits do not have: {', '.join(unknown)}")
        print(f"reading the run's values from {args.values}")
        values = read_values(args.values, names | own_rows, corners)
        lines = table_rows(rows, corners, processes, values, layouts, pending, set(args.pending))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = render(args.run, corners, lines)
    with open(args.out, "w") as handle:
        handle.write(text)
    unmet = sum(1 for line in lines if line[-1] == "unmet")
    print(f"wrote {args.out}: {len(lines)} rows, {unmet} unmet, {len(args.pending)} not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
