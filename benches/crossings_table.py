#!/usr/bin/env python3
"""Figures of the crossing runs"""

import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.distribution import RunError, read_figures  # noqa: E402


def corner_folders(bench_folder, corner):
    """Run folders of one corner: the corner itself, or the corner at each 'at' setting."""
    if not os.path.isdir(bench_folder):
        raise RunError(f"{bench_folder}: no such folder")
    folders = []
    for name in sorted(os.listdir(bench_folder)):
        if "_sample_" in name:
            continue
        if name == corner or name.startswith(corner + "_"):
            folders.append(name)
    if not folders:
        raise RunError(f"{bench_folder}: no run at {corner}")
    return folders


def collect(spec_folder, benches, corners):
    """Every figure of every run, keyed by bench and run folder; named figures must be there."""
    runs = {}
    for bench, names in benches.items():
        bench_folder = os.path.join(spec_folder, bench)
        for corner in corners:
            for name in corner_folders(bench_folder, corner):
                folder = os.path.join(bench_folder, name)
                figures = read_figures(folder)
                missing = [figure for figure in names if figure not in figures]
                if missing:
                    raise RunError(f"{folder}: printed no {', '.join(missing)}")
                print(f"read {len(figures)} figures of {bench} at {name}")
                runs.setdefault(bench, {})[name] = figures
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", required=True, help="the spec folder of a signoff sim run")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--commit", default="", help="commit of the circuits that were run")
    parser.add_argument("--out", required=True, help="summary JSON to write")
    parser.add_argument("--bench", nargs=2, action="append", required=True,
                        metavar=("BENCH", "FIGURES"),
                        help="a bench and the figures that each of its runs must print")
    arguments = parser.parse_args(argv)

    corners = [name for name in arguments.corners.split(",") if name]
    benches = {bench: [name for name in names.split(",") if name]
               for bench, names in arguments.bench}
    try:
        if not corners:
            raise RunError("no corners named")
        runs = collect(arguments.spec, benches, corners)
    except (OSError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the summary
    summary = {"corners": corners, "commit": arguments.commit, "runs": runs}
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w") as handle:
        json.dump(summary, handle, indent=1)
        handle.write("\n")

    # print the named figures
    for bench, names in benches.items():
        for run, figures in runs[bench].items():
            values = ", ".join(f"{name} = {figures[name]:.6g}" for name in names)
            print(f"{bench} {run}: {values}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
