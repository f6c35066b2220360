import dataclasses
import itertools
import json
import re
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from togglecurrent import characterise
from togglecurrent.characterise import TRANSFER_SHAPES, arc_plans, model_path, plain_model, transfer_path
from togglecurrent.evaluate import Evaluator, Thresholds, measure, ramp
from togglecurrent.logic import CellLogic
from togglecurrent.model import ArcModel, DeviceGroup
from togglecurrent.runner import Job, RunError, read_raw, run
from togglecurrent.tables import TableError, read_cached
from togglecurrent.transfer import (STEPS, check_transfer, model_transfer, sweep_inputs, transfer_curve,
                                    transfer_job)

VDD = 0.8
INPUTS = sweep_inputs(VDD)
SPAN = (-0.35, 1.35)
PLAN = SimpleNamespace(cell="sg13g2_inv_1", arc="A", corner=SimpleNamespace(name="typ_0p80V_25C", vdd=VDD))


def falling(first, last):
    # VDD below the first input, 0 above the last, and straight between
    return np.interp(INPUTS, [first, last], [VDD, 0.0])


CELL = falling(0.36, 0.44)
HIGH = INPUTS < 0.35
LOW = INPUTS > 0.45


def bound(config):
    return float(config.grid["transfer_tolerance_pct"]) / 100


def cell_logic(cell, inputs, function):
    table = {vector: int(function(*vector)) for vector in itertools.product((0, 1), repeat=len(inputs))}
    return CellLogic(cell, inputs, "Y", table)


def plans_of(config, kit, corner, logic, folder):
    plans = {p.arc: p for p in arc_plans(config, kit, corner, logic.cell, logic)}
    for plan in plans.values():
        plan.folder = folder / plan.arc
    return plans


# the deck

def test_deck_holds_the_kit_subcircuit_with_side_inputs_at_their_rails(config, kit, corner, tmp_path):
    logic = cell_logic("sg13g2_nand2_2", ["A", "B"], lambda a, b: not (a and b))
    plan = plans_of(config, kit, corner, logic, tmp_path)["B"]
    assert plan.nodes.side == {"A": 1}
    job = transfer_job(config, kit, plan)
    nets = {"A": "vdd", "B": "in", "Y": "out", "VDD": "vdd", "VSS": "vss"}
    lines = job.text.splitlines()
    assert lines[0] == "togglecurrent dc transfer sg13g2_nand2_2 B typ_0p80V_25C"
    assert f".include {kit.netlist}" in lines
    assert f"x0 {' '.join(nets[p] for p in plan.subckt.ports)} sg13g2_nand2_2" in lines
    assert f".options {config.grid['dc_options']}" in lines
    assert "vin in 0 0" in lines
    step = VDD / STEPS
    assert f"dc vin 0 {VDD + step / 2:.9g} {step:.9g}" in lines
    # nothing but the two sources, the rails and the one instance: the output is unloaded
    body = [line for line in lines if line[:1].lower() in "cvrx"]
    assert body == ["vdd vdd 0 0.8", "vss vss 0 0", "vin in 0 0",
                    f"x0 {' '.join(nets[p] for p in plan.subckt.ports)} sg13g2_nand2_2"]
    assert job.files == {}


# the check on synthetic curves

def test_equal_curves_pass(config):
    result = check_transfer(config, PLAN, INPUTS, CELL, CELL.copy())
    assert result.threshold_error == 0 and result.level_error == 0
    assert result.switching_input == pytest.approx(0.40)


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_threshold_off_by_its_bound(config, factor, fails):
    shift = factor * bound(config) * VDD
    model = falling(0.36 + shift, 0.44 + shift)
    if fails:
        with pytest.raises(TableError, match=r"misses the \.dc sweep of the cell by 0\.20 % of the supply, above "
                                             r"the bound of 0\.2 %, in the input at which the output crosses"):
            check_transfer(config, PLAN, INPUTS, CELL, model)
    else:
        result = check_transfer(config, PLAN, INPUTS, CELL, model)
        assert result.threshold_error == pytest.approx(abs(factor) * bound(config), rel=1e-9)
        assert result.level_error == 0


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_output_level_off_by_its_bound(config, factor, fails):
    model = CELL + factor * bound(config) * VDD
    if fails:
        with pytest.raises(TableError, match=r"by 0\.20 % of the supply, above the bound of 0\.2 %, in the output "
                                             r"level at input"):
            check_transfer(config, PLAN, INPUTS, CELL, model)
    else:
        result = check_transfer(config, PLAN, INPUTS, CELL, model)
        assert result.level_error == pytest.approx(abs(factor) * bound(config), rel=1e-9)
        assert result.threshold_error < result.level_error / 5


