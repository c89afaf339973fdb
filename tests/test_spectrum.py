import math

import numpy as np
import pytest

from measure.spectrum import MeasureError, coherent_figures, main, read_record

COUNT = 128
CYCLES = 57


def tone(bin_number, amplitude, count=COUNT, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * math.pi * bin_number * n / count + phase)


def dbc(level_db):
    return 10 ** (level_db / 20)


def test_single_spur_sets_sfdr_and_sndr():
    record = tone(CYCLES, 0.75) + tone(3, 0.75 * dbc(-60))
    figures = coherent_figures(record, CYCLES)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["spur_bin"] == 3
    assert figures["amplitude"] == pytest.approx(0.75, rel=1e-9)


def test_larger_of_two_spurs_wins_in_both_orders():
    first = tone(CYCLES, 0.75) + tone(5, 0.75 * dbc(-70)) + tone(40, 0.75 * dbc(-64))
    second = tone(CYCLES, 0.75) + tone(5, 0.75 * dbc(-64)) + tone(40, 0.75 * dbc(-70))
    assert coherent_figures(first, CYCLES)["sfdr_db"] == pytest.approx(64.0, abs=0.01)
    assert coherent_figures(first, CYCLES)["spur_bin"] == 40
    assert coherent_figures(second, CYCLES)["sfdr_db"] == pytest.approx(64.0, abs=0.01)
    assert coherent_figures(second, CYCLES)["spur_bin"] == 5
    both = 10 * math.log10(1 / (10 ** -7 + 10 ** -6.4))
    assert coherent_figures(first, CYCLES)["sndr_db"] == pytest.approx(both, abs=0.01)


def test_folded_second_harmonic_counts_in_thd():
    # 2 x 57 = 114 folds to bin 14 in a 128-point record
    record = tone(CYCLES, 0.75) + tone(14, 0.75 * dbc(-66))
    figures = coherent_figures(record, CYCLES)
    assert figures["thd_db"] == pytest.approx(-66.0, abs=0.01)
    assert figures["spur_bin"] == 14


def test_wrong_bin_is_not_the_signal():
    record = tone(CYCLES, 0.75) + tone(3, 0.75 * dbc(-60))
    assert coherent_figures(record, 3)["sfdr_db"] < -50


def test_white_noise_gives_expected_sndr():
    generator = np.random.default_rng(7)
    count = 4096
    sigma = 0.75 / math.sqrt(2) * dbc(-57)
    record = tone(1825, 0.75, count) + generator.normal(0, sigma, count)
    assert coherent_figures(record, 1825)["sndr_db"] == pytest.approx(57.0, abs=0.3)


def test_gain_does_not_change_figures_but_spur_size_does():
    record = tone(CYCLES, 0.75) + tone(3, 0.75 * dbc(-60))
    doubled_spur = tone(CYCLES, 0.75) + tone(3, 2 * 0.75 * dbc(-60))
    assert coherent_figures(2 * record, CYCLES)["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert coherent_figures(doubled_spur, CYCLES)["sfdr_db"] == pytest.approx(60.0 - 6.02, abs=0.01)


@pytest.mark.parametrize("record", [
    [0.0] * 8,
    list(tone(CYCLES, 0.75)[:-1]) + [float("nan")],
    np.zeros((2, 64)),
])
def test_bad_records_fail(record):
    with pytest.raises(MeasureError):
        coherent_figures(record, CYCLES)


def test_non_coherent_bin_fails():
    with pytest.raises(MeasureError):
        coherent_figures(tone(CYCLES, 0.75), 64)
    with pytest.raises(MeasureError):
        coherent_figures(tone(CYCLES, 0.75), 0)


def test_files_missing_or_garbled_fail(tmp_path, capsys):
    good = tmp_path / "good.txt"
    good.write_text("\n".join(f"{i} {value}" for i, value in enumerate(tone(CYCLES, 0.75))))
    assert len(read_record(good)) == COUNT
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1 volts\n")
    assert main(["spectrum", str(garbled), "57"]) == 1
    assert main(["spectrum", str(tmp_path / "absent.txt"), "57"]) == 1
    assert main(["spectrum", str(good), "57"]) == 0
    assert "sfdr_db = " in capsys.readouterr().out


def test_repeated_pattern_needs_its_flag_and_keeps_noise():
    # 32 periods of the 57-in-128 pattern, as the model's record
    count = 4096
    cycles = 57 * 32
    rng = np.random.default_rng(7)
    noise = 0.75 / math.sqrt(2) * dbc(-55)
    record = tone(cycles, 0.75, count) + rng.normal(0.0, noise, count)
    with pytest.raises(MeasureError):
        coherent_figures(record, cycles)
    figures = coherent_figures(record, cycles, repeated=True)
    assert figures["sndr_db"] == pytest.approx(55.0, abs=0.3)
    spur = tone(3 * 32, 0.75 * dbc(-70), count)
    figures = coherent_figures(tone(cycles, 0.75, count) + spur, cycles, repeated=True)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["spur_bin"] == 96


def test_repeated_pattern_too_short_fails():
    with pytest.raises(MeasureError):
        coherent_figures(tone(128, 0.75, 1024), 128, repeated=True)


def test_draw_reader(tmp_path):
    from measure.spectrum import read_draws
    path = tmp_path / "codes.txt"
    path.write_text("0 0 512\n0 1 700\n1 0 3\n1 1 1023\n")
    assert read_draws(path, 2) == {0: [512, 700], 1: [3, 1023]}
    path.write_text("0 0 512\n0 2 700\n")
    with pytest.raises(MeasureError):
        read_draws(path, 2)
    path.write_text("0 0 512\n0 1 7.5\n")
    with pytest.raises(MeasureError):
        read_draws(path, 2)
    path.write_text("0 0 512\n0 1 700\n1 0 3\n")
    with pytest.raises(MeasureError):
        read_draws(path, 2)
