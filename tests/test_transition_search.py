"""Tests of the transition deck's search on a behavioural converter in ngspice"""

import os
import subprocess

import pytest

from measure.transitions import brackets, gain_lsb, history_codes, msb_history, read_conversions, transition_levels

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 0.8 / 479
RESOLUTION = 0.05


def behavioural_deck(offset, shifts, hysteresis, history=0, late=0.0):
    """The deck's search around a quantizer whose levels 511 to 513 are moved by shifts LSB.

    T(k) is (k - offset + shift) LSB from below, and hysteresis LSB lower when
    the code before is k or more. The code is held at 1100 ns of each
    microsecond and kept as the code before at 1140 ns, ahead of the deck's
    stop at 1180 ns. Within late LSB of T512 the MSB is bit 0 of the code
    before, as when the comparator's MSB decision comes too late.
    """
    with open(os.path.join(ROOT, "benches/transition.sp")) as handle:
        text = handle.read()
    control = text[text.index(".tran"):].replace(".param history = 0", f".param history = {history}")
    terms = []
    for k, shift in zip((511, 512, 513), shifts):
        ideal = (k - offset) * LSB
        moved = f"({(k - offset + shift) * LSB!r} - {hysteresis * LSB!r}*u(v(memory) - {k - 0.5}))"
        terms.append(f"u(v(level) - {moved}) - u(v(level) - {ideal!r})")
    quantizer = f"floor(v(level)/{LSB!r} + {offset!r}) + {' + '.join(terms)}"
    if late:
        threshold = (512 - offset + shifts[1]) * LSB
        quantizer = f"""v(honest) + v(late)*(v(last)*(max(v(honest), 512) - v(honest))
+ + (1 - v(last))*(min(v(honest), 511) - v(honest)))
bhonest honest 0 v = {quantizer}
blast last 0 v = floor(v(memory) + 0.5) - 2*floor(floor(v(memory) + 0.5)/2)
blate late 0 v = u({late * LSB!r} - abs(v(level) - {threshold!r}))"""
    return f"""* behavioural transition search
vlevel levelsource 0 dc 0
rlevel levelsource level 1k
clevel level 0 1p
bquantizer quantized 0 v = {quantizer}
vhold holdclock 0 pulse(0 1 1090n 1n 1n 30n 1u)
vkeep keepclock 0 pulse(0 1 1140n 1n 1n 30n 1u)
.model sample sw vt=0.5 vh=0 ron=1k roff=1e12
shold quantized code holdclock 0 sample
chold code 0 1p
bbuffer buffered 0 v = v(code)
skeep buffered memory keepclock 0 sample
ckeep memory 0 1p
{control}"""


def run(tmp_path, offset, shifts, hysteresis, history=0, late=0.0, most=64):
    """Run the search, closing within most conversions, and return its log."""
    deck = behavioural_deck(offset, shifts, hysteresis, history, late)
    assert deck.count("let most = 64\n") == 1
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "search.sp").write_text(deck.replace("let most = 64\n", f"let most = {most}\n"))
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout


def search(tmp_path, offset, shifts, hysteresis, history=0):
    """Run the search and return its records and its brackets."""
    text = run(tmp_path, offset, shifts, hysteresis, history)
    assert "conversions = " in text and "error" not in text, text[-2000:]
    records = read_conversions(text)
    return records, brackets(records)


def true_level(k, side, offset, shifts, hysteresis):
    return (k - offset + shifts[k - 511] - (hysteresis if side == "above" else 0.0)) * LSB


CASES = {
    # a corner: T512 a hair above 0 V from below and a bracket lower from above
    "corner": (512.0, (0.02, 0.0, 0.02), 0.03, 22),
    "no hysteresis": (512.0, (0.0, 0.0, 0.0), 0.0, 22),
    "hysteresis the other way": (512.0, (-0.03, 0.01, -0.03), -0.02, 22),
    # approaches four brackets apart, so a swapped side cannot pass
    "wide hysteresis": (512.0, (0.0, 0.0, 0.0), 0.2, 44),
    # a mismatch sample's offset and widths
    "offset and wide 511": (509.37, (0.12, -0.13, 0.05), 0.0, 28),
    # neighbours well outside their first windows
    "far neighbours": (514.8, (0.45, 0.0, -0.4), 0.05, 44),
}