@pytest.mark.parametrize("high, low", [(0.001, 0.003), (0.003, 0.001)])
def test_worst_output_level_in_both_orders(config, high, low):
    model = CELL.copy()
    model[HIGH] += high * VDD
    model[LOW] -= low * VDD
    first = INPUTS[LOW][0] if low > high else 0.0
    with pytest.raises(TableError, match=rf"by 0\.30 % .* output level at input {first:.4f} V, "):
        check_transfer(config, PLAN, INPUTS, CELL, model)
    model[HIGH] = CELL[HIGH] + high * VDD / 2
    model[LOW] = CELL[LOW] - low * VDD / 2
    assert check_transfer(config, PLAN, INPUTS, CELL, model).level_error == pytest.approx(0.0015, rel=1e-9)


@pytest.mark.parametrize("start, end, level", [(0.003, 0.0, 90), (0.0, 0.003, 10)])
def test_worst_threshold_in_both_orders(config, start, end, level):
    # a shift of a at the start of the edge and b at its end moves the 90 % crossing by 0.9 a + 0.1 b
    model = falling(0.36 + start, 0.44 + end)
    with pytest.raises(TableError, match=rf"by 0\.34 % .* crosses {level} % of the supply"):
        check_transfer(config, PLAN, INPUTS, CELL, model)
    model = falling(0.36 + start / 3, 0.44 + end / 3)
    result = check_transfer(config, PLAN, INPUTS, CELL, model)
    assert result.threshold_error == pytest.approx(0.0009 / VDD, rel=1e-6)


@pytest.mark.parametrize("shift, offset, named", [(0.0024, 0.0025, "in the input at which the output crosses"),
                                                  (0.0020, 0.0030, "in the output level")])
def test_worst_of_threshold_and_level_in_both_orders(config, shift, offset, named):
    model = falling(0.36 + shift, 0.44 + shift)
    model[HIGH] += offset * VDD
    with pytest.raises(TableError, match=named):
        check_transfer(config, PLAN, INPUTS, CELL, model)


def test_model_that_never_crosses_a_level_fails(config):
    model = np.interp(INPUTS, [0.36, 0.44], [0.6, 0.2])
    with pytest.raises(TableError, match=r"crosses 10 % of the supply at input 0\.4320 V while the model's never does"):
        check_transfer(config, PLAN, INPUTS, CELL, model)


def test_cell_with_several_crossings_cannot_be_compared(config):
    cell = CELL.copy()
    cell[(INPUTS > 0.50) & (INPUTS < 0.52)] = 0.6
    with pytest.raises(TableError, match=r"crosses 10 % of the supply 3 times"):
        check_transfer(config, PLAN, INPUTS, cell, cell.copy())


# no DC solution

def test_missing_solutions_fail_with_their_own_message(config):
    model = CELL.copy()
    model[[5, 200]] = np.nan
    with pytest.raises(TableError, match=r"the model has no DC solution at 2 of the 241 inputs of the DC transfer "
                                         r"sweep, the first at 0\.0167 V"):
        check_transfer(config, PLAN, INPUTS, CELL, model)


def test_mismatch_where_solved_comes_before_missing_solutions(config):
    model = CELL + 0.01 * VDD
    model[[0, -1]] = np.nan
    with pytest.raises(TableError, match=r"misses the \.dc sweep of the cell by 1\.00 % .* output level at input "
                                         r"0\.0033 V"):
        check_transfer(config, PLAN, INPUTS, CELL, model)


