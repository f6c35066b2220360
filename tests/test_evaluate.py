import math
import re
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import BDF, solve_ivp
from scipy.integrate._ivp.bdf import BdfDenseOutput

from togglecurrent.evaluate import (EvaluationError, Evaluator, Thresholds, Waveform, _BlockSolver, _Entries,
                                    _Entry, _indefinite, _indefinite_small, _Inversions, _inverse, _invert_small,
                                    _proven, _StepCheck, dominance, edge_end, last_crossing, measure, ramp,
                                    settled_time)
from togglecurrent.flow import evaluate_points
from togglecurrent.interpolate import TableRangeError
from togglecurrent.model import ArcModel, DeviceGroup
from togglecurrent.timing import ArcTables

VDD = 1.2
SPAN = (-0.35, 1.35)
CONDUCTANCE = 1e-4
OUTPUT_CAPACITANCE = 1e-15
INPUT_CAPACITANCE = 2e-15
LOAD = 4e-15
SETTINGS = {"max_steps": 20000, "rtol": 1e-4, "atol_volts": 1e-5, "settle_fraction": 0.01}
TAU = (OUTPUT_CAPACITANCE + LOAD) / CONDUCTANCE

# the thresholds differ between edges so that a swapped edge moves the result
THRESHOLDS = Thresholds(input_rise=0.45, input_fall=0.55, output_rise=0.4, output_fall=0.6,
                        slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.3, slew_upper_fall=0.7)


def inverter_model(miller=0.0, steps=5):
    # I(u, y) = g (VDD - u - y) is bilinear, so the tables hold it exactly
    grid = np.linspace(SPAN[0] * VDD, SPAN[1] * VDD, steps)
    u, y = np.meshgrid(grid, grid, indexing="ij")
    current = (CONDUCTANCE * (VDD - u - y))[..., None]
    capacitance = np.zeros((2, 2, 2, 2))
    capacitance[..., 0, 0] = INPUT_CAPACITANCE + miller
    capacitance[..., 1, 1] = OUTPUT_CAPACITANCE + miller
    capacitance[..., 0, 1] = -miller
    capacitance[..., 1, 0] = -miller
    return ArcModel("sg13g2_inv_1", "A", "A", {}, "negative_unate", "typ_1p20V_25C", VDD, 25.0, ["A", "Y"],
                    SPAN, [DeviceGroup(["A", "Y"], ["Y"], current, capacitance)], {"current_floor": 1e-12})


def crossing_after_ramp(ramp_time, level):
    # the output follows VDD - u with time constant TAU, and every level used here is crossed after the ramp
    at_ramp_end = VDD * TAU / ramp_time * (1 - math.exp(-ramp_time / TAU))
    assert at_ramp_end > level
    return ramp_time + TAU * math.log(at_ramp_end / level)


@pytest.mark.parametrize("derate", [1.0, 0.5])
@pytest.mark.parametrize("input_rising", [True, False])
def test_delay_and_transition_of_rc_inverter(input_rising, derate):
    slew = 6e-12
    lead = 20e-12
    thresholds = replace(THRESHOLDS, derate=derate)
    waveform = ramp(VDD, slew, input_rising, thresholds, start=lead)
    evaluator = Evaluator(inverter_model(), {**SETTINGS, "rtol": 1e-6, "atol_volts": 1e-7})
    guess = np.array([VDD if input_rising else 0.0])
    result = evaluator.run(waveform, [LOAD], guess)
    measured = measure(result, waveform, VDD, thresholds, input_rising, not input_rising, 0)

    # a rising output is the mirror VDD - y of a falling one
    if input_rising:
        ramp_time = slew * derate / (THRESHOLDS.slew_upper_rise - THRESHOLDS.slew_lower_rise)
        input_time = THRESHOLDS.input_rise * ramp_time
        delay_level = THRESHOLDS.output_fall * VDD
        near, far = THRESHOLDS.slew_upper_fall * VDD, THRESHOLDS.slew_lower_fall * VDD
    else:
        ramp_time = slew * derate / (THRESHOLDS.slew_upper_fall - THRESHOLDS.slew_lower_fall)
        input_time = (1 - THRESHOLDS.input_fall) * ramp_time
        delay_level = (1 - THRESHOLDS.output_rise) * VDD
        near, far = (1 - THRESHOLDS.slew_lower_rise) * VDD, (1 - THRESHOLDS.slew_upper_rise) * VDD
    delay = crossing_after_ramp(ramp_time, delay_level) - input_time
    transition = (crossing_after_ramp(ramp_time, far) - crossing_after_ramp(ramp_time, near)) / derate
    charge = INPUT_CAPACITANCE * (VDD if input_rising else -VDD)

    assert measured.delay == pytest.approx(delay, rel=2e-3, abs=0)
    assert measured.transition == pytest.approx(transition, rel=2e-3, abs=0)
    assert measured.charge == pytest.approx(charge, rel=2e-3, abs=0)


@pytest.mark.parametrize("shared", [True, False], ids=["one-waveform", "own-waveforms"])
def test_entries_of_one_run_match_single_runs(shared):
    evaluator = Evaluator(inverter_model(), SETTINGS)
    loads = [1e-15, 4e-15, 9e-15]
    slews = [6e-12] * 3 if shared else [6e-12, 30e-12, 90e-12]
    waveforms = [ramp(VDD, s, True, THRESHOLDS, start=20e-12) for s in slews]
    together = evaluator.run(waveforms[0] if shared else waveforms, loads, np.array([VDD]))
    for i, load in enumerate(loads):
        alone = evaluator.run(waveforms[i], [load], np.array([VDD]))
        first = measure(together, waveforms[i], VDD, THRESHOLDS, True, False, i)
        second = measure(alone, waveforms[i], VDD, THRESHOLDS, True, False, 0)
        assert first.delay == pytest.approx(second.delay, rel=2e-3, abs=0)
        assert first.transition == pytest.approx(second.transition, rel=2e-3, abs=0)


def test_waveform_count_must_match_loads():
    waveforms = [ramp(VDD, s, True, THRESHOLDS) for s in (6e-12, 30e-12)]
    with pytest.raises(EvaluationError):
        Evaluator(inverter_model(), SETTINGS).run(waveforms, [1e-15, 4e-15, 9e-15], np.array([VDD]))


def edge_waveform(volts):
    return Waveform([0.0, 10e-12, 20e-12, 120e-12], volts)


@pytest.mark.parametrize("peak, start, end", [(SPAN[1] * VDD + 1e-4, 0.0, VDD), (SPAN[0] * VDD - 1e-4, VDD, 0.0)],
                         ids=["upper", "lower"])
def test_input_just_past_table_edge(peak, start, end):
    evaluator = Evaluator(inverter_model(), SETTINGS)
    with pytest.raises(TableRangeError) as caught:
        evaluator.run(edge_waveform([start, peak, end, end]), [LOAD], np.array([VDD - start]))
    assert caught.value.axis == "A"
    assert caught.value.value == pytest.approx(peak)
    assert "at 10.000 ps" in str(caught.value)
    assert f"{peak:.6g} V" in str(caught.value)


@pytest.mark.parametrize("peak, start, end", [(SPAN[1] * VDD - 1e-4, 0.0, VDD), (SPAN[0] * VDD + 1e-4, VDD, 0.0)],
                         ids=["upper", "lower"])
def test_input_just_inside_table_edge(peak, start, end):
    evaluator = Evaluator(inverter_model(), SETTINGS)
    result = evaluator.run(edge_waveform([start, peak, end, end]), [LOAD], np.array([VDD - start]))
    assert result.output[-1, 0] == pytest.approx(VDD - end, abs=0.02 * VDD)


def test_state_leaving_table_names_node_voltage_and_time():
    # a Miller capacitance equal to the rest of the output node kicks the output by half the input swing
    evaluator = Evaluator(inverter_model(miller=OUTPUT_CAPACITANCE + LOAD), SETTINGS)
    waveform = ramp(VDD, 3e-12, True, THRESHOLDS)
    with pytest.raises(TableRangeError) as caught:
        evaluator.run(waveform, [LOAD], np.array([VDD]))
    assert caught.value.axis == "Y"
    assert caught.value.value > SPAN[1] * VDD
    found = re.search(r"at ([0-9.]+) ps", str(caught.value))
    assert found is not None
    assert 0.0 < float(found.group(1)) <= 5.0


def test_smaller_miller_kick_stays_in_table():
    evaluator = Evaluator(inverter_model(miller=0.25 * (OUTPUT_CAPACITANCE + LOAD)), SETTINGS)
    waveform = ramp(VDD, 3e-12, True, THRESHOLDS)
    result = evaluator.run(waveform, [LOAD], np.array([VDD]))
    assert VDD < result.output.max() < SPAN[1] * VDD


def test_step_limit():
    evaluator = Evaluator(inverter_model(), {**SETTINGS, "max_steps": 3})
    with pytest.raises(EvaluationError, match="step limit of 3 solver steps"):
        evaluator.run(ramp(VDD, 6e-12, True, THRESHOLDS), [LOAD], np.array([VDD]))


