import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROLES = ("drain", "gate", "source", "bulk")
BLOCK_TITLE = "* DAC drivers of both sides, every bit"


class BenchError(Exception):
    pass


def read(relative):
    with open(os.path.join(ROOT, relative)) as handle:
        return handle.read()


def kind_of(node):
    return re.sub(r"\d+$", "", node)


def cdac_devices(netlist):
    """Each MOSFET kind of the cdac netlist with its terminals, bit numbers dropped."""
    kinds = {}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        if not re.match(r"sky130_fd_pr__[np]fet", fields[5]):
            continue
        terminals = dict(zip(ROLES, (kind_of(node) for node in fields[1:5])))
        kind = kind_of(fields[0])
        if kinds.setdefault(kind, terminals) != terminals:
            raise BenchError(f"{kind} is wired differently from bit to bit")
    if not kinds:
        raise BenchError("no MOSFET found in the cdac netlist")
    return kinds


def dac_block(bench):
    """The DAC section of the stress bench's control block."""
    start = bench.find(BLOCK_TITLE)
    if start < 0:
        raise BenchError("the stress bench has no DAC block")
    end = bench.find(".endc", start)
    if end < 0:
        raise BenchError("the DAC block does not end in .endc")
    return bench[start:end]


def parse_terminals(text):
    """Read 'gate bn, drain bottom, source and bulk vss' into a role-to-node map."""
    terminals = {}
    pending = []
    for word in text.replace(",", " ").split():
        if word == "and":
            continue
        if word in ROLES:
            pending.append(word)
        elif pending:
            for role in pending:
                terminals[role] = word
            pending = []
        else:
            raise BenchError(f"unparsed terminal list: {text}")
    if pending or set(terminals) != set(ROLES):
        raise BenchError(f"terminal list does not name all four terminals: {text}")
    return terminals


def commented_kinds(block):
    kinds = {}
    for match in re.finditer(r"^\s*\*\s*(x\w+)\{bit\}:\s*(.+)$", block, re.M):
        kinds[match.group(1)] = parse_terminals(match.group(2))
    return kinds


def block_vectors(block):
    """Map each vector of the block to the cdac node it reads."""
    vectors = {}
    for name, probe in re.findall(r"^\s*let (\w+) = v\(([^)]+)\)", block, re.M):
        inner = re.fullmatch(r"xadc\.xdac\{\$side\}\.(\w+)\{\$bit\}", probe)
        if inner:
            vectors[name] = inner.group(1)
        elif probe == "xadc.bn{$side}{$bit}":
            vectors[name] = "bn"
        elif probe == "xadc.dac_hold":
            vectors[name] = "hold"
        elif probe == "vref":
            vectors[name] = "vref"
        else:
            raise BenchError(f"unknown probe in the DAC block: {probe}")
    return vectors


def checked_pairs(block):
    """Every terminal pair whose difference the block folds into its peak."""
    vectors = block_vectors(block)
    pairs = set()
    for expression in re.findall(r"^\s*let a = abs\(([^)]+)\)", block, re.M):
        names = [name.strip() for name in expression.split("-")]
        if any(name not in vectors for name in names) or len(names) > 2:
            raise BenchError(f"unparsed difference in the DAC block: {expression}")
        nodes = [vectors[name] for name in names] + ["vss"] * (2 - len(names))
        pairs.add(frozenset(nodes))
    return pairs


def missing_from_block(netlist, bench):
    """Devices of the cdac netlist, or their terminal pairs, that the stress bench leaves out."""
    block = dac_block(bench)
    devices = cdac_devices(netlist)
    comments = commented_kinds(block)
    pairs = checked_pairs(block)
    if "foreach side p n" not in block:
        raise BenchError("the DAC block does not cover both sides")
    bits = sorted({int(node[2:]) for node in re.findall(r"\bbn\d+\b", netlist)}, reverse=True)
    if "foreach bit " + " ".join(str(bit) for bit in bits) not in block:
        raise BenchError("the DAC block does not cover every bit")

    missing = []
    for kind, terminals in sorted(devices.items()):
        if comments.get(kind) != terminals:
            missing.append(f"{kind}: not listed with its terminals")
            continue
        gate = terminals["gate"]
        for role in ("drain", "source", "bulk"):
            node = terminals[role]
            if node != gate and frozenset((gate, node)) not in pairs:
                missing.append(f"{kind}: gate-to-{role} ({gate} to {node}) not checked")
    return missing


def test_every_cdac_device_is_in_the_stress_bench():
    print("checking circuit/cdac.sp against the DAC block of benches/stress.sp")
    missing = missing_from_block(read("circuit/cdac.sp"), read("benches/stress.sp"))
    assert missing == []


def test_the_stress_bench_saves_every_dac_node():
    bench = read("benches/stress.sp")
    saved = " ".join(line for line in bench.splitlines()
                     if line.startswith("save") or line.startswith("+ "))
    for side in "pn":
        for bit in range(9):
            for node in (f"xadc.bn{side}{bit}", f"xadc.xdac{side}.bottom{bit}",
                         f"xadc.xdac{side}.strong{bit}"):
                assert node in saved.split(), node


def test_a_new_device_kind_is_reported():
    netlist = read("circuit/cdac.sp").replace(
        ".ends cdac",
        "xclamp0 bottom0 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends cdac")
    missing = missing_from_block(netlist, read("benches/stress.sp"))
    assert missing == ["xclamp: not listed with its terminals"]


def test_a_rewired_device_is_reported():
    netlist = read("circuit/cdac.sp")
    rewired = re.sub(r"^(xweak\d+ bottom\d+ bn\d+) vss", r"\1 vref", netlist, flags=re.M)
    assert rewired != netlist
    missing = missing_from_block(rewired, read("benches/stress.sp"))
    assert missing == ["xweak: not listed with its terminals"]


def test_a_dropped_difference_is_reported():
    bench = read("benches/stress.sp")
    block = dac_block(bench)
    dropped = block.replace("let a = abs(dac_enable - series)\n", "", 1)
    assert dropped != block
    missing = missing_from_block(read("circuit/cdac.sp"), bench.replace(block, dropped))
    assert missing == ["xenable: gate-to-drain (hold to strong) not checked"]


def test_a_bench_without_the_dac_block_fails():
    bench = read("benches/stress.sp").replace(BLOCK_TITLE, "* DAC")
    with pytest.raises(BenchError):
        missing_from_block(read("circuit/cdac.sp"), bench)


def test_a_garbled_terminal_list_fails():
    with pytest.raises(BenchError):
        parse_terminals("gate bn, drain")
    with pytest.raises(BenchError):
        parse_terminals("bn gate, drain bottom, source and bulk vss")
