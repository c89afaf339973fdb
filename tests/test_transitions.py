"""Tests of the transition levels, code widths and DNL about mid-scale"""

import math
import os
import subprocess
import sys

import pytest

from benches.transition import search_deck
from measure.spectrum import MeasureError
from benches.transition import evaluate, parameters
from measure.transitions import (brackets, gain_lsb, history_codes, model_lsb, msb_figures, msb_history,
                                 read_conversions, read_model_levels, transition_levels)

LSB = 1.67e-3
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def levels(t511, t512, t513):
    return {511: t511 * LSB, 512: t512 * LSB, 513: t513 * LSB}


def record(code, role, level_uv=0.0, k=None, side=None):
    """One conversion record line as the transition deck prints it."""
    tail = f"search {k} {side}" if role == "search" else role
    return f"code {code}, {tail}", level_uv


def log(*entries):
    lines = []
    for number, (body, level_uv) in enumerate(entries):
        lines.append(f"conversion {number}: level {level_uv:g} uV, {body}")
    return "\n".join(lines) + "\n"


# widths and DNL

def test_wide_511_and_narrow_512():
    widths, dnl, hysteresis = msb_figures({"below": levels(-1.0, 0.4, 1.1)}, LSB)
    assert widths["below"][511] == pytest.approx(1.4)
    assert widths["below"][512] == pytest.approx(0.7)
    assert dnl == pytest.approx(0.4)
    assert hysteresis == 0.0


def test_worst_is_the_same_with_the_codes_swapped():
    _, first, _ = msb_figures({"below": levels(-1.0, 0.4, 1.1)}, LSB)
    _, second, _ = msb_figures({"below": levels(-1.0, -0.3, 1.1)}, LSB)
    assert first == pytest.approx(0.4)
    assert second == pytest.approx(0.4)


def test_narrow_code_keeps_its_sign():
    widths, dnl, _ = msb_figures({"below": levels(-1.0, -0.45, 0.75)}, LSB)
    assert widths["below"][511] == pytest.approx(0.55)
    assert dnl == pytest.approx(-0.45)


def test_half_the_lsb_doubles_the_widths():
    widths, _, _ = msb_figures({"below": levels(-1.0, 0.0, 1.0)}, LSB / 2)
    assert widths["below"][511] == pytest.approx(2.0)
    assert widths["below"][512] == pytest.approx(2.0)


def test_worst_dnl_over_both_approaches_in_either_order():
    calm = levels(-1.0, 0.0, 1.0)
    wide = levels(-1.0, 0.3, 1.0)
    for order in (("below", "above"), ("above", "below")):
        given = dict(zip(order, (calm, wide)))
        _, dnl, hysteresis = msb_figures(given, LSB)
        assert abs(dnl) == pytest.approx(0.3)
        assert hysteresis == pytest.approx(0.3)


def test_hysteresis_is_the_largest_shift_of_any_level():
    below = levels(-1.0, 0.0, 1.0)
    above = levels(-1.2, 0.05, 1.0)
    _, _, hysteresis = msb_figures({"below": below, "above": above}, LSB)
    assert hysteresis == pytest.approx(0.2)


def test_missing_level_fails():
    given = {"below": {511: -LSB, 512: 0.0}}
    with pytest.raises(MeasureError):
        msb_figures(given, LSB)


def test_level_that_is_not_a_number_fails():
    given = {"below": {511: -LSB, 512: math.nan, 513: LSB}}
    with pytest.raises(MeasureError):
        msb_figures(given, LSB)


@pytest.mark.parametrize("lsb", [0.0, -LSB, math.inf])
def test_lsb_that_is_not_positive_fails(lsb):
    with pytest.raises(MeasureError):
        msb_figures({"below": levels(-1.0, 0.0, 1.0)}, lsb)


def test_no_levels_fail():
    with pytest.raises(MeasureError):
        msb_figures({}, LSB)


# conversion records

def test_records_are_read_in_volts():
    text = log(record(511, "dropped"), record(751, "gain", 400000),
               record(510, "search", -834.5, 511, "below"))
    records = read_conversions(text)
    assert records[1] == (pytest.approx(0.4), 751, "gain", None, None)
    assert records[2] == (pytest.approx(-834.5e-6), 510, "search", 511, "below")