def test_step_limit_just_met_and_just_missed():
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS)
    steps = Evaluator(inverter_model(), SETTINGS).run(waveform, [LOAD], np.array([VDD])).steps
    assert Evaluator(inverter_model(), {**SETTINGS, "max_steps": steps}).run(waveform, [LOAD], np.array([VDD])).steps == steps
    with pytest.raises(EvaluationError, match=f"step limit of {steps - 1} solver steps"):
        Evaluator(inverter_model(), {**SETTINGS, "max_steps": steps - 1}).run(waveform, [LOAD], np.array([VDD]))


def test_last_crossing_of_non_monotonic_waveform():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    volts = np.array([0.0, 1.0, 0.2, 0.9, 0.1, 1.0])
    assert last_crossing(times, volts, 0.5, True) == pytest.approx(4.0 + 0.4 / 0.9)
    assert last_crossing(times, volts, 0.5, False) == pytest.approx(3.5)


def test_last_crossing_refined_on_dense_waveform():
    times = np.array([0.0, 1.0, 2.0])
    volts = np.array([1.0, 0.0, 1.0])
    assert last_crossing(times, volts, 0.25, True, refine=lambda t: (t - 1.0) ** 2) == pytest.approx(1.5)


@pytest.mark.parametrize("volts, rising", [([0.0, 0.2, 0.4, 0.3], True), ([0.0, 0.4, 0.8, 1.0], False),
                                           ([0.0, 0.5, 0.5, 0.4], True)])
def test_last_crossing_without_crossing(volts, rising):
    with pytest.raises(EvaluationError):
        last_crossing(np.arange(4.0), np.array(volts), 0.5, rising)


@pytest.mark.parametrize("derate", [1.0, 0.5])
@pytest.mark.parametrize("rising", [True, False])
def test_ramp_transition_is_slew_times_derate(rising, derate):
    thresholds = Thresholds(slew_lower_fall=0.3, slew_upper_fall=0.7, derate=derate)
    slew = 40e-12
    waveform = ramp(VDD, slew, rising, thresholds, start=20e-12)
    if rising:
        lower, upper = thresholds.slew_lower_rise * VDD, thresholds.slew_upper_rise * VDD
    else:
        lower, upper = thresholds.slew_lower_fall * VDD, thresholds.slew_upper_fall * VDD
    t_lower = last_crossing(waveform.times, waveform.volts, lower, rising)
    t_upper = last_crossing(waveform.times, waveform.volts, upper, rising)
    assert abs(t_upper - t_lower) == pytest.approx(slew * derate, rel=1e-12, abs=0)
    assert waveform.volts[0] == (0.0 if rising else VDD)
    assert waveform.volts[-1] == (VDD if rising else 0.0)
    assert waveform.times[1] == 20e-12


@pytest.mark.parametrize("times, volts", [([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]), ([0.0], [0.0]),
                                          ([0.0, 1.0], [0.0, 0.5, 1.0])])
def test_garbled_waveform_is_refused(times, volts):
    with pytest.raises(EvaluationError):
        Waveform(times, volts)


def test_missing_setting_is_refused():
    settings = dict(SETTINGS)
    del settings["rtol"]
    with pytest.raises(EvaluationError, match="rtol"):
        Evaluator(inverter_model(), settings)


@pytest.mark.parametrize("times, volts", [([0.0, np.nan, 2e-12], [0.0, 0.5, 1.0]),
                                          ([0.0, 1e-12, 2e-12], [0.0, np.nan, 1.0]),
                                          ([0.0, 1e-12, 2e-12], [0.0, np.inf, 1.0]),
                                          ([0.0, 1e-12, np.inf], [0.0, 0.5, 1.0])],
                         ids=["nan-time", "nan-volt", "inf-volt", "inf-time"])
def test_waveform_that_is_not_finite_is_refused(times, volts):
    with pytest.raises(EvaluationError, match="not a finite number"):
        Waveform(times, volts)


@pytest.mark.parametrize("load", [-1e-15, -1e-21, math.nan, math.inf, -math.inf],
                         ids=["minus-1fF", "minus-1zF", "nan", "inf", "minus-inf"])
def test_unusable_load_is_refused(load):
    evaluator = Evaluator(inverter_model(), SETTINGS)
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS, start=20e-12)
    with pytest.raises(EvaluationError) as caught:
        evaluator.run(waveform, [LOAD, load], np.array([VDD]))
    message = str(caught.value)
    assert message.startswith("sg13g2_inv_1 A at typ_1p20V_25C, entry 1 (")
    assert f"load {load} F of entry 1" in message


def test_zero_and_negative_zero_loads_are_taken():
    evaluator = Evaluator(inverter_model(), SETTINGS)
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS, start=20e-12)
    result = evaluator.run(waveform, [0.0, -0.0], np.array([VDD]))
    first, second = (measure(result, waveform, VDD, THRESHOLDS, True, False, i) for i in (0, 1))
    assert first.delay > 0
    assert first == second


def flat_current_model(current, info):
    table = np.full((2, 2, 1), current)
    capacitance = np.zeros((2, 2, 2, 2))
    capacitance[..., 0, 0] = INPUT_CAPACITANCE
    capacitance[..., 1, 1] = OUTPUT_CAPACITANCE
    return ArcModel("sg13g2_inv_1", "A", "A", {}, "negative_unate", "typ_1p20V_25C", VDD, 25.0, ["A", "Y"],
                    SPAN, [DeviceGroup(["A", "Y"], ["Y"], table, capacitance)], info)


@pytest.mark.parametrize("current, accepted", [(0.99e-12, True), (1.01e-12, False), (-1.01e-12, False)])
def test_dc_solution_is_accepted_up_to_the_current_floor(current, accepted):
    # a current that never crosses zero leaves the solver at a residual of that current
    evaluator = Evaluator(flat_current_model(current, {"current_floor": 1e-12}), SETTINGS)
    if accepted:
        assert evaluator.dc_state(0.0, [VDD]).shape == (1,)
    else:
        with pytest.raises(EvaluationError, match="no DC solution"):
            evaluator.dc_state(0.0, [VDD])


def test_model_without_current_floor_is_refused():
    with pytest.raises(EvaluationError, match="current floor"):
        Evaluator(flat_current_model(0.0, {}), SETTINGS)


def stack(matrices):
    # matrices of a stack, with the entry as the last axis
    return np.moveaxis(np.array(matrices, dtype=float), 0, -1)


@pytest.mark.parametrize("matrices", [
    [[[2.0]], [[-0.5]], [[3e-15]]],
    [[[2.0, -0.3], [-0.2, 1.5]], [[1e-15, 3e-16], [-2e-16, 4e-15]], [[0.0, 1.0], [1.0, 0.0]]],
    [[[2.0, -0.3, 0.1], [-0.2, 1.5, 0.4], [0.3, 0.2, 1.1]], [[0.0, 1.0, 2.0], [1.0, 0.0, 3.0], [2.0, 3.0, 0.5]]],
], ids=["1", "2", "3"])
def test_inverse_of_a_stack_and_of_lists(matrices):
    expected = np.linalg.inv(np.array(matrices))
    assert np.moveaxis(_inverse(stack(matrices)), -1, 0) == pytest.approx(expected, rel=1e-12)
    for matrix, inverse in zip(matrices, expected):
        assert np.array(_invert_small(matrix)) == pytest.approx(inverse, rel=1e-12)


@pytest.mark.parametrize("matrix", [[[0.0, 2.0, 1.0], [3.0, 1.0, 0.0], [1.0, 0.0, 4.0]],
                                    [[3.0, 1.0, 0.0], [0.0, 2.0, 1.0], [1.0, 0.0, 4.0]],
                                    [[1.0, 0.0, 4.0], [0.0, 2.0, 1.0], [3.0, 1.0, 0.0]]],
                         ids=["zero-first", "largest-first", "largest-last"])
def test_small_inverse_picks_the_largest_pivot_in_any_order(matrix):
    assert np.array(_invert_small(matrix)) == pytest.approx(np.linalg.inv(matrix), rel=1e-12)


@pytest.mark.parametrize("matrix", [[[0.0]], [[1.0, 2.0], [2.0, 4.0]],
                                    [[1.0, 2.0, 3.0], [2.0, 4.0, 6.0], [1.0, 0.0, 1.0]]], ids=["1", "2", "3"])
def test_singular_small_matrix_gives_numbers_that_are_not_finite(matrix):
    assert not np.all(np.isfinite(_invert_small(matrix)))


