import ast
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


def schematic_mosfets(text):
    # name -> (type, w, l, drain, gate, source, bulk)
    devices = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or words[5] not in MODELS:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"MOSFET without w or l: {line}")
        name, drain, gate, source, bulk, model = words[:6]
        devices[name] = (MODELS[model], float(sizes["w"]), float(sizes["l"]), drain, gate, source, bulk)
    if not devices:
        raise ValueError("no MOSFET found")
    return devices


def layout_table(path):
    # the DEVICES table, read without running the script
    tree = ast.parse(open(path).read())
    for node in tree.body:
        if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "DEVICES":
            rows = ast.literal_eval(node.value)
            return {name: (kind, float(w), float(l), drain, gate, source, bulk)
                    for name, kind, w, l, drain, gate, source, bulk, well in rows}
    raise ValueError(f"no DEVICES table in {path}")


def test_reader_takes_nets_and_sizes():
    text = "xa d g s b sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.5 $ note\nc1 a b 1f\n"
    assert schematic_mosfets(text) == {"xa": ("p", 1.68, 0.15, "d", "g", "s", "b")}


def test_reader_fails_on_a_mosfet_without_width():
    with pytest.raises(ValueError):
        schematic_mosfets("xa d g s b sky130_fd_pr__nfet_01v8 l=0.15\n")


def test_reader_fails_without_mosfets():
    with pytest.raises(ValueError):
        schematic_mosfets("* empty\n")


def test_layout_table_matches_the_schematic():
    print("comparing layout/bootstrap_switch.py with circuit/bootstrap_switch.sp")
    with open(os.path.join(ROOT, "circuit", "bootstrap_switch.sp")) as handle:
        schematic = schematic_mosfets(handle.read())
    table = layout_table(os.path.join(ROOT, "layout", "bootstrap_switch.py"))
    assert sorted(table) == sorted(schematic)
    for name, row in schematic.items():
        assert table[name] == row, name
