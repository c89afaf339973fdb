"""Tests of the DNL and INL measurement"""

import pytest

from measure.linearity import linearity, read_transitions, worst
from measure.spectrum import MeasureError

LSB = 1.5625e-3


def ideal():
    return [(k - 512) * LSB for k in range(1, 1024)]


def widen(levels, code, extra):
    """Make code wider by extra LSB, moving every level above it."""
    return [level + (extra * LSB if k > code else 0.0) for k, level in enumerate(levels, 1)]


def test_ideal_levels_have_no_error():
    dnl, inl = linearity(ideal())
    assert max(abs(e) for e in dnl) < 1e-9
    assert max(abs(e) for e in inl) < 1e-9
    assert len(dnl) == 1022 and len(inl) == 1023


def test_wide_code_gives_its_own_dnl():
    # Code 300 lies between levels 300 and 301, so its DNL is dnl[299].
    dnl, inl = linearity(widen(ideal(), 300, 0.5))
    value, index = worst(dnl)
    assert index == 299
    assert value == pytest.approx(1.5 / (1022.5 / 1022) - 1.0, abs=1e-9)
    # The endpoint fit spreads the step: the INL peaks at about 0.5 * 722/1022.
    inl_value, inl_index = worst(inl)
    assert inl_index == 300
    assert inl_value == pytest.approx(-0.5 * 300 / 1022 * (1022 / 1022.5) + 0.5 * (1022 / 1022.5), abs=2e-3)


def test_narrow_code_has_negative_dnl():
    dnl, _ = linearity(widen(ideal(), 700, -0.3))
    value, index = worst(dnl)
    assert index == 699
    assert value == pytest.approx(0.7 / (1021.7 / 1022) - 1.0, abs=1e-9)


def test_worst_is_the_same_in_either_order():
    first = widen(widen(ideal(), 100, 0.3), 800, -0.4)
    second = widen(widen(ideal(), 100, -0.4), 800, 0.3)
    value_first, index_first = worst(linearity(first)[0])
    value_second, index_second = worst(linearity(second)[0])
    assert (index_first, index_second) == (799, 99)
    assert value_first == pytest.approx(value_second, abs=1e-9)
    assert value_first < -0.39


def test_missing_code_reads_minus_one():
    levels = ideal()
    levels[399] = levels[400] + 0.2 * LSB
    dnl, _ = linearity(levels)
    assert dnl[399] == pytest.approx(-1.0, abs=1e-9)


def test_inverted_transfer_fails():
    with pytest.raises(MeasureError):
        linearity(list(reversed(ideal())))


def test_wrong_count_and_nan_fail():
    with pytest.raises(MeasureError):
        linearity(ideal()[:-1])
    levels = ideal()
    levels[10] = float("nan")
    with pytest.raises(MeasureError):
        linearity(levels)


def test_reader(tmp_path):
    path = tmp_path / "transitions.txt"
    lines = [f"{draw} {k} {level:.9e}" for draw in (0, 1) for k, level in enumerate(ideal(), 1)]
    path.write_text("\n".join(lines) + "\n")
    draws = read_transitions(path)
    assert sorted(draws) == [0, 1]
    assert draws[1][511] == pytest.approx(0.0)


def test_reader_rejects_garbled_and_short_files(tmp_path):
    path = tmp_path / "transitions.txt"
    path.write_text("0 1 -0.79\n0 2 x\n")
    with pytest.raises(MeasureError):
        read_transitions(path)
    path.write_text("0 1 -0.79\n0 3 -0.78\n")
    with pytest.raises(MeasureError):
        read_transitions(path)
    path.write_text("0 1 -0.79\n")
    with pytest.raises(MeasureError):
        read_transitions(path)
    path.write_text("")
    with pytest.raises(MeasureError):
        read_transitions(path)
