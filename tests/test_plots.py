import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

from benches.stress_post import PORTS, SIDES  # noqa: E402
from measure.oxide import mosfets  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

US = 1e-6


def test_one_wide_code_gives_known_dnl_and_inl():
    dnl, inl = plots.linearity([0.0, 1.0, 2.5, 3.0, 4.0])
    assert dnl == pytest.approx([0.0, 0.5, -0.5, 0.0])
    assert inl == pytest.approx([0.0, 0.0, 0.5, 0.0, 0.0])


def test_one_narrow_code_gives_the_opposite_signs():
    dnl, inl = plots.linearity([0.0, 1.0, 1.5, 3.0, 4.0])
    assert dnl == pytest.approx([0.0, -0.5, 0.5, 0.0])
    assert inl == pytest.approx([0.0, 0.0, -0.5, 0.0, 0.0])


def test_endpoint_line_removes_gain_and_offset():
    dnl, inl = plots.linearity(0.3 + 2.0e-3 * np.array([0.0, 1.0, 2.5, 3.0, 4.0]))
    assert dnl == pytest.approx([0.0, 0.5, -0.5, 0.0])
    assert inl == pytest.approx([0.0, 0.0, 0.5, 0.0, 0.0])


@pytest.mark.parametrize("levels", [[0.0, 1.0], [2.0, 1.0, 0.0], [0.0, float("nan"), 2.0]])
def test_bad_transitions_fail(levels):
    with pytest.raises(PlotError):
        plots.linearity(levels)


def test_half_scale_tone_reads_minus_six_dbfs():
    count = 128
    n = np.arange(count)
    record = 0.4 * np.sin(2 * math.pi * 57 * n / count + 0.3) + 0.4 * 1e-3 * np.sin(2 * math.pi * 14 * n / count)
    fractions, level = plots.spectrum_dbfs(record + 0.9, 0.8)
    assert fractions[57] == pytest.approx(57 / 128)
    assert level[57] == pytest.approx(-6.0206, abs=1e-3)
    assert level[14] == pytest.approx(-66.0206, abs=1e-3)
    assert level[0] == plots.FLOOR_DBFS
    assert level[3] == plots.FLOOR_DBFS


def test_bad_spectrum_records_fail():
    with pytest.raises(PlotError):
        plots.spectrum_dbfs([0.0] * 8, 0.8)
    with pytest.raises(PlotError):
        plots.spectrum_dbfs([0.0] * 31 + [float("inf")], 0.8)


def write_transitions(path, draws, skip=None, extra=""):
    with open(path, "w") as handle:
        for draw in draws:
            for k in range(1, plots.CODES):
                if (draw, k) != skip:
                    handle.write(f"{draw} {k} {-0.857 + k * 1.674e-3 + 1e-6 * draw:.9e}\n")
        handle.write(extra)
    return str(path)


def test_transitions_read_by_draw(tmp_path):
    levels = plots.read_transitions(write_transitions(tmp_path / "t.txt", [3, 8]))
    assert sorted(levels) == [3, 8]
    assert levels[8].size == 1023
    assert levels[8][0] == pytest.approx(-0.857 + 1.674e-3 + 8e-6)


@pytest.mark.parametrize("skip, extra", [((3, 500), ""), (None, "3 500 0.1\n"), (None, "3 1024 0.1\n"),
                                         (None, "3 five 0.1\n"), (None, "3 5\n")])
def test_incomplete_or_garbled_transitions_fail(tmp_path, skip, extra):
    path = write_transitions(tmp_path / "t.txt", [3, 8], skip, extra)
    with pytest.raises(PlotError):
        plots.read_transitions(path)


def test_codes_read_and_checked(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"1 {index} {code}\n" for index, code in enumerate([0, 5, 1023, 7])))
    assert plots.read_codes(str(path), samples=4)[1].tolist() == [0, 5, 1023, 7]
    for bad in ("1 3 1024\n", "1 3 7.5\n", "1 3 -1\n"):
        path.write_text("1 0 0\n1 1 5\n1 2 9\n" + bad)
        with pytest.raises(PlotError):
            plots.read_codes(str(path), samples=4)
    with pytest.raises(PlotError):
        plots.read_codes(str(tmp_path / "absent.txt"), samples=4)


def test_model_folder_needs_the_worst_draws_in_its_log(tmp_path):
    (tmp_path / "run.log").write_text("worst_sndr_draw = 2\n")
    with pytest.raises(PlotError):
        plots.model_data(str(tmp_path))