def three_node_model():
    # a two-state model with a Miller capacitance and a coupled inner node; every table is bilinear
    grid = np.linspace(SPAN[0] * VDD, SPAN[1] * VDD, 5)
    u, y = np.meshgrid(grid, grid, indexing="ij")
    pull = (CONDUCTANCE * (VDD - u - y + 0.2 * u * y))[..., None]
    y2, n = np.meshgrid(grid, grid, indexing="ij")
    series = CONDUCTANCE * 0.5 * (y2 - n + 0.1 * y2 * n)
    capacitance = np.zeros((2, 2, 2, 2))
    capacitance[..., 0, 0] = INPUT_CAPACITANCE
    capacitance[..., 1, 1] = OUTPUT_CAPACITANCE
    capacitance[..., 0, 1] = capacitance[..., 1, 0] = -0.3e-15
    inner = np.zeros((2, 2, 2, 2))
    inner[..., 1, 1] = 0.5e-15
    inner[..., 0, 1] = inner[..., 1, 0] = -0.1e-15
    groups = [DeviceGroup(["A", "Y"], ["Y"], pull, capacitance),
              DeviceGroup(["Y", "net1"], ["Y", "net1"], np.stack([-series, series], -1), inner)]
    return ArcModel("sg13g2_nand2_2", "A", "A", {"B": 1}, "negative_unate", "typ_1p20V_25C", VDD, 25.0,
                    ["A", "Y", "net1"], SPAN, groups, {"current_floor": 1e-12})



@pytest.mark.parametrize("model", [inverter_model(miller=0.3e-15), three_node_model()], ids=["one-state", "two-states"])
def test_single_entry_equation_matches_the_array_equation(model):
    states = len(model.states)
    together = _Entries(model, np.array([LOAD, 2 * LOAD]))
    alone = _Entry(model, 2 * LOAD)
    together.segment(10e-12, np.array([0.3, 0.5]), np.array([2e10, -3e10]))
    alone.segment(10e-12, np.array([0.5]), np.array([-3e10]))
    t = 13e-12
    state = np.array([[0.9, 0.7], [0.2, 0.35]])[:states]
    y = np.concatenate((state.ravel(), [1.0, 2.0]))
    derivative = together(t, y).reshape(states + 1, 2)
    jacobian = together.jacobian(t, y)
    single = alone(t, np.concatenate((state[:, 1], [2.0])))
    assert single == pytest.approx(derivative[:, 1], rel=1e-12)
    assert alone.jacobian(t, np.concatenate((state[:, 1], [2.0])))[:, :, 0] == pytest.approx(jacobian[:, :, 1],
                                                                                           rel=1e-12)
    # the Jacobian against a difference of the equation
    step = 1e-7
    for k in range(states):
        ahead = y.copy()
        ahead[k * 2 + 1] += step
        change = (together(t, ahead) - together(t, y)).reshape(states + 1, 2)[:, 1] / step
        assert jacobian[:, k, 1] == pytest.approx(change, rel=1e-4, abs=1e-3 * np.abs(change).max())
    assert np.all(jacobian[:, states] == 0)


@pytest.mark.parametrize("count", [1, 3])
def test_block_solver_steps_as_the_dense_solver(count):
    # the same equation integrated with the dense LU of scipy's BDF
    model = three_node_model()
    loads = np.array([LOAD, 2 * LOAD, 0.5 * LOAD])[:count]
    entries = _Entries(model, loads) if count > 1 else _Entry(model, loads[0])
    entries.segment(0.0, np.zeros(count), np.full(count, VDD / 20e-12))
    y0 = np.concatenate((np.full(count, VDD), np.full(count, 0.1), np.zeros(count)))

    class Check:
        steps = 0

        def __call__(self, t, y):
            pass

    def dense(t, y):
        blocks = entries.jacobian(t, y)
        matrix = np.zeros((len(y), len(y)))
        for e in range(count):
            index = np.arange(3) * count + e
            matrix[np.ix_(index, index)] = blocks[:, :, e]
        return matrix

    block = _BlockSolver(entries, 0.0, y0, 20e-12, entries.jacobian, (3, count), 1000, Check(), rtol=1e-4,
                         atol=1e-5, first_step=1e-13)
    plain = BDF(entries, 0.0, y0, 20e-12, jac=dense, rtol=1e-4, atol=1e-5, first_step=1e-13)
    while block.status == "running":
        block.step()
        plain.step()
        assert block.t == pytest.approx(plain.t, rel=1e-9, abs=0)
        assert block.y == pytest.approx(plain.y, rel=1e-7, abs=1e-9)
    assert plain.status == "finished"


def test_entries_rest_until_their_input_moves_and_settle_at_a_span_end():
    evaluator = Evaluator(inverter_model(), SETTINGS)
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS, start=20e-12)
    result = evaluator.run(waveform, [LOAD, 2 * LOAD], np.array([VDD]))
    start = evaluator.dc_state(0.0, [VDD])
    assert result.at(10e-12) == pytest.approx(np.array([start[0], 0.0, start[0], 0.0]), abs=1e-12)
    assert 20e-12 in result.times
    # the settle spans double from the length of the waveform
    end = waveform.times[-1]
    spans = (result.times[-1] - end) / end
    assert spans == pytest.approx(round(spans), abs=1e-9)
    assert round(spans) in (1, 3, 7, 15, 31)
    assert np.all(np.abs(result.output[-1] - evaluator.dc_state(VDD, [0.0])[0]) <= 0.01 * VDD)


def test_dense_output_is_in_the_order_of_the_result():
    evaluator = Evaluator(three_node_model(), SETTINGS)
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS, start=20e-12)
    result = evaluator.run(waveform, [LOAD, 3 * LOAD], np.array([VDD, VDD / 2]))
    for k in range(1, len(result.times), 7):
        expected = np.column_stack((result.states[k], result.charge[k])).ravel()
        assert result.at(result.times[k]) == pytest.approx(expected, rel=1e-9, abs=1e-12)


def test_dc_states_are_kept_for_the_next_run(monkeypatch):
    evaluator = Evaluator(inverter_model(), SETTINGS)
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS, start=20e-12)
    evaluator.run(waveform, [LOAD], np.array([VDD]))
    calls = []
    solve = evaluator.dc_state
    monkeypatch.setattr(evaluator, "dc_state", lambda u, guess: calls.append(u) or solve(u, guess))
    evaluator.run(waveform, [2 * LOAD], np.array([VDD]))
    assert calls == []
    # the final state is solved from the guess flipped to the other rail, so both are new
    evaluator.run(waveform, [2 * LOAD], np.array([VDD / 2]))
    assert calls == [0.0, VDD]


@pytest.mark.parametrize("count", [1, 2])
def test_step_limit_just_met_and_just_missed_with_several_entries(count):
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS)
    loads = [LOAD, 2 * LOAD][:count]
    steps = Evaluator(three_node_model(), SETTINGS).run(waveform, loads, np.array([VDD, VDD / 2])).steps
    limited = Evaluator(three_node_model(), {**SETTINGS, "max_steps": steps})
    assert limited.run(waveform, loads, np.array([VDD, VDD / 2])).steps == steps
    with pytest.raises(EvaluationError, match=f"step limit of {steps - 1} solver steps"):
        Evaluator(three_node_model(), {**SETTINGS, "max_steps": steps - 1}).run(waveform, loads,
                                                                                 np.array([VDD, VDD / 2]))


def unloaded_model(output_capacitance):
    model = inverter_model()
    model.groups[0].capacitance[..., 1, 1] = output_capacitance
    return model


@pytest.mark.parametrize("output_capacitance, load, accepted", [(0.0, 1e-18, True), (0.0, 0.0, False),
                                                                 (-1e-18, 1e-18, False), (-1e-18, 2e-18, True)])
def test_state_capacitance_must_be_positive_where_entries_start(output_capacitance, load, accepted):
    evaluator = Evaluator(unloaded_model(output_capacitance), SETTINGS)
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS, start=20e-12)
    for loads in ([load], [LOAD, load]):
        if accepted:
            assert evaluator.run(waveform, loads, np.array([VDD])).steps > 0
        else:
            with pytest.raises(EvaluationError, match=rf"entry {len(loads) - 1} \(.*load {load * 1e15:.6g} fF\): "
                                                      rf".*not positive definite where the entry starts"):
                evaluator.run(waveform, loads, np.array([VDD]))


CASE_MODEL = Path(__file__).resolve().parent / "cases" / "sg13g2_inv_1_A_typ_0p80V_25C.npz"
CASE_VDD = 0.8


def coupled_case_model(drop):
    # The committed sg13g2_inv_1 model with C_YY made to depend on the input alone, 2 fF up to the fifth point of
    # its grid and falling by drop to the ninth, and a made-up node N of 4 fF that leaks to Y through 1 uS and
    # couples to it through 2 fF and -2 fF. The determinant of the mass matrix is then 4 fF times
    # (C_YY + load + 1 fF), so the matrix stays regular while C_YY + load turns negative.
    model = ArcModel.load(CASE_MODEL)
    low, high = model.span[0] * model.vdd, model.span[1] * model.vdd
    group = model.groups[0]
    grid = np.linspace(low, high, group.capacitance.shape[0])
    group.capacitance = group.capacitance.copy()
    group.capacitance[..., 1, 1] = (2e-15 - drop * falling_share(grid, grid))[:, None]
    points = np.linspace(low, high, 5)
    y, n = np.meshgrid(points, points, indexing="ij")
    leak = 1e-6 * (n - y)
    coupling = np.zeros((2, 2, 2, 2))
    coupling[..., 0, 1] = 2e-15
    coupling[..., 1, 0] = -2e-15
    coupling[..., 1, 1] = 4e-15
    model.nodes = ["A", "Y", "N"]
    model.groups.append(DeviceGroup(["Y", "N"], ["Y", "N"], np.stack((leak, -leak), axis=-1), coupling))
    return model


