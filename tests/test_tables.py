import itertools
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from togglecurrent.characterise import (arc_plans, group_path, plain_model, read_groups, summed_capacitance,
                                        tables_path)
from togglecurrent.logic import CellLogic
from togglecurrent.runner import Job, run
from togglecurrent.tables import (TableError, check_capacitance, check_key, check_points, current_jobs, device_lines,
                                  grid, touched_pairs)

ENTRIES = list(itertools.product(range(2), range(2)))


@pytest.fixture(scope="module")
def arc(inverter):
    plan, = inverter
    assert plan.nodes.nodes == ["A", "Y"]
    return plan


@pytest.fixture(scope="module")
def stored(config, arc):
    with np.load(tables_path(config, arc.corner.name, arc.cell, arc.arc)) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["paths"] = [group_path(config, arc.corner.name, str(k)) for k in arrays["groups"]]
    return arrays


@pytest.fixture(scope="module")
def groups(stored):
    return read_groups(stored["paths"])


def check(config, arc, summed, ac, groups):
    return check_capacitance(config, arc, summed, ac, touched_pairs(arc.nodes.nodes, groups))


def operating_point_job(config, kit, corner, points, folder):
    lines = ["togglecurrent current check sg13g2_inv_1", f".lib cornerMOSlv.lib {config.model_section}",
             f".include {kit.netlist}", f".temp {corner.temp}", f"vdd vdd 0 {corner.vdd}", "vss vss 0 0"]
    for copy, (u, y) in enumerate(points):
        lines += [f"va{copy} a{copy} 0 {u:.9g}", f"vy{copy} y{copy} 0 {y:.9g}",
                  f"x{copy} y{copy} a{copy} vdd vss sg13g2_inv_1"]
    vectors = [f"i(vy{copy})" for copy in range(len(points))]
    lines += [".control", "op", f"write result.raw {' '.join(vectors)}", ".endc", ".end", ""]
    return Job("sg13g2_inv_1", "A", corner.name, "operating point", "\n".join(lines), vectors, folder)


# capacitance cross-check

def test_one_group_over_input_and_output(arc, groups):
    assert [g.terminals for g in groups] == [["A", "Y"]]
    assert [[d.name for d in g.devices] for g in arc.groups] == [["XN0", "XP0"]]


def test_summed_agrees_with_ac(config, arc, stored, groups):
    assert np.allclose(summed_capacitance(config, arc, groups), stored["capacitance_summed"])
    worst = check(config, arc, stored["capacitance_summed"], stored["capacitance_check"], groups)
    assert 0 <= worst < 0.02


