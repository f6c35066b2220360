from collections import Counter

import pytest

from togglecurrent.config import ConfigError
from togglecurrent.groups import (COLUMNS, ArcGroups, GroupCost, GroupError, cell_arcs, check_groups,
                                  device_groups, group_cost, render)
from togglecurrent.kit import Device, KitError, Subckt
from togglecurrent.logic import CellLogic
from togglecurrent.stages import ArcNodes, Group, arc_groups

CAPACITANCE_STEPS = {1: 13, 2: 13, 3: 9}

# arcs of each cell, one for every pin and sensitising side state of its function
ARCS = {
    "sg13g2_inv_1": 1,
    "sg13g2_nand2_2": 2,
    "sg13g2_o21ai_1": 5,
    "sg13g2_a21oi_1": 5,
    "sg13g2_mux2_1": 6,
    "sg13g2_xor2_1": 4,
    "sg13g2_buf_8": 1,
}


@pytest.fixture(scope="module")
def arcs(config, kit, corner):
    return device_groups(config, kit, corner, config.specification_cells, config.build,
                         CAPACITANCE_STEPS.__getitem__)


def find(arcs, cell, pin, side):
    found = [a for a in arcs if a.cell == cell and a.pin == pin and a.side == side]
    assert len(found) == 1, (cell, pin, side)
    return found[0]


def terminal_sets(arc):
    return {tuple(g.terminals): set(g.devices) for g in arc.groups}


def device(name, drain, gate, source, polarity="n"):
    bulk = "VSS" if polarity == "n" else "VDD"
    model = f"sg13_lv_{polarity}mos"
    return Device(name, drain, gate, source, bulk, model, f"{name} {drain} {gate} {source} {bulk} {model}")


def subckt(devices, ports):
    return Subckt("handmade", ports + ["VDD", "VSS"], devices, [])


# seven cells of the specification

def test_every_cell_and_arc_is_grouped(arcs, config, corner):
    assert Counter(a.cell for a in arcs) == ARCS
    assert list(ARCS) == config.specification_cells
    for cell in ARCS:
        folder = config.build / "runs" / corner.name / cell / "groups_logic"
        assert (folder / "deck.sp").is_file()
        assert not list(folder.glob("*.raw"))


def test_groups_keep_the_rules(arcs, kit):
    for arc in arcs:
        where = (arc.cell, arc.pin, arc.side)
        devices = kit.subckt(arc.cell).devices
        terminals = {arc.pin, *arc.states}
        count = Counter(name for group in arc.groups for name in group.devices)
        assert arc.groups, where
        assert all(len(g.terminals) <= 3 for g in arc.groups), where
        assert all(times == 1 for times in count.values()), where
        for d in devices:
            if {d.drain, d.gate, d.source} & terminals:
                assert count[d.name] == 1, (where, d.name)
        assert set(count) <= {d.name for d in devices}, where


def test_costs_follow_terminal_count(arcs):
    for arc in arcs:
        for group in arc.groups:
            steps = {2: 121, 3: 49}[len(group.terminals)]
            assert group.dc_points == steps ** len(group.terminals)
            assert group.ramps == len(group.terminals) * CAPACITANCE_STEPS[len(group.terminals)] ** (
                len(group.terminals) - 1)
        assert arc.dc_points == sum(g.dc_points for g in arc.groups)


@pytest.mark.parametrize("cell, pin, side, sense", [
    ("sg13g2_inv_1", "A", {}, "negative_unate"),
    ("sg13g2_buf_8", "A", {}, "positive_unate"),
    ("sg13g2_xor2_1", "A", {"B": 0}, "positive_unate"),
    ("sg13g2_xor2_1", "A", {"B": 1}, "negative_unate"),
    ("sg13g2_mux2_1", "S", {"A0": 0, "A1": 1}, "positive_unate"),
    ("sg13g2_mux2_1", "S", {"A0": 1, "A1": 0}, "negative_unate"),
], ids=["inv", "buf", "xor2-B0", "xor2-B1", "mux2-S-01", "mux2-S-10"])
def test_sense_of_each_state(arcs, cell, pin, side, sense):
    assert find(arcs, cell, pin, side).sense == sense


def test_inverter_is_one_group(arcs):
    arc = find(arcs, "sg13g2_inv_1", "A", {})
    assert arc.states == ["Y"]
    assert terminal_sets(arc) == {("A", "Y"): {"XN0", "XP0"}}