def flat_current_model(current):
    table = np.full((2, 2, 1), current)
    capacitance = np.zeros((2, 2, 2, 2))
    capacitance[..., 0, 0] = capacitance[..., 1, 1] = 1e-15
    return ArcModel("sg13g2_inv_1", "A", "A", {}, "negative_unate", "typ_0p80V_25C", VDD, 25.0, ["A", "Y"], SPAN,
                    [DeviceGroup(["A", "Y"], ["Y"], table, capacitance)], {"current_floor": 1e-12})


def test_model_without_any_dc_solution_fails(config):
    model = model_transfer(flat_current_model(1.01e-12), config.evaluation, INPUTS)
    assert np.all(np.isnan(model))
    with pytest.raises(TableError, match="no DC solution at 241 of the 241 inputs"):
        check_transfer(config, PLAN, INPUTS, CELL, model)


def test_model_transfer_against_hand_calculation(config):
    # I(u, y) = g (VDD - u - y) is bilinear, so the tables hold it exactly and its DC output is VDD - u
    grid = np.linspace(SPAN[0] * VDD, SPAN[1] * VDD, 5)
    u, y = np.meshgrid(grid, grid, indexing="ij")
    capacitance = np.zeros((2, 2, 2, 2))
    capacitance[..., 0, 0] = capacitance[..., 1, 1] = 1e-15
    model = ArcModel("sg13g2_inv_1", "A", "A", {}, "negative_unate", "typ_0p80V_25C", VDD, 25.0, ["A", "Y"], SPAN,
                     [DeviceGroup(["A", "Y"], ["Y"], (1e-4 * (VDD - u - y))[..., None], capacitance)],
                     {"current_floor": 1e-12})
    assert np.allclose(model_transfer(model, config.evaluation, INPUTS), VDD - INPUTS, atol=1e-7, rtol=0)


# garbled results

@pytest.mark.parametrize("garble, reason", [
    (lambda a: {"v(in)": a["v(in)"]}, "241 inputs and 0 outputs"),
    (lambda a: {"v(in)": a["v(in)"][:-1], "v(out)": a["v(out)"][:-1]}, "240 inputs and 240 outputs"),
    (lambda a: {"v(in)": a["v(in)"], "v(out)": np.where(np.arange(241) == 7, np.nan, a["v(out)"])}, "not finite"),
    (lambda a: {"v(in)": a["v(in)"] * 1.01, "v(out)": a["v(out)"]}, "inputs are not the sweep's"),
], ids=["no-output", "short", "not-a-number", "off-the-sweep"])
def test_garbled_sweep_is_refused(garble, reason):
    job = Job("sg13g2_inv_1", "A", "typ_0p80V_25C", "dc_transfer.sp", "", [], "folder")
    arrays = garble({"v(in)": INPUTS.copy(), "v(out)": CELL.copy()})
    with pytest.raises(TableError, match=reason):
        transfer_curve(PLAN, job, arrays)


@pytest.mark.parametrize("garble, reason", [
    (lambda i, c, m: (i, c[:-1], m), r"has \(241,\) inputs, \(240,\) outputs"),
    (lambda i, c, m: (i, np.where(np.arange(241) == 3, np.inf, c), m), "not finite"),
    (lambda i, c, m: (i[::-1], c, m), "do not rise"),
], ids=["short", "infinite", "falling"])
def test_garbled_curves_are_refused(config, garble, reason):
    with pytest.raises(TableError, match=reason):
        check_transfer(config, PLAN, *garble(INPUTS, CELL, CELL.copy()))


# the real inverter against ngspice

@pytest.fixture(scope="module")
def inverter_transfer(config, inverter):
    plan, = inverter
    with np.load(transfer_path(config, plan.corner.name, plan.cell, plan.arc)) as data:
        return plan, data["input"], data["output"]


def test_stored_sweep_has_the_shapes_of_its_key(config, inverter_transfer, tmp_path):
    plan, _, _ = inverter_transfer
    path = transfer_path(config, plan.corner.name, plan.cell, plan.arc)
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    limit = float(config.grid["max_table_megabytes"])
    assert read_cached(path, str(arrays["key"]), limit, TRANSFER_SHAPES)[1] is None
    arrays["output"] = arrays["output"][:-1]
    np.savez_compressed(tmp_path / "short.npz", **arrays)
    assert read_cached(tmp_path / "short.npz", str(arrays["key"]), limit, TRANSFER_SHAPES)[1] == \
        "holds output of shape (240,) where its key stands for (241,)"