def falling_share(u, grid):
    return np.clip((u - grid[4]) / (grid[8] - grid[4]), 0.0, 1.0)


def case_output_capacitance(model, drop, u):
    grid = np.linspace(model.span[0] * CASE_VDD, model.span[1] * CASE_VDD, model.groups[0].capacitance.shape[0])
    return 2e-15 - drop * falling_share(u, grid)


LIGHT, HEAVY, HEAVIER = 1e-15, 10e-15, 20e-15


@pytest.mark.parametrize("loads", [[LIGHT], [LIGHT, HEAVY, HEAVIER], [HEAVY, HEAVIER, LIGHT]],
                         ids=["single-entry", "light-first", "light-last"])
def test_mass_matrix_that_turns_indefinite_is_caught_at_its_step(monkeypatch, loads):
    drop = 3.5e-15
    model = coupled_case_model(drop)
    assert not _proven(model)
    times = []
    check = _StepCheck.__call__
    monkeypatch.setattr(_StepCheck, "__call__", lambda self, t, y: times.append(t) or check(self, t, y))
    slew = 40e-12
    waveform = ramp(CASE_VDD, slew, True, THRESHOLDS, start=20e-12)
    with pytest.raises(EvaluationError) as caught:
        Evaluator(model, SETTINGS).run(waveform, loads, np.array([CASE_VDD, CASE_VDD / 2]),
                                       slews=[slew] * len(loads))
    message = str(caught.value)
    entry = loads.index(LIGHT)
    # C_YY + load of the light entry by hand at every accepted step, positive at each but the last
    light = case_output_capacitance(model, drop, waveform.value(np.array(times))) + LIGHT
    assert np.all(light[:-1] > 0) and light[-1] <= 0
    u = waveform.value(times[-1])
    assert message.startswith(f"sg13g2_inv_1 A at typ_0p80V_25C, entry {entry} (slew 40 ps, load 1 fF): the "
                              f"capacitance matrix of the state nodes is not positive definite at "
                              f"{times[-1] * 1e12:.3f} ps, with A at {u:.4f} V, Y at ")
    assert "load 10 fF" not in message and "load 20 fF" not in message


@pytest.mark.parametrize("loads", [[LIGHT], [LIGHT, HEAVY, HEAVIER]], ids=["single-entry", "batch"])
def test_mass_matrix_kept_positive_definite_passes_with_a_check_at_every_step(monkeypatch, loads):
    model = coupled_case_model(1e-15)
    assert not _proven(model)
    calls = []
    for equation in (_Entry, _Entries):
        method = equation.indefinite
        monkeypatch.setattr(equation, "indefinite", lambda self, t, y, method=method: calls.append(t) or
                            method(self, t, y))
    waveform = ramp(CASE_VDD, 40e-12, True, THRESHOLDS, start=20e-12)
    result = Evaluator(model, SETTINGS).run(waveform, loads, np.array([CASE_VDD, CASE_VDD / 2]))
    assert np.all(np.abs(result.output[-1]) <= 0.01 * CASE_VDD)
    assert len(calls) == result.steps


def test_model_whose_tables_give_the_proof_is_not_looked_up_again(monkeypatch):
    def refused(self, t, y):
        raise AssertionError("the mass matrix was looked up again")

    monkeypatch.setattr(_Entry, "indefinite", refused)
    monkeypatch.setattr(_Entries, "indefinite", refused)
    model = ArcModel.load(CASE_MODEL)
    assert _proven(model)
    waveform = ramp(CASE_VDD, 40e-12, True, THRESHOLDS, start=20e-12)
    for loads in ([LIGHT], [LIGHT, HEAVY]):
        assert Evaluator(model, SETTINGS).run(waveform, loads, np.array([CASE_VDD])).steps > 0


EPSILON = 1e-9
# (matrix, positive definite): every leading minor of the first is positive (2, 1.5 and 1.38), the next two have
# a second minor of -1e-9 and +1e-9, the third has a first minor below zero while its determinant is 3, the
# fourth is far from symmetric with minors of 1, and the last holds a number that is not finite
MINORS = [([[2.0, 1.0, 0.0], [0.5, 1.0, 0.3], [0.0, 0.2, 1.0]], True),
          ([[1.0, 1.0, 0.0], [1.0 + EPSILON, 1.0, 0.0], [0.0, 0.0, 1.0]], False),
          ([[1.0, 1.0, 0.0], [1.0 - EPSILON, 1.0, 0.0], [0.0, 0.0, 1.0]], True),
          ([[-1.0, 2.0], [-2.0, 1.0]], False),
          ([[1.0, 10.0], [0.0, 1.0]], True),
          ([[1.0, 0.0], [0.0, math.nan]], False)]


@pytest.mark.parametrize("position", [0, 2], ids=["first", "last"])
@pytest.mark.parametrize("case", range(len(MINORS)))
def test_leading_minors_just_past_and_inside_zero(case, position):
    matrix, positive = MINORS[case]
    assert _indefinite_small(matrix) is not positive
    regular = np.eye(len(matrix)) * 2.0
    matrices = [regular, regular]
    matrices.insert(position, matrix)
    assert _indefinite(stack(matrices)).tolist() == ([] if positive else [position])


def test_dominance_of_the_committed_inverter_is_its_least_output_capacitance():
    model = ArcModel.load(CASE_MODEL)
    least = model.groups[0].capacitance[..., 1, 1].min()
    rows, columns = dominance(model)
    assert rows.tolist() == [least] and columns.tolist() == [least]


def two_state_model(output, coupled):
    # Made-up model of the inverter and a node N. The group (A, Y) holds output as C_YY in fF over a grid of two
    # points an axis, with a Miller term that no margin counts, and the group (Y, N) holds the matrices coupled
    # in fF at the points of its grid of two points an axis.
    model = inverter_model()
    capacitance = np.zeros((2, 2, 2, 2))
    capacitance[..., 0, 0] = INPUT_CAPACITANCE
    capacitance[..., 0, 1] = capacitance[..., 1, 0] = -5e-15
    capacitance[..., 1, 1] = np.array(output) * 1e-15
    model.groups[0].capacitance = capacitance
    grid = np.linspace(SPAN[0] * VDD, SPAN[1] * VDD, 5)
    y, n = np.meshgrid(grid, grid, indexing="ij")
    leak = 1e-6 * (n - y)
    coupling = np.broadcast_to(np.array(coupled, dtype=float) * 1e-15, (2, 2, 2, 2)).copy()
    model.nodes = ["A", "Y", "N"]
    model.groups.append(DeviceGroup(["Y", "N"], ["Y", "N"], np.stack((leak, -leak), axis=-1), coupling))
    return model


HAND_OUTPUT = [[3.0, 2.5], [4.0, 2.8]]
HAND_COUPLED = [[[[1.0, -0.5], [0.2, 2.0]], [[0.8, 0.1], [-0.6, 1.5]]],
                [[[1.2, -0.9], [0.3, 1.8]], [[0.9, 0.2], [-0.1, 2.2]]]]


@pytest.mark.parametrize("flipped", [False, True], ids=["as-written", "grid-reversed"])
def test_dominance_against_hand_calculation(flipped):
    # By hand: the least C_YY is 2.5 fF. The row margins of the (Y, N) matrices are 0.5, 0.7, 0.3, 0.7 for Y and
    # 1.8, 0.9, 1.5, 2.1 for N, their column margins 0.8, 0.2, 0.9, 0.8 for Y and 1.5, 1.4, 0.9, 2.0 for N.
    output, coupled = np.array(HAND_OUTPUT), np.array(HAND_COUPLED)
    if flipped:
        output, coupled = output[::-1, ::-1], coupled[::-1, ::-1]
    rows, columns = dominance(two_state_model(output, coupled))
    assert rows * 1e15 == pytest.approx([2.8, 0.9], rel=1e-12)
    assert columns * 1e15 == pytest.approx([2.7, 0.9], rel=1e-12)


@pytest.mark.parametrize("diagonal, proven", [(1.0 - 1e-6, False), (1.0 + 1e-6, True)],
                         ids=["just-past", "just-inside"])
def test_proof_needs_every_margin_above_zero(diagonal, proven):
    model = two_state_model(np.zeros((2, 2)), [[diagonal, -1.0], [-1.0, 3.0]])
    rows, columns = dominance(model)
    assert rows[0] * 1e15 == pytest.approx(diagonal - 1.0, rel=1e-6)
    assert _proven(model) is proven