def test_nand2_pin_a_keeps_stack_node_inside(arcs):
    arc = find(arcs, "sg13g2_nand2_2", "A", {"B": 1})
    assert arc.states == ["Y"]
    assert arc.fixed == {"net1": 0}
    assert terminal_sets(arc) == {("A", "Y"): {"XN0", "XN1", "XP0", "XP1"}}


def test_nand2_pin_b_has_three_groups(arcs):
    arc = find(arcs, "sg13g2_nand2_2", "B", {"A": 1})
    assert arc.states == ["Y", "net1"]
    assert set(terminal_sets(arc)) == {("B", "Y"), ("B", "net1"), ("Y", "net1")}
    assert terminal_sets(arc)[("B", "net1")] == {"XN1"}


def test_a21oi_pin_a2_has_two_stack_nodes(arcs):
    arc = find(arcs, "sg13g2_a21oi_1", "A2", {"A1": 1, "B1": 0})
    assert arc.states == ["Y", "net1", "net2"]
    assert set(terminal_sets(arc)) == {("A2", "net1"), ("A2", "net2"), ("Y", "net1"), ("Y", "net2")}


# every state of the multi-stage cells, worked by hand from the kit netlist with the rules of the reference
# manual's sections Device groups and State nodes
MULTI_STAGE = {
    "xor2-A-B0": ("sg13g2_xor2_1", "A", {"B": 0}, ["X", "net1", "net6"], {"net5": 1}, ["net3"], {
        ("A", "X", "net1"): {"XN0", "XN3", "XN2", "XN4", "XP2", "XP4", "XP3"},
        ("A", "net6"): {"XP0"},
        ("net1", "net6"): {"XN1", "XP1"},
    }),
    "xor2-A-B1": ("sg13g2_xor2_1", "A", {"B": 1}, ["X", "net3", "net5"], {"net1": 0}, ["net6"], {
        ("A", "X", "net5"): {"XN0", "XN2", "XN1", "XP0", "XP1", "XP2", "XP4", "XP3"},
        ("A", "net3"): {"XN4"},
        ("X", "net3"): {"XN3"},
    }),
    "xor2-B-A0": ("sg13g2_xor2_1", "B", {"A": 0}, ["X", "net1", "net3"], {"net6": 1, "net5": 1}, [], {
        ("B", "X", "net1"): {"XN0", "XN2", "XN1", "XP0", "XP1", "XP2", "XP4", "XP3"},
        ("B", "X", "net3"): {"XN3", "XN4"},
    }),
    "xor2-B-A1": ("sg13g2_xor2_1", "B", {"A": 1}, ["X", "net5"], {"net1": 0, "net3": 0}, ["net6"], {
        ("B", "X", "net5"): {"XN0", "XN3", "XN2", "XN4", "XN1", "XP0", "XP1", "XP2", "XP4", "XP3"},
    }),
    "mux2-A0-A1_0": ("sg13g2_mux2_1", "A0", {"A1": 0, "S": 0}, ["X", "net5", "net6"],
                     {"net4": 1, "Sb": 1, "net1": 0}, ["net3"], {
        ("A0", "net5", "net6"): {"XP1", "XP4", "XP0", "XP3", "XP2", "XN2", "XN0", "XN1"},
        ("X", "net6"): {"XP5", "XN4", "XN5", "XN3"},
    }),
    "mux2-A0-A1_1": ("sg13g2_mux2_1", "A0", {"A1": 1, "S": 0}, ["X", "net3", "net6"],
                     {"net4": 1, "Sb": 1, "net1": 0}, ["net5"], {
        ("A0", "net6"): {"XP1", "XP4", "XP0", "XP3", "XP2", "XN2", "XN0", "XN1"},
        ("X", "net6"): {"XP5", "XN5"},
        ("net3", "net6"): {"XN4", "XN3"},
    }),
    "mux2-A1-A0_0": ("sg13g2_mux2_1", "A1", {"A0": 0, "S": 1}, ["X", "net4", "net6"],
                     {"net3": 0, "Sb": 0, "net5": 1}, ["net1"], {
        ("A1", "net6"): {"XP4", "XP0", "XP3", "XN4", "XN2", "XN0", "XN3", "XN1"},
        ("X", "net6"): {"XP5", "XN5"},
        ("net4", "net6"): {"XP1", "XP2"},
    }),
    "mux2-A1-A0_1": ("sg13g2_mux2_1", "A1", {"A0": 1, "S": 1}, ["X", "net1", "net6"],
                     {"net3": 0, "Sb": 0, "net5": 1}, ["net4"], {
        ("A1", "net1", "net6"): {"XP4", "XP0", "XP3", "XN4", "XN2", "XN0", "XN3", "XN1"},
        ("X", "net6"): {"XP1", "XP5", "XP2", "XN5"},
    }),
    # the select inverter's output drives only stacks that held-off devices cut from net6, so it is cut off
    "mux2-S-01": ("sg13g2_mux2_1", "S", {"A0": 0, "A1": 1}, ["X", "net3", "net4", "net6"], {},
                  ["Sb", "net1", "net5"], {
        ("S", "net3"): {"XN4"},
        ("S", "net4"): {"XP1"},
        ("S", "net6"): {"XP4", "XP0", "XP3", "XN2", "XN0", "XN1"},
        ("X", "net6"): {"XP5", "XN5"},
        ("net3", "net6"): {"XN3"},
        ("net4", "net6"): {"XP2"},
    }),
    "mux2-S-10": ("sg13g2_mux2_1", "S", {"A0": 1, "A1": 0}, ["X", "Sb", "net1", "net5", "net6"], {},
                  ["net3", "net4"], {
        ("S", "Sb"): {"XP0", "XN0"},
        ("S", "net6"): {"XP1", "XP2", "XN4", "XN3"},
        ("X", "net6"): {"XP5", "XN5"},
        ("Sb", "net1"): {"XN2"},
        ("Sb", "net5"): {"XP3"},
        ("net1", "net6"): {"XN1"},
        ("net5", "net6"): {"XP4"},
    }),
}


