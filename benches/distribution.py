#!/usr/bin/env python3
"""Mismatch distributions of bench figures"""

import argparse
import json
import math
import os
import re
import statistics
import sys

# echo lines only: meas lines pad the name and carry more fields
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
LOGS = ("run.log", "post.log")


class RunError(ValueError):
    """Raised for a run whose figures cannot be read."""


def read_figures(folder):
    """Figures that a deck and its post script printed as 'name = value'."""
    if not os.path.isfile(os.path.join(folder, "run.log")):
        raise RunError(f"{folder}: no run.log")
    figures = {}
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for number, line in enumerate(handle, 1):
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                name, text = match.groups()
                try:
                    value = float(text)
                except ValueError:
                    raise RunError(f"{path}:{number}: {name} is not a number: {text!r}") from None
                if not math.isfinite(value):
                    raise RunError(f"{path}:{number}: {name} is not finite: {text!r}")
                if name in figures and figures[name] != value:
                    raise RunError(f"{path}:{number}: {name} printed twice with different values")
                figures[name] = value
    return figures


def sample_folders(bench_folder, corner, samples):
    """Run folders of samples 1 to N; any other sample folder is an error."""
    if not os.path.isdir(bench_folder):
        raise RunError(f"{bench_folder}: no such folder")
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    found = {}
    for name in os.listdir(bench_folder):
        match = pattern.match(name)
        if match:
            found[int(match.group(1))] = os.path.join(bench_folder, name)
    wanted = set(range(1, samples + 1))
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        extra = sorted(set(found) - wanted)
        raise RunError(f"{bench_folder}: samples missing {missing}, unexpected {extra}")
    return [found[index] for index in sorted(found)]


def distribution(values):
    """Mean, sigma (n - 1), range and the value of largest magnitude, with its sample number."""
    if len(values) < 2:
        raise RunError("a distribution needs at least two samples")
    worst = max(range(len(values)), key=lambda index: abs(values[index]))
    return {
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
        "min": min(values),
        "max": max(values),
        "worst": values[worst],
        "worst_sample": worst + 1,
        "values": list(values),
    }


def collect(bench_folder, corner, samples, names):
    """One distribution for each named figure of a bench."""
    bench = os.path.basename(os.path.normpath(bench_folder))
    folders = sample_folders(bench_folder, corner, samples)
    print(f"reading {len(folders)} samples of {bench} at {corner}")
    columns = {name: [] for name in names}
    for index, folder in enumerate(folders, 1):
        figures = read_figures(folder)
        for name in names:
            if name not in figures:
                raise RunError(f"{folder}: sample {index} printed no {name}")
            columns[name].append(figures[name])
    return {f"{bench}.{name}": distribution(values) for name, values in columns.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--commit", default="", help="commit of the circuits that were run")
    parser.add_argument("--out", required=True, help="summary JSON to write")
    parser.add_argument("--bench", nargs=2, action="append", required=True,
                        metavar=("FOLDER", "FIGURES"),
                        help="a bench's run folder (spec/BENCH) and its figures, comma-separated")
    arguments = parser.parse_args(argv)

    try:
        figures = {}
        for folder, names in arguments.bench:
            wanted = [name for name in names.split(",") if name]
            if not wanted:
                raise RunError(f"{folder}: no figures named")
            figures.update(collect(folder, arguments.corner, arguments.samples, wanted))
    except (OSError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the summary
    summary = {"corner": arguments.corner, "samples": arguments.samples,
               "commit": arguments.commit, "figures": figures}
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w") as handle:
        json.dump(summary, handle, indent=1)
        handle.write("\n")

    # print the table
    print(f"{'figure':40} {'mean':>11} {'sigma':>11} {'min':>11} {'max':>11} {'worst':>11} sample")
    for name, entry in figures.items():
        print(f"{name:40} {entry['mean']:11.5g} {entry['sigma']:11.5g} {entry['min']:11.5g} "
              f"{entry['max']:11.5g} {entry['worst']:11.5g} {entry['worst_sample']:6d}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
