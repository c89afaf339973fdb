"""Run a bench and show its progress from its run logs"""

import argparse
import glob
import os
import subprocess
import sys
import time

PROGRESS = ("conversion ", "Initial Transient Solution", "tolerance check")


def new_lines(path, offsets):
    """Complete lines added to a log since the last call."""
    try:
        with open(path) as handle:
            handle.seek(offsets.get(path, 0))
            text = handle.read()
    except OSError:
        return []
    cut = text.rfind("\n") + 1
    offsets[path] = offsets.get(path, 0) + len(text[:cut].encode())
    return text[:cut].splitlines()


def relay(folder, offsets, stream):
    """Print the progress lines of every run log under folder."""
    for path in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "run.log"))):
        run = os.path.basename(os.path.dirname(path))
        for line in new_lines(path, offsets):
            if line.startswith(PROGRESS):
                if line.startswith("Initial Transient Solution"):
                    line = "transient started"
                print(f"[{run}] {line}", file=stream, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, usage="%(prog)s FOLDER [--expect TEXT] -- COMMAND ...")
    parser.add_argument("folder", help="the run folder that the command writes (its --out)")
    parser.add_argument("--expect", default="", help="what the run is expected to take, for the first line")
    parser.add_argument("--every", type=float, default=2.0, help="seconds between looks at the logs")
    argv = sys.argv[1:] if argv is None else argv
    if "--" not in argv or argv.index("--") == len(argv) - 1:
        parser.error("give the command to run after --")
    split = argv.index("--")
    arguments = parser.parse_args(argv[:split])
    command = argv[split + 1:]

    # start the command and relay its progress
    print(f"running {' '.join(command)}" + (f", {arguments.expect}" if arguments.expect else ""), flush=True)
    start = time.monotonic()
    offsets = {}
    folder = os.path.abspath(arguments.folder)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    with open(folder + ".out", "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(arguments.every)
            relay(arguments.folder, offsets, sys.stdout)
        relay(arguments.folder, offsets, sys.stdout)
    with open(output.name) as handle:
        sys.stdout.write(handle.read())
    print(f"finished in {(time.monotonic() - start) / 60:.1f} min with status {process.returncode}", flush=True)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