def test_every_state_of_the_multi_stage_cells_is_pinned():
    pinned = Counter(cell for cell, *_ in MULTI_STAGE.values())
    assert pinned == {cell: ARCS[cell] for cell in ("sg13g2_xor2_1", "sg13g2_mux2_1")}


@pytest.mark.parametrize("case", MULTI_STAGE)
def test_groups_of_multi_stage_cells(arcs, case):
    cell, pin, side, states, fixed, cut_off, groups = MULTI_STAGE[case]
    arc = find(arcs, cell, pin, side)
    assert arc.states == states
    assert arc.fixed == fixed
    assert arc.cut_off == cut_off
    assert terminal_sets(arc) == groups


@pytest.mark.parametrize("cell, first, second, drive, on", [
    ("sg13g2_a21oi_1", {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, "p", (2, 1)),
    ("sg13g2_o21ai_1", {"A1": 0, "A2": 1}, {"A1": 1, "A2": 1}, "n", (1, 2)),
], ids=["a21oi", "o21ai"])
def test_same_devices_under_other_held_inputs(arcs, kit, cell, first, second, drive, on):
    # the group holds the same six devices in both states, but with the stack held on by one or two
    # devices, so that tables from the two decks could never be shared
    devices = {d.name: d for d in kit.subckt(cell).devices}
    held = []
    conducting = []
    for side in (first, second):
        arc = find(arcs, cell, "B1", side)
        assert len(arc.groups) == 1
        assert set(arc.groups[0].devices) == set(devices)
        group = [devices[name] for name in arc.groups[0].devices]
        held.append({(d.gate, side[d.gate]) for d in group if d.gate in side})
        conducting.append(sum(1 for d in group if d.gate in side and d.polarity == drive
                              and side[d.gate] == (1 if drive == "n" else 0)))
    assert first != second
    assert held[0] != held[1]
    assert tuple(conducting) == on


# merge and split rules on hand-made cells

MERGE = [
    device("XA", "Y", "A", "VSS"),
    device("XB", "Y", "A", "VDD", "p"),
    device("XH", "Y", "H", "VDD", "p"),
    device("XS", "Y", "P", "m"),
    device("XT", "m", "Q", "VSS"),
]


@pytest.mark.parametrize("order", [
    ["XH", "XA", "XB", "XS", "XT"],
    ["XS", "XT", "XA", "XB", "XH"],
    ["XA", "XS", "XT", "XH", "XB"],
], ids=["subset-first", "subset-last", "subset-between"])
def test_subset_joins_smallest_superset(order):
    # XH touches only Y, which both the two-terminal and the three-terminal group hold
    by_name = {d.name: d for d in MERGE}
    cell = subckt([by_name[n] for n in order], ["Y", "A", "H", "P", "Q"])
    nodes = ArcNodes("A", {"H": 0}, ["Y", "P", "Q"], {}, ["m"])
    _, groups = arc_groups(cell, nodes)
    assert {tuple(g.terminals): set(g.names) for g in groups} == {
        ("A", "Y"): {"XA", "XB", "XH"},
        ("Y", "P", "Q"): {"XS", "XT"},
    }


CHAIN = [
    device("X1", "Y", "A", "P"),
    device("X2", "Y", "P", "VSS"),
    device("X3", "P", "Q", "VDD", "p"),
    device("X4", "P", "H", "VSS"),
]


@pytest.mark.parametrize("order", [
    ["X4", "X3", "X2", "X1"],
    ["X4", "X2", "X3", "X1"],
], ids=["smaller-host-first", "chained-host-first"])
def test_subset_joins_smallest_final_group(order):
    by_name = {d.name: d for d in CHAIN}
    cell = subckt([by_name[n] for n in order], ["Y", "A", "H", "P", "Q"])
    nodes = ArcNodes("A", {"H": 0}, ["Y", "P", "Q"], {}, [])
    _, groups = arc_groups(cell, nodes)
    assert {tuple(g.terminals): set(g.names) for g in groups} == {
        ("A", "Y", "P"): {"X1", "X2"},
        ("P", "Q"): {"X3", "X4"},
    }


def test_four_terminals_split_at_inner_node():
    cell = subckt([device("X1", "Y", "A", "m"), device("X2", "m", "Q", "P")], ["Y", "A"])
    nodes = ArcNodes("A", {}, ["Y", "P", "Q"], {"m": 0}, [])
    split, groups = arc_groups(cell, nodes)
    assert split.states == ["Y", "P", "Q", "m"]
    assert split.fixed == {}
    assert [(g.terminals, g.names) for g in groups] == [(["A", "Y", "m"], ["X1"]), (["P", "Q", "m"], ["X2"])]
    check_groups(cell, "A", split.states, groups)


def test_three_terminals_stay_whole():
    cell = subckt([device("X1", "Y", "A", "m"), device("X2", "m", "P", "VSS")], ["Y", "A"])
    nodes = ArcNodes("A", {}, ["Y", "P"], {"m": 0}, [])
    kept, groups = arc_groups(cell, nodes)
    assert kept.states == ["Y", "P"]
    assert kept.fixed == {"m": 0}
    assert [(g.terminals, g.names) for g in groups] == [(["A", "Y", "P"], ["X1", "X2"])]


# group check

CHECKED = [device("X1", "Y", "A", "m"), device("X2", "m", "P", "VSS"), device("X3", "Q", "A", "VDD", "p")]


def test_check_accepts_three_terminals():
    cell = subckt(CHECKED, ["Y", "A"])
    check_groups(cell, "A", ["Y", "P", "Q"], [Group(["A", "Y", "P"], CHECKED[:2]), Group(["A", "Q"], CHECKED[2:])])


@pytest.mark.parametrize("groups, limit, words", [
    ([Group(["A", "Y", "P", "Q"], CHECKED)], 3, "more than 3 terminals"),
    ([Group(["A", "Y", "P"], CHECKED[:2]), Group(["A", "Y"], CHECKED[:1]), Group(["A", "Q"], CHECKED[2:])], 3,
     "X1 stand in more than one group"),
    ([Group(["A", "Y", "P"], CHECKED[:2])], 3, "X3 touch a terminal but stand in no group"),
    ([Group(["A", "Y"], CHECKED[:2]), Group(["A", "Q"], CHECKED[2:])], 3, "its devices touch"),
    ([Group(["A", "Y", "P"], CHECKED[:2]), Group(["A", "Q"], CHECKED[2:])], 2, "more than 2 terminals"),
    ([Group(["A", "Y", "P"], CHECKED[:2]), Group(["A", "Q"], [device("X9", "Q", "A", "VDD", "p")])], 3,
     "does not have"),
], ids=["four", "twice", "lost", "terminal-missing", "limit-two", "foreign-device"])
def test_check_refuses(groups, limit, words):
    cell = subckt(CHECKED, ["Y", "A"])
    with pytest.raises(GroupError, match=words):
        check_groups(cell, "A", ["Y", "P", "Q"], groups, limit)


# costs, logic and inputs

def test_cost_of_two_and_three_terminals(config):
    assert group_cost(["A", "Y"], config.current_steps, CAPACITANCE_STEPS.__getitem__) == (14641, 26)
    assert group_cost(["A", "Y", "net1"], config.current_steps, CAPACITANCE_STEPS.__getitem__) == (117649, 243)


def test_cost_without_setting_fails(config):
    with pytest.raises(ConfigError, match="4 axes"):
        group_cost(["A", "Y", "P", "Q"], config.current_steps, CAPACITANCE_STEPS.__getitem__)


def test_pin_that_never_switches_fails(kit):
    cell = kit.subckt("sg13g2_nand2_2")
    stuck = CellLogic("sg13g2_nand2_2", ["A", "B"], "Y", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 1})
    with pytest.raises(GroupError, match="pin A never switches"):
        cell_arcs(cell, stuck, lambda n: 121, CAPACITANCE_STEPS.__getitem__)