@pytest.mark.parametrize("name", CASES)
def test_search_brackets_every_level_from_both_sides(tmp_path, name):
    offset, shifts, hysteresis, most = CASES[name]
    records, found = search(tmp_path, offset, shifts, hysteresis)
    print(f"{name}: {len(records)} conversions")
    assert gain_lsb(records, 0.4) == pytest.approx(LSB)
    levels = transition_levels(found, LSB, RESOLUTION)
    for side in ("below", "above"):
        for k in (511, 512, 513):
            low, high = found[(k, side)]
            assert low < true_level(k, side, offset, shifts, hysteresis) <= high
            assert levels[side][k] == pytest.approx(true_level(k, side, offset, shifts, hysteresis),
                                                    abs=RESOLUTION * LSB / 2)
    assert len(records) <= most


def test_search_at_a_corner_needs_no_conditioning(tmp_path):
    records, _ = search(tmp_path, 512.0, (0.016, 0.0, 0.016), 0.03)
    roles = [role for _, _, role, _, _ in records]
    assert roles[:3] == ["dropped", "gain", "gain"]
    assert "conditioning" not in roles


# both histories

HEALTHY = ["no hysteresis", "offset and wide 511", "corner"]


@pytest.mark.parametrize("name", HEALTHY)
def test_history_search_gives_every_msb_probe_both_histories(tmp_path, name):
    offset, shifts, hysteresis, _ = CASES[name]
    for folder in ("plain", "history"):
        (tmp_path / folder).mkdir()
    plain, found = search(tmp_path / "plain", offset, shifts, hysteresis)
    records, with_history = search(tmp_path / "history", offset, shifts, hysteresis, history=1)
    extra = len(records) - len(plain)
    print(f"{name}: {len(plain)} conversions, {extra} more with both histories")
    assert records[:len(plain)] == plain
    assert with_history == found
    assert len(history_codes(records)) == len({volts for volts, _, role, k, _ in plain if role == "search" and k == 512})
    assert msb_history(records) == 0
    assert len(records) <= 1.5 * len(plain)


def test_plain_search_makes_no_history_conversions(tmp_path):
    records, _ = search(tmp_path, 512.0, (0.0, 0.0, 0.0), 0.0)
    assert "history" not in [role for _, _, role, _, _ in records]


def test_late_msb_near_the_threshold_follows_the_history(tmp_path):
    # a quarter LSB either side of T512, as at 0.80 V on the slow corner
    text = run(tmp_path, 512.0, (0.0, 0.0, 0.0), 0.0, history=1, late=0.3)
    records = read_conversions(text)
    print(f"{len(records)} conversions")
    assert "conversions = " in text
    assert msb_history(records) == 1


def test_late_msb_far_from_the_threshold_still_gives_both_histories(tmp_path):
    # every input within 8 LSB follows the history: the search fails, but each probe has both
    text = run(tmp_path, 512.0, (0.0, 0.0, 0.0), 0.0, history=1, late=8.0)
    records = read_conversions(text)
    print(f"{len(records)} conversions")
    assert "error: the search for T(512) is not monotonic" in text
    assert "conversions = " not in text
    assert msb_history(records) == 1


def test_search_that_does_not_close_still_gives_both_histories(tmp_path):
    text = run(tmp_path, 512.0, (0.0, 0.0, 0.0), 0.0, history=1, late=0.3, most=12)
    records = read_conversions(text)
    print(f"{len(records)} conversions")
    assert "error: the searches did not close within 12 conversions" in text
    assert "conversions = " not in text
    assert msb_history(records) == 1
