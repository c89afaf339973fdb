import os
import re
import subprocess
import sys

import numpy as np
import pytest

from benches.stress_post import PORTS, SIDES, drain_source_peak, switch_figures
from measure.oxide import crossings, drain_source_voltages, mosfets, oxide_voltages, read_raw, worst
from measure.spectrum import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_raw(path, columns):
    """Write an ngspice binary raw file of one real plot."""
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        label = name if name == "time" else f"v({name})"
        header.append(f"\t{index}\t{label}\t{kind}")
    table = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(table.tobytes())
    return str(path)


def test_raw_file_reads_back(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": [0.0, 1e-9, 2e-9], "x.gate": [0.0, 1.5, 3.0]})
    columns = read_raw(path)
    assert columns["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert columns["x.gate"].tolist() == [0.0, 1.5, 3.0]


def test_truncated_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": [0.0, 1e-9, 2e-9], "gate": [0.0, 1.5, 3.0]})
    content = open(path, "rb").read()
    open(path, "wb").write(content[:-8])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(str(tmp_path / "none.raw"))


def test_raw_file_with_time_going_back_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": [0.0, 2e-9, 1e-9], "gate": [0.0, 1.5, 3.0]})
    with pytest.raises(MeasureError):
        read_raw(path)


NETLIST = """* test
.subckt other a b
xn1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt cell in out g vdd vss
xn out g in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ a comment
xp out g
+ vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cell
"""


def test_mosfets_of_one_subcircuit_with_continuation_lines():
    devices = mosfets(NETLIST, "cell")
    assert devices == [("xn", {"drain": "out", "gate": "g", "source": "in", "bulk": "vss"}),
                       ("xp", {"drain": "out", "gate": "g", "source": "vdd", "bulk": "vdd"})]


def test_subcircuit_without_mosfets_fails():
    with pytest.raises(MeasureError):
        mosfets(NETLIST, "absent")


def test_worst_oxide_voltage_in_both_orders():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    nets = {"a": np.array([0.0, 1.9, 0.0, 0.0]), "b": np.array([0.0, 0.0, -1.95, 0.0]),
            "zero": np.zeros(4)}
    first = [("x1", {"drain": "zero", "gate": "a", "source": "zero", "bulk": "zero"}),
             ("x2", {"drain": "zero", "gate": "b", "source": "zero", "bulk": "zero"})]
    for devices in (first, first[::-1]):
        value, at, name, terminal, gate, other = worst(oxide_voltages(devices, nets.get), time)
        assert (value, at, name, gate) == (1.95, 2.0, "x2", "b")
    # a window that leaves out the larger peak
    assert worst(oxide_voltages(first, nets.get), time, 0.5, 1.5)[:3] == (1.9, 1.0, "x1")


def test_gate_to_drain_sign_does_not_matter():
    time = np.array([0.0, 1.0])
    nets = {"g": np.array([0.0, -0.1]), "d": np.array([1.8, 1.85]), "z": np.zeros(2)}
    device = [("x", {"drain": "d", "gate": "g", "source": "z", "bulk": "z"})]
    value, at, _, terminal, _, _ = worst(oxide_voltages(device, nets.get), time)
    assert (round(value, 6), at, terminal) == (1.95, 1.0, "drain")


def test_drain_source_voltage_in_both_orders_and_without_mos_capacitors():
    time = np.array([0.0, 1.0, 2.0])
    nets = {"d1": np.array([0.0, 1.9, 0.0]), "d2": np.array([0.0, 0.0, -1.96]), "z": np.zeros(3),
            "c": np.array([5.0, 5.0, 5.0])}
    devices = [("x1", {"drain": "d1", "gate": "z", "source": "z", "bulk": "z"}),
               ("x2", {"drain": "z", "gate": "z", "source": "d2", "bulk": "z"}),
               ("xcap", {"drain": "c", "gate": "z", "source": "c", "bulk": "c"})]
    for order in (devices, devices[::-1]):
        stresses = drain_source_voltages(order, nets.get)
        assert sorted(entry[0] for entry in stresses) == ["x1", "x2"]
        value, at, name, _, drain, source = worst(stresses, time)
        assert (round(value, 6), at, name, drain, source) == (1.96, 2.0, "x2", "z", "d2")


def test_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, wave, 0.25, rising=True) == [0.25, 2.25]
    assert crossings(time, wave, 0.25, rising=False) == [1.75]


def switch_devices():
    with open(os.path.join(ROOT, "circuit", "bootstrap_switch.sp")) as handle:
        return handle.read()


def recorded_vectors():
    """Vectors that the stress deck writes to stress.raw."""
    with open(os.path.join(ROOT, "benches", "stress.sp")) as handle:
        text = handle.read().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("write stress.raw"))
    return set(line.split()[2:])


def test_every_switch_mosfet_is_parsed():
    text = switch_devices()
    count = len(re.findall(r"^x\w+ .*sky130_fd_pr__[np]fet_", text, re.MULTILINE))
    assert len(mosfets(text, "bootstrap_switch")) == count > 10