@pytest.mark.parametrize("cells, error, words", [
    ([], GroupError, "no cells"),
    (["sg13g2_inv_1", "sg13g2_inv_1"], GroupError, "named twice"),
    (["nocell"], KitError, "nocell"),
], ids=["none", "twice", "unknown"])
def test_bad_cell_list_fails(config, kit, corner, tmp_path, cells, error, words):
    with pytest.raises(error, match=words):
        device_groups(config, kit, corner, cells, tmp_path, CAPACITANCE_STEPS.__getitem__)


# rendering

def handmade():
    return [
        ArcGroups("sg13g2_nand2_2", "B", {"A": 1}, "negative_unate", ["Y", "net1"], {}, [], [
            GroupCost(["B", "Y"], ["XP1", "XP0"], 14641, 26),
            GroupCost(["B", "net1"], ["XN1"], 14641, 26),
            GroupCost(["Y", "net1"], ["XN0"], 14641, 26),
        ]),
        ArcGroups("sg13g2_xor2_1", "B", {"A": 1}, "negative_unate", ["X", "net5"], {"net1": 0, "net3": 0},
                  ["net6"], [GroupCost(["B", "X", "net5"], ["XN0", "XN3", "XN2", "XN4", "XN1", "XP0", "XP1", "XP2", "XP4",
                                                            "XP3"], 117649, 243)]),
    ]


