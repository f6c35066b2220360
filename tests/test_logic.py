import itertools
import re
from types import SimpleNamespace

import numpy as np
import pytest

from togglecurrent.config import Corner
from togglecurrent.logic import CellLogic, LogicError, function_string, truth_table


def table_of(inputs, function):
    return {v: int(function(*v)) for v in itertools.product((0, 1), repeat=len(inputs))}


INVERTER = (["A"], table_of(["A"], lambda a: not a))
NAND2 = (["A", "B"], table_of(["A", "B"], lambda a, b: not (a and b)))
XOR2 = (["A", "B"], table_of(["A", "B"], lambda a, b: a != b))
A21OI = (["A1", "A2", "B1"], table_of(["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 and a2) or b1)))


def evaluate(function, inputs, vector):
    # Liberty operators in the forms that the writer uses
    assert re.fullmatch(r"[A-Za-z0-9_!&|() ]+", function)
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, dict(zip(inputs, vector)))))


@pytest.mark.parametrize("inputs, table", [INVERTER, NAND2, XOR2, A21OI], ids=["inv", "nand2", "xor2", "a21oi"])
def test_function_string_reproduces_table(inputs, table):
    function = function_string(inputs, table)
    for vector, value in table.items():
        assert evaluate(function, inputs, vector) == value, (function, vector)


@pytest.mark.parametrize("value", [0, 1])
def test_constant_function(value):
    table = {v: value for v in itertools.product((0, 1), repeat=2)}
    assert function_string(["A", "B"], table) == str(value)


def test_nand2_states_and_sense():
    logic = CellLogic("sg13g2_nand2_2", NAND2[0], "Y", NAND2[1])
    assert logic.side_states("A") == [{"B": 1}]
    assert logic.side_states("B") == [{"A": 1}]
    assert logic.sense("A", {"B": 1}) == "negative_unate"
    assert logic.pin_sense("B") == "negative_unate"
    with pytest.raises(LogicError):
        logic.sense("A", {"B": 0})


def test_xor2_states_have_opposite_senses():
    logic = CellLogic("sg13g2_xor2_1", XOR2[0], "X", XOR2[1])
    for pin, other in (("A", "B"), ("B", "A")):
        states = logic.side_states(pin)
        assert states == [{other: 0}, {other: 1}]
        assert logic.sense(pin, {other: 0}) == "positive_unate"
        assert logic.sense(pin, {other: 1}) == "negative_unate"
        assert logic.pin_sense(pin) == "non_unate"


def test_a21oi_b1_has_three_states():
    logic = CellLogic("sg13g2_a21oi_1", A21OI[0], "Y", A21OI[1])
    assert logic.side_states("B1") == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert logic.side_states("A1") == [{"A2": 1, "B1": 0}]
    assert logic.pin_sense("B1") == "negative_unate"


def test_pin_that_never_switches():
    table = table_of(["A", "B"], lambda a, b: not a)
    logic = CellLogic("sg13g2_inv_1", ["A", "B"], "Y", table)
    assert logic.side_states("B") == []
    with pytest.raises(LogicError):
        logic.pin_sense("B")


INVERTER_SUBCKT = SimpleNamespace(name="sg13g2_inv_1", inputs=["A"], outputs=["Y"])
CORNER = Corner("typ_0p80V_25C", 0.80, 25.0)


def inverter_arrays(high, low):
    return {"v(y0)": np.array([high]), "v(y1)": np.array([low])}


def test_truth_table_just_inside_thresholds():
    arrays = inverter_arrays(0.9 * CORNER.vdd + 1e-4, 0.1 * CORNER.vdd - 1e-4)
    logic = truth_table(INVERTER_SUBCKT, CORNER, [(0,), (1,)], arrays)
    assert logic.table == {(0,): 1, (1,): 0}
    assert logic.output == "Y"


@pytest.mark.parametrize("high, low, volts", [
    (0.9 * 0.80 - 1e-4, 0.0, 0.9 * 0.80 - 1e-4),
    (0.80, 0.1 * 0.80 + 1e-4, 0.1 * 0.80 + 1e-4),
    (0.80, 0.40, 0.40),
], ids=["high-too-low", "low-too-high", "midway"])
def test_truth_table_refuses_undecided_output(high, low, volts):
    with pytest.raises(LogicError, match=f"{volts:.4f} V"):
        truth_table(INVERTER_SUBCKT, CORNER, [(0,), (1,)], inverter_arrays(high, low))


def test_truth_table_refuses_missing_vector():
    with pytest.raises((KeyError, LogicError)):
        truth_table(INVERTER_SUBCKT, CORNER, [(0,), (1,)], {"v(y0)": np.array([0.8])})


def test_truth_table_refuses_two_outputs():
    subckt = SimpleNamespace(name="sg13g2_inv_1", inputs=["A"], outputs=["Y", "Z"])
    with pytest.raises(LogicError):
        truth_table(subckt, CORNER, [(0,), (1,)], inverter_arrays(0.8, 0.0))
