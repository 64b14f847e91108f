"""Strobe tree netlist: balance, polarity and the wire estimate"""

import re

import pytest

from fundq import lane, mismatch
from fundq.spice import ROOT

TREE = ROOT / "circuits" / "dqs_tree.sp"
BITS = [f"bit{k}" for k in range(16)]
# floorplan estimate: ohm/um and fF/um of the three widths, um of each kind of wire
TRUNK = (0.7592, 0.3165)
BRANCH = (1.518, 0.2415)
FISHBONE = (2.966, 0.2049)
TRUNK_UM, BRANCH_UM, FISHBONE_UM = 2 * 300, 4 * 120, 4 * 180


def parse(text):
    """Resistors, capacitors and inverters of the tree's subcircuit."""
    header, body = mismatch.subckts(text)["dqs_tree"]
    resistors, capacitors, stages = [], [], {}
    for line in body:
        words = line.split("$")[0].split()
        if not words:
            continue
        kind = words[0][0].upper()
        if kind == "R":
            value = re.fullmatch(r"'([\d.]+)\*rscale'", words[3])
            assert value, line
            resistors.append((words[1], words[2], float(value.group(1))))
        elif kind == "C":
            value = re.fullmatch(r"'([\d.]+)f\*wirescale\*cscale'", words[3])
            assert value, line
            capacitors.append((words[1], float(value.group(1))))
        elif kind == "N":
            drain, gate = words[1], words[2]
            stages.setdefault(drain, set()).add(gate)
    return header.split()[2:], resistors, capacitors, stages


def paths(text):
    """For every bit: inverters passed and series resistance from the input."""
    _, resistors, _, stages = parse(text)
    for drain, gates in stages.items():
        assert len(gates) == 1, f"{drain} is driven from {gates}"
    edges = {}
    for a, b, ohm in resistors:
        edges.setdefault(a, []).append((b, ohm))
        edges.setdefault(b, []).append((a, ohm))
    by_gate = {next(iter(gates)): drain for drain, gates in stages.items()}
    found = {"in": (0, 0.0)}
    todo = ["in"]
    while todo:
        node = todo.pop()
        inverters, ohm = found[node]
        nxt = [(b, inverters, ohm + r) for b, r in edges.get(node, [])]
        if node in by_gate:
            nxt.append((by_gate[node], inverters + 1, ohm))
        for b, count, total in nxt:
            if b not in found:
                found[b] = (count, total)
                todo.append(b)
    return found


def test_ports_are_the_input_and_sixteen_bits():
    ports, *_ = parse(TREE.read_text())
    assert ports == ["in", *BITS, "vdd", "vss"]


def test_every_bit_passes_four_inverters():
    print("every bit sees the strobe in phase, through the same four inverters")
    found = paths(TREE.read_text())
    for bit in BITS:
        assert found[bit][0] == 4, bit


def test_bits_differ_only_by_their_place_on_the_fishbone():
    found = paths(TREE.read_text())
    near = {found[bit][1] for bit in BITS if int(bit[3:]) % 4 in (1, 2)}
    far = {found[bit][1] for bit in BITS if int(bit[3:]) % 4 in (0, 3)}
    print(f"series resistance from the root: {near} ohm (inner bits), {far} ohm (outer bits)")
    assert len(near) == 1 and len(far) == 1
    near, far = near.pop(), far.pop()
    assert far - near == pytest.approx(2 * lane.TAP_OHM, abs=0.2)
    # 300 um of trunk at 0.5 um, 120 um of branch at 0.25 um, 30 or 90 um of fishbone at 0.128 um
    common = TRUNK[0] * 300 + BRANCH[0] * 120
    assert near == pytest.approx(common + FISHBONE[0] * 30, abs=1.0)
    assert far == pytest.approx(common + FISHBONE[0] * 90, abs=1.0)


def test_wire_capacitance_matches_the_floorplan_estimate():
    _, _, capacitors, _ = parse(TREE.read_text())
    local = sum(c for node, c in capacitors if c == 0.15)
    wire = sum(c for node, c in capacitors) - local
    expected = TRUNK[1] * TRUNK_UM + BRANCH[1] * BRANCH_UM + FISHBONE[1] * FISHBONE_UM
    print(f"wire capacitance {wire:.1f} fF against {expected:.1f} fF from the estimate")
    assert wire == pytest.approx(expected, rel=0.01)


def test_lane_bit_hangs_behind_one_fishbone_section():
    _, resistors, _, _ = parse(TREE.read_text())
    into = [ohm for a, b, ohm in resistors if b == "bit0"]
    assert into == [lane.TAP_OHM]


def test_wire_deck_places_the_lane_bit_at_w16():
    deck = lane.wire_deck()
    line = next(line for line in deck.splitlines() if line.startswith("Xtree"))
    words = line.split()
    assert words[1] == "strobe" and words[2] == "w16" and words[-1] == "dqs_tree"
    assert words[2:18] == ["w16"] + [f"w{k}" for k in range(1, 16)]
    assert ".subckt" not in deck.replace(".subckt strobe_tap", "")
    assert len(re.findall(r"^Xother\d+ w\d+ vdd_o strobe_tap$", deck, re.M)) == 15


def test_wire_deck_leaves_the_tree_to_a_drawn_copy_or_the_cells():
    assert ".subckt dqs_tree" not in lane.wire_deck(tree_cell="dqs_tree_xtree")
    assert lane.wire_deck(tree_cell="dqs_tree_xtree").count("dqs_tree_xtree") == 1