def test_inverter_sweep_against_operating_points(config, kit, corner, inverter_transfer, tmp_path):
    plan, inputs, outputs = inverter_transfer
    assert outputs[0] == pytest.approx(VDD, abs=1e-3) and outputs[-1] == pytest.approx(0.0, abs=1e-3)
    points = [60, 122, 124, 180]
    lines = ["togglecurrent transfer check sg13g2_inv_1", f".lib cornerMOSlv.lib {config.model_section}",
             f".include {kit.netlist}", f".temp {corner.temp}", f".options {config.grid['dc_options']}",
             f"vdd vdd 0 {corner.vdd}", "vss vss 0 0"]
    nets = {"A": "a{}", "Y": "y{}", "VDD": "vdd", "VSS": "vss"}
    for copy, k in enumerate(points):
        lines += [f"va{copy} a{copy} 0 {inputs[k]:.9g}",
                  f"x{copy} {' '.join(nets[p].format(copy) for p in plan.subckt.ports)} sg13g2_inv_1"]
    vectors = [f"v(y{copy})" for copy in range(len(points))]
    lines += [".control", "op", f"write result.raw {' '.join(vectors)}", ".endc", ".end", ""]
    arrays = run(Job("sg13g2_inv_1", "A", corner.name, "operating point", "\n".join(lines), vectors,
                     tmp_path / "op"), kit)
    # 122 and 124 lie on either side of the switching input, where the gain is highest
    assert inputs[122] < 0.41 < inputs[124]
    for copy, k in enumerate(points):
        assert float(arrays[f"v(y{copy})"][0]) == pytest.approx(outputs[k], abs=1e-4)


def copied_build(config, tmp_path):
    # a project with the stored tables of the session's build, whose characterisation runs no ngspice but the logic
    local = dataclasses.replace(config, root=tmp_path)
    for folder in ("groups", "tables"):
        shutil.copytree(config.build / folder, local.build / folder)
    return local


def test_inverter_model_passes_and_is_reported(config, kit, inverter, inverter_transfer, tmp_path):
    plan, inputs, outputs = inverter_transfer
    model = ArcModel.load(model_path(config, plan.corner.name, plan.cell, plan.arc))
    result = check_transfer(config, plan, inputs, outputs, model_transfer(model, config.evaluation, inputs))
    assert 0 < result.worst < bound(config)
    local = copied_build(config, tmp_path)
    characterise.characterise(local, kit, [plan.corner], [plan.cell], 1, log=lambda text: None)
    report = json.loads((local.build / "report" / "characterise.json").read_text())
    arc, = report["arcs"]
    assert arc["dc_transfer_error_pct"] == pytest.approx(100 * result.worst)
    assert arc["dc_transfer_switching_input"] == pytest.approx(result.switching_input)
    assert arc["ngspice_runs"] == 2 + sum(g["ngspice_runs"] for g in arc["groups"])


def test_missing_raw_result_fails(config, kit, inverter, tmp_path):
    plan, = inverter
    job = transfer_job(config, kit, plan)
    job.text = re.sub(r"^write .*\n", "", job.text, flags=re.M)
    job.folder = tmp_path / "unwritten"
    with pytest.raises(RunError, match="result.raw is missing"):
        run(job, kit)


def test_garbled_raw_result_fails(tmp_path):
    path = tmp_path / "result_1.raw"
    path.write_bytes(b"Title: togglecurrent dc transfer\nNo. Variables: 3\n\x00\x17garbled")
    with pytest.raises(RunError, match="cannot be read|has no vector"):
        read_raw(path, ["v(in)", "v(out)"])


# a transposed current table in the characterisation