def test_garbled_record_fails():
    text = log(record(511, "dropped")) + "conversion 1: level 12 uV, code five, gain\n"
    with pytest.raises(MeasureError):
        read_conversions(text)


def test_records_out_of_order_fail():
    text = "conversion 0: level 0 uV, code 511, dropped\nconversion 2: level 0 uV, code 511, gain\n"
    with pytest.raises(MeasureError):
        read_conversions(text)


def test_code_out_of_range_fails():
    with pytest.raises(MeasureError):
        read_conversions("conversion 0: level 0 uV, code 1024, dropped\n")


def test_log_without_records_fails():
    with pytest.raises(MeasureError):
        read_conversions("no conversions here\n")


def test_gain_lsb_from_the_codes_at_both_levels():
    records = read_conversions(log(record(511, "dropped"), record(751, "gain", 400000),
                                   record(511, "gain", 0), record(272, "gain", -400000)))
    assert gain_lsb(records, 0.4) == pytest.approx(0.8 / 479)


def test_gain_codes_that_disagree_fail():
    records = read_conversions(log(record(751, "gain", 400000), record(272, "gain", -400000),
                                   record(752, "gain", 400000)))
    with pytest.raises(MeasureError):
        gain_lsb(records, 0.4)


def test_brackets_from_both_sides_of_the_transition():
    records = read_conversions(log(
        record(300, "conditioning", -400000),
        record(512, "search", 1000, 512, "below"),
        record(300, "conditioning", -400000),
        record(511, "search", -500, 512, "below"),
        record(511, "search", 250, 512, "below"),
        record(700, "conditioning", 400000),
        record(512, "search", 600, 512, "above"),
        record(700, "conditioning", 400000),
        record(511, "search", 200, 512, "above")))
    found = brackets(records)
    assert found[(512, "below")] == (pytest.approx(250e-6), pytest.approx(1000e-6))
    assert found[(512, "above")] == (pytest.approx(200e-6), pytest.approx(600e-6))
    wide = all_brackets()
    wide[(512, "below")] = found[(512, "below")]
    with pytest.raises(MeasureError):
        transition_levels(wide, LSB, 0.05)


def test_search_conversion_bounds_every_level_on_its_own_side():
    records = read_conversions(log(
        record(300, "conditioning", -400000),
        record(510, "search", -1700, 511, "below"),
        record(511, "search", -1650, 511, "below"),
        record(512, "search", 20, 512, "below"),
        record(511, "search", -10, 512, "above"),
        record(512, "search", 1660, 513, "below"),
        record(513, "search", 1690, 513, "below")))
    found = brackets(records)
    assert found[(511, "below")] == (pytest.approx(-1700e-6), pytest.approx(-1650e-6))
    # -1650 uV (code 511 after 510) is below T512, and 1660 uV (512 after 511) at or above it
    assert found[(512, "below")] == (pytest.approx(-1650e-6), pytest.approx(20e-6))
    # 1690 uV follows code 512, so it bounds T512 from above; 1660 uV followed 511
    assert found[(512, "above")] == (pytest.approx(-10e-6), pytest.approx(1690e-6))
    # -10 uV (511 after 512) is below T513 from below, as are the two aimed at T511
    assert found[(513, "below")] == (pytest.approx(1660e-6), pytest.approx(1690e-6))
    # T511 from above is bounded only in passing, and only from above, so it is left out
    assert (511, "above") not in found
    assert (513, "above") not in found


def test_bound_in_passing_that_contradicts_a_search_fails():
    # 50 uV reads 512 after 272, below the 100 uV that read 511 after 300
    records = read_conversions(log(
        record(300, "conditioning", -400000),
        record(511, "search", 100, 512, "below"),
        record(272, "conditioning", -400000),
        record(512, "search", 50, 511, "below"),
        record(300, "conditioning", -400000),
        record(510, "search", -1700, 511, "below")))
    with pytest.raises(MeasureError):
        brackets(records)


