import numpy as np
import pytest

from togglecurrent.characterise import model_path
from togglecurrent.evaluate import Evaluator, Thresholds, measure, ramp
from togglecurrent.flow import shipped_data
from togglecurrent.model import ArcModel
from togglecurrent.reference import Stimulus, measure_transient, transient_job
from togglecurrent.runner import run
from togglecurrent.timing import arc_timing, initial_guess

CELL = "sg13g2_inv_1"


@pytest.fixture(scope="module")
def shipped(config, kit):
    return shipped_data(config, kit)


@pytest.fixture(scope="module")
def thresholds(shipped):
    return Thresholds(**shipped["thresholds"])


@pytest.fixture(scope="module")
def model_file(config, inverter):
    plan, = inverter
    assert (plan.cell, plan.arc, plan.sense) == (CELL, "A", "negative_unate")
    return model_path(config, plan.corner.name, plan.cell, plan.arc)


@pytest.fixture(scope="module")
def point(config, shipped):
    slews, loads = shipped["indices"][CELL]
    slew_index = int(config.liberty["capacitance_slew_index"])
    load_index = int(config.liberty["capacitance_load_index"])
    return slew_index, load_index, slews[slew_index], loads[load_index]


@pytest.fixture(scope="module")
def liberty_arc(config, shipped, model_file, point, tmp_path_factory):
    slews, loads = shipped["indices"][CELL]
    slew_index, load_index, _, _ = point
    # an index cut short after the capacitance point keeps the refinement to a few seconds
    task = (str(model_file), str(tmp_path_factory.mktemp("timing") / "A.json"), slews[:slew_index + 1],
            loads[:load_index + 1], shipped["thresholds"],
            {"evaluation": config.evaluation, "liberty": config.liberty})
    return arc_timing(task)


@pytest.fixture(scope="module")
def spice(config, kit, corner, thresholds, point, tmp_path_factory):
    _, _, slew, load = point
    stimuli = [Stimulus(ramp(corner.vdd, slew * 1e-9, rising, thresholds), load * 1e-12, rising, not rising)
               for rising in (True, False)]
    job = transient_job(config, kit, corner, kit.subckt(CELL), "A", "A", {}, stimuli, 1e-9,
                        tmp_path_factory.mktemp("spice") / "run")
    currents = [f"i(vin{copy})" for copy in range(len(stimuli))]
    saved = " ".join(job.vectors)
    assert saved in job.text
    job.text = job.text.replace(saved, " ".join(job.vectors + currents))
    job.vectors += currents
    return job, stimuli, run(job, kit)


# first table entry at 0.80 V

@pytest.mark.parametrize("input_rising", [True, False])
def test_first_entry_stays_inside_tables(config, shipped, thresholds, model_file, input_rising):
    model = ArcModel.load(model_file)
    assert model.vdd == 0.80
    slews, loads = shipped["indices"][CELL]
    assert (slews[0], loads[0]) == (0.0186, 0.001)
    output_rising = not input_rising
    waveform = ramp(model.vdd, slews[0] * 1e-9, input_rising, thresholds)
    result = Evaluator(model, config.evaluation).run(waveform, [loads[0] * 1e-12],
                                                     initial_guess(model, input_rising, output_rising))
    low, high = model.span
    assert low * model.vdd <= result.states.min() and result.states.max() <= high * model.vdd
    assert measure(result, waveform, model.vdd, thresholds, input_rising, output_rising, 0).delay > 0

    # the Miller kick leaves the range of -0.1 VDD to 1.1 VDD, which is why the tables are wider
    if input_rising:
        assert result.output.max() > 1.1 * model.vdd
    else:
        assert result.output.min() < -0.1 * model.vdd


# Liberty figures against a direct transistor run

@pytest.mark.parametrize("copy, edge", [(0, "rise"), (1, "fall")])
def test_input_capacitance_against_spice(corner, liberty_arc, spice, copy, edge):
    job, stimuli, arrays = spice
    swing = corner.vdd if stimuli[copy].input_rising else -corner.vdd
    # the current of a source flows into its positive terminal, so the charge into the cell is its negative integral
    charge = -np.trapezoid(arrays[f"i(vin{copy})"], arrays["time"])
    assert liberty_arc[f"{edge}_capacitance"] * 1e-12 == pytest.approx(charge / swing, rel=0.05)


@pytest.mark.parametrize("copy, table", [(0, "cell_fall"), (1, "cell_rise")])
def test_delay_against_spice(config, corner, thresholds, point, liberty_arc, spice, copy, table):
    job, stimuli, arrays = spice
    _, _, slew, _ = point
    row = int(np.argmin(np.abs(np.array(liberty_arc["index_1"]) - slew)))
    assert liberty_arc["index_1"][row] == pytest.approx(slew)
    model_delay = liberty_arc[table][row][0] * 1e-9
    spice_delay, _ = measure_transient(arrays, copy, stimuli[copy], corner.vdd, thresholds, job)
    bound = max(config.limits["arc_error_pct"] / 100 * spice_delay, config.limits["arc_error_ps"] * 1e-12)
    assert spice_delay > 0
    assert abs(model_delay - spice_delay) <= bound
