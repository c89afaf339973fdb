"""Oxide stress of both sampling switches from the stress run"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.oxide import (crossings, drain_source_voltages, mosfets, oxide_voltages,  # noqa: E402
                           read_raw, worst)
from measure.spectrum import MeasureError  # noqa: E402

SWITCH = os.path.join("circuit", "bootstrap_switch.sp")
DAC = os.path.join("circuit", "cdac.sp")
SIDES = ("p", "n")
PORTS = {"vin": "vin{side}", "vout": "xadc.top{side}", "phis": "xadc.phis",
         "phisb": "xadc.phisb", "vdd": "vdda"}
DAC_PORTS = {"top": "xadc.top{side}", "hold": "xadc.dac_hold", "vref": "vref"}
TRACK_WINDOW = 200e-9
HOLD_WINDOW = 30e-9
OVERSHOOT_WINDOW = 1e-9
TRACKED_BEFORE = 0.3e-9


def net_voltage(columns, net, side):
    """Waveform of a switch net on one side of the converter."""
    if net == "vss":
        return np.zeros_like(columns["time"])
    key = PORTS.get(net, "xadc.xswitch{side}." + net).format(side=side)
    if key not in columns:
        raise MeasureError(f"net {net} of the {side} switch ({key}) is not in the record")
    return columns[key]


def dac_net_voltage(columns, net, side):
    """Waveform of a DAC net on one side of the converter."""
    if net == "vss":
        return np.zeros_like(columns["time"])
    if net.startswith("bn") and net[2:].isdigit():
        key = f"xadc.bn{side}{net[2:]}"
    else:
        key = DAC_PORTS.get(net, "xadc.xdac{side}." + net).format(side=side)
    if key not in columns:
        raise MeasureError(f"net {net} of the {side} DAC ({key}) is not in the record")
    return columns[key]


def drain_source_peak(columns, switch_devices, dac_devices):
    """Largest drain-to-source voltage of every switch and DAC device over the run."""
    stresses = []
    for side in SIDES:
        for name, terminal, drain, source, waveform in drain_source_voltages(
                switch_devices, lambda net: net_voltage(columns, net, side)):
            stresses.append((f"{side} switch {name}", terminal, drain, source, waveform))
        for name, terminal, drain, source, waveform in drain_source_voltages(
                dac_devices, lambda net: dac_net_voltage(columns, net, side)):
            stresses.append((f"{side} dac {name}", terminal, drain, source, waveform))
    return worst(stresses, columns["time"])


def switch_figures(columns, devices):
    """Oxide peaks over the run and at each edge, and the gate's overshoot at sampling."""
    time = columns["time"]
    stresses = []
    for side in SIDES:
        for name, terminal, gate, other, waveform in oxide_voltages(
                devices, lambda net: net_voltage(columns, net, side)):
            stresses.append((f"{side} {name}", terminal, gate, other, waveform))

    # tracking phases from phis
    phis = net_voltage(columns, "phis", "p")
    level = net_voltage(columns, "vdd", "p").max() / 2
    starts = crossings(time, phis, level, rising=True)
    ends = crossings(time, phis, level, rising=False)
    if len(starts) < 2 or len(ends) < 2:
        raise MeasureError("the record holds fewer than two tracking phases")

    figures = {"peak": worst(stresses, time)}
    figures["track_start"] = max(worst(stresses, time, edge, edge + TRACK_WINDOW) for edge in starts)
    figures["track_end"] = max(worst(stresses, time, edge, edge + HOLD_WINDOW) for edge in ends)

    # gate above its tracked value after each sampling edge
    overshoot = -np.inf
    for side in SIDES:
        gate = net_voltage(columns, "gate", side)
        for edge in ends:
            tracked = np.interp(edge - TRACKED_BEFORE, time, gate)
            window = (time >= edge) & (time <= edge + OVERSHOOT_WINDOW)
            if not window.any():
                raise MeasureError(f"no time point within 1 ns after the sampling edge at {edge:.4g} s")
            overshoot = max(overshoot, gate[window].max() - tracked)
    figures["gate_overshoot"] = float(overshoot)
    return figures


def describe(peak):
    value, at, device, terminal, gate, other = peak
    return f"{device} gate ({gate}) to {terminal} ({other}), {value:.4f} V at {at * 1e9:.3f} ns"


def describe_drain_source(peak):
    value, at, device, _, drain, source = peak
    return f"{device} drain ({drain}) to source ({source}), {value:.4f} V at {at * 1e9:.3f} ns"


def step_check_wanted():
    for key in ("SIGNOFF_STEPCHECK", "SIGNOFF_stepcheck"):
        if key in os.environ:
            return float(os.environ[key]) != 0
    return False


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(SWITCH) as handle:
            devices = mosfets(handle.read(), "bootstrap_switch")
        with open(DAC) as handle:
            dac_devices = mosfets(handle.read(), "cdac")
        columns = read_raw(os.path.join(folder, "stress.raw"))
        figures = switch_figures(columns, devices)
        vds = drain_source_peak(columns, devices, dac_devices)
        half_path = os.path.join(folder, "stress_half.raw")
        half = None
        if step_check_wanted() or os.path.exists(half_path):
            half = switch_figures(read_raw(half_path), devices)
    except (MeasureError, OSError) as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    # figures
    print(f"switch devices checked: {len(devices)} on each side")
    print(f"peak_v = {figures['peak'][0]:.5f}")
    print(f"peak set by {describe(figures['peak'])}")
    print(f"peak_track_start_v = {figures['track_start'][0]:.5f}")
    print(f"peak_track_end_v = {figures['track_end'][0]:.5f}")
    print(f"end of track set by {describe(figures['track_end'])}")
    print(f"gate_overshoot_mv = {figures['gate_overshoot'] * 1e3:.2f}")
    print(f"dac devices checked for drain to source: {len(dac_devices)} on each side")
    print(f"peak_vds_v = {vds[0]:.5f}")
    print(f"drain to source peak set by {describe_drain_source(vds)}")
    if half is not None:
        print(f"peak_half_step_v = {half['peak'][0]:.5f}")
        print(f"peak at half step set by {describe(half['peak'])}")
        print(f"step_difference_mv = {abs(figures['peak'][0] - half['peak'][0]) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