def test_gain_and_conditioning_conversions_bound_nothing():
    # The gain conversion at 0 V reads 511 after 751, and the last conversion 512
    # at -100 uV after 700; either would contradict the search's bracket from above.
    records = read_conversions(log(
        record(511, "dropped"),
        record(751, "gain", 400000),
        record(511, "gain", 0),
        record(272, "gain", -400000),
        record(751, "conditioning", 400000),
        record(513, "search", 1700, 513, "above"),
        record(512, "search", -10, 512, "above"),
        record(511, "search", -60, 512, "above"),
        record(700, "conditioning", 400000),
        record(512, "conditioning", -100)))
    found = brackets(records)
    assert found[(512, "above")] == (pytest.approx(-60e-6), pytest.approx(-10e-6))


def test_search_after_a_code_on_the_wrong_side_fails():
    records = read_conversions(log(
        record(700, "conditioning", 400000),
        record(511, "search", -500, 512, "below"),
        record(512, "search", 500, 512, "below")))
    with pytest.raises(MeasureError):
        brackets(records)


def test_search_that_is_not_monotonic_fails():
    records = read_conversions(log(
        record(300, "conditioning", -400000),
        record(511, "search", 500, 512, "below"),
        record(512, "search", -500, 512, "below"),
        record(300, "conditioning", -400000),
        record(511, "search", 0, 512, "below")))
    with pytest.raises(MeasureError):
        brackets(records)


def test_search_with_one_side_only_fails():
    records = read_conversions(log(
        record(300, "conditioning", -400000),
        record(511, "search", 500, 512, "below")))
    with pytest.raises(MeasureError):
        brackets(records)


def all_brackets():
    return {(k, side): ((k - 512) * LSB, (k - 512 + 0.03) * LSB) for k in (511, 512, 513) for side in ("below", "above")}


def test_level_is_the_midpoint_of_its_bracket():
    found = all_brackets()
    found[(512, "below")] = (0.0, 0.04 * LSB)
    assert transition_levels(found, LSB, 0.05)["below"][512] == pytest.approx(0.02 * LSB)


@pytest.mark.parametrize("missing", [(511, "above"), (513, "below")])
def test_search_missing_from_one_side_fails(missing):
    found = all_brackets()
    del found[missing]
    with pytest.raises(MeasureError):
        transition_levels(found, LSB, 0.05)


def test_recorded_run_gives_its_figures():
    with open(os.path.join(CASES, "transition_run.log")) as handle:
        records = read_conversions(handle.read())
    lsb = gain_lsb(records, 0.4)
    found = transition_levels(brackets(records), lsb, 0.05)
    assert set(found) == {"below", "above"}
    # T(512) lies between 0 and 52.2 uV from below, and between -52.2 uV and 0 from above
    assert lsb == pytest.approx(0.8 / 479)
    assert found["below"][512] == pytest.approx(26.096e-6, abs=1e-9)
    assert found["above"][512] == pytest.approx(-26.096e-6, abs=1e-9)
    widths, dnl, hysteresis = msb_figures(found, lsb)
    assert widths["below"][511] == pytest.approx(1.03125, abs=1e-4)
    assert widths["below"][512] == pytest.approx(1.0, abs=1e-4)
    assert widths["above"][511] == pytest.approx(1.0, abs=1e-4)
    assert dnl == pytest.approx(0.03125, abs=1e-4)
    assert hysteresis == pytest.approx(0.03125, abs=1e-4)