@pytest.mark.parametrize("coupled, proven", [([[2.0, -1.5], [-0.2, 1.0]], True), ([[2.0, -0.2], [-1.5, 1.0]], True),
                                             ([[1.0, -1.5], [-0.2, 1.0]], False)],
                         ids=["rows-only", "columns-only", "neither"])
def test_rows_or_columns_alone_give_the_proof(coupled, proven):
    # the last matrix is positive definite with no dominance either way, so its model is checked at every step
    assert _proven(two_state_model(np.zeros((2, 2)), coupled)) is proven


def test_table_that_is_not_finite_or_absent_gives_no_proof():
    garbled = two_state_model(HAND_OUTPUT, HAND_COUPLED)
    garbled.groups[1].capacitance[1, 0, 1, 1] = np.nan
    assert not _proven(garbled)
    lost = two_state_model(HAND_OUTPUT, HAND_COUPLED)
    lost.groups[1].capacitance[..., 1, :] = 0.0
    lost.groups[1].capacitance[..., :, 1] = 0.0
    assert not _proven(lost)


def test_dominant_tables_keep_every_leading_minor_positive():
    # C_YY as low as -0.29 fF leaves Y a row margin of 0.01 fF and a column margin below zero
    output = [[-0.29, 0.5], [0.2, -0.28]]
    model = two_state_model(output, HAND_COUPLED)
    rows, columns = dominance(model)
    assert rows[0] * 1e15 == pytest.approx(0.01, rel=1e-9) and columns[0] < 0
    assert _proven(model)
    generator = np.random.default_rng(7)
    points = generator.uniform(SPAN[0] * VDD, SPAN[1] * VDD, (20000, 3))
    loads = generator.uniform(0.0, 5e-15, 20000)
    loads[:10000] = 0.0
    mass = np.moveaxis(model.capacitances(points)[:, 1:, 1:], 0, -1)
    mass[0, 0] += loads
    assert len(_indefinite(mass)) == 0


def three_state_model(collapsing=False):
    # A stack of three state nodes Y, net1 and net2 behind the input. With collapsing set, the capacitance of
    # net2 falls to exactly zero once the input passes mid-table, so its block of the mass matrix is singular.
    grid = np.linspace(SPAN[0] * VDD, SPAN[1] * VDD, 5)
    a, b = np.meshgrid(grid, grid, indexing="ij")
    pull = (CONDUCTANCE * (VDD - a - b + 0.2 * a * b))[..., None]
    upper = CONDUCTANCE * 0.5 * (a - b - 0.1 * a * b)
    lower = CONDUCTANCE * 0.4 * (a - b + 0.05 * a * b)
    output = np.zeros((2, 2, 2, 2))
    output[..., 0, 0] = INPUT_CAPACITANCE
    output[..., 1, 1] = OUTPUT_CAPACITANCE
    output[..., 0, 1] = output[..., 1, 0] = -0.3e-15
    inner = np.zeros((2, 2, 2, 2))
    inner[..., 1, 1] = 0.5e-15
    inner[..., 0, 1] = inner[..., 1, 0] = -0.1e-15
    bottom = np.zeros((2, 2, 2, 2))
    if not collapsing:
        bottom[..., 1, 1] = 0.4e-15
        bottom[..., 0, 1] = bottom[..., 1, 0] = -0.05e-15
    groups = [DeviceGroup(["A", "Y"], ["Y"], pull, output),
              DeviceGroup(["Y", "net1"], ["Y", "net1"], np.stack([-upper, upper], -1), inner),
              DeviceGroup(["net1", "net2"], ["net1", "net2"], np.stack([-lower, lower], -1), bottom)]
    if collapsing:
        fading = np.zeros((3, 3, 2, 2))
        fading[0, :, 1, 1] = 1e-15
        groups.append(DeviceGroup(["A", "net2"], ["net2"], np.zeros((2, 2, 1)), fading))
    return ArcModel("sg13g2_nand3_1", "A", "A", {"B": 1, "C": 1}, "negative_unate", "typ_1p20V_25C", VDD, 25.0,
                    ["A", "Y", "net1", "net2"], SPAN, groups, {"current_floor": 1e-12})


REGULAR = [[2.0, -0.3, 0.1], [-0.2, 1.5, 0.4], [0.3, 0.2, 1.1]]
SINGULAR = [[1.0, 2.0, 3.0], [2.0, 4.0, 6.0], [1.0, 0.0, 1.0]]
OTHER = [[0.0, 1.0, 2.0], [1.0, 0.0, 3.0], [2.0, 3.0, 0.5]]


BY_SIZE = {1: ([[2.0]], [[-0.5]], [[0.0]]),
           2: ([[2.0, -0.3], [-0.2, 1.5]], [[0.0, 1.0], [1.0, 0.0]], [[1.0, 2.0], [2.0, 4.0]]),
           3: (REGULAR, OTHER, SINGULAR)}


@pytest.mark.parametrize("size", [1, 2, 3])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_singular_block_in_a_stack_spares_the_others(position, size):
    first, second, singular = BY_SIZE[size]
    regular = [first, second]
    matrices = stack(regular[:position] + [singular] + regular[position:])
    inverse = _inverse(matrices)
    others = [k for k in range(3) if k != position]
    assert not np.all(np.isfinite(inverse[:, :, position]))
    assert np.moveaxis(inverse, -1, 0)[others] == pytest.approx(np.linalg.inv(np.array(regular)), rel=1e-12)
    inversions = _Inversions()
    inversions.kept.append(("Newton matrix", matrices, inverse))
    assert inversions.singular() == {position: "Newton matrix"}


@pytest.mark.parametrize("size", [1, 2, 3])
def test_singular_small_matrix_is_named_as_entry_zero(size):
    regular, _, singular = BY_SIZE[size]
    inversions = _Inversions()
    inversions.kept.append(("Newton matrix", regular, _invert_small(regular)))
    assert inversions.singular() == {}
    inversions.kept.append(("Newton matrix", singular, _invert_small(singular)))
    assert inversions.singular() == {0: "Newton matrix"}


@pytest.mark.parametrize("size", [1, 2, 3])
def test_matrix_that_is_not_finite_is_not_called_singular(size):
    # such a block comes from a mass matrix that was singular, and that one is named instead
    first, second, singular = BY_SIZE[size]
    garbled = np.array(singular, dtype=float)
    garbled[-1, 0] = np.nan
    matrices = stack([first, garbled.tolist(), second])
    inverse = _inverse(matrices)
    assert not np.all(np.isfinite(inverse[:, :, 1]))
    inversions = _Inversions()
    inversions.kept += [("Newton matrix", matrices, inverse),
                        ("Newton matrix", garbled.tolist(), _invert_small(garbled.tolist()))]
    assert inversions.singular() == {}


@pytest.mark.parametrize("mass_first", [True, False], ids=["mass-first", "newton-first"])
def test_each_singular_entry_is_named_with_the_block_that_broke_first(mass_first):
    mass = stack([[[0.0, 0.0], [0.0, 1.0]], [[2.0, 0.5], [0.5, 1.0]], [[1.0, 0.0], [0.0, 1.0]]])
    newton = stack([[[0.0, 1.0], [0.0, 1.0]], [[1.0, 0.0], [0.0, 1.0]], [[2.0, 4.0], [1.0, 2.0]]])
    kept = [("capacitance matrix of the state nodes", mass, _inverse(mass)),
            ("Newton matrix", newton, _inverse(newton))]
    inversions = _Inversions()
    inversions.kept += kept if mass_first else kept[::-1]
    first = "capacitance matrix of the state nodes" if mass_first else "Newton matrix"
    assert inversions.singular() == {0: first, 2: "Newton matrix"}


class NoCheck:
    steps = 0

    def __call__(self, t, y):
        pass


@pytest.mark.parametrize("count", [1, 3])
def test_block_solver_inverts_a_singular_block_as_not_finite_on_both_paths(count):
    model = three_state_model()
    loads = np.array([LOAD, 2 * LOAD, 0.5 * LOAD])[:count]
    entries = _Entries(model, loads) if count > 1 else _Entry(model, loads[0])
    entries.segment(0.0, np.zeros(count), np.zeros(count))
    y0 = np.concatenate((np.full(3 * count, VDD), np.zeros(count)))
    solver = _BlockSolver(entries, 0.0, y0, 1e-12, entries.jacobian, (4, count), 10, NoCheck(), rtol=1e-4,
                          atol=1e-5, first_step=1e-13)
    # Newton blocks with the charge row below and the identity as the last column, the singular one first
    blocks = [SINGULAR, REGULAR, OTHER][:count]
    matrix = np.zeros((4, 4, count))
    matrix[:3, :3] = stack(blocks)
    matrix[3, :3] = np.array([[0.5, -1.0, 2.0], [1.5, 0.25, -0.5], [-2.0, 1.0, 0.75]])[:count].T
    matrix[3, 3] = 1.0
    vector = np.arange(1.0, 4 * count + 1)
    solved = solver._apply(solver._invert(matrix), vector).reshape(4, count)
    assert not np.all(np.isfinite(solved[:, 0]))
    for e in range(1, count):
        assert solved[:, e] == pytest.approx(np.linalg.solve(matrix[:, :, e], vector.reshape(4, count)[:, e]),
                                             rel=1e-12)
    assert entries.inversions.singular() == {0: "Newton matrix"}


