import itertools
import re
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString

from togglecurrent import flow, liberty
from togglecurrent.config import Corner
from togglecurrent.evaluate import Measurement, Thresholds
from togglecurrent.flow import FlowError
from togglecurrent.liberty import LibertyError, cell_group, largest_entries, library_group
from togglecurrent.logic import CellLogic
from togglecurrent.pending import Row, cell_key, corner_key
from togglecurrent.timing import ArcTables, RefinementError, edges, refine_together

INDEX_1 = [0.0186, 0.174, 1.263]
INDEX_2 = [0.001, 0.039, 0.3]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

CELLS = {
    "sg13g2_inv_1": (["A"], "Y", "!A", lambda a: not a),
    "sg13g2_nand2_2": (["A", "B"], "Y", "!A | !B", lambda a, b: not (a and b)),
    "sg13g2_a21oi_1": (["A1", "A2", "B1"], "Y", "(!A1&!B1) | (!A2&!B1)",
                       lambda a1, a2, b1: not ((a1 and a2) or b1)),
    "sg13g2_xor2_1": (["A", "B"], "X", "(A&!B) | (B&!A)", lambda a, b: a != b),
}

SHIPPED = {
    "units": {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA", "pulling_resistance_unit": "1kohm",
              "leakage_power_unit": "1pW", "capacitive_load_unit": [1.0, "pf"]},
    "max_transition": 2.5074,
    "thresholds": {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
                   "slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_lower_fall": 0.2,
                   "slew_upper_fall": 0.8, "derate": 1.0},
}

CORNER = Corner("typ_0p80V_25C", 0.80, 25.0)


def text(value):
    return str(value).strip('"')


def cell_logic(cell):
    inputs, output, _, function = CELLS[cell]
    table = {v: int(function(*v)) for v in itertools.product((0, 1), repeat=len(inputs))}
    return CellLogic(cell, inputs, output, table)


def arc(cell, pin, side, sense, scale, rise=0.002, fall=0.002):
    values = [[scale * (1 + i) * (2 + j) * 0.01 for j in range(len(INDEX_2))] for i in range(len(INDEX_1))]
    result = {"cell": cell, "pin": pin, "side": side, "sense": sense, "index_1": list(INDEX_1),
              "index_2": list(INDEX_2), "rise_capacitance": rise, "fall_capacitance": fall}
    for k, name in enumerate(TABLES):
        result[name] = [[v * (1 + 0.1 * k) for v in row] for row in values]
    return result


def cell_arcs(cell):
    logic = cell_logic(cell)
    arcs = []
    for pin in logic.inputs:
        for number, side in enumerate(logic.side_states(pin)):
            arcs.append(arc(cell, pin, side, logic.sense(pin, side), 1.0 + 0.3 * number))
    return arcs


def logic_dict(cell):
    inputs, output, function, _ = CELLS[cell]
    return {"inputs": inputs, "output": output, "function": function}


def written_library():
    cells = [cell_group(c, logic_dict(c), 7.2576, cell_arcs(c), 0.3) for c in CELLS]
    group = library_group("sg13g2_csm_typ_0p80V_25C", CORNER, SHIPPED, cells)
    return parse_liberty(str(group) + "\n")


def depends_on(function, inputs):
    assert re.fullmatch(r"[A-Za-z0-9_!&|() ]+", function)
    code = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")

    def value(vector):
        return bool(eval(code, {"__builtins__": {}}, dict(zip(inputs, vector))))

    found = set()
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        for k, pin in enumerate(inputs):
            flipped = list(vector)
            flipped[k] = 1 - flipped[k]
            if value(vector) != value(flipped):
                found.add(pin)
    return found


def output_pin(cell):
    return [p for p in cell.get_groups("pin") if text(p.get("direction")) == "output"][0]


def test_every_input_of_the_function_has_a_timing_group():
    library = written_library()
    written = library.get_groups("cell")
    assert sorted(text(c.args[0]) for c in written) == sorted(CELLS)
    for cell in written:
        inputs = [text(p.args[0]) for p in cell.get_groups("pin") if text(p.get("direction")) == "input"]
        pin = output_pin(cell)
        related = {text(t.get("related_pin")) for t in pin.get_groups("timing")}
        needed = depends_on(text(pin.get("function")), inputs)
        assert needed == set(CELLS[text(cell.args[0])][0])
        assert needed <= related


def test_read_back_header_and_tables():
    library = written_library()
    assert float(library.get("nom_voltage")) == CORNER.vdd
    assert text(library.get("time_unit")) == "1ns"
    cell = [c for c in library.get_groups("cell") if text(c.args[0]) == "sg13g2_inv_1"][0]
    timing = output_pin(cell).get_groups("timing")[0]
    table = timing.get_groups("cell_fall")[0]
    assert list(table.get_array("index_1")[0]) == pytest.approx(INDEX_1)
    assert list(table.get_array("index_2")[0]) == pytest.approx(INDEX_2)
    expected = arc("sg13g2_inv_1", "A", {}, "negative_unate", 1.0)["cell_fall"]
    assert table.get_array("values") == pytest.approx(np.array(expected), rel=1e-5)


def test_cell_with_an_input_without_arc_is_refused():
    arcs = [a for a in cell_arcs("sg13g2_nand2_2") if a["pin"] == "A"]
    with pytest.raises(LibertyError, match="B"):
        cell_group("sg13g2_nand2_2", logic_dict("sg13g2_nand2_2"), 7.2576, arcs, 0.3)


