# SAR logic bench

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = ("failures", "reset_unknowns")
BENCH_SOURCES = ["model/hoysar_model.sv", "benches/logic_tb.sv"]
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def read_figures(text):
    """The bench's two counts, each printed exactly once as a whole number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"unreadable {name}: {value.strip()}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(os.path.join(folder, log)) as handle:
            print(handle.read()[-3000:])
        raise BenchError(f"{command[0]} failed, see {log}")


def gate_netlist(folder, rtl):
    """Yosys's gate netlist of the logic, in its own simulation cells."""
    netlist = os.path.join(folder, "sar_logic_gates.v")
    run(["yosys", "-q", "-p",
         f"read_slang --top sar_logic {rtl}; synth -flatten -top sar_logic; "
         f"write_verilog -noexpr -noattr {netlist}"], folder, "yosys.log")
    data = subprocess.run(["yosys-config", "--datdir"], capture_output=True, text=True, check=True)
    return [netlist, os.path.join(data.stdout.strip(), "simcells.v")]


def simulate(folder, name, logic_sources, arguments):
    """Compile the bench around the model with one view of the logic and run it."""
    image = os.path.join(folder, f"{name}.vvp")
    sources = [os.path.join(ROOT, source) for source in BENCH_SOURCES] + logic_sources
    run(["iverilog", "-g2012", "-o", image] + sources, folder, f"{name}_iverilog.log")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", image] + arguments, cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            if line.startswith("logic_tb:"):
                print(f"{name}: {line[len('logic_tb:'):].strip()}", flush=True)
        process.wait()
    with open(log) as handle:
        text = handle.read()
    if process.returncode != 0:
        print(text[-3000:])
        raise BenchError(f"vvp failed on the {name} view, see {log}")
    return read_figures(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", nargs="?", default=os.path.join(ROOT, "build", "logic"))
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "sar_logic.sv"))
    parser.add_argument("--conversions", type=int)
    args = parser.parse_args()
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or args.work)
    os.makedirs(folder, exist_ok=True)
    rtl = os.path.abspath(args.rtl)
    arguments = [] if args.conversions is None else [f"+conversions={args.conversions}"]
    try:
        # Run the bench on the RTL and on its gate netlist
        # Gates carry an unknown through where the RTL's if statements hide it.
        totals = dict.fromkeys(FIGURES, 0)
        views = [("rtl", [rtl]), ("gates", gate_netlist(folder, rtl))]
        for name, sources in views:
            figures = simulate(folder, name, sources, arguments)
            print(f"{name}: {figures['failures']} failures, {figures['reset_unknowns']} unknown outputs")
            for figure in FIGURES:
                totals[figure] += figures[figure]
    except (OSError, subprocess.CalledProcessError, BenchError) as error:
        print(f"logic: {error}")
        return 1
    for figure in FIGURES:
        print(f"{figure} = {totals[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