def test_singular_blocks_are_forgotten_at_an_accepted_step():
    model = three_state_model()
    entries = _Entries(model, np.array([LOAD, 2 * LOAD]))
    entries.segment(0.0, np.zeros(2), np.zeros(2))
    y0 = np.concatenate((np.full(6, VDD), np.zeros(2)))
    solver = _BlockSolver(entries, 0.0, y0, 1e-12, entries.jacobian, (4, 2), 10, NoCheck(), rtol=1e-4, atol=1e-5,
                          first_step=1e-13)
    entries.inversions.kept.append(("Newton matrix", [[0.0]], [[math.inf]]))
    assert entries.inversions.singular() == {0: "Newton matrix"}
    solver.step()
    assert solver.status != "failed"
    assert entries.inversions.kept == [] and entries.inversions.singular() == {}


def evaluation_error(model, waveforms, loads, slews, guess, settings=SETTINGS):
    with pytest.raises((EvaluationError, TableRangeError)) as caught:
        Evaluator(model, settings).run(waveforms, loads, guess, slews=slews)
    return str(caught.value)


def names_entry(message, cell, slew, load):
    return (f"{cell} A at typ_1p20V_25C" in message
            and f"(slew {slew * 1e12:.6g} ps, load {load * 1e15:.6g} fF)" in message)


def batch(points):
    slews, loads = [p[0] for p in points], [p[1] for p in points]
    return [ramp(VDD, s, True, THRESHOLDS, start=20e-12) for s in slews], loads, slews


# the 30 ps ramp passes mid-table first, where the collapsing model's net2 loses its capacitance
SLOWER = [(60e-12, LOAD), (90e-12, 2 * LOAD), (120e-12, 0.5 * LOAD), (150e-12, 3 * LOAD), (180e-12, LOAD),
          (210e-12, 2 * LOAD), (240e-12, 4 * LOAD)]


def named_alone(message, points, named):
    # each named entry stands in the message once, and no other entry stands in it
    for k, (slew, load) in enumerate(points):
        text = f"{k} (slew {slew * 1e12:.6g} ps, load {load * 1e15:.6g} fF)"
        if message.count(text) != (1 if k in named else 0):
            return False
    return True


@pytest.mark.parametrize("position", [None, 0, 3, 7], ids=["single-entry", "first", "middle", "last"])
def test_singular_mass_matrix_names_its_entry_alone(position):
    points = [(30e-12, LOAD)] if position is None else SLOWER[:position] + [(30e-12, LOAD)] + SLOWER[position:]
    entry = position or 0
    waveforms, loads, slews = batch(points)
    message = evaluation_error(three_state_model(collapsing=True), waveforms, loads, slews,
                               np.array([VDD, VDD / 2, VDD / 2]))
    assert message.startswith(f"sg13g2_nand3_1 A at typ_1p20V_25C, entry {entry} (slew 30 ps, load 4 fF): ")
    assert named_alone(message, points, [entry])
    assert f"capacitance matrix of the state nodes of entry {entry} is singular" in message
    assert "step size" not in message


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["light-first", "light-last"])
def test_two_singular_entries_are_each_named_once_in_either_order(order):
    fast = [(30e-12, LOAD), (30e-12, 3 * LOAD)]
    points = [fast[order[0]]] + SLOWER[:4] + [fast[order[1]]]
    waveforms, loads, slews = batch(points)
    message = evaluation_error(three_state_model(collapsing=True), waveforms, loads, slews,
                               np.array([VDD, VDD / 2, VDD / 2]))
    assert named_alone(message, points, [0, 5])
    assert ("capacitance matrix of the state nodes of entry 0 and the capacitance matrix of the state nodes of "
            "entry 5 are singular") in message


def singular_newton_block(entry, after):
    # A deliberate test fault: the Newton block of one entry is zeroed, and so made singular, once the solver
    # has passed a time.
    invert = _BlockSolver._invert

    def planted(self, matrix):
        if self.t > after:
            matrix = matrix.copy()
            matrix[:-1, :-1, entry] = 0.0
        return invert(self, matrix)

    return planted


@pytest.mark.parametrize("case", [0, 1], ids=["one-state", "three-states"])
@pytest.mark.parametrize("position", [None, 2], ids=["single-entry", "batch"])
def test_singular_newton_matrix_names_its_entry_alone(monkeypatch, case, position):
    model, start = one_and_three_states()[case]
    points = [(30e-12, LOAD)] if position is None else SLOWER[:position] + [(30e-12, LOAD)] + SLOWER[position:5]
    entry = position or 0
    monkeypatch.setattr(_BlockSolver, "_invert", singular_newton_block(entry, 40e-12))
    waveforms, loads, slews = batch(points)
    message = evaluation_error(model, waveforms, loads, slews, np.asarray(start))
    assert named_alone(message, points, [entry])
    assert f"the Newton matrix of entry {entry} is singular" in message
    found = re.search(r"the solver step after ([0-9.]+) ps failed", message)
    assert found is not None and float(found.group(1)) >= 40.0


def derivative_not_finite_after(after):
    # a deliberate test fault: the right-hand side gives numbers that are not finite once the time has passed
    def planted(self, t, y):
        derivative = self.evaluate(t, y)[0]
        return derivative * np.nan if t > after else derivative

    return planted


@pytest.mark.parametrize("count", [1, 3])
def test_failure_that_no_singular_block_explains_names_every_entry(monkeypatch, count):
    monkeypatch.setattr(_Entries, "__call__", derivative_not_finite_after(40e-12))
    monkeypatch.setattr(_Entry, "__call__", derivative_not_finite_after(40e-12))
    points = [(30e-12, LOAD)] + SLOWER[:count - 1]
    waveforms, loads, slews = batch(points)
    message = evaluation_error(three_state_model(), waveforms, loads, slews, np.array([VDD, VDD / 2, VDD / 2]))
    assert named_alone(message, points, range(count))
    assert message.endswith("Required step size is less than spacing between numbers.")


def test_regular_three_state_model_runs_where_the_collapsing_one_ends():
    waveforms = [ramp(VDD, s, True, THRESHOLDS, start=20e-12) for s in (30e-12, 60e-12)]
    result = Evaluator(three_state_model(), SETTINGS).run(waveforms, [LOAD, 2 * LOAD],
                                                          np.array([VDD, VDD / 2, VDD / 2]), slews=[30e-12, 60e-12])
    assert np.all(np.abs(result.output[-1]) <= 0.01 * VDD)


@pytest.mark.parametrize("count", [1, 2])
def test_step_limit_names_every_entry(count):
    slews, loads = [6e-12, 30e-12][:count], [LOAD, 3 * LOAD][:count]
    waveforms = [ramp(VDD, s, True, THRESHOLDS) for s in slews]
    message = evaluation_error(inverter_model(), waveforms, loads, slews, np.array([VDD]),
                               {**SETTINGS, "max_steps": 3})
    assert "step limit of 3 solver steps" in message
    for slew, load in zip(slews, loads):
        assert names_entry(message, "sg13g2_inv_1", slew, load)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["kicked-last", "kicked-first"])
def test_table_exit_names_the_entry_that_left(order):
    # the Miller kick takes the lightly loaded fast entry off the table while the heavy slow one stays on
    points = [(30e-12, 40 * LOAD), (3e-12, LOAD)]
    points = [points[k] for k in order]
    slews, loads = [p[0] for p in points], [p[1] for p in points]
    waveforms = [ramp(VDD, s, True, THRESHOLDS) for s in slews]
    message = evaluation_error(inverter_model(miller=OUTPUT_CAPACITANCE + LOAD), waveforms, loads, slews,
                               np.array([VDD]))
    assert message.startswith("Y at ")
    assert f"entry {order.index(1)} " in message
    assert names_entry(message, "sg13g2_inv_1", 3e-12, LOAD)
    assert "load 160 fF" not in message


def test_input_leaving_the_table_names_its_entry():
    waveforms = [ramp(VDD, 6e-12, True, THRESHOLDS), edge_waveform([0.0, SPAN[1] * VDD + 1e-4, VDD, VDD])]
    message = evaluation_error(inverter_model(), waveforms, [LOAD, 2 * LOAD], [6e-12, 7e-12], np.array([VDD]))
    assert message.startswith("A at ")
    assert names_entry(message, "sg13g2_inv_1", 7e-12, 2 * LOAD)
    assert "entry 1 " in message and "entry 0 " not in message