def test_states_are_conditional_groups_with_largest_unconditional():
    library = written_library()
    cell = [c for c in library.get_groups("cell") if text(c.args[0]) == "sg13g2_a21oi_1"][0]
    groups = [t for t in output_pin(cell).get_groups("timing") if text(t.get("related_pin")) == "B1"]
    conditional = [t for t in groups if t.get("when") is not None]
    plain = [t for t in groups if t.get("when") is None]
    assert sorted(text(t.get("when")) for t in conditional) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert len(plain) == 1
    # cell_arcs scales the third state of B1 by 1.6, above the other two at every entry
    for name in TABLES:
        expected = arc("sg13g2_a21oi_1", "B1", {}, "negative_unate", 1.6)[name]
        assert plain[0].get_groups(name)[0].get_array("values") == pytest.approx(np.array(expected), rel=1e-5)


def test_xor2_unconditional_group_is_non_unate():
    library = written_library()
    cell = [c for c in library.get_groups("cell") if text(c.args[0]) == "sg13g2_xor2_1"][0]
    groups = [t for t in output_pin(cell).get_groups("timing") if text(t.get("related_pin")) == "A"]
    senses = {text(t.get("when")) if t.get("when") is not None else "": text(t.get("timing_sense")) for t in groups}
    assert senses == {"!B": "positive_unate", "B": "negative_unate", "": "non_unate"}
    conditions = {text(t.get("sdf_cond")) for t in groups if t.get("sdf_cond") is not None}
    assert conditions == {"B == 1'b0", "B == 1'b1"}


