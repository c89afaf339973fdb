import json
import os

import pytest

from benches import crossings_table, distribution
from benches.distribution import RunError, read_figures

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNER = "tt_27C_1v80"


def case_log(**values):
    """The comparator case log with some figures replaced."""
    with open(os.path.join(CASES, "comparator_run.log")) as handle:
        lines = handle.read().splitlines()
    for name, value in values.items():
        lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in lines]
    return "\n".join(lines) + "\n"


def sample_runs(root, offsets, corner=CORNER, bench="comparator"):
    folder = root / "spec" / bench
    for index, offset in enumerate(offsets, 1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(case_log(offset_0v9_mv=offset))
    return folder


def summarise(tmp_path, folder, samples, names="offset_0v9_mv"):
    out = tmp_path / "summary.json"
    status = distribution.main(["--corner", CORNER, "--samples", str(samples), "--out", str(out),
                                "--bench", str(folder), names])
    return status, out


def test_case_log_gives_echo_figures_only(tmp_path):
    (tmp_path / "run.log").write_text(case_log())
    figures = read_figures(str(tmp_path))
    assert figures["offset_0v9_mv"] == 2.16323
    assert figures["kick_diff_0v9_lsb"] == 0.00252569
    assert figures["kick_cm_1v35_mv"] == -2.0125
    assert "p0" not in figures and "current_low" not in figures and "level" not in figures


def test_known_distribution(tmp_path):
    folder = sample_runs(tmp_path, [1.0, 2.0, 3.0, 6.0])
    status, out = summarise(tmp_path, folder, 4)
    assert status == 0
    entry = json.loads(out.read_text())["figures"]["comparator.offset_0v9_mv"]
    assert entry["mean"] == pytest.approx(3.0)
    assert entry["sigma"] == pytest.approx(2.160247, rel=1e-6)
    assert (entry["min"], entry["max"]) == (1.0, 6.0)
    assert (entry["worst"], entry["worst_sample"]) == (6.0, 4)


@pytest.mark.parametrize("values, worst, sample", [
    ([1.5, -4.0, 2.0], -4.0, 2),
    ([-1.5, 4.0, -2.0], 4.0, 2),
    ([-4.0, 1.5, 2.0], -4.0, 1),
    ([2.0, 1.5, -4.0], -4.0, 3),
])
def test_worst_is_the_largest_magnitude_in_any_order(values, worst, sample):
    entry = distribution.distribution(values)
    assert (entry["worst"], entry["worst_sample"]) == (worst, sample)


def test_negative_mean_keeps_its_sign():
    entry = distribution.distribution([-2.0, -4.0])
    assert entry["mean"] == pytest.approx(-3.0)
    assert entry["sigma"] == pytest.approx(2 ** 0.5)


def test_missing_sample_fails(tmp_path):
    folder = sample_runs(tmp_path, [1.0, 2.0, 3.0])
    status, out = summarise(tmp_path, folder, 4)
    assert status == 1
    assert not out.exists()


def test_unexpected_sample_fails(tmp_path):
    folder = sample_runs(tmp_path, [1.0, 2.0, 3.0])
    status, _ = summarise(tmp_path, folder, 2)
    assert status == 1


def test_missing_figure_fails(tmp_path):
    folder = sample_runs(tmp_path, [1.0, 2.0])
    status, out = summarise(tmp_path, folder, 2, names="offset_0v9_mv,offset_2v0_mv")
    assert status == 1
    assert not out.exists()


@pytest.mark.parametrize("garbled", ["nan", "1.2.3", "-", "inf"])
def test_garbled_figure_fails(tmp_path, garbled):
    folder = sample_runs(tmp_path, [1.0, garbled])
    status, out = summarise(tmp_path, folder, 2)
    assert status == 1
    assert not out.exists()


def test_figure_printed_twice_with_different_values_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text(case_log() + "offset_0v9_mv = 7\n")
    with pytest.raises(RunError):
        read_figures(str(run))


def test_run_without_its_log_fails(tmp_path):
    folder = sample_runs(tmp_path, [1.0, 2.0])
    os.remove(folder / f"{CORNER}_sample_2" / "run.log")
    status, _ = summarise(tmp_path, folder, 2)
    assert status == 1


def test_post_script_figures_are_read(tmp_path):
    folder = sample_runs(tmp_path, [1.0, 2.0], bench="converter")
    for index, error in ((1, 0.25), (2, 0.75)):
        (folder / f"{CORNER}_sample_{index}" / "post.log").write_text(
            f"reading 16 conversions\nconversion 1: level 0, code 93\ncode_error_lsb = {error}\n")
    status, out = summarise(tmp_path, folder, 2, names="code_error_lsb")
    assert status == 0
    entry = json.loads(out.read_text())["figures"]["converter.code_error_lsb"]
    assert entry["mean"] == pytest.approx(0.5)
    assert (entry["worst"], entry["worst_sample"]) == (0.75, 2)


def crossing_runs(root, corners):
    folder = root / "spec" / "stress"
    for corner in corners:
        for suffix in ("_temp_-40", "_temp_85"):
            run = folder / f"{corner}{suffix}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"peak_v = {1.8 if '-40' in suffix else 1.79}\n")
    sample = folder / f"{corners[0]}_sample_1"
    sample.mkdir()
    (sample / "run.log").write_text("nothing\n")
    return root / "spec"


def test_crossings_read_every_temperature(tmp_path):
    spec = crossing_runs(tmp_path, ["ss_85C_1v71", "ff_n40C_1v89"])
    out = tmp_path / "crossings.json"
    status = crossings_table.main(["--spec", str(spec), "--corners", "ss_85C_1v71,ff_n40C_1v89",
                                   "--out", str(out), "--bench", "stress", "peak_v"])
    assert status == 0
    runs = json.loads(out.read_text())["runs"]["stress"]
    assert sorted(runs) == ["ff_n40C_1v89_temp_-40", "ff_n40C_1v89_temp_85",
                            "ss_85C_1v71_temp_-40", "ss_85C_1v71_temp_85"]
    assert runs["ss_85C_1v71_temp_-40"]["peak_v"] == 1.8


def test_crossings_missing_corner_fails(tmp_path):
    spec = crossing_runs(tmp_path, ["ss_85C_1v71"])
    status = crossings_table.main(["--spec", str(spec), "--corners", "ss_85C_1v71,ff_n40C_1v89",
                                   "--out", str(tmp_path / "out.json"), "--bench", "stress", "peak_v"])
    assert status == 1


def test_crossings_missing_figure_fails(tmp_path):
    spec = crossing_runs(tmp_path, ["ss_85C_1v71"])
    out = tmp_path / "out.json"
    status = crossings_table.main(["--spec", str(spec), "--corners", "ss_85C_1v71",
                                   "--out", str(out), "--bench", "stress", "peak_v,release_dip_v"])
    assert status == 1
    assert not out.exists()