def test_missing_dc_solution_names_the_entries():
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS)
    message = evaluation_error(flat_current_model(1.01e-12, {"current_floor": 1e-12}), waveform, [LOAD, 2 * LOAD],
                               [6e-12, 6e-12], np.array([VDD]))
    # the reason comes before the entries, which are many in a table run
    assert message.startswith("sg13g2_inv_1 A at typ_1p20V_25C: no DC solution of the model at input")
    assert names_entry(message, "sg13g2_inv_1", 6e-12, LOAD)
    assert names_entry(message, "sg13g2_inv_1", 6e-12, 2 * LOAD)


def test_failed_measurement_names_its_entry():
    waveforms = [ramp(VDD, s, True, THRESHOLDS, start=20e-12) for s in (6e-12, 30e-12)]
    result = Evaluator(inverter_model(), SETTINGS).run(waveforms, [LOAD, 2 * LOAD], np.array([VDD]),
                                                       slews=[6e-12, 30e-12])
    with pytest.raises(EvaluationError) as caught:
        measure(result, waveforms[1], VDD, THRESHOLDS, True, True, 1)
    message = str(caught.value)
    assert "never crosses" in message
    assert names_entry(message, "sg13g2_inv_1", 30e-12, 2 * LOAD)
    assert "load 4 fF" not in message


def test_slews_must_name_every_entry():
    waveform = ramp(VDD, 6e-12, True, THRESHOLDS)
    with pytest.raises(EvaluationError, match="1 slews name 2 entries"):
        Evaluator(inverter_model(), SETTINGS).run(waveform, [LOAD, 2 * LOAD], np.array([VDD]), slews=[6e-12])


def first_order_record(self):
    # the dense output cut to first order, the fault that the tests below must catch
    return self.t_old, self.t, self.h_abs * self.direction, 1, self.D[:2].copy()


def block_matrix(equation, count, width):
    def jacobian(t, y):
        blocks = equation.jacobian(t, y)
        matrix = np.zeros((len(y), len(y)))
        for e in range(count):
            index = np.arange(width) * count + e
            matrix[np.ix_(index, index)] = blocks[:, :, e]
        return matrix

    return jacobian


def errors_against_scipy(model, loads, start):
    # The equation is integrated over a ramp and a hold by the block solver and by scipy's own BDF at tight
    # tolerance. Returns the worst state error at the block solver's steps and at the middle of each step.
    count, width = len(loads), len(model.states) + 1
    ramp_time, hold = 30e-12, 150e-12
    y = np.concatenate((np.repeat(np.asarray(start, dtype=float), count), np.zeros(count)))
    at_steps, between = [], []
    for t0, t1, origin, slope in [(0.0, ramp_time, 0.0, VDD / ramp_time), (ramp_time, hold, VDD, 0.0)]:
        equations = []
        for _ in range(2):
            equation = _Entries(model, np.array(loads)) if count > 1 else _Entry(model, loads[0])
            equation.segment(t0, np.full(count, origin), np.full(count, slope))
            equations.append(equation)
        block, plain = equations
        reference = solve_ivp(plain, (t0, t1), y, method="BDF", rtol=1e-10, atol=1e-12,
                              jac=block_matrix(plain, count, width), dense_output=True)
        assert reference.success
        solver = _BlockSolver(block, t0, y, t1, block.jacobian, (width, count), 10000, NoCheck(), rtol=1e-4,
                              atol=1e-5, first_step=1e-13)
        while solver.status == "running":
            solver.step()
            dense = BdfDenseOutput(*solver.record())
            middle = 0.5 * (solver.t_old + solver.t)
            at_steps.append(np.abs(solver.y - reference.sol(solver.t))[:-count].max())
            between.append(np.abs(dense(middle) - reference.sol(middle))[:-count].max())
        assert solver.status == "finished"
        y = solver.y
    return max(at_steps), max(between), len(at_steps)


def one_and_three_states():
    three = three_state_model()
    start = Evaluator(three, SETTINGS).dc_state(0.0, [VDD, VDD / 2, VDD / 2])
    return [(inverter_model(miller=0.3e-15), [VDD]), (three, start)]


@pytest.mark.parametrize("count", [1, 3])
@pytest.mark.parametrize("case", [0, 1], ids=["one-state", "three-states"])
def test_block_solver_and_its_dense_output_against_scipy_bdf(case, count):
    # The dense output interpolates with the polynomial whose error the solver controls at its steps, so between
    # steps it stays as close to the reference as at them. A first-order cut departs by its h^2 term instead.
    model, start = one_and_three_states()[case]
    loads = [LOAD, 2 * LOAD, 0.5 * LOAD][:count]
    at_steps, between, steps = errors_against_scipy(model, loads, start)
    assert steps >= 20
    assert at_steps <= 10 * SETTINGS["rtol"] * VDD
    assert between <= 2 * at_steps


@pytest.mark.parametrize("count", [1, 3])
@pytest.mark.parametrize("case", [0, 1], ids=["one-state", "three-states"])
def test_dense_output_cut_to_first_order_is_caught(monkeypatch, case, count):
    monkeypatch.setattr(_BlockSolver, "record", first_order_record)
    model, start = one_and_three_states()[case]
    at_steps, between, _ = errors_against_scipy(model, [LOAD, 2 * LOAD, 0.5 * LOAD][:count], start)
    assert between > 2 * at_steps


def rc_output(t, lead, ramp_time):
    # the inverter's exact output for an input ramp from 0 to VDD that starts at lead
    s = t - lead
    if s <= 0:
        return VDD
    if s <= ramp_time:
        return VDD - VDD / ramp_time * (s - TAU * (1 - math.exp(-s / TAU)))
    return rc_output(lead + ramp_time, lead, ramp_time) * math.exp(-(s - ramp_time) / TAU)


def dense_errors_of_evaluation():
    lead = 20e-12
    waveform = ramp(VDD, 30e-12, True, THRESHOLDS, start=lead)
    ramp_time = waveform.times[-1] - lead
    result = Evaluator(inverter_model(), SETTINGS).run(waveform, [LOAD, 2 * LOAD], np.array([VDD]))
    times = result.times
    at_steps = max(abs(result.output[k, 0] - rc_output(t, lead, ramp_time)) for k, t in enumerate(times))
    between = max(abs(result.at(t)[0] - rc_output(t, lead, ramp_time)) for t in 0.5 * (times[:-1] + times[1:]))
    return at_steps, between, len(times)


def test_evaluation_between_steps_follows_the_exact_response():
    at_steps, between, points = dense_errors_of_evaluation()
    assert points >= 20
    assert at_steps <= 10 * SETTINGS["rtol"] * VDD
    assert between <= 2 * at_steps


def test_evaluation_with_dense_output_cut_to_first_order_is_caught(monkeypatch):
    monkeypatch.setattr(_BlockSolver, "record", first_order_record)
    at_steps, between, _ = dense_errors_of_evaluation()
    assert between > 2 * at_steps


def test_table_flow_and_point_evaluations_name_their_slews(tmp_path):
    settings = {**SETTINGS, "max_steps": 3, "entries_per_run": 4}
    with pytest.raises(EvaluationError) as caught:
        ArcTables(inverter_model(), THRESHOLDS, settings).ensure([6e-12, 30e-12], [LOAD])
    assert names_entry(str(caught.value), "sg13g2_inv_1", 6e-12, LOAD)
    assert names_entry(str(caught.value), "sg13g2_inv_1", 30e-12, LOAD)
    model_file = tmp_path / "inverter.npz"
    inverter_model().save(model_file)
    with pytest.raises(EvaluationError) as caught:
        evaluate_points(model_file, [(30e-12, 2 * LOAD)], asdict(THRESHOLDS), settings)
    assert names_entry(str(caught.value), "sg13g2_inv_1", 30e-12, 2 * LOAD)


def drifting_node_model():
    # the inverter with a node N of 4 fF that the input couples to through 1 fF and that leaks to Y through
    # 1 uS, so that N still drifts for nanoseconds after the output has settled, as a cut-off stack node does
    model = inverter_model()
    grid = np.linspace(SPAN[0] * VDD, SPAN[1] * VDD, 5)
    y, n = np.meshgrid(grid, grid, indexing="ij")
    leak = 1e-6 * (n - y)
    ground = np.zeros((2, 2, 2, 2))
    ground[..., 1, 1] = 4e-15
    coupling = np.zeros((2, 2, 2, 2))
    coupling[..., 0, 0] = coupling[..., 1, 1] = 1e-15
    coupling[..., 0, 1] = coupling[..., 1, 0] = -1e-15
    model.nodes = ["A", "Y", "N"]
    model.groups += [DeviceGroup(["Y", "N"], ["Y", "N"], np.stack((leak, -leak), axis=-1), ground),
                     DeviceGroup(["A", "N"], ["N"], np.zeros((5, 5, 1)), coupling)]
    return model


