import json
from dataclasses import asdict, replace
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from togglecurrent import liberty, timing
from togglecurrent.config import Corner
from togglecurrent.evaluate import EvaluationError, Result, Thresholds, Waveform, measure, ramp
from togglecurrent.reference import Stimulus, measure_transient, transient_job
from togglecurrent.runner import RunError

VDD = 0.80
PS = 1e-12

# eight different levels, so that any exchange of two of them moves a result
ASYMMETRIC = Thresholds(input_rise=0.40, input_fall=0.65, output_rise=0.45, output_fall=0.60,
                        slew_lower_rise=0.10, slew_upper_rise=0.85, slew_lower_fall=0.30, slew_upper_fall=0.70,
                        derate=0.5)

HEADER = {
    "input_threshold_pct_rise": ("input_rise", 40),
    "input_threshold_pct_fall": ("input_fall", 65),
    "output_threshold_pct_rise": ("output_rise", 45),
    "output_threshold_pct_fall": ("output_fall", 60),
    "slew_lower_threshold_pct_rise": ("slew_lower_rise", 10),
    "slew_upper_threshold_pct_rise": ("slew_upper_rise", 85),
    "slew_lower_threshold_pct_fall": ("slew_lower_fall", 30),
    "slew_upper_threshold_pct_fall": ("slew_upper_fall", 70),
}

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA", "pulling_resistance_unit": "1kohm",
         "leakage_power_unit": "1pW", "capacitive_load_unit": [1.0, "pf"]}

SHIPPED_TEXT = """library (asymmetric_thresholds) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  default_max_transition : 2.5074;
  slew_derate_from_library : 0.5;
  slew_upper_threshold_pct_fall : 70;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 85;
  slew_lower_threshold_pct_rise : 10;
  output_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  input_threshold_pct_fall : 65;
  input_threshold_pct_rise : 40;
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039, 0.3");
          values ("0.011, 0.021, 0.031", "0.041, 0.051, 0.061");
        }
      }
    }
  }
}
"""


def test_thresholds_are_all_different():
    values = [getattr(ASYMMETRIC, field) for field, _ in HEADER.values()]
    assert len(set(values)) == 8


# levels of one edge

def test_levels_of_each_edge():
    assert ASYMMETRIC.input_level(True) == 0.40
    assert ASYMMETRIC.input_level(False) == 0.65
    assert ASYMMETRIC.output_levels(True) == (0.45, 0.10, 0.85)
    assert ASYMMETRIC.output_levels(False) == (0.60, 0.30, 0.70)
    assert ASYMMETRIC.slew_share(True) == pytest.approx(0.75)
    assert ASYMMETRIC.slew_share(False) == pytest.approx(0.40)


@pytest.mark.parametrize("field", [field for field, _ in HEADER.values()])
@pytest.mark.parametrize("value", [0.0, 1.0, float("nan")])
def test_level_outside_the_swing_is_refused(field, value):
    with pytest.raises(EvaluationError, match=field):
        replace(ASYMMETRIC, **{field: value})


INSIDE = [(field, value) for field in ("input_rise", "input_fall", "output_rise", "output_fall")
          for value in (1e-6, 1 - 1e-6)]
INSIDE += [("slew_lower_rise", 1e-6), ("slew_lower_fall", 1e-6), ("slew_upper_rise", 1 - 1e-6),
           ("slew_upper_fall", 1 - 1e-6)]


@pytest.mark.parametrize("field, value", INSIDE)
def test_level_just_inside_the_swing_is_taken(field, value):
    assert getattr(replace(ASYMMETRIC, **{field: value}), field) == value


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_levels_out_of_order_are_refused(edge):
    lower = getattr(ASYMMETRIC, f"slew_lower_{edge}")
    with pytest.raises(EvaluationError, match=f"{edge} edge"):
        replace(ASYMMETRIC, **{f"slew_upper_{edge}": lower})
    assert replace(ASYMMETRIC, **{f"slew_upper_{edge}": lower + 1e-9}).slew_share(edge == "rise") > 0


@pytest.mark.parametrize("derate", [0.0, -0.5, float("nan"), float("inf")])
def test_unusable_derate_is_refused(derate):
    with pytest.raises(EvaluationError, match="derate"):
        replace(ASYMMETRIC, derate=derate)


# shipped Liberty header

def test_read_shipped_maps_each_attribute_to_its_own_field(tmp_path):
    path = tmp_path / "shipped.lib"
    path.write_text(SHIPPED_TEXT)
    shipped = liberty.read_shipped(path, ["sg13g2_inv_1"])
    for attribute, (field, percent) in HEADER.items():
        assert shipped["thresholds"][field] == pytest.approx(percent / 100), attribute
    assert shipped["thresholds"]["derate"] == 0.5
    assert shipped["units"] == UNITS
    slews, loads = shipped["indices"]["sg13g2_inv_1"]
    assert [float(s) for s in slews] == [0.0186, 0.174]
    assert [float(l) for l in loads] == [0.001, 0.039, 0.3]
    assert Thresholds(**shipped["thresholds"]) == ASYMMETRIC