def test_render_rows_and_totals():
    text = render(handmade())
    lines = text.splitlines()
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("|")]
    assert rows[0] == COLUMNS
    assert all(len(row) == len(COLUMNS) for row in rows)
    body = rows[2:]
    assert len(body) == 4 + 2 + 1
    assert body[0] == ["sg13g2_nand2_2", "B (A=1)", "Y, net1", "", "", "B, Y", "XP1, XP0", "14,641", "26"]
    assert body[3] == ["sg13g2_nand2_2", "B (A=1)", "", "", "", "total", "3 groups", "43,923", "78"]
    assert body[4] == ["sg13g2_xor2_1", "B (A=1)", "X, net5", "net1=0, net3=0", "net6", "B, X, net5",
                       "XN0, XN3, XN2, XN4, XN1, XP0, XP1, XP2, XP4, XP3", "117,649", "243"]
    assert body[5][5:] == ["total", "1 group", "117,649", "243"]
    assert body[6] == ["all cells", "2 arcs", "", "", "", "total", "4 groups", "161,572", "321"]
    assert lines[-1] == "2 arcs in 2 cells have 4 groups (3 of 2 terminals, 1 of 3 terminals)."


def test_render_fixture_is_formed_by_the_kit(arcs):
    for made in handmade():
        arc = find(arcs, made.cell, made.pin, made.side)
        assert (arc.sense, arc.states, arc.fixed, arc.cut_off) == (made.sense, made.states, made.fixed, made.cut_off)
        assert {(tuple(g.terminals), frozenset(g.devices), g.dc_points, g.ramps) for g in arc.groups} == {
            (tuple(g.terminals), frozenset(g.devices), g.dc_points, g.ramps) for g in made.groups}


def test_render_without_side_inputs():
    arc = ArcGroups("sg13g2_inv_1", "A", {}, "negative_unate", ["Y"], {}, [],
                    [GroupCost(["A", "Y"], ["XN0", "XP0"], 14641, 26)])
    assert "| sg13g2_inv_1 | A | Y |  |  | A, Y | XN0, XP0 | 14,641 | 26 |" in render([arc])


def test_render_of_nothing_fails():
    with pytest.raises(GroupError, match="no arcs"):
        render([])


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_device_order_of_the_netlist_does_not_decide(arcs, kit, seed):
    # the groups of every arc of the seven cells with the kit's device lines in a shuffled order
    import random
    from dataclasses import replace
    from togglecurrent.stages import arc_nodes
    shuffle = random.Random(seed)
    for arc in arcs:
        cell = kit.subckt(arc.cell)
        devices = list(cell.devices)
        shuffle.shuffle(devices)
        nodes, groups = arc_groups(replace(cell, devices=devices), arc_nodes(cell, arc.pin, arc.side))
        assert {tuple(g.terminals): set(g.names) for g in groups} == terminal_sets(arc), (arc.cell, arc.pin)
