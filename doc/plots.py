#!/usr/bin/env python3
"""Datasheet plots from run folders"""

import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.distribution import RunError, read_figures  # noqa: E402
from benches.stress_post import SIDES, net_voltage  # noqa: E402
from measure.oxide import TERMINALS, crossings, mosfets, oxide_voltages, read_raw  # noqa: E402
from measure.spectrum import MeasureError, coherent_figures, read_record  # noqa: E402

SWITCH = os.path.join(ROOT, "circuit", "bootstrap_switch.sp")
OXIDE_LIMIT_V = 1.95
PERIOD = 1e-6
SAMPLE_RATE = 1e6
FULL_SCALE_V = 0.8
SAMPLER_SAMPLES = 128
SAMPLER_CYCLES = 57
MODEL_SAMPLES = 4096
MODEL_CYCLES = 1824
CODES = 1024
FLOOR_DBFS = -160.0
BEFORE_TRACK = 50e-9
AFTER_NEXT_TRACK = 150e-9
EDGE_BEFORE = 1e-9
EDGE_AFTER = 6e-9
LARGEST_PNG = 100_000


class PlotError(ValueError):
    """Raised for a run folder that cannot be plotted."""


# Stress run

def oxide_envelopes(columns, devices):
    """Largest gate-to-source, gate-to-drain and gate-to-bulk voltage over every device of both switches.

    Returns the envelopes by terminal and the peak as (value, time, device, terminal).
    """
    time = columns["time"]
    envelopes = {terminal: np.zeros_like(time) for terminal in TERMINALS}
    peak = None
    for side in SIDES:
        for name, terminal, _gate, _other, waveform in oxide_voltages(
                devices, lambda net: net_voltage(columns, net, side)):
            envelopes[terminal] = np.maximum(envelopes[terminal], waveform)
            index = int(np.argmax(waveform))
            if peak is None or waveform[index] > peak[0]:
                peak = (float(waveform[index]), float(time[index]), f"{side} {name}", terminal)
    return envelopes, peak


def oxide_window(time, starts, ends, peak_time):
    """One sample period around the peak, and its three phis edges.

    The window opens before the latest track start whose track ends within the
    record and whose period, with the next track's start, reaches the peak. A
    peak before the first track (during power-up) leaves the first period.
    """
    whole = [start for start in starts if any(end > start for end in ends)]
    if not whole:
        raise PlotError("the record holds no whole track")
    chosen = whole[0]
    for start in whole:
        if start <= peak_time <= start + PERIOD + AFTER_NEXT_TRACK:
            chosen = start
    track_end = min(end for end in ends if end > chosen)
    following = [later for later in starts if later > chosen]
    if not following:
        raise PlotError("the record holds no track start after the chosen period")
    window = (chosen - BEFORE_TRACK, min(chosen + PERIOD + AFTER_NEXT_TRACK, float(time[-1])))
    return window, [chosen, track_end, following[0]]


def stress_data(folder):
    """Envelopes, the peak, the window and the side nets of a stress run folder."""
    columns = read_raw(os.path.join(folder, "stress.raw"))
    with open(SWITCH) as handle:
        devices = mosfets(handle.read(), "bootstrap_switch")
    envelopes, peak = oxide_envelopes(columns, devices)
    time = columns["time"]
    phis = net_voltage(columns, "phis", "p")
    level = net_voltage(columns, "vdd", "p").max() / 2
    starts = crossings(time, phis, level, rising=True)
    ends = crossings(time, phis, level, rising=False)
    window, edges = oxide_window(time, starts, ends, peak[1])
    side = peak[2].split()[0]
    if not window[0] <= peak[1] <= window[1]:
        print(f"the oxide peak, {peak[0]:.4f} V at {peak[1] * 1e6:.4f} us, lies outside the plotted period")
    return {"time": time, "envelopes": envelopes, "peak": peak, "window": window, "edges": edges,
            "phis": phis, "side": side, "input": net_voltage(columns, "vin", side),
            "top": net_voltage(columns, "vout", side)}