def test_every_switch_mosfet_net_is_recorded_by_the_stress_deck():
    recorded = recorded_vectors()
    missing = []
    for name, nets in mosfets(switch_devices(), "bootstrap_switch"):
        for net in nets.values():
            if net == "vss":
                continue
            for side in SIDES:
                key = PORTS.get(net, "xadc.xswitch{side}." + net).format(side=side)
                if key not in recorded:
                    missing.append(f"{name} {net} ({key})")
    assert not missing, f"nets not recorded by the stress deck: {missing}"


def synthetic_run(pass_gate_peak):
    """Two tracking phases; pass_gate of the n switch rises above VDD while its gate is low."""
    time = np.linspace(0.0, 4e-6, 4001)
    phis = np.where(((time > 1e-6) & (time < 1.25e-6)) | ((time > 2e-6) & (time < 2.25e-6)), 1.8, 0.0)
    columns = {"time": time, "vdda": np.full(time.size, 1.8), "xadc.phis": phis, "xadc.phisb": 1.8 - phis}
    for side in SIDES:
        columns[f"vin{side}"] = np.full(time.size, 0.9)
        columns[f"xadc.top{side}"] = np.full(time.size, 0.9)
        for net in ("gate", "plate_top", "plate_bottom", "pass_gate", "discharge", "late_n", "phisb_late"):
            columns[f"xadc.xswitch{side}.{net}"] = np.zeros(time.size)
    columns["xadc.xswitchn.pass_gate"][3000] = pass_gate_peak
    columns["vref"] = np.full(time.size, 1.2)
    columns["xadc.dac_hold"] = np.zeros(time.size)
    for side in SIDES:
        for bit in range(9):
            columns[f"xadc.bn{side}{bit}"] = np.full(time.size, 1.8)
            columns[f"xadc.xdac{side}.bottom{bit}"] = np.zeros(time.size)
            columns[f"xadc.xdac{side}.strong{bit}"] = np.zeros(time.size)
    return columns


def dac_devices():
    with open(os.path.join(ROOT, "circuit", "cdac.sp")) as handle:
        return mosfets(handle.read(), "cdac")


def test_switch_figures_find_a_planted_peak():
    devices = mosfets(switch_devices(), "bootstrap_switch")
    figures = switch_figures(synthetic_run(1.95), devices)
    value, at, device, _, _, other = figures["peak"]
    assert value == pytest.approx(1.95) and at == pytest.approx(3e-6)
    assert device.startswith("n ") and "pass_gate" in (figures["peak"][4], other)
    # outside both edge windows, so the edge figures stay below it
    assert figures["track_start"][0] < 1.95 and figures["track_end"][0] < 1.95


def test_drain_source_peak_finds_a_switch_device_and_a_dac_device():
    columns = synthetic_run(1.0)
    # the n cascode's drain (the gate) 2.04 V above its source (discharge)
    columns["xadc.xswitchn.gate"][1500] = 2.04
    value, at, device, _, drain, source = drain_source_peak(columns, mosfets(switch_devices(), "bootstrap_switch"),
                                                            dac_devices())
    assert round(value, 6) == 2.04 and at == pytest.approx(1.5e-6)
    assert device.startswith("n switch ") and "gate" in (drain, source)
    # a DAC plate of the p side kicked below ground puts VREF plus the kick across its pull-up
    columns["xadc.xdacp.bottom8"][2500] = -0.8
    value, at, device, _, drain, source = drain_source_peak(columns, mosfets(switch_devices(), "bootstrap_switch"),
                                                            dac_devices())
    assert round(value, 6) == 2.04 and device.startswith("n switch ")
    columns["xadc.xswitchn.gate"][1500] = 0.0
    value, at, device, _, drain, source = drain_source_peak(columns, mosfets(switch_devices(), "bootstrap_switch"),
                                                            dac_devices())
    assert (round(value, 6), device, drain, source) == (2.0, "p dac xpull_up8", "bottom8", "vref")


def test_drain_source_peak_without_a_dac_net_fails():
    columns = synthetic_run(1.0)
    del columns["xadc.xdacn.strong3"]
    with pytest.raises(MeasureError):
        drain_source_peak(columns, mosfets(switch_devices(), "bootstrap_switch"), dac_devices())


def test_switch_figures_without_a_net_fail():
    columns = synthetic_run(1.0)
    del columns["xadc.xswitchp.discharge"]
    with pytest.raises(MeasureError):
        switch_figures(columns, mosfets(switch_devices(), "bootstrap_switch"))


def test_stress_post_without_its_record_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stress_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "peak_v" not in result.stdout


def test_stress_post_prints_the_peak(tmp_path):
    write_raw(tmp_path / "stress.raw", synthetic_run(1.95))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stress_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "peak_v = 1.95000" in result.stdout
    assert "step_difference_mv" not in result.stdout
    # pass_gate 1.95 V above its kick device's grounded source
    assert "peak_vds_v = 1.95000" in result.stdout


def test_stress_post_with_step_check_needs_the_half_step_record(tmp_path):
    write_raw(tmp_path / "stress.raw", synthetic_run(1.95))
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_STEPCHECK": "1"}
    script = os.path.join(ROOT, "benches", "stress_post.py")
    result = subprocess.run([sys.executable, script], env=env, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    write_raw(tmp_path / "stress_half.raw", synthetic_run(1.96))
    result = subprocess.run([sys.executable, script], env=env, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "step_difference_mv = 10.000" in result.stdout