def test_model_folder_reads_a_command_log(tmp_path):
    (tmp_path / "command.log").write_text("sndr_db = 58.59\nworst_sndr_draw = 1\nworst_inl_draw = 0\n")
    (tmp_path / "codes.txt").write_text("".join(f"{draw} {index} 512\n" for draw in (0, 1) for index in range(4096)))
    levels = "".join(f"{draw} {k} {(k - 512) * 1.5625e-3:.9e}\n" for draw in (0, 1) for k in range(1, 1024))
    (tmp_path / "transitions.txt").write_text(levels)
    worst, codes, transitions, draws = plots.model_data(str(tmp_path))
    assert worst == {"worst_sndr_draw": 1, "worst_inl_draw": 0}
    assert draws == 2
    (tmp_path / "command.log").write_text("worst_sndr_draw = 1\nworst_sndr_draw = 0\nworst_inl_draw = 0\n")
    with pytest.raises(PlotError):
        plots.model_data(str(tmp_path))


def test_model_folder_without_log_fails(tmp_path):
    with pytest.raises(PlotError):
        plots.model_data(str(tmp_path))


STARTS = [k * US for k in range(1, 7)]
ENDS = [k * US + 0.2503 * US for k in range(1, 6)]


@pytest.mark.parametrize("peak, start, edges", [
    (6.000445 * US, 4.95 * US, [5 * US, 5.2503 * US, 6 * US]),
    (1.2512 * US, 0.95 * US, [1 * US, 1.2503 * US, 2 * US]),
    (3.7 * US, 2.95 * US, [3 * US, 3.2503 * US, 4 * US]),
])
def test_window_holds_a_whole_period_and_the_peak(peak, start, edges):
    time = np.linspace(0, 6.2 * US, 1000)
    window, found = plots.oxide_window(time, STARTS, ENDS, peak)
    assert window[0] == pytest.approx(start)
    assert window[0] <= peak <= window[1]
    assert found == pytest.approx(edges)


def test_peak_at_power_up_leaves_the_first_period():
    time = np.linspace(0, 6.2 * US, 1000)
    window, found = plots.oxide_window(time, STARTS, ENDS, 0.5 * US)
    assert window[0] == pytest.approx(0.95 * US)
    assert found == pytest.approx([1 * US, 1.2503 * US, 2 * US])


def test_record_without_a_whole_track_fails():
    time = np.linspace(0, 1.2 * US, 100)
    with pytest.raises(PlotError):
        plots.oxide_window(time, [1 * US], [], 1.1 * US)


def switch_columns(devices, count=5):
    """Every net of both switches at 0 V, VDDA at 1.8 V."""
    columns = {"time": np.linspace(0, 4e-9, count)}
    nets = {net for _, terminals in devices for net in terminals.values()} | set(PORTS)
    for side in SIDES:
        for net in nets - {"vss"}:
            key = PORTS.get(net, "xadc.xswitch{side}." + net).format(side=side)
            columns[key] = np.zeros(count)
    columns["vdda"] = np.full(count, 1.8)
    return columns


def test_envelope_and_peak_of_a_planted_gate_step():
    with open(plots.SWITCH) as handle:
        devices = mosfets(handle.read(), "bootstrap_switch")
    columns = switch_columns(devices)
    columns["xadc.xswitchn.gate"] = np.array([1.2, 1.2, 2.0, 1.2, 1.2])
    envelopes, peak = plots.oxide_envelopes(columns, devices)
    # the cascode holds VDDA against ground, the main switch's gate the planted step
    assert envelopes["source"].tolist() == pytest.approx([1.8, 1.8, 2.0, 1.8, 1.8])
    assert envelopes["drain"].tolist() == pytest.approx([1.8, 1.8, 2.0, 1.8, 1.8])
    assert peak[0] == pytest.approx(2.0)
    assert peak[1] == pytest.approx(2e-9)
    assert (peak[2], peak[3]) == ("n xmain", "drain")


def test_envelope_of_a_missing_net_fails():
    with open(plots.SWITCH) as handle:
        devices = mosfets(handle.read(), "bootstrap_switch")
    columns = switch_columns(devices)
    del columns["xadc.xswitchp.plate_top"]
    with pytest.raises(MeasureError):
        plots.oxide_envelopes(columns, devices)