def test_recorded_search_by_the_last_code_gives_its_figures():
    with open(os.path.join(CASES, "transition_search_run.log")) as handle:
        records = read_conversions(handle.read())
    assert len(records) == 21
    assert "conditioning" not in [role for _, _, role, _, _ in records]
    lsb = gain_lsb(records, 0.4)
    found = transition_levels(brackets(records), lsb, 0.05)
    # T512 lies between -52.19 uV and 26.10 uV from both sides; T511 between
    # -1683.19 uV and -1631.00 uV from below and between -1762.53 uV and
    # -1683.19 uV from above, where -1683.19 uV read 510 after 510 and 511 after 512
    assert found["below"][512] == pytest.approx(-13.048e-6, abs=1e-9)
    assert found["above"][512] == pytest.approx(-13.048e-6, abs=1e-9)
    assert found["below"][511] == pytest.approx(-1657.095e-6, abs=1e-9)
    assert found["above"][511] == pytest.approx(-1722.86e-6, abs=1e-9)
    assert found["below"][513] == pytest.approx(1696.765e-6, abs=1e-9)
    widths, dnl, hysteresis = msb_figures(found, lsb)
    assert widths["below"][511] == pytest.approx(0.98437, abs=1e-4)
    assert widths["above"][511] == pytest.approx(1.02375, abs=1e-4)
    assert widths["below"][512] == pytest.approx(1.02375, abs=1e-4)
    assert dnl == pytest.approx(0.02375, abs=1e-4)
    assert hysteresis == pytest.approx(0.03938, abs=1e-4)


# codes after either history

def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return read_conversions(handle.read())


def test_code_that_follows_the_history_by_one_lsb():
    records = read_case("history_follows.log")
    assert msb_history(records) == 1
    table = history_codes(records)
    assert sorted(table) == [pytest.approx(-104.384e-6), pytest.approx(52.1921e-6)]
    assert [table[level] for level in sorted(table)] == [{1: [512], 0: [511]}, {1: [512], 0: [511]}]


def test_history_conversions_bound_nothing():
    # 52.19 uV reads 511 after code 512; as a search it would contradict the bracket from below
    records = read_case("history_follows.log")
    assert (512, "above") not in brackets(records)


def test_same_code_after_either_history_gives_zero():
    records = read_conversions(log(
        record(272, "gain", -400000),
        record(511, "search", -52.2, 512, "below"),
        record(511, "history", -52.2),
        record(512, "search", 26.1, 512, "below"),
        record(512, "history", 26.1)))
    assert msb_history(records) == 0


def test_worst_level_in_either_order():
    small = [record(511, "search", -52.2, 512, "below"), record(512, "history", -52.2)]
    large = [record(509, "search", -400.0, 512, "below"), record(512, "history", -400.0)]
    for order in ((small, large), (large, small)):
        entries = [record(272, "gain", -400000), *order[0], record(272, "conditioning", -400000), *order[1]]
        records = read_conversions(log(*entries))
        print(f"levels in order {[volts for volts, _, role, _, _ in records if role == 'search']}")
        assert msb_history(records) == 3


def test_both_codes_before_ending_in_the_same_bit_fails():
    # 752 and 272 sum to 1024, so the conditioning codes at +-0.4 V both end in 0
    with pytest.raises(MeasureError, match="ending in 1"):
        msb_history(read_case("history_same_bit.log"))


def test_garbled_history_log_fails():
    with pytest.raises(MeasureError):
        read_case("history_garbled.log")


def test_history_without_a_probe_of_the_msb_fails():
    with pytest.raises(MeasureError, match="T\\(512\\)"):
        msb_history(read_case("history_no_probe.log"))


# the bench

def test_deck_takes_another_tolerance():
    deck = search_deck("header.spice", "netlist.spice", 1e-5)
    assert ".option reltol=1e-05" in deck
    assert ".option reltol=1e-4" not in deck
    assert deck.startswith("* Hoysar MSB transition testbench\n.include header.spice\n")


def test_deck_keeps_its_own_tolerance():
    assert ".option reltol=1e-4" in search_deck("header.spice", "netlist.spice")


def test_recorded_late_msb_gives_the_history_alone():
    # ss_n40C_1v71 at 0.75 V common mode: every conversion near T512 reads 512
    # after a code ending in 1 and 511 after one ending in 0, until the search
    # for T512 is not monotonic
    with open(os.path.join(CASES, "transition_history_0v75_run.log")) as handle:
        text = handle.read()
    levels, lsb, records, history = evaluate(text, 0, {"vcm": 0.75, "history": 1.0})
    assert levels is None and lsb is None
    assert len(records) == 35
    assert history == 1
    for codes in history_codes(records).values():
        assert set(codes[1]) == {512} and set(codes[0]) == {511}


