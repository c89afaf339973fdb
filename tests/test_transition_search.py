"""Tests of the transition deck's search on a behavioural converter in ngspice"""

import os
import subprocess

import pytest

from measure.transitions import brackets, gain_lsb, read_conversions, transition_levels

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 0.8 / 479
RESOLUTION = 0.05


def behavioural_deck(offset, shifts, hysteresis):
    """The deck's search around a quantizer whose levels 511 to 513 are moved by shifts LSB.

    T(k) is (k - offset + shift) LSB from below, and hysteresis LSB lower when
    the code before is k or more. The code is held at 1100 ns of each
    microsecond and kept as the code before at 1140 ns, ahead of the deck's
    stop at 1180 ns.
    """
    with open(os.path.join(ROOT, "benches/transition.sp")) as handle:
        text = handle.read()
    control = text[text.index(".tran"):]
    terms = []
    for k, shift in zip((511, 512, 513), shifts):
        ideal = (k - offset) * LSB
        moved = f"({(k - offset + shift) * LSB!r} - {hysteresis * LSB!r}*u(v(memory) - {k - 0.5}))"
        terms.append(f"u(v(level) - {moved}) - u(v(level) - {ideal!r})")
    return f"""* behavioural transition search
vlevel levelsource 0 dc 0
rlevel levelsource level 1k
clevel level 0 1p
bquantizer quantized 0 v = floor(v(level)/{LSB!r} + {offset!r}) + {' + '.join(terms)}
vhold holdclock 0 pulse(0 1 1090n 1n 1n 30n 1u)
vkeep keepclock 0 pulse(0 1 1140n 1n 1n 30n 1u)
.model sample sw vt=0.5 vh=0 ron=1k roff=1e12
shold quantized code holdclock 0 sample
chold code 0 1p
bbuffer buffered 0 v = v(code)
skeep buffered memory keepclock 0 sample
ckeep memory 0 1p
{control}"""


def search(tmp_path, offset, shifts, hysteresis):
    """Run the search and return its records and its brackets."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "search.sp").write_text(behavioural_deck(offset, shifts, hysteresis))
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and "conversions = " in result.stdout, result.stdout[-2000:]
    records = read_conversions(result.stdout)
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