def plot_oxide(data, title, path):
    pyplot = matplotlib_pyplot()
    start, stop = data["window"]
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    microseconds = time[inside] * 1e6
    figure = pyplot.figure(figsize=(7.5, 6.4))
    grid = figure.add_gridspec(3, 3, height_ratios=[1.6, 1, 1.4])
    overview = figure.add_subplot(grid[0, :])
    phases = figure.add_subplot(grid[1, :], sharex=overview)
    labels = {"source": "gate to source", "drain": "gate to drain", "bulk": "gate to bulk"}
    colours = dict(zip(TERMINALS, ("tab:blue", "tab:orange", "tab:green")))

    # whole period
    for terminal in TERMINALS:
        overview.plot(microseconds, data["envelopes"][terminal][inside], colours[terminal],
                      linewidth=0.9, label=labels[terminal])
    overview.axhline(OXIDE_LIMIT_V, color="tab:red", linestyle="--", linewidth=1,
                     label=f"limit {OXIDE_LIMIT_V} V")
    overview.set_ylabel("largest |V| (V)")
    overview.set_ylim(0, 2.2)
    overview.legend(loc="lower center", fontsize=7, ncol=4)
    overview.set_title(title, fontsize=9)
    overview.grid(True, linewidth=0.3)
    phases.plot(microseconds, data["phis"][inside], "k", linewidth=0.8, label="phis")
    phases.plot(microseconds, data["input"][inside], "tab:purple", linewidth=0.8,
                label=f"vin{data['side']}")
    phases.plot(microseconds, data["top"][inside], "tab:olive", linewidth=0.8,
                label=f"top{data['side']}")
    phases.set_ylabel("V")
    phases.set_xlabel("time (us)")
    phases.legend(loc="upper right", fontsize=7, ncol=3)
    phases.grid(True, linewidth=0.3)

    # each edge of the period, magnified
    value, at, device, terminal = data["peak"]
    for column, (edge, words) in enumerate(zip(data["edges"], ("track starts", "track ends",
                                                               "next track starts"))):
        axes = figure.add_subplot(grid[2, column])
        near = (time >= edge - EDGE_BEFORE) & (time <= edge + EDGE_AFTER)
        nanoseconds = (time[near] - edge) * 1e9
        for name in TERMINALS:
            axes.plot(nanoseconds, data["envelopes"][name][near], colours[name], linewidth=0.9)
        axes.axhline(OXIDE_LIMIT_V, color="tab:red", linestyle="--", linewidth=1)
        if edge - EDGE_BEFORE <= at <= edge + EDGE_AFTER:
            axes.plot([(at - edge) * 1e9], [value], "kv", markersize=4)
            axes.annotate(f"{value:.3f} V\n{device}, gate to {terminal}", ((at - edge) * 1e9, value),
                          textcoords="offset points", xytext=(12, -40), fontsize=7,
                          bbox={"facecolor": "white", "edgecolor": "none", "pad": 1},
                          arrowprops={"arrowstyle": "-", "linewidth": 0.5})
        axes.set_ylim(1.8, 1.97)
        axes.set_title(f"{words}, {edge * 1e6:.3f} us", fontsize=8)
        axes.set_xlabel("ns from the phis edge", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
        if column == 0:
            axes.set_ylabel("largest |V| (V)", fontsize=8)
    save(figure, path)


# Spectra

def spectrum_dbfs(record, full_scale):
    """One-sided amplitude spectrum in dB of a full-scale sine, DC removed, no window."""
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise PlotError("a spectrum needs a finite record of at least 16 samples")
    if full_scale <= 0:
        raise PlotError("the full scale must be positive")
    amplitude = 2.0 * np.abs(np.fft.rfft(values - values.mean())) / values.size
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(amplitude / full_scale)
    level = np.maximum(level, FLOOR_DBFS)
    level[0] = FLOOR_DBFS
    return np.arange(level.size) / values.size, level


def plot_spectrum(fractions, level, tone_bin, title, path, note=None):
    pyplot = matplotlib_pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 3.4))
    kilohertz = fractions * SAMPLE_RATE / 1e3
    if level.size > 256:
        axes.plot(kilohertz, level, color="tab:blue", linewidth=0.5)
    else:
        axes.vlines(kilohertz, FLOOR_DBFS, level, color="tab:blue", linewidth=0.8)
    axes.plot(kilohertz[tone_bin], level[tone_bin], "o", color="tab:red", markersize=3)
    words = f"tone {level[tone_bin]:.2f} dBFS at {kilohertz[tone_bin]:.1f} kHz"
    if note:
        words += f"\n{note}"
    axes.text(0.02, 0.95, words, transform=axes.transAxes, fontsize=8, verticalalignment="top",
              bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    axes.set_ylim(FLOOR_DBFS, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def sampler_record(folder):
    record = read_record(os.path.join(folder, "held_first.txt"))
    if len(record) != SAMPLER_SAMPLES:
        raise PlotError(f"{folder}: expected {SAMPLER_SAMPLES} held samples, got {len(record)}")
    return record


# Model run

def read_numbered(path, fields, name):
    """Integer-keyed lines of a model output: [(draw, index, value)] with `fields` columns."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != fields:
                raise PlotError(f"{path}:{number}: expected {fields} fields ({name}), got {len(words)}")
            try:
                draw, index = int(words[0]), int(words[1])
                value = float(words[2])
            except ValueError:
                raise PlotError(f"{path}:{number}: not a {name} line: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {words[2]!r} is not finite")
            rows.append((draw, index, value))
    if not rows:
        raise PlotError(f"{path}: no lines")
    return rows


def by_draw(rows, indices, path):
    """Values of each draw in index order; each index of `indices` exactly once."""
    draws = {}
    for draw, index, value in rows:
        draws.setdefault(draw, {})
        if index in draws[draw]:
            raise PlotError(f"{path}: draw {draw} gives index {index} twice")
        draws[draw][index] = value
    result = {}
    for draw, values in draws.items():
        if sorted(values) != list(indices):
            raise PlotError(f"{path}: draw {draw} does not give indices {indices[0]} to {indices[-1]} exactly")
        result[draw] = np.array([values[index] for index in indices])
    return result


def read_codes(path, samples=MODEL_SAMPLES):
    """Model output codes, lines 'draw index code': {draw: codes in index order}."""
    draws = by_draw(read_numbered(path, 3, "draw index code"), range(samples), path)
    for draw, codes in draws.items():
        if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= CODES:
            raise PlotError(f"{path}: draw {draw} holds a value that is not a code from 0 to {CODES - 1}")
    return draws


def read_transitions(path):
    """Transition levels, lines 'draw k level_v' for k = 1 to 1023: {draw: levels}."""
    return by_draw(read_numbered(path, 3, "draw k level_v"), range(1, CODES), path)


def linearity(levels):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023, in LSB of the endpoint line.

    Transition k is the input at which the code changes from k-1 to k.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise PlotError("linearity needs at least three finite transition levels")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise PlotError("the last transition is not above the first")
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    return dnl, inl


def command_figures(path):
    """Whole-number figures printed as 'name = value' in a command bench's log."""
    figures = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
            if not match:
                continue
            name, value = match.groups()
            if name in figures and figures[name] != int(value):
                raise RunError(f"{path}:{number}: {name} printed twice with different values")
            figures[name] = int(value)
    return figures


def model_data(folder):
    """The worst draws' codes and transition levels of a model run folder."""
    # A command bench logs to command.log, a deck to run.log
    command_log = os.path.join(folder, "command.log")
    try:
        if os.path.isfile(command_log):
            figures = command_figures(command_log)
        else:
            figures = read_figures(folder)
    except RunError as error:
        raise PlotError(str(error)) from None
    worst = {}
    for name in ("worst_sndr_draw", "worst_inl_draw"):
        if name not in figures:
            raise PlotError(f"{folder}: the log prints no {name}")
        worst[name] = int(figures[name])
    codes = read_codes(os.path.join(folder, "codes.txt"))
    levels = read_transitions(os.path.join(folder, "transitions.txt"))
    if worst["worst_sndr_draw"] not in codes:
        raise PlotError(f"{folder}: codes.txt has no draw {worst['worst_sndr_draw']}")
    if worst["worst_inl_draw"] not in levels:
        raise PlotError(f"{folder}: transitions.txt has no draw {worst['worst_inl_draw']}")
    return worst, codes[worst["worst_sndr_draw"]], levels[worst["worst_inl_draw"]], len(codes)


def plot_linearity(dnl, inl, title, path):
    pyplot = matplotlib_pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    upper.plot(np.arange(1, dnl.size + 1), dnl, "tab:blue", linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(title, fontsize=9)
    upper.grid(True, linewidth=0.3)
    lower.plot(np.arange(1, inl.size + 1), inl, "tab:orange", linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, CODES)
    lower.grid(True, linewidth=0.3)
    save(figure, path)


# Output

def matplotlib_pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    figure.clear()
    size = os.path.getsize(path)
    print(f"wrote {path}: {size / 1e3:.0f} kB")
    if size > LARGEST_PNG:
        raise PlotError(f"{path} is {size / 1e3:.0f} kB, over {LARGEST_PNG / 1e3:.0f} kB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots from run folders.")
    parser.add_argument("--stress", help="run folder of one stress run, with stress.raw")
    parser.add_argument("--sampler", help="run folder of one sampler run, with held_first.txt")
    parser.add_argument("--model", help="run folder of one model run, with codes.txt and transitions.txt")
    parser.add_argument("--name", action="append", default=[], metavar="PLOT=RUN",
                        help="the run's name for a plot's title (stress, sampler or model)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    args = parser.parse_args(argv)
    names = dict(entry.split("=", 1) for entry in args.name if "=" in entry)
    if not (args.stress or args.sampler or args.model):
        parser.error("give at least one of --stress, --sampler and --model")

    try:
        if args.stress:
            print(f"reading {args.stress}")
            data = stress_data(args.stress)
            title = "Oxide voltage of every switch device, both switches"
            if "stress" in names:
                title += f" ({names['stress']})"
            plot_oxide(data, title, os.path.join(args.out, "oxide_stress.png"))
        if args.sampler:
            print(f"reading {args.sampler}")
            record = sampler_record(args.sampler)
            figures = coherent_figures(record, SAMPLER_CYCLES)
            fractions, level = spectrum_dbfs(record, FULL_SCALE_V)
            title = "Sampler, held top-plate difference, 128 samples"
            if "sampler" in names:
                title += f" ({names['sampler']})"
            plot_spectrum(fractions, level, SAMPLER_CYCLES, title,
                          os.path.join(args.out, "sampler_spectrum.png"),
                          f"SFDR {figures['sfdr_db']:.1f} dB, SNDR {figures['sndr_db']:.1f} dB, no device noise")
        if args.model:
            print(f"reading {args.model}")
            worst, codes, levels, draws = model_data(args.model)
            suffix = f", {names['model']}" if "model" in names else ""
            fractions, level = spectrum_dbfs(codes, CODES / 2)
            plot_spectrum(fractions, level, MODEL_CYCLES,
                          f"Model, draw {worst['worst_sndr_draw']}, the lowest SNDR of {draws}{suffix}",
                          os.path.join(args.out, "model_spectrum.png"))
            dnl, inl = linearity(levels)
            plot_linearity(dnl, inl,
                           f"Model, draw {worst['worst_inl_draw']}, the largest INL, endpoint fit{suffix}",
                           os.path.join(args.out, "model_linearity.png"))
    except (OSError, MeasureError, PlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