def test_recorded_history_near_the_threshold_is_one_code():
    # ss_n40C_1v71 at 0.80 V: the search closes, with a DNL inside 0.5 LSB, while
    # levels from -0.27 to +0.16 LSB read 512 after a code ending in 1 and 511
    # after one ending in 0
    with open(os.path.join(CASES, "transition_history_0v80_run.log")) as handle:
        text = handle.read()
    levels, lsb, records, history = evaluate(text, 0, {"vcm": 0.8, "history": 1.0})
    assert len(records) == 55
    assert sum(role == "history" for _, _, role, _, _ in records) == 16
    assert history == 1
    following = [level for level, codes in history_codes(records).items() if set(codes[1]) != set(codes[0])]
    assert len(following) == 11
    assert min(following) == pytest.approx(-443.633e-6)
    assert max(following) == pytest.approx(260.96e-6)
    _, dnl, hysteresis = msb_figures(levels, lsb)
    assert abs(dnl) == pytest.approx(0.2681, abs=1e-4)
    assert hysteresis == pytest.approx(0.4219, abs=1e-4)


def test_recorded_late_msb_fails_the_plain_search():
    with open(os.path.join(CASES, "transition_history_0v75_run.log")) as handle:
        text = handle.read()
    with pytest.raises(MeasureError, match="not monotonic"):
        evaluate(text, 0, {"vcm": 0.75})


def test_failed_search_without_history_fails():
    text = log(record(512, "dropped"), record(751, "gain", 400000), record(272, "gain", -400000),
               record(511, "search", -52.2, 512, "below"), record(511, "history", -52.2))
    with pytest.raises(MeasureError, match="do not follow the history"):
        evaluate(text + "error: the search for T(512) is not monotonic\n", 0, {"history": 1.0})


def test_failed_simulation_fails_whatever_the_history():
    with open(os.path.join(CASES, "transition_history_0v75_run.log")) as handle:
        text = handle.read()
    with pytest.raises(MeasureError, match="status 1"):
        evaluate(text, 1, {"history": 1.0})


def test_deck_keeps_its_own_parameters():
    deck = search_deck("header.spice", "netlist.spice")
    assert ".param vcm = 0.9\n" in deck
    assert ".param history = 0\n" in deck


def test_deck_takes_the_common_mode_and_history():
    deck = search_deck("header.spice", "netlist.spice", values={"vcm": 0.8, "history": 1.0})
    assert ".param vcm = 0.8\n" in deck
    assert ".param history = 1\n" in deck
    assert ".param vcm = 0.9" not in deck


def test_parameters_come_from_signoff():
    assert parameters({"SIGNOFF_VCM": "0.8", "SIGNOFF_HISTORY": "1.0"}) == {"vcm": 0.8, "history": 1.0}
    assert parameters({}) == {}


@pytest.mark.parametrize("environment", [{"SIGNOFF_VCM": "low"}, {"SIGNOFF_VCM": "1.8"},
                                         {"SIGNOFF_HISTORY": "2"}])
def test_parameters_out_of_range_fail(environment):
    with pytest.raises(MeasureError):
        parameters(environment)


def test_bench_outside_a_signoff_run_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "transition.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# model levels

def test_model_levels_are_read(tmp_path):
    path = tmp_path / "model_levels.txt"
    path.write_text("gain -4.0e-01 272\ngain 4.0e-01 751\n"
                    "transition 512 8.26e-07\ntransition 511 -1.719e-03\ntransition 513 1.722e-03\n")
    gains, found = read_model_levels(str(path))
    assert model_lsb(gains) == pytest.approx(0.8 / 479)
    assert found[511] == pytest.approx(-1.719e-3)


def test_garbled_model_line_fails(tmp_path):
    path = tmp_path / "model_levels.txt"
    path.write_text("gain -4.0e-01 272\ngain 4.0e-01 seven\n")
    with pytest.raises(MeasureError):
        read_model_levels(str(path))


def test_model_file_without_a_level_fails(tmp_path):
    path = tmp_path / "model_levels.txt"
    path.write_text("gain -4.0e-01 272\ngain 4.0e-01 751\ntransition 512 8.26e-07\n")
    with pytest.raises(MeasureError):
        read_model_levels(str(path))