def test_characterisation_stops_at_a_transposed_table(config, kit, inverter, tmp_path, monkeypatch):
    plan, = inverter
    local = copied_build(config, tmp_path)
    assembled = characterise.model_from_tables

    def transposed(config, plan, group_paths, check_path):
        model = assembled(config, plan, group_paths, check_path)
        model.groups = [DeviceGroup(g.terminals, g.members, np.swapaxes(g.current, 0, 1), g.capacitance)
                        for g in model.groups]
        return model

    monkeypatch.setattr(characterise, "model_from_tables", transposed)
    lines = []
    with pytest.raises(TableError, match=r"^sg13g2_inv_1 A at typ_0p80V_25C: the model's DC transfer misses the "
                                         r"\.dc sweep of the cell by \d+\.\d\d % of the supply"):
        characterise.characterise(local, kit, [plan.corner], [plan.cell], 1, log=lines.append)
    assert "0 ngspice runs to make" in lines[0]
    assert not model_path(local, plan.corner.name, plan.cell, plan.arc).exists()


# a transposed current table whose model still has a DC solution at every input

@pytest.fixture(scope="module")
def a21oi_arc(config, kit, corner, current_tables, tmp_path_factory):
    logic = cell_logic("sg13g2_a21oi_1", ["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 and a2) or b1))
    plan = plans_of(config, kit, corner, logic, tmp_path_factory.mktemp("a21oi"))["A1"]
    assert [g.terminals for g in plan.groups] == [["A1", "Y"], ["A1", "net2"], ["Y", "net2"]]
    job = transfer_job(config, kit, plan)
    currents, results = current_tables(plan, [job])
    groups = []
    for group, current in zip(plan.groups, currents):
        # a constant 1 fF on each terminal stands in for the capacitance tables, which the DC transfer never reads
        capacitance = np.zeros((2, 2, 2, 2))
        capacitance[..., 0, 0] = capacitance[..., 1, 1] = 1e-15
        groups.append(DeviceGroup(group.terminals, group.members, current, capacitance))
    inputs, outputs = transfer_curve(plan, job, results[-1])
    return plan, groups, inputs, outputs


def test_a21oi_arc_with_three_state_nodes_passes(config, a21oi_arc):
    plan, groups, inputs, outputs = a21oi_arc
    model = plain_model(config, plan, groups)
    result = check_transfer(config, plan, inputs, outputs, model_transfer(model, config.evaluation, inputs))
    assert result.worst < bound(config)


def test_transposed_table_with_dc_solutions_fails(config, a21oi_arc):
    plan, groups, inputs, outputs = a21oi_arc
    first = groups[0]
    transposed = [DeviceGroup(first.terminals, first.members, np.swapaxes(first.current, 0, 1), first.capacitance)]
    model = plain_model(config, plan, transposed + groups[1:])

    # the evaluation that the library build runs finds its DC states and an edge
    thresholds = Thresholds()
    waveform = ramp(VDD, 100e-12, True, thresholds)
    guess = np.array([VDD, VDD / 2])
    result = Evaluator(model, config.evaluation).run(waveform, [1e-15], guess)
    assert measure(result, waveform, VDD, thresholds, True, False, 0).delay > 0

    solved = model_transfer(model, config.evaluation, inputs)
    assert np.all(np.isfinite(solved))
    with pytest.raises(TableError, match=r"sg13g2_a21oi_1 A1 at typ_0p80V_25C: the model's DC transfer misses "
                                         r"the \.dc sweep of the cell by \d+\.\d\d % of the supply"):
        check_transfer(config, plan, inputs, outputs, solved)


def test_deck_refuses_a_port_that_is_no_rail_input_or_output(config, kit):
    subckt = SimpleNamespace(name="cell", ports=["A", "Y", "Z", "VDD", "VSS"], power="VDD", ground="VSS")
    plan = SimpleNamespace(cell="cell", arc="A", subckt=subckt, folder=None,
                           corner=SimpleNamespace(name="typ_0p80V_25C", vdd=VDD, temp=25.0),
                           nodes=SimpleNamespace(pin="A", side={}, nodes=["A", "Y"]))
    with pytest.raises(TableError, match="port Z of the kit subcircuit is neither a rail, an input nor the output Y"):
        transfer_job(config, kit, plan)