@pytest.mark.parametrize("old, new", [
    ("slew_upper_threshold_pct_fall : 70;", "slew_upper_threshold_pct_fall : 30;"),
    ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 0;"),
    ("input_threshold_pct_rise : 40;", "input_threshold_pct_rise : 100;"),
    ("output_threshold_pct_fall : 60;", "output_threshold_pct_fall : sixty;"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;"),
], ids=["fall-pair-equal", "rise-lower-zero", "input-full-swing", "not-a-number", "derate-zero"])
def test_read_shipped_refuses_unusable_thresholds(tmp_path, old, new):
    assert old in SHIPPED_TEXT
    path = tmp_path / "shipped.lib"
    path.write_text(SHIPPED_TEXT.replace(old, new))
    with pytest.raises(liberty.LibertyError, match="thresholds"):
        liberty.read_shipped(path, ["sg13g2_inv_1"])


def test_read_shipped_refuses_a_missing_threshold(tmp_path):
    path = tmp_path / "shipped.lib"
    path.write_text(SHIPPED_TEXT.replace("  output_threshold_pct_rise : 45;\n", ""))
    with pytest.raises(liberty.LibertyError, match="has no output_threshold_pct_rise"):
        liberty.read_shipped(path, ["sg13g2_inv_1"])


def test_library_header_writes_each_threshold_under_its_own_name():
    shipped = {"units": UNITS, "thresholds": asdict(ASYMMETRIC), "max_transition": 2.5074}
    group = liberty.library_group("sg13g2_csm_typ_0p80V_25C", Corner("typ_0p80V_25C", VDD, 25.0), shipped, [])
    library = parse_liberty(str(group) + "\n")
    for attribute, (_, percent) in HEADER.items():
        assert float(str(library.get(attribute))) == pytest.approx(percent), attribute
    assert float(str(library.get("slew_derate_from_library"))) == 0.5


# measurement of straight edges

INPUT_EDGE = (10 * PS, 110 * PS)
OUTPUT_EDGE = (50 * PS, 250 * PS)
END = 300 * PS

# hand values in ps from the two straight edges above:
# input rising crosses 40 % at 50, input falling crosses 65 % at 45,
# output rising crosses 45 % at 140, output falling crosses 60 % at 130,
# rising 10 to 85 % takes 150 and falling 70 to 30 % takes 80, both divided by the derate of 0.5
HAND = {
    (True, False): (80.0, 160.0),
    (False, True): (95.0, 300.0),
    (True, True): (90.0, 300.0),
    (False, False): (85.0, 160.0),
}


def straight(edge, rising):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return np.array([0.0, edge[0], edge[1], END]), np.array([low, low, high, high])


def straight_result(output_rising):
    times, volts = straight(OUTPUT_EDGE, output_rising)
    grid = np.linspace(0.0, END, 61)
    output = np.interp(grid, times, volts)

    def solution(t):
        return np.array([np.interp(t, times, volts), 0.0])

    return Result(grid, output[:, None], np.zeros((len(grid), 1)), output[:, None, None], 0,
                  [(0.0, END, solution)], targets=np.array([volts[-1]]), band=0.01 * VDD)


@pytest.mark.parametrize("input_rising, output_rising", list(HAND))
def test_measure_straight_edges(input_rising, output_rising):
    waveform = Waveform(*straight(INPUT_EDGE, input_rising))
    measured = measure(straight_result(output_rising), waveform, VDD, ASYMMETRIC, input_rising, output_rising, 0)
    delay, transition = HAND[(input_rising, output_rising)]
    assert measured.delay / PS == pytest.approx(delay, rel=1e-9)
    assert measured.transition / PS == pytest.approx(transition, rel=1e-9)


@pytest.mark.parametrize("input_rising, output_rising", list(HAND))
def test_measure_transient_straight_edges(input_rising, output_rising):
    times = np.array(sorted({0.0, *INPUT_EDGE, *OUTPUT_EDGE, END}))
    arrays = {"time": times,
              "v(in0)": np.interp(times, *straight(INPUT_EDGE, input_rising)),
              "v(out0)": np.interp(times, *straight(OUTPUT_EDGE, output_rising))}
    stimulus = Stimulus(None, 0.0, input_rising, output_rising)
    job = SimpleNamespace(where=lambda: "straight edges")
    delay, transition = measure_transient(arrays, 0, stimulus, VDD, ASYMMETRIC, job)
    hand_delay, hand_transition = HAND[(input_rising, output_rising)]
    assert delay / PS == pytest.approx(hand_delay, rel=1e-9)
    assert transition / PS == pytest.approx(hand_transition, rel=1e-9)


@pytest.mark.parametrize("vector", ["time", "v(in0)", "v(out0)"])
def test_measure_transient_refuses_a_value_that_is_not_finite(vector):
    times = np.array(sorted({0.0, *INPUT_EDGE, *OUTPUT_EDGE, END}))
    arrays = {"time": times,
              "v(in0)": np.interp(times, *straight(INPUT_EDGE, True)),
              "v(out0)": np.interp(times, *straight(OUTPUT_EDGE, False))}
    arrays[vector] = arrays[vector].copy()
    arrays[vector][2] = np.nan
    job = SimpleNamespace(where=lambda: "straight edges")
    with pytest.raises(RunError, match=vector.replace("(", r"\(").replace(")", r"\)")):
        measure_transient(arrays, 0, Stimulus(None, 0.0, True, False), VDD, ASYMMETRIC, job)


@pytest.mark.parametrize("load", [-1e-15, float("nan"), float("inf")])
def test_transient_job_refuses_an_unusable_load(load):
    stimuli = [Stimulus(ramp(VDD, 30 * PS, True, ASYMMETRIC), load, True, False)]
    subckt = SimpleNamespace(name="sg13g2_inv_1")
    with pytest.raises(RunError, match=r"sg13g2_inv_1 A at typ_0p80V_25C: load"):
        transient_job(None, None, Corner("typ_0p80V_25C", VDD, 25.0), subckt, "A", "A", {}, stimuli, 1e-9, None)


# input ramps

@pytest.mark.parametrize("rising, full", [(True, 20.0), (False, 37.5)])
def test_ramp_full_swing_time(rising, full):
    # 30 ps between the slew levels, times the derate of 0.5, over 75 % (rise) or 40 % (fall) of the swing
    waveform = ramp(VDD, 30 * PS, rising, ASYMMETRIC, start=5 * PS)
    assert waveform.times / PS == pytest.approx([0.0, 5.0, 5.0 + full], rel=1e-12)
    assert list(waveform.volts) == ([0.0, 0.0, VDD] if rising else [VDD, VDD, 0.0])


# arc tables by edge

RISE_CHARGE = 3e-15 * VDD
FALL_CHARGE = -5e-15 * VDD


def test_arc_timing_keeps_each_edge_in_its_own_table(tmp_path, monkeypatch):
    # delay and transition are linear in slew and load, so the refinement adds no point
    offsets = {True: (10 * PS, 20 * PS), False: (30 * PS, 50 * PS)}
    charges = {True: RISE_CHARGE, False: FALL_CHARGE}

    def value(self, input_rising, slew, load, quantity):
        delay, transition = offsets[input_rising]
        return {"delay": delay + slew + 1e3 * load, "transition": transition + 0.5 * slew + 2e3 * load,
                "charge": charges[input_rising]}[quantity]

    model = SimpleNamespace(cell="sg13g2_inv_1", arc="A", pin="A", side={}, sense="negative_unate",
                            corner="typ_0p80V_25C", vdd=VDD, states=["Y"],
                            info={"current_floor": 1e-12})
    monkeypatch.setattr(timing.ArcModel, "load", staticmethod(lambda path: model))
    monkeypatch.setattr(timing.ArcTables, "ensure", lambda self, slews, loads: None)
    monkeypatch.setattr(timing.ArcTables, "value", value)
    model_file = tmp_path / "A.npz"
    model_file.write_bytes(b"stand-in")
    settings = {"evaluation": {"max_steps": 100, "rtol": 1e-4, "atol_volts": 1e-5, "settle_fraction": 0.01,
                               "entries_per_run": 64},
                "liberty": {"refine_pct": 2.0, "max_index_points": 24, "capacitance_slew_index": 1,
                            "capacitance_load_index": 0, "max_capacitance_search_pct": 0.5}}
    index_1, index_2 = [0.0186, 0.174], [0.001, 0.039]
    result = timing.arc_timing((str(model_file), str(tmp_path / "A.json"), index_1, index_2,
                                asdict(ASYMMETRIC), 2.5074, settings))

    assert result["rise_capacitance"] == pytest.approx(0.003, rel=1e-9)
    assert result["fall_capacitance"] == pytest.approx(0.005, rel=1e-9)

    # negative unate, so the output rises on the input's fall
    for table, input_rising, quantity in (("cell_rise", False, "delay"), ("rise_transition", False, "transition"),
                                          ("cell_fall", True, "delay"), ("fall_transition", True, "transition")):
        expected = [[value(None, input_rising, s * 1e-9, l * 1e-12, quantity) * 1e9 for l in index_2]
                    for s in index_1]
        assert np.allclose(result[table], expected, rtol=1e-9), table
    assert json.loads((tmp_path / "A.json").read_text())["rise_capacitance"] == result["rise_capacitance"]