@pytest.mark.parametrize("factor, fails", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("point", [0, 1])
def test_entry_off_by_its_bound(config, arc, stored, groups, point, entry, factor, fails):
    assert float(config.grid["check_tolerance_pct"]) == 2.0
    ac = stored["capacitance_check"]
    summed = ac.copy()
    k, j = entry
    # the bound is 2 % of the larger diagonal entry of the row and column, taken from the AC side
    summed[point][k, j] += factor * 0.02 * max(abs(ac[point][k, k]), abs(ac[point][j, j]))
    name = f"C({arc.nodes.nodes[k]},{arc.nodes.nodes[j]})"
    if fails:
        with pytest.raises(TableError, match=re.escape(name) + f".*check point {point + 1}"):
            check(config, arc, summed, ac, groups)
    else:
        check(config, arc, summed, ac, groups)


def test_doubled_device_fails(config, arc, stored, groups):
    doubled = summed_capacitance(config, arc, groups + groups)
    with pytest.raises(TableError):
        check(config, arc, doubled, stored["capacitance_check"], groups)


@pytest.mark.parametrize("entry", ENTRIES)
def test_halved_entry_fails(config, arc, stored, groups, entry):
    summed = stored["capacitance_summed"].copy()
    summed[:, entry[0], entry[1]] *= 0.5
    with pytest.raises(TableError):
        check(config, arc, summed, stored["capacitance_check"], groups)


def test_swapped_index_fails(config, arc, stored, groups):
    swapped = stored["capacitance_summed"].swapaxes(-1, -2).copy()
    with pytest.raises(TableError, match=re.escape("C(A,Y)") + "|" + re.escape("C(Y,A)")):
        check(config, arc, swapped, stored["capacitance_check"], groups)


def test_swapped_check_points_fail(config, arc, stored, groups):
    with pytest.raises(TableError):
        check(config, arc, stored["capacitance_summed"][::-1].copy(), stored["capacitance_check"], groups)


@pytest.mark.parametrize("entry", ENTRIES)
def test_lost_sign_fails(config, arc, stored, groups, entry):
    ac = stored["capacitance_check"].copy()
    ac[:, entry[0], entry[1]] *= -1
    with pytest.raises(TableError):
        check(config, arc, stored["capacitance_summed"], ac, groups)


@pytest.mark.parametrize("garbled", ["ac", "summed"])
def test_not_a_number_fails(config, arc, stored, groups, garbled):
    summed = stored["capacitance_summed"].copy()
    ac = stored["capacitance_check"].copy()
    (ac if garbled == "ac" else summed)[1, 1, 0] = np.nan
    with pytest.raises(TableError):
        check(config, arc, summed, ac, groups)


def test_missing_check_point_fails(config, arc, stored, groups):
    with pytest.raises(TableError, match="entries for 2 nodes"):
        check(config, arc, stored["capacitance_summed"][:1], stored["capacitance_check"][:1], groups)


def untouched_case(model, ac):
    # three nodes of which A and net1 share no group: C(A,net1) and C(net1,A) must be zero on both sides
    nodes = ["A", "Y", "net1"]
    plan = SimpleNamespace(cell="sg13g2_nand2_2", arc="B", corner=SimpleNamespace(name="typ_0p80V_25C", vdd=0.8),
                           nodes=SimpleNamespace(nodes=nodes))
    groups = [SimpleNamespace(terminals=["A", "Y"]), SimpleNamespace(terminals=["Y", "net1"])]
    diagonal = np.diag([4e-15, 3e-15, 2e-15])
    summed = np.array([diagonal, diagonal])
    check = summed.copy()
    summed[:, 0, 2] = model
    check[:, 0, 2] = ac
    return plan, summed, check, touched_pairs(nodes, groups)


def test_untouched_entry_zero_on_both_sides_passes(config):
    plan, summed, ac, touched = untouched_case(0.0, 0.0)
    assert touched[0][2] is False and touched[2][0] is False
    assert check_capacitance(config, plan, summed, ac, touched) == 0.0


@pytest.mark.parametrize("model, ac", [(1e-20, 0.0), (0.0, 1e-20), (0.0, -1e-20)])
def test_untouched_entry_off_zero_fails(config, model, ac):
    plan, summed, check_, touched = untouched_case(model, ac)
    with pytest.raises(TableError, match="no group touches both"):
        check_capacitance(config, plan, summed, check_, touched)


def test_check_points_have_distinct_nodes(config):
    for count in range(1, 6):
        first, second = check_points(config, count)
        assert len(set(first)) == count and len(set(second)) == count
        assert count == 1 or first != second
        # shared by the 13- and 9-point axes
        assert all(i % 3 == 0 for i in first + second)
    with pytest.raises(TableError, match="shared grid points"):
        check_points(config, 6)


# group decks

def test_group_deck_holds_only_its_devices(config, kit, arc):
    group, = arc.groups
    lines = device_lines(group, 0, {"A": "a_0", "Y": "y_0"})
    subckt = kit.subckt("sg13g2_inv_1")
    assert len(lines) == len(subckt.devices)
    for line, device in zip(lines, subckt.devices):
        words, kit_words = line.split(), device.line.split()
        # model and parameters unchanged, nodes mapped
        assert words[5:] == kit_words[5:]
        assert words[0] == f"{device.name}_0"
        assert all(w in ("a_0", "y_0", "vdd", "vss") for w in words[1:5])


def a21oi_plans(config, kit, corner):
    table = {}
    for a1, a2, b1 in itertools.product((0, 1), repeat=3):
        table[(a1, a2, b1)] = int(not ((a1 and a2) or b1))
    logic = CellLogic("sg13g2_a21oi_1", ["A1", "A2", "B1"], "Y", table)
    return {p.arc: p for p in arc_plans(config, kit, corner, "sg13g2_a21oi_1", logic)}


def test_states_with_other_held_levels_share_no_tables(config, kit, corner):
    # the B1 states with A1 A2 at 00 and 01 have the same six devices, but one or two pull-ups held on
    plans = a21oi_plans(config, kit, corner)
    first, second = plans["B1_A10_A20"], plans["B1_A10_A21"]
    assert [d.name for d in first.groups[0].devices] == [d.name for d in second.groups[0].devices]
    first_texts = [job.text for job, _ in current_jobs(config, first.groups[0])]
    second_texts = [job.text for job, _ in current_jobs(config, second.groups[0])]
    assert first_texts != second_texts


# current tables against a direct operating point

def test_current_entry_against_operating_point(config, kit, corner, arc, groups, tmp_path):
    steps = config.current_steps(2)
    values = grid(config, corner.vdd, steps)
    table = groups[0].current
    assert table.shape == (steps, steps, 1)

    # input high pulls the output down, input low pulls it up
    pull_down = (95, 60)
    pull_up = (25, 60)
    points = [(values[i], values[j]) for i, j in (pull_down, pull_up)]
    arrays = run(operating_point_job(config, kit, corner, points, tmp_path / "op"), kit)
    spice = [float(arrays[f"i(vy{copy})"][0]) for copy in range(2)]

    assert table[pull_down + (0,)] < -1e-6 and spice[0] < -1e-6
    assert table[pull_up + (0,)] > 1e-6 and spice[1] > 1e-6
    assert table[pull_down + (0,)] == pytest.approx(spice[0], rel=0.01)
    assert table[pull_up + (0,)] == pytest.approx(spice[1], rel=0.01)


def test_stack_groups_against_operating_point(config, kit, corner, current_tables, tmp_path):
    # the three groups of sg13g2_nand2_2 pin B summed, against the whole cell at two stack-node voltages
    table = {(a, b): int(not (a and b)) for a, b in itertools.product((0, 1), repeat=2)}
    logic = CellLogic("sg13g2_nand2_2", ["A", "B"], "Y", table)
    plan = next(p for p in arc_plans(config, kit, corner, "sg13g2_nand2_2", logic) if p.arc == "B")
    plan.folder = tmp_path / "runs"
    assert plan.nodes.nodes == ["B", "Y", "net1"]
    assert [g.terminals for g in plan.groups] == [["B", "Y"], ["B", "net1"], ["Y", "net1"]]
    from togglecurrent.model import DeviceGroup
    currents, _ = current_tables(plan)
    model_groups = [DeviceGroup(group.terminals, group.members, current, np.zeros((2, 2, 2, 2)))
                    for group, current in zip(plan.groups, currents)]
    steps = config.current_steps(2)
    model = plain_model(config, plan, model_groups)

    values = grid(config, corner.vdd, steps)
    b, y = values[100], values[80]
    stack = (values[22], values[70])
    probe, ports = plan.probe
    lines = ["togglecurrent stack check sg13g2_nand2_2", f".lib cornerMOSlv.lib {config.model_section}",
             ".include probe.sp", f".temp {corner.temp}", f".options {config.grid['dc_options']}",
             f"vdd vdd 0 {corner.vdd}", "vss vss 0 0"]
    vectors = []
    for copy, level in enumerate(stack):
        lines += [f"vb{copy} b{copy} 0 {b:.9g}", f"vy{copy} y{copy} 0 {y:.9g}", f"vn{copy} n{copy} 0 {level:.9g}"]
        nets = {"Y": f"y{copy}", "A": "vdd", "B": f"b{copy}", "VDD": "vdd", "VSS": "vss", "net1": f"n{copy}"}
        lines.append(f"x{copy} {' '.join(nets[p] for p in ports)} sg13g2_nand2_2")
        vectors += [f"i(vy{copy})", f"i(vn{copy})"]
    lines += [".control", "op", f"write result.raw {' '.join(vectors)}", ".endc", ".end", ""]
    job = Job("sg13g2_nand2_2", "B", corner.name, "operating point", "\n".join(lines), vectors, tmp_path / "op",
              {"probe.sp": probe})
    arrays = run(job, kit)
    for copy, level in enumerate(stack):
        current, _ = model.currents(np.array([[b, y, level]]))
        for m, source in enumerate(("vy", "vn")):
            spice = float(arrays[f"i({source}{copy})"][0])
            assert current[0, m] == pytest.approx(spice, rel=0.01, abs=1e-12)
    # the stack node current changes sign between the two levels
    low, _ = model.currents(np.array([[b, y, stack[0]]]))
    high, _ = model.currents(np.array([[b, y, stack[1]]]))
    assert low[0, 1] > 1e-6 and high[0, 1] < -1e-6


def test_check_key_covers_the_probe_netlist():
    job = Job("sg13g2_inv_1", "A", "typ_0p80V_25C", "cap_check.sp", "deck text", ["i(vb_a_0)"], Path("run"),
              {"probe.sp": ".subckt probe A Y VDD VSS\n.ends\n"})
    edited = Job(job.cell, job.arc, job.corner, job.deck, job.text, job.vectors, job.folder,
                 {"probe.sp": ".subckt probe A Y net1 VDD VSS\n.ends\n"})
    assert check_key(job, ["group"], b"models") != check_key(edited, ["group"], b"models")
    assert check_key(job, ["group"], b"models") == check_key(job, ["group"], b"models")