@pytest.mark.parametrize("input_rising", [True, False])
def test_charge_is_read_where_its_own_output_settles(input_rising):
    evaluator = Evaluator(drifting_node_model(), SETTINGS)
    guess = np.array([VDD if input_rising else 0.0, VDD / 2])
    fast = ramp(VDD, 20e-12, input_rising, THRESHOLDS)
    slow = ramp(VDD, 2e-9, input_rising, THRESHOLDS)
    alone = evaluator.run(fast, [LOAD], guess)
    together = evaluator.run([fast, slow], [LOAD, 50 * LOAD], guess)
    first = measure(alone, fast, VDD, THRESHOLDS, input_rising, not input_rising, 0)
    second = measure(together, fast, VDD, THRESHOLDS, input_rising, not input_rising, 0)
    # the run with the slow entry goes on long after the fast output settles, while N drifts
    assert together.times[-1] > 10 * alone.times[-1]
    assert abs(together.charge[-1, 0] - alone.charge[-1, 0]) > 0.02 * abs(alone.charge[-1, 0])
    assert second.charge * 1e15 == pytest.approx(first.charge * 1e15, rel=1e-3)


def test_settled_time_of_an_output_that_never_leaves_its_band_is_the_start():
    model = inverter_model()
    result = Evaluator(model, SETTINGS).run(ramp(VDD, 20e-12, True, THRESHOLDS), [LOAD], np.array([0.0]))
    result.targets = result.output[:1, 0].copy()
    result.band = 2 * VDD
    assert settled_time(result, 0, False, lambda t: result.at(t)[0]) == result.times[0]


def test_settled_time_needs_the_band():
    result = Evaluator(inverter_model(), SETTINGS).run(ramp(VDD, 20e-12, True, THRESHOLDS), [LOAD],
                                                       np.array([VDD]))
    result.band = None
    with pytest.raises(EvaluationError, match="settle band"):
        settled_time(result, 0, False, lambda t: result.at(t)[0])


@pytest.mark.parametrize("input_rising", [True, False])
def test_settled_time_is_where_the_rc_output_enters_its_band(input_rising):
    # the output of the RC inverter after the ramp is exact, so the time where it is 1 % of VDD from its rail
    # follows by hand
    ramp_time = 20e-12 / (THRESHOLDS.slew_upper_rise - THRESHOLDS.slew_lower_rise if input_rising else
                          THRESHOLDS.slew_upper_fall - THRESHOLDS.slew_lower_fall)
    waveform = ramp(VDD, 20e-12, input_rising, THRESHOLDS)
    guess = np.array([VDD if input_rising else 0.0])
    result = Evaluator(inverter_model(), SETTINGS).run(waveform, [LOAD], guess)
    level = SETTINGS["settle_fraction"] * VDD
    expected = crossing_after_ramp(ramp_time, level)
    found = settled_time(result, 0, not input_rising, lambda t: result.at(t)[0])
    assert found * 1e12 == pytest.approx(expected * 1e12, rel=2e-3)


MILLER = 1e-15
BAND = SETTINGS["settle_fraction"] * VDD


def miller_output(ramp_time, t):
    # The falling output of the RC inverter with a Miller capacitance under a rising input ramp, exact. With
    # C = OUTPUT_CAPACITANCE + MILLER + LOAD and tau = C / g, VDD - u - y obeys z' = -z / tau - a on the ramp,
    # where a = VDD / ramp_time * (1 + MILLER / C), and y decays with tau after it.
    mass = OUTPUT_CAPACITANCE + MILLER + LOAD
    tau = mass / CONDUCTANCE
    rate = VDD / ramp_time * (1 + MILLER / mass)
    if t <= ramp_time:
        return VDD - VDD * t / ramp_time + rate * tau * (1 - math.exp(-t / tau))
    return miller_output(ramp_time, ramp_time) * math.exp(-(t - ramp_time) / tau)


def ramp_time_for(share):
    # the ramp at whose end the output lies at this share of the settle band
    from scipy.optimize import brentq
    return brentq(lambda r: miller_output(r, r) - share * BAND, 1e-12, 1e-6, xtol=1e-20)


def miller_charge_by_hand(ramp_time):
    # q = (C_in + C_m) u - C_m (y - VDD) from the start, because the capacitances are constant
    from scipy.optimize import brentq
    at_end = miller_output(ramp_time, ramp_time)
    if at_end > BAND:
        settled = ramp_time + (OUTPUT_CAPACITANCE + MILLER + LOAD) / CONDUCTANCE * math.log(at_end / BAND)
    else:
        settled = brentq(lambda t: miller_output(ramp_time, t) - BAND, 0.0, ramp_time, xtol=1e-20)
    read = max(settled, ramp_time)
    charge = (INPUT_CAPACITANCE + MILLER) * VDD - MILLER * (miller_output(ramp_time, read) - VDD)
    early = ((INPUT_CAPACITANCE + MILLER) * VDD * min(settled / ramp_time, 1.0)
             - MILLER * (miller_output(ramp_time, settled) - VDD))
    return charge, settled, early


@pytest.mark.parametrize("input_rising", [True, False])
@pytest.mark.parametrize("share", [0.5, 0.98, 1.02, None], ids=["well-before", "just-before", "just-after", "after"])
def test_charge_is_read_at_the_later_of_the_input_end_and_the_settling(share, input_rising):
    # The output enters its band well before the input ends, just before, just after, and well after (a fast
    # ramp). The falling input is the mirror of the rising one, with its own slew shares, and draws the
    # opposite charge.
    ramp_time = 30e-12 if share is None else ramp_time_for(share)
    slew = ramp_time * THRESHOLDS.slew_share(input_rising) / THRESHOLDS.derate
    waveform = ramp(VDD, slew, input_rising, THRESHOLDS)
    assert waveform.times[-1] == pytest.approx(ramp_time, rel=1e-12)
    evaluator = Evaluator(inverter_model(miller=MILLER), {**SETTINGS, "rtol": 1e-7, "atol_volts": 1e-8})
    result = evaluator.run(waveform, [LOAD], np.array([VDD if input_rising else 0.0]))
    measured = measure(result, waveform, VDD, THRESHOLDS, input_rising, not input_rising, 0)
    charge, settled, early = miller_charge_by_hand(ramp_time)
    sign = 1 if input_rising else -1
    assert (settled < ramp_time) == (share is not None and share < 1)
    assert measured.charge * 1e15 == pytest.approx(sign * charge * 1e15, rel=1e-6)
    # where the output settles first, the charge at its settling lies outside that bound
    if settled < ramp_time:
        assert abs(early - charge) > 1e-4 * charge


@pytest.mark.parametrize("input_rising", [True, False])
def test_charge_of_a_waveform_with_a_flat_tail_is_read_at_its_edge(input_rising):
    # the drifting node moves the charge at the end of the tail, which the edge's own end does not see
    evaluator = Evaluator(drifting_node_model(), SETTINGS)
    guess = np.array([VDD if input_rising else 0.0, VDD / 2])
    edge = ramp(VDD, 20e-12, input_rising, THRESHOLDS)
    tailed = Waveform(np.append(edge.times, 5e-9), np.append(edge.volts, edge.volts[-1]))
    plain = evaluator.run(edge, [LOAD], guess)
    long = evaluator.run(tailed, [LOAD], guess)
    first = measure(plain, edge, VDD, THRESHOLDS, input_rising, not input_rising, 0)
    second = measure(long, tailed, VDD, THRESHOLDS, input_rising, not input_rising, 0)
    assert long.times[-1] >= 5e-9
    assert abs(long.charge[-1, 0] - second.charge * 1e15) > 0.02 * abs(second.charge * 1e15)
    assert second.charge * 1e15 == pytest.approx(first.charge * 1e15, rel=1e-3)


@pytest.mark.parametrize("times, volts, end", [([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0),
                                               ([0.0, 1.0, 2.0, 3.0], [0.0, 1.2, 1.0, 1.0], 2.0),
                                               ([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 2.0),
                                               ([0.0, 1.0], [0.5, 0.5], 0.0)],
                         ids=["tail", "overshoot", "delayed", "flat"])
def test_edge_end_is_where_the_input_last_moves(times, volts, end):
    assert edge_end(Waveform(times, volts)) == end


def test_charge_read_after_the_evaluation_fails_naming_the_entry():
    # a waveform that ends after the run that it is measured on cannot give its charge
    evaluator = Evaluator(inverter_model(), SETTINGS)
    result = evaluator.run(ramp(VDD, 20e-12, True, THRESHOLDS), [LOAD], np.array([VDD]), slews=[20e-12])
    late = ramp(VDD, 20e-12, True, THRESHOLDS, start=result.times[-1])
    with pytest.raises(EvaluationError) as caught:
        measure(result, late, VDD, THRESHOLDS, True, False, 0)
    assert "outside the evaluation" in str(caught.value)
    assert names_entry(str(caught.value), "sg13g2_inv_1", 20e-12, LOAD)