def test_largest_entries_takes_larger_entry_in_either_order():
    first = arc("sg13g2_a21oi_1", "B1", {"A1": 0, "A2": 0}, "negative_unate", 1.0)
    second = arc("sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 0}, "negative_unate", 1.0)
    for k, name in enumerate(TABLES):
        first[name] = [[(1 + k) * v for v in row] for row in [[1.0, 4.0, 2.0], [5.0, 2.0, 7.0], [3.0, 3.5, 1.0]]]
        second[name] = [[(1 + k) * v for v in row] for row in [[3.0, 2.0, 2.5], [1.0, 6.0, 6.9], [3.1, 3.4, 9.0]]]
    larger = [[3.0, 4.0, 2.5], [5.0, 6.0, 7.0], [3.1, 3.5, 9.0]]
    for states in ([first, second], [second, first]):
        merged = largest_entries(states)
        for k, name in enumerate(TABLES):
            assert merged[name] == [[(1 + k) * v for v in row] for row in larger]


def test_largest_entries_refuses_different_indices():
    first = arc("sg13g2_a21oi_1", "B1", {"A1": 0, "A2": 0}, "negative_unate", 1.0)
    second = arc("sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 0}, "negative_unate", 1.0)
    second["index_2"] = [0.001, 0.04, 0.3]
    with pytest.raises(LibertyError):
        largest_entries([first, second])


@pytest.mark.parametrize("order", [0, 1])
def test_pin_capacitance_is_largest_state(order):
    states = [arc("sg13g2_xor2_1", "A", {"B": 0}, "positive_unate", 1.0, rise=0.0031, fall=0.0020),
              arc("sg13g2_xor2_1", "A", {"B": 1}, "negative_unate", 1.0, rise=0.0024, fall=0.0027)]
    others = [arc("sg13g2_xor2_1", "B", {"A": 0}, "positive_unate", 1.0, rise=0.0011, fall=0.0015),
              arc("sg13g2_xor2_1", "B", {"A": 1}, "negative_unate", 1.0, rise=0.0013, fall=0.0012)]
    if order:
        states.reverse()
        others.reverse()
    group = cell_group("sg13g2_xor2_1", logic_dict("sg13g2_xor2_1"), 9.072, states + others, 0.3)
    pins = {text(p.args[0]): p for p in group.get_groups("pin")}
    assert pins["A"].get("rise_capacitance") == pytest.approx(0.0031)
    assert pins["A"].get("fall_capacitance") == pytest.approx(0.0027)
    assert pins["A"].get("capacitance") == pytest.approx(0.0031)
    assert pins["B"].get("rise_capacitance") == pytest.approx(0.0013)
    assert pins["B"].get("fall_capacitance") == pytest.approx(0.0015)
    assert pins["B"].get("capacitance") == pytest.approx(0.0015)


SLEWS = [20e-12, 180e-12]
LOADS = [1e-15, 41e-15]


class KnownTables(ArcTables):
    # evaluations come from a known function instead of the evaluator
    def __init__(self, delay, transition):
        model = SimpleNamespace(cell="sg13g2_inv_1", arc="A", pin="A", corner="typ_0p80V_25C", sense="negative_unate",
                                vdd=0.80, info={"current_floor": 1e-12})
        super().__init__(model, Thresholds(), {"max_steps": 1, "rtol": 1e-4, "atol_volts": 1e-5,
                                               "settle_fraction": 0.01})
        self.delay = delay
        self.transition = transition

    def ensure(self, slews, loads):
        for input_rising, _ in edges(self.model.sense):
            for slew in slews:
                for load in loads:
                    key = (input_rising, slew, load)
                    if key not in self.cache:
                        self.cache[key] = Measurement(self.delay(input_rising, slew, load),
                                                      self.transition(input_rising, slew, load), 0.0)


def bowed(miss, axis, edge):
    # linear interpolation across the whole axis misses the midpoint by the fraction miss
    offset = 1 / miss - 1
    low, high = (SLEWS if axis == "slew" else LOADS)

    def function(input_rising, slew, load):
        if input_rising != edge:
            return 1.0
        x = ((slew if axis == "slew" else load) - low) / (high - low)
        return offset + 4 * x * x

    return function


def flat(input_rising, slew, load):
    return 1.0


@pytest.mark.parametrize("edge", [True, False])
@pytest.mark.parametrize("axis, quantity", [("slew", "delay"), ("load", "transition")])
def test_midpoint_added_just_past_limit(axis, quantity, edge):
    function = bowed(0.02 * 1.001, axis, edge)
    tables = KnownTables(function, flat) if quantity == "delay" else KnownTables(flat, function)
    slews, loads, worst = tables.refine(SLEWS, LOADS, 2.0, 24)
    middle = 0.5 * (SLEWS[0] + SLEWS[1]) if axis == "slew" else 0.5 * (LOADS[0] + LOADS[1])
    added = slews if axis == "slew" else loads
    kept = loads if axis == "slew" else slews
    assert added == [added[0], middle, added[-1]]
    assert len(kept) == 2
    assert worst < 0.02


@pytest.mark.parametrize("edge", [True, False])
@pytest.mark.parametrize("axis, quantity", [("slew", "delay"), ("load", "transition")])
def test_no_midpoint_just_inside_limit(axis, quantity, edge):
    function = bowed(0.02 * 0.999, axis, edge)
    tables = KnownTables(function, flat) if quantity == "delay" else KnownTables(flat, function)
    slews, loads, worst = tables.refine(SLEWS, LOADS, 2.0, 24)
    assert slews == SLEWS
    assert loads == LOADS
    assert worst == pytest.approx(0.02 * 0.999)


def test_refinement_stops_past_max_index_points():
    tables = KnownTables(bowed(0.02 * 1.001, "slew", True), flat)
    assert len(tables.refine(SLEWS, LOADS, 2.0, 3)[0]) == 3
    with pytest.raises(RefinementError, match="more than 2 points"):
        KnownTables(bowed(0.02 * 1.001, "slew", True), flat).refine(SLEWS, LOADS, 2.0, 2)


def test_written_text_survives_write_and_read(tmp_path):
    cells = [cell_group(c, logic_dict(c), 7.2576, cell_arcs(c), 0.3) for c in CELLS]
    path = tmp_path / "lib" / "sg13g2_csm_typ_0p80V_25C.lib"
    liberty.write(path, library_group("sg13g2_csm_typ_0p80V_25C", CORNER, SHIPPED, cells))
    library = parse_liberty(path.read_text())
    assert len(library.get_groups("cell")) == len(CELLS)
    assert len(library.get_groups("lu_table_template")) == 1


def test_template_name_follows_the_written_values():
    plain = liberty._template([0.0186, 0.174], [0.001, 0.3])
    assert liberty._template(np.array([0.0186, 0.174]), [np.float64(0.001), np.float64(0.3)]) == plain
    assert liberty._template([0.0186, 0.175], [0.001, 0.3]) != plain


def test_header_carries_the_slew_limit():
    library = parse_liberty(str(library_group("sg13g2_csm_typ_0p80V_25C", CORNER, SHIPPED, [])))
    assert float(library["default_max_transition"]) == pytest.approx(2.5074)


def test_output_carries_its_load_limit():
    group = cell_group("sg13g2_inv_1", logic_dict("sg13g2_inv_1"), 5.4432, cell_arcs("sg13g2_inv_1"), 0.123456)
    pin = [p for p in group.get_groups("pin") if p.get("direction") == "output"][0]
    assert float(pin["max_capacitance"]) == pytest.approx(0.123456)


LIMIT_LOADS = [1e-15, 39e-15, 0.3e-12]
LIMIT_SLEWS = [20e-12, 1.2e-9]


def linear_transition(slope_rise, slope_fall):
    # transition grows with load, faster for the larger input slew
    def function(input_rising, slew, load):
        return 10e-12 + slew * 0.1 + (slope_rise if input_rising else slope_fall) * load
    return function


@pytest.mark.parametrize("order", [0, 1])
def test_load_limit_is_the_slower_edge_in_either_order(order):
    slopes = (8000.0, 4000.0) if order == 0 else (4000.0, 8000.0)
    limit = 1.5e-9
    tables = KnownTables(flat, linear_transition(*slopes))
    load = tables.max_load(LIMIT_SLEWS, LIMIT_LOADS, limit, 0.5)
    transition = 10e-12 + 1.2e-9 * 0.1 + 8000.0 * load
    # the search stops in the middle half of the 0.5 % band below the limit
    assert limit * (1 - 0.00375) <= transition <= limit * (1 - 0.00125)
    assert load < LIMIT_LOADS[-1]


def test_load_limit_is_the_last_index_when_transitions_stay_within():
    tables = KnownTables(flat, linear_transition(4000.0, 4000.0))
    worst = 10e-12 + 1.2e-9 * 0.1 + 4000.0 * 0.3e-12
    ceiling = worst / (1 - 0.00125)
    assert tables.max_load(LIMIT_SLEWS, LIMIT_LOADS, ceiling * 1.0001, 0.5) == LIMIT_LOADS[-1]
    assert tables.max_load(LIMIT_SLEWS, LIMIT_LOADS, ceiling * 0.9999, 0.5) < LIMIT_LOADS[-1]


@pytest.mark.parametrize("share, kept", [(0.00374, True), (0.00376, False)])
def test_index_load_inside_the_middle_of_the_band_is_kept(share, kept):
    # the transition at the middle index load lies just inside or just past the lower edge of the middle half
    tables = KnownTables(flat, linear_transition(4000.0, 4000.0))
    middle = 10e-12 + 1.2e-9 * 0.1 + 4000.0 * 39e-15
    limit = middle / (1 - share)
    load = tables.max_load(LIMIT_SLEWS, LIMIT_LOADS, limit, 0.5)
    assert (load == LIMIT_LOADS[1]) == kept
    assert limit * (1 - 0.00375) <= 10e-12 + 1.2e-9 * 0.1 + 4000.0 * load <= limit * (1 - 0.00125)


def test_load_limit_refused_when_the_smallest_load_is_too_slow():
    tables = KnownTables(flat, linear_transition(4000.0, 4000.0))
    with pytest.raises(RefinementError, match="smallest load"):
        tables.max_load(LIMIT_SLEWS, LIMIT_LOADS, 50e-12, 0.5)


# the worst transition at the smallest load, that of the slower edge, a hair either side of the search's ceiling and
# of the slew limit
SMALLEST = 10e-12 + 1.2e-9 * 0.1 + 8000.0 * LIMIT_LOADS[0]
CEILING_SHARE = 1 - 0.5 / 400


@pytest.mark.parametrize("slopes", [(8000.0, 4000.0), (4000.0, 8000.0)], ids=["rise-slower", "fall-slower"])
@pytest.mark.parametrize("limit, kept", [
    (SMALLEST / CEILING_SHARE * (1 + 1e-6), True),
    (SMALLEST / CEILING_SHARE * (1 - 1e-6), False),
    (SMALLEST * (1 + 1e-6), False),
    (SMALLEST * (1 - 1e-6), False),
], ids=["below-ceiling", "above-ceiling", "below-limit", "above-limit"])
def test_smallest_load_either_side_of_the_ceiling_and_the_limit(slopes, limit, kept):
    tables = KnownTables(flat, linear_transition(*slopes))
    if kept:
        assert tables.max_load(LIMIT_SLEWS, LIMIT_LOADS, limit, 0.5) == LIMIT_LOADS[0]
    else:
        with pytest.raises(RefinementError, match="smallest load"):
            tables.max_load(LIMIT_SLEWS, LIMIT_LOADS, limit, 0.5)


def test_load_limit_search_is_bounded_by_count():
    tables = KnownTables(flat, lambda input_rising, slew, load: 10e-12 + (load / 1e-12) ** 3 * 50e-9)
    with pytest.raises(RefinementError, match="2 evaluations"):
        tables.max_load(LIMIT_SLEWS, LIMIT_LOADS, 0.5e-9, 1e-9, max_steps=2)


@pytest.mark.parametrize("order", [0, 1])
def test_states_of_a_pin_share_one_index(order):
    # the midpoint that one state needs goes into the index of both, whichever comes first
    needs = KnownTables(bowed(0.02 * 1.001, "slew", True), flat)
    smooth = KnownTables(flat, flat)
    states = [needs, smooth] if order == 0 else [smooth, needs]
    slews, loads, worst = refine_together(states, SLEWS, LOADS, 2.0, 24)
    assert slews == [SLEWS[0], 0.5 * (SLEWS[0] + SLEWS[1]), SLEWS[1]]
    assert loads == LOADS
    for tables in states:
        assert all((True, s, l) in tables.cache for s in slews for l in loads)


def test_states_sharing_an_index_past_its_limit_are_refused():
    states = [KnownTables(bowed(0.02 * 1.001, "slew", True), flat), KnownTables(flat, flat)]
    with pytest.raises(RefinementError, match="pin A"):
        refine_together(states, SLEWS, LOADS, 2.0, 2)


# unconditional groups of a written library against their states

def unconditional_table(library, cell, pin, name="cell_rise"):
    output = [p for p in [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == cell][0]
              .get_groups("pin") if p.get("direction") == "output"][0]
    plain = [t for t in output.get_groups("timing")
             if str(t["related_pin"]).strip('"') == pin and t.get("when") is None][0]
    return plain.get_groups(name)[0]


def test_written_unconditional_groups_are_the_largest_entries():
    assert liberty.unconditional_misses(written_library()) == []


def test_fastest_state_in_the_unconditional_group_is_found(monkeypatch):
    real = liberty.largest_entries

    def fastest(arcs):
        merged = real(arcs)
        for name in TABLES:
            merged[name] = [[min(a[name][i][j] for a in arcs) for j in range(len(INDEX_2))]
                            for i in range(len(INDEX_1))]
        return merged

    monkeypatch.setattr(liberty, "largest_entries", fastest)
    misses = liberty.unconditional_misses(written_library())
    assert any(m.startswith("sg13g2_a21oi_1 pin B1: the unconditional cell_rise") for m in misses)


@pytest.mark.parametrize("change, found", [(1.0001, True), (1.000001, False), (0.9999, True), (1 + 1.01e-5, True),
                                           (1 + 0.99e-5, False), (1 - 1.01e-5, True), (1 - 0.99e-5, False)])
def test_one_entry_off_the_largest(change, found):
    library = written_library()
    table = unconditional_table(library, "sg13g2_a21oi_1", "B1")
    rows = np.asarray(table.get_array("values"), dtype=float).tolist()
    rows[1][2] *= change
    table.attributes = [a for a in table.attributes if a.name != "values"]
    table.attributes.append(Attribute("values", [EscapedString(", ".join(f"{v:.9g}" for v in r)) for r in rows]))
    misses = liberty.unconditional_misses(library)
    assert bool(misses) == found
    if found:
        assert "at 1 entries" in misses[0]


def test_unconditional_group_without_a_table_is_a_miss():
    library = written_library()
    output = [p for p in [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == "sg13g2_a21oi_1"][0]
              .get_groups("pin") if p.get("direction") == "output"][0]
    plain = [t for t in output.get_groups("timing")
             if str(t["related_pin"]).strip('"') == "B1" and t.get("when") is None][0]
    plain.groups = [g for g in plain.groups if g.group_name != "fall_transition"]
    assert any("lacks a fall_transition" in m for m in liberty.unconditional_misses(library))


# states of a21oi_1 B1 whose largest delay and largest transition come from different states

B1_STATES = ({"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0})
CHECKER = [[(-1) ** (i + j) for j in range(len(INDEX_2))] for i in range(len(INDEX_1))]


def base(name, i, j):
    # every corner differs, and each table differs from the others
    return (1 + TABLES.index(name)) * 0.01 * (1 + 2 * INDEX_1[i]) * (1 + 7 * INDEX_2[j]) + 0.001 * i * j


def crossing_arcs(order):
    # at every entry the first two states trade places: the one with the larger delay has the smaller
    # transition, so the largest delay is 1.01 of the base and the largest transition 1.02; the third
    # state lies below both everywhere
    arcs = [a for a in cell_arcs("sg13g2_a21oi_1") if a["pin"] != "B1"]
    states = []
    for number, side in enumerate(B1_STATES):
        state = arc("sg13g2_a21oi_1", "B1", side, "negative_unate", 1.0)
        for name in TABLES:
            if number == 2:
                factor = lambda i, j: 0.9
            elif name.startswith("cell"):
                factor = lambda i, j, sign=1 - 2 * number: 1 + 0.01 * sign * CHECKER[i][j]
            else:
                factor = lambda i, j, sign=1 - 2 * number: 1 - 0.02 * sign * CHECKER[i][j]
            state[name] = [[base(name, i, j) * factor(i, j) for j in range(len(INDEX_2))]
                           for i in range(len(INDEX_1))]
        states.append(state)
    return arcs + [states[k] for k in order]


def crossing_library(tmp_path, order):
    cell = cell_group("sg13g2_a21oi_1", logic_dict("sg13g2_a21oi_1"), 7.2576, crossing_arcs(order), 0.3)
    path = tmp_path / "sg13g2_csm_typ_0p80V_25C.lib"
    liberty.write(path, library_group("sg13g2_csm_typ_0p80V_25C", CORNER, SHIPPED, [cell]))
    return parse_liberty(path.read_text())


ORDERS = list(itertools.permutations(range(3)))


@pytest.mark.parametrize("order", ORDERS)
def test_crossing_states_differ_in_their_slowest(order):
    states = [a for a in crossing_arcs(order) if a["pin"] == "B1"]
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        crossings = 0
        for i in range(len(INDEX_1)):
            for j in range(len(INDEX_2)):
                slowest = max(states, key=lambda a: a[delay][i][j])
                crossings += slowest[transition][i][j] < max(a[transition][i][j] for a in states)
        assert crossings == len(INDEX_1) * len(INDEX_2)


@pytest.mark.parametrize("order", ORDERS)
def test_unconditional_group_is_the_largest_of_each_table(tmp_path, order):
    library = crossing_library(tmp_path, order)
    for name in TABLES:
        table = unconditional_table(library, "sg13g2_a21oi_1", "B1", name)
        assert list(table.get_array("index_1")[0]) == pytest.approx(INDEX_1)
        assert list(table.get_array("index_2")[0]) == pytest.approx(INDEX_2)
        factor = 1.01 if name.startswith("cell") else 1.02
        values = np.asarray(table.get_array("values"), dtype=float)
        assert values.shape == (len(INDEX_1), len(INDEX_2))
        for i in range(len(INDEX_1)):
            for j in range(len(INDEX_2)):
                assert values[i][j] == pytest.approx(base(name, i, j) * factor, rel=1e-5)


@pytest.mark.parametrize("order", ORDERS)
def test_check_passes_the_largest_of_each_table(tmp_path, order):
    assert liberty.unconditional_misses(crossing_library(tmp_path, order)) == []


def whole_state(arcs):
    # the other rule: at each entry one whole state, its delay and its transition together, chosen by the
    # larger delay
    merged = largest_entries(arcs)
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        for i in range(len(merged["index_1"])):
            for j in range(len(merged["index_2"])):
                slowest = max(arcs, key=lambda a: a[delay][i][j])
                merged[delay][i][j] = slowest[delay][i][j]
                merged[transition][i][j] = slowest[transition][i][j]
    return merged


@pytest.mark.parametrize("order", ORDERS)
def test_check_fails_one_whole_state_per_entry(tmp_path, monkeypatch, order):
    monkeypatch.setattr(liberty, "largest_entries", whole_state)
    misses = liberty.unconditional_misses(crossing_library(tmp_path, order))
    entries = len(INDEX_1) * len(INDEX_2)
    assert sorted(misses) == sorted(
        f"sg13g2_a21oi_1 pin B1: the unconditional {name} is not the largest over its states at {entries} entries"
        for name in ("rise_transition", "fall_transition"))


def conditional_table(library, cell, pin, when, name):
    output = [p for p in [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == cell][0]
              .get_groups("pin") if p.get("direction") == "output"][0]
    group = [t for t in output.get_groups("timing")
             if str(t["related_pin"]).strip('"') == pin and str(t.get("when")).strip('"') == when][0]
    return group.get_groups(name)[0]


def rewrite(table, attribute, rows):
    table.attributes = [a for a in table.attributes if a.name != attribute]
    if rows is not None:
        table.attributes.append(Attribute(attribute, [EscapedString(r) for r in rows]))


@pytest.mark.parametrize("when", ["!A1&!A2", "!A1&A2", "A1&!A2", None])
def test_check_refuses_states_on_another_index(when):
    library = written_library()
    if when is None:
        table = unconditional_table(library, "sg13g2_a21oi_1", "B1", "cell_fall")
    else:
        table = conditional_table(library, "sg13g2_a21oi_1", "B1", when, "cell_fall")
    rewrite(table, "index_2", ["0.001, 0.04, 0.3"])
    assert liberty.unconditional_misses(library) == [
        "sg13g2_a21oi_1 pin B1: the cell_fall tables of its groups differ in their indices"]


GARBLED = {
    "text-entry": ("values", ["0.01, 0.02, 0.03", "0.04, x, 0.06", "0.07, 0.08, 0.09"]),
    "short-row": ("values", ["0.01, 0.02, 0.03", "0.04, 0.06", "0.07, 0.08, 0.09"]),
    "missing-row": ("values", ["0.01, 0.02, 0.03", "0.04, 0.05, 0.06"]),
    "nan-entry": ("values", ["0.01, 0.02, 0.03", "0.04, nan, 0.06", "0.07, 0.08, 0.09"]),
    "no-values": ("values", None),
    "no-index": ("index_1", None),
}


@pytest.mark.parametrize("conditional", [True, False])
@pytest.mark.parametrize("garble", list(GARBLED))
def test_check_fails_a_garbled_table(garble, conditional):
    library = written_library()
    if conditional:
        table = conditional_table(library, "sg13g2_a21oi_1", "B1", "!A1&A2", "rise_transition")
    else:
        table = unconditional_table(library, "sg13g2_a21oi_1", "B1", "rise_transition")
    rewrite(table, *GARBLED[garble])
    misses = liberty.unconditional_misses(library)
    assert len(misses) == 1
    assert misses[0].startswith("sg13g2_a21oi_1 pin B1: a rise_transition table cannot be read")


def test_check_fails_a_conditional_group_without_a_table():
    library = written_library()
    output = [p for p in [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == "sg13g2_a21oi_1"][0]
              .get_groups("pin") if p.get("direction") == "output"][0]
    group = [t for t in output.get_groups("timing") if str(t.get("when")).strip('"') == "A1&!A2"][0]
    group.groups = [g for g in group.groups if g.group_name != "cell_rise"]
    assert liberty.unconditional_misses(library) == ["sg13g2_a21oi_1 pin B1 lacks a cell_rise table in one of its groups"]


@pytest.mark.parametrize("count", [0, 2])
def test_check_fails_a_pin_without_one_unconditional_group(count):
    library = written_library()
    output = [p for p in [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == "sg13g2_a21oi_1"][0]
              .get_groups("pin") if p.get("direction") == "output"][0]
    groups = [t for t in output.get_groups("timing") if str(t["related_pin"]).strip('"') == "B1"]
    plain = [t for t in groups if t.get("when") is None][0]
    output.groups = [g for g in output.groups if g is not plain] + [plain] * count
    assert liberty.unconditional_misses(library) == [
        f"sg13g2_a21oi_1 pin B1 has {count} unconditional and 3 conditional groups"]


def test_check_fails_a_pin_of_two_unconditional_groups_and_no_states():
    library = written_library()
    output = [p for p in [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == "sg13g2_inv_1"][0]
              .get_groups("pin") if p.get("direction") == "output"][0]
    output.groups = output.groups + output.get_groups("timing")
    assert liberty.unconditional_misses(library) == ["sg13g2_inv_1 pin A has 2 unconditional and 0 conditional groups"]


# timing groups of a written library against the planned states of each pin

def planned_states(cells=CELLS):
    return {cell: {pin: cell_logic(cell).side_states(pin) for pin in CELLS[cell][0]} for cell in cells}


def named_cell(library, cell):
    return [c for c in library.get_groups("cell") if text(c.args[0]) == cell][0]


def pin_groups(library, cell, pin):
    return [t for t in output_pin(named_cell(library, cell)).get_groups("timing") if text(t.get("related_pin")) == pin]


def test_written_states_pass():
    assert liberty.state_misses(written_library(), planned_states()) == []


def test_written_states_pass_in_another_group_order():
    library = written_library()
    for cell in library.get_groups("cell"):
        output_pin(cell).groups.reverse()
    assert liberty.state_misses(library, planned_states()) == []


def test_dropped_states_with_the_smallest_values_fail():
    # the writer drops the when groups of B1 and writes the smallest value of each table in one plain group,
    # which the check of the unconditional group alone passes
    library = written_library()
    output = output_pin(named_cell(library, "sg13g2_a21oi_1"))
    groups = pin_groups(library, "sg13g2_a21oi_1", "B1")
    conditional = [t for t in groups if t.get("when") is not None]
    plain, = [t for t in groups if t.get("when") is None]
    for name in TABLES:
        smallest = np.min([np.asarray(t.get_groups(name)[0].get_array("values"), dtype=float) for t in conditional],
                          axis=0)
        rewrite(plain.get_groups(name)[0], "values", [", ".join(f"{v:.6g}" for v in row) for row in smallest])
    output.groups = [g for g in output.groups if not any(g is t for t in conditional)]
    assert liberty.unconditional_misses(library) == []
    assert liberty.state_misses(library, planned_states()) == [
        "sg13g2_a21oi_1 pin B1 has no when group for its planned states !A1&!A2, !A1&A2, A1&!A2"]


@pytest.mark.parametrize("when", ["!A1&!A2", "!A1&A2", "A1&!A2"])
def test_missing_state_fails(when):
    library = written_library()
    output = output_pin(named_cell(library, "sg13g2_a21oi_1"))
    output.groups = [g for g in output.groups if g.group_name != "timing" or g.get("when") is None
                     or text(g.get("when")) != when]
    assert liberty.state_misses(library, planned_states()) == [
        f"sg13g2_a21oi_1 pin B1 has no when group for its planned states {when}"]


def set_text(group, name, value):
    group.attributes = [a for a in group.attributes if a.name != name]
    group.attributes.append(Attribute(name, EscapedString(value)))


def copied_group(group, when, sdf_cond):
    copy = parse_liberty(f"library (copy) {{ {group} }}").get_groups("timing")[0]
    set_text(copy, "when", when)
    set_text(copy, "sdf_cond", sdf_cond)
    return copy


def test_extra_state_fails():
    library = written_library()
    output = output_pin(named_cell(library, "sg13g2_a21oi_1"))
    first = [t for t in pin_groups(library, "sg13g2_a21oi_1", "B1") if t.get("when") is not None][0]
    output.groups.append(copied_group(first, "A1&A2", "A1 == 1'b1 && A2 == 1'b1"))
    assert liberty.state_misses(library, planned_states()) == [
        "sg13g2_a21oi_1 pin B1 has when groups A1&A2, which are no planned state"]


def test_state_written_twice_fails():
    library = written_library()
    output = output_pin(named_cell(library, "sg13g2_a21oi_1"))
    first = [t for t in pin_groups(library, "sg13g2_a21oi_1", "B1") if text(t.get("when")) == "!A1&A2"][0]
    output.groups.append(copied_group(first, "!A1&A2", "A1 == 1'b0 && A2 == 1'b1"))
    assert liberty.state_misses(library, planned_states()) == [
        "sg13g2_a21oi_1 pin B1 has more than one when group for !A1&A2"]


@pytest.mark.parametrize("written, missing", [("A1&A2", "!A1&A2"), ("A2&!A1", "!A1&A2"), ("!A1&!A2", "!A1&A2")])
def test_when_of_another_state_fails(written, missing):
    # another state, the same state with its terms in another order than the writer's, and a repeated state
    library = written_library()
    group = [t for t in pin_groups(library, "sg13g2_a21oi_1", "B1") if text(t.get("when")) == missing][0]
    set_text(group, "when", written)
    misses = liberty.state_misses(library, planned_states())
    assert misses[0] == f"sg13g2_a21oi_1 pin B1 has no when group for its planned states {missing}"
    if written == "!A1&!A2":
        assert misses[1:] == ["sg13g2_a21oi_1 pin B1 has more than one when group for !A1&!A2",
                              "sg13g2_a21oi_1 pin B1 has the sdf_cond \"A1 == 1'b0 && A2 == 1'b1\" in its when group "
                              "!A1&!A2, where \"A1 == 1'b0 && A2 == 1'b0\" is formed from the state"]
    else:
        assert misses[1] == f"sg13g2_a21oi_1 pin B1 has when groups {written}, which are no planned state"
        assert len(misses) == 2


def test_wrong_sdf_cond_fails():
    library = written_library()
    group = [t for t in pin_groups(library, "sg13g2_a21oi_1", "B1") if text(t.get("when")) == "A1&!A2"][0]
    set_text(group, "sdf_cond", "A1 == 1'b0 && A2 == 1'b1")
    assert liberty.state_misses(library, planned_states()) == [
        "sg13g2_a21oi_1 pin B1 has the sdf_cond \"A1 == 1'b0 && A2 == 1'b1\" in its when group A1&!A2, where "
        "\"A1 == 1'b1 && A2 == 1'b0\" is formed from the state"]


@pytest.mark.parametrize("count", [0, 2])
def test_states_without_one_unconditional_group_fail(count):
    library = written_library()
    output = output_pin(named_cell(library, "sg13g2_a21oi_1"))
    plain, = [t for t in pin_groups(library, "sg13g2_a21oi_1", "B1") if t.get("when") is None]
    output.groups = [g for g in output.groups if g is not plain] + [plain] * count
    assert liberty.state_misses(library, planned_states()) == [
        f"sg13g2_a21oi_1 pin B1 has {count} unconditional groups, where its 3 planned states need one"]


@pytest.mark.parametrize("keep", [True, False])
def test_one_state_that_gains_a_when_group_fails(keep):
    # nand2_2 pin A has one state, B at 1; its group gains a when, or a when group is added beside it
    library = written_library()
    output = output_pin(named_cell(library, "sg13g2_nand2_2"))
    plain, = pin_groups(library, "sg13g2_nand2_2", "A")
    conditional = copied_group(plain, "B", "B == 1'b1")
    output.groups = [g for g in output.groups if g is not plain or keep] + [conditional]
    assert liberty.state_misses(library, planned_states()) == [
        f"sg13g2_nand2_2 pin A has {int(keep)} unconditional and 1 conditional groups, where its one planned state "
        f"needs one unconditional group"]


def test_missing_cell_fails_unless_left_out():
    library = written_library()
    library.groups = [g for g in library.groups if g.group_name != "cell" or text(g.args[0]) != "sg13g2_xor2_1"]
    assert liberty.state_misses(library, planned_states()) == ["sg13g2_xor2_1 is missing from the written library"]
    assert liberty.state_misses(library, planned_states(), {"sg13g2_xor2_1"}) == []


def test_left_out_cell_that_is_written_is_judged():
    library = written_library()
    group = [t for t in pin_groups(library, "sg13g2_xor2_1", "A") if text(t.get("when")) == "B"][0]
    set_text(group, "when", "!B")
    assert liberty.state_misses(library, planned_states(), {"sg13g2_xor2_1"}) == [
        "sg13g2_xor2_1 pin A has no when group for its planned states B",
        "sg13g2_xor2_1 pin A has more than one when group for !B",
        "sg13g2_xor2_1 pin A has the sdf_cond \"B == 1'b1\" in its when group !B, where \"B == 1'b0\" is formed "
        "from the state"]


def test_cell_written_twice_or_unplanned_fails():
    library = written_library()
    library.groups.append(named_cell(library, "sg13g2_inv_1"))
    planned = planned_states([c for c in CELLS if c != "sg13g2_nand2_2"])
    assert liberty.state_misses(library, planned) == ["sg13g2_nand2_2 is written but not planned",
                                                      "sg13g2_inv_1 is written 2 times"]


def test_missing_pin_fails():
    library = written_library()
    cell = named_cell(library, "sg13g2_a21oi_1")
    cell.groups = [g for g in cell.groups if g.group_name != "pin" or text(g.args[0]) != "A2"]
    output = output_pin(cell)
    output.groups = [g for g in output.groups if g.group_name != "timing" or text(g.get("related_pin")) != "A2"]
    assert liberty.state_misses(library, planned_states()) == [
        "sg13g2_a21oi_1 pin A2 is not written as an input pin",
        "sg13g2_a21oi_1 pin A2 has 0 unconditional and 0 conditional groups, where its one planned state needs one "
        "unconditional group"]


def test_timing_groups_from_an_unplanned_pin_fail():
    library = written_library()
    plain, = pin_groups(library, "sg13g2_inv_1", "A")
    extra = parse_liberty(f"library (copy) {{ {plain} }}").get_groups("timing")[0]
    set_text(extra, "related_pin", "B")
    output_pin(named_cell(library, "sg13g2_inv_1")).groups.append(extra)
    assert liberty.state_misses(library, planned_states()) == [
        "sg13g2_inv_1 pin B has timing groups but no planned state"]


def test_timing_group_without_related_pin_fails():
    library = written_library()
    plain, = pin_groups(library, "sg13g2_inv_1", "A")
    plain.attributes = [a for a in plain.attributes if a.name != "related_pin"]
    assert liberty.state_misses(library, planned_states()) == [
        "sg13g2_inv_1: 1 timing groups have no related_pin",
        "sg13g2_inv_1 pin A has 0 unconditional and 0 conditional groups, where its one planned state needs one "
        "unconditional group"]


def planned_arcs(cells=CELLS):
    return [{"corner": CORNER.name, "cell": cell, "arc": pin, "pin": pin, "side": side,
             "sense": cell_logic(cell).sense(pin, side)}
            for cell, pins in planned_states(cells).items() for pin, sides in pins.items() for side in sides]


def test_verify_judges_the_states_of_each_corner():
    library = written_library()
    output = output_pin(named_cell(library, "sg13g2_a21oi_1"))
    output.groups = [g for g in output.groups if g.group_name != "timing" or g.get("when") is None]
    assert flow.state_misses([CORNER], planned_arcs(), {CORNER.name: written_library()}, []) == []
    assert flow.state_misses([CORNER], planned_arcs(), {CORNER.name: library}, []) == [
        "typ_0p80V_25C sg13g2_a21oi_1 pin B1 has no when group for its planned states !A1&!A2, !A1&A2, A1&!A2"]


@pytest.mark.parametrize("key", [cell_key("sg13g2_xor2_1", CORNER.name), corner_key(CORNER.name), None])
def test_verify_excuses_a_cell_left_out(key):
    library = written_library()
    library.groups = [g for g in library.groups if g.group_name != "cell" or text(g.args[0]) != "sg13g2_xor2_1"]
    rows = [Row(key, "left out in this test")] if key else []
    misses = flow.state_misses([CORNER], planned_arcs(), {CORNER.name: library}, rows)
    assert misses == ([] if key else ["typ_0p80V_25C sg13g2_xor2_1 is missing from the written library"])


@pytest.mark.parametrize("garble", [{"side": None}, {"side": {"B": 2}}, {"side": {"B": True}}, {"side": {"A": 1}},
                                    {"pin": None}, {"sense": 1}])
def test_verify_refuses_a_garbled_plan(garble):
    planned = planned_arcs()
    planned[1] = dict(planned[1], **garble)
    with pytest.raises(FlowError, match="which are no input, held levels and sense"):
        flow.state_misses([CORNER], planned, {CORNER.name: written_library()}, [])
