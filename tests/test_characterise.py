import dataclasses

import numpy as np
import pytest

from togglecurrent.characterise import characterise, model_path
from togglecurrent.evaluate import Evaluator, Thresholds, measure, ramp, settled_time
from togglecurrent.flow import shipped_data
from togglecurrent.model import ArcModel
from togglecurrent.reference import Stimulus, measure_transient, transient_job
from togglecurrent.runner import run
from togglecurrent.timing import arc_timing, edges, initial_guess

CELL = "sg13g2_inv_1"
CORNERS = ["typ_0p80V_25C", "typ_1p20V_25C"]
# the slew index at which the output of the inverter settles well before its input ends at both supplies
EARLY_SLEW_INDEX = 4
STACK_CELL = "sg13g2_nand2_2"


@pytest.fixture(scope="module")
def shipped(config, kit):
    return shipped_data(config, kit)


@pytest.fixture(scope="module")
def thresholds(shipped):
    return Thresholds(**shipped["thresholds"])


@pytest.fixture(scope="module")
def model_files(config, inverter, nominal_inverter):
    files = {}
    for plans in (inverter, nominal_inverter):
        plan, = plans
        assert (plan.cell, plan.arc, plan.sense) == (CELL, "A", "negative_unate")
        files[plan.corner.name] = model_path(config, plan.corner.name, plan.cell, plan.arc)
    assert sorted(files) == sorted(CORNERS)
    return files


@pytest.fixture(scope="module")
def model_file(model_files, corner):
    return model_files[corner.name]


@pytest.fixture(scope="module")
def point(config, shipped):
    slews, loads = shipped["indices"][CELL]
    slew_index = int(config.liberty["capacitance_slew_index"])
    load_index = int(config.liberty["capacitance_load_index"])
    return slew_index, load_index, slews[slew_index], loads[load_index]


@pytest.fixture(scope="module")
def slow_point(shipped, point):
    # the slowest index slew at the capacitance point's load, where the two output edges differ most
    slews, _ = shipped["indices"][CELL]
    _, _, _, load = point
    return slews[-1], load


@pytest.fixture(scope="module")
def liberty_arc(config, shipped, model_file, point, slow_point, tmp_path_factory):
    slews, loads = shipped["indices"][CELL]
    slew_index, load_index, _, _ = point
    # an index cut short after the capacitance point, with the slow point added, keeps the refinement short
    task = (str(model_file), str(tmp_path_factory.mktemp("timing") / "A.json"),
            slews[:slew_index + 1] + [slow_point[0]], loads[:load_index + 1], shipped["thresholds"],
            shipped["max_transition"], {"evaluation": config.evaluation, "liberty": config.liberty})
    return arc_timing(task)


@pytest.fixture(scope="module")
def spice(config, kit, corner, thresholds, point, slow_point, tmp_path_factory):
    # copies 0 and 1 at the capacitance point, 2 and 3 at the slow point, input rising first
    _, _, slew, load = point
    stimuli = [Stimulus(ramp(corner.vdd, s * 1e-9, rising, thresholds), l * 1e-12, rising, not rising)
               for s, l in ((slew, load), slow_point) for rising in (True, False)]
    job = transient_job(config, kit, corner, kit.subckt(CELL), "A", "A", {}, stimuli, 6e-9,
                        tmp_path_factory.mktemp("spice") / "run")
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


# input capacitance against a direct transistor run

CAPACITANCE_COPIES = {("capacitance", "rise"): 0, ("capacitance", "fall"): 1, ("early", "rise"): 2,
                      ("early", "fall"): 3}


def capacitance_points(config, shipped):
    # the capacitance point of the library, and the early point at its load
    slews, loads = shipped["indices"][CELL]
    load = loads[int(config.liberty["capacitance_load_index"])]
    return {"capacitance": (slews[int(config.liberty["capacitance_slew_index"])], load),
            "early": (slews[EARLY_SLEW_INDEX], load)}


@pytest.fixture(scope="module")
def capacitance_spice(config, kit, shipped, thresholds, tmp_path_factory):
    # one transient of the kit netlist for each supply, with the current of every input source saved
    points = capacitance_points(config, shipped)
    runs = {}
    for name in CORNERS:
        corner = config.corner(name)
        stimuli = [None] * len(CAPACITANCE_COPIES)
        for (point, edge), copy in CAPACITANCE_COPIES.items():
            slew, load = points[point]
            rising = edge == "rise"
            stimuli[copy] = Stimulus(ramp(corner.vdd, slew * 1e-9, rising, thresholds), load * 1e-12, rising,
                                     not rising)
        job = transient_job(config, kit, corner, kit.subckt(CELL), "A", "A", {}, stimuli, 4e-9,
                            tmp_path_factory.mktemp("capacitance") / name)
        currents = [f"i(vin{copy})" for copy in range(len(stimuli))]
        saved = " ".join(job.vectors)
        assert saved in job.text
        job.text = job.text.replace(saved, " ".join(job.vectors + currents))
        job.vectors += currents
        runs[name] = (corner, stimuli, run(job, kit))
    return runs


@pytest.fixture(scope="module")
def capacitance_timing(config, shipped, model_files, tmp_path_factory):
    # the Liberty flow's figures, each from an index of the one point, which the capacitance indices then name
    liberty = {**config.liberty, "capacitance_slew_index": 0, "capacitance_load_index": 0}
    settings = {"evaluation": config.evaluation, "liberty": liberty}
    timing = {}
    for name in CORNERS:
        for point, (slew, load) in capacitance_points(config, shipped).items():
            folder = tmp_path_factory.mktemp(f"{name}-{point}")
            task = (str(model_files[name]), str(folder / "A.json"), [slew], [load], shipped["thresholds"],
                    shipped["max_transition"], settings)
            timing[(name, point)] = arc_timing(task)
    return timing


def spice_charge_time(arrays, copy, stimulus, vdd, settle_fraction):
    # the later of the end of the input ramp and where the output enters for good the settle band about its
    # value at the end of the run, which must lie in the band about its rail
    time = arrays["time"]
    output = arrays[f"v(out{copy})"]
    band = settle_fraction * vdd
    final = output[-1]
    rail = vdd if stimulus.output_rising else 0.0
    assert abs(final - rail) <= band
    outside = np.flatnonzero(np.abs(output - final) > band)
    settled = time[0]
    if len(outside):
        last = outside[-1]
        level = final - band if stimulus.output_rising else final + band
        share = (level - output[last]) / (output[last + 1] - output[last])
        settled = time[last] + share * (time[last + 1] - time[last])
    read = max(settled, stimulus.waveform.times[-1])
    assert read < time[-1]
    return read, settled


def drawn_charge(arrays, copy, times):
    time = arrays["time"]
    current = arrays[f"i(vin{copy})"]
    assert np.all(np.isfinite(current))
    assert np.max(times) <= time[-1]
    # the current of a source flows into its positive terminal, so the charge into the cell is its negative integral
    drawn = -np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return np.interp(times, time, drawn)


def spice_capacitance(arrays, copy, stimulus, vdd, settle_fraction):
    read, _ = spice_charge_time(arrays, copy, stimulus, vdd, settle_fraction)
    return drawn_charge(arrays, copy, read) / (vdd if stimulus.input_rising else -vdd)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("point", ["capacitance", "early"])
@pytest.mark.parametrize("corner_name", CORNERS)
def test_input_capacitance_against_spice(config, capacitance_spice, capacitance_timing, corner_name, point, edge):
    corner, stimuli, arrays = capacitance_spice[corner_name]
    copy = CAPACITANCE_COPIES[(point, edge)]
    expected = spice_capacitance(arrays, copy, stimuli[copy], corner.vdd, config.evaluation["settle_fraction"])
    written = capacitance_timing[(corner_name, point)][f"{edge}_capacitance"]
    # in femtofarads, because pytest.approx also passes anything within its default absolute 1e-12
    assert written * 1e3 == pytest.approx(expected * 1e15, rel=config.grid["check_tolerance_pct"] / 100)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("corner_name", CORNERS)
def test_output_settles_before_the_input_ends_at_the_early_point(config, thresholds, model_files, capacitance_spice,
                                                                 capacitance_timing, corner_name, edge):
    # The model's output and the cell's both settle before the input ends, and the charge of the model where
    # its output settles lies more than the bound below the written value, so a charge read at the settling
    # fails the comparison above.
    model = ArcModel.load(model_files[corner_name])
    rising = edge == "rise"
    corner, stimuli, arrays = capacitance_spice[corner_name]
    copy = CAPACITANCE_COPIES[("early", edge)]
    waveform = stimuli[copy].waveform
    result = Evaluator(model, config.evaluation).run(waveform, [stimuli[copy].load],
                                                     initial_guess(model, rising, not rising))
    settled = settled_time(result, 0, not rising, lambda t: result.at(t)[0])
    assert settled < waveform.times[-1]
    _, spice_settled = spice_charge_time(arrays, copy, stimuli[copy], corner.vdd,
                                         config.evaluation["settle_fraction"])
    assert spice_settled < waveform.times[-1]
    early = float(result.at(settled)[1]) * 1e-15 / (model.vdd if rising else -model.vdd)
    written = capacitance_timing[(corner_name, "early")][f"{edge}_capacitance"] * 1e-12
    assert early < written * (1 - config.grid["check_tolerance_pct"] / 100)


@pytest.fixture(scope="module")
def stack_pin(config, kit, corner, shipped, thresholds, tmp_path_factory):
    # Pin B of sg13g2_nand2_2 at 0.80 V, whose stack node is cut off once the input has fallen, characterised in
    # a root of its own and run in ngspice on both edges at the capacitance point until 5.5 ns.
    own = dataclasses.replace(config, root=tmp_path_factory.mktemp("stack"))
    plans, _ = characterise(own, kit, [corner], [STACK_CELL])
    plan, = [p for p in plans if p.arc == "B"]
    model_file = model_path(own, corner.name, STACK_CELL, plan.arc)
    model = ArcModel.load(model_file)
    assert model.states == ["Y", "net1"]
    slews, loads = shipped["indices"][STACK_CELL]
    slew_index = int(config.liberty["capacitance_slew_index"])
    load_index = int(config.liberty["capacitance_load_index"])
    task = (str(model_file), str(own.root / "B.json"), slews[:slew_index + 1], loads[:load_index + 1],
            shipped["thresholds"], shipped["max_transition"], {"evaluation": config.evaluation,
                                                               "liberty": config.liberty})
    timing = arc_timing(task)
    stimuli = [Stimulus(ramp(corner.vdd, slews[slew_index] * 1e-9, rising, thresholds), loads[load_index] * 1e-12,
                        rising, not rising) for rising in (True, False)]
    job = transient_job(config, kit, corner, kit.subckt(STACK_CELL), plan.arc, model.pin, model.side, stimuli,
                        5.5e-9, own.root / "spice")
    currents = [f"i(vin{copy})" for copy in range(len(stimuli))]
    saved = " ".join(job.vectors)
    assert saved in job.text
    job.text = job.text.replace(saved, " ".join(job.vectors + currents))
    job.vectors += currents
    return timing, stimuli, run(job, kit)


@pytest.mark.parametrize("copy, edge", [(0, "rise"), (1, "fall")])
def test_stack_node_capacitance_against_spice(config, corner, stack_pin, copy, edge):
    timing, stimuli, arrays = stack_pin
    expected = spice_capacitance(arrays, copy, stimuli[copy], corner.vdd, config.evaluation["settle_fraction"])
    assert timing[f"{edge}_capacitance"] * 1e3 == pytest.approx(expected * 1e15,
                                                                 rel=config.grid["check_tolerance_pct"] / 100)


def test_stack_node_drift_after_the_output_settles_is_not_counted(config, corner, stack_pin):
    # the cut-off stack node goes on drawing charge through leakage after the output of the falling input has
    # settled, and by 5 ns the charge lies more than the bound above the written value
    timing, stimuli, arrays = stack_pin
    stimulus = stimuli[1]
    read, _ = spice_charge_time(arrays, 1, stimulus, corner.vdd, config.evaluation["settle_fraction"])
    at_read, at_half, at_five = drawn_charge(arrays, 1, [read, 0.5e-9, 5e-9]) / -corner.vdd
    assert read < 0.5e-9
    assert at_read < at_half < at_five
    assert at_five > timing["fall_capacitance"] * 1e-12 * (1 + config.grid["check_tolerance_pct"] / 100)


# input capacitance against a hand calculation

HAND_TOLERANCE = 0.005


@pytest.fixture(scope="module", params=[(name, variant) for name in CORNERS
                                        for variant in ("kit", "miller-up", "miller-down")],
                ids=lambda param: "-".join(param))
def capacitance_case(request, config, shipped, point, model_files, tmp_path_factory):
    # The kit's model, and two copies whose Miller term C_uy is scaled from 1 to 2 along the input axis, up or
    # down. An input at its high rail then sees a larger or a smaller Miller term than one at its low rail, so
    # the rise and fall capacitances differ, which the cell itself never shows because the charge of its
    # input node depends only on the settled end states.
    name, variant = request.param
    model = ArcModel.load(model_files[name])
    if variant != "kit":
        group, = model.groups
        assert group.terminals == ["A", "Y"]
        steps = group.capacitance.shape[0]
        scale = 1 + np.arange(steps) / (steps - 1)
        if variant == "miller-down":
            scale = scale[::-1]
        group.capacitance = group.capacitance.copy()
        group.capacitance[:, :, 0, 1] *= scale[:, None]
    folder = tmp_path_factory.mktemp(f"{name}-{variant}")
    model.save(folder / "A.npz")
    slews, loads = shipped["indices"][CELL]
    slew_index, load_index, _, _ = point
    settings = {"evaluation": config.evaluation, "liberty": config.liberty}
    task = (str(folder / "A.npz"), str(folder / "A.json"), slews[:slew_index + 1], loads[:load_index + 1],
            shipped["thresholds"], shipped["max_transition"], settings)
    return variant, model, arc_timing(task)


def capacitance_by_hand(model, thresholds, settings, slew, load, input_rising):
    # The model's own C_uu and C_uy summed by the trapezoid rule along the waveform that it evaluates to, up to
    # the later of the end of the input ramp and where the output enters the settle band about its final rail.
    # That time and the states there are found by linear interpolation of the steps.
    output_rising = dict(edges(model.sense))[input_rising]
    waveform = ramp(model.vdd, slew, input_rising, thresholds)
    result = Evaluator(model, settings).run(waveform, [load], initial_guess(model, input_rising, output_rising))
    output = result.output[:, 0]
    level = model.vdd * (1 - settings["settle_fraction"] if output_rising else settings["settle_fraction"])
    outside = output < level if output_rising else output > level
    last = np.flatnonzero(outside)[-1]
    share = (level - output[last]) / (output[last + 1] - output[last])
    settled = result.times[last] + share * (result.times[last + 1] - result.times[last])
    read = max(settled, waveform.times[-1])
    before = result.times < read
    times = np.append(result.times[before], read)
    states = np.vstack((result.states[before, 0, :],
                        [np.interp(read, result.times, node) for node in result.states[:, 0, :].T]))
    points = np.column_stack((np.interp(times, waveform.times, waveform.volts), states))
    row = model.capacitances(points)[:, 0, :]
    charge = (0.5 * (row[1:] + row[:-1]) * np.diff(points, axis=0)).sum()
    return charge / (model.vdd if input_rising else -model.vdd)


@pytest.fixture(scope="module")
def hand_capacitance(config, thresholds, point, capacitance_case):
    _, model, _ = capacitance_case
    _, _, slew, load = point
    return {edge: capacitance_by_hand(model, thresholds, config.evaluation, slew * 1e-9, load * 1e-12, rising)
            for rising, edge in ((True, "rise"), (False, "fall"))}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_capacitance_against_hand_calculation(capacitance_case, hand_capacitance, edge):
    _, _, timing = capacitance_case
    assert timing[f"{edge}_capacitance"] * 1e3 == pytest.approx(hand_capacitance[edge] * 1e15, rel=HAND_TOLERANCE)


def test_only_the_miller_copies_separate_the_edges(capacitance_case, hand_capacitance):
    # the edges of each copy differ by more than twice the tolerance, in opposite orders, so that rise and
    # fall capacitance exchanged fail above
    name, _, _ = capacitance_case
    rise, fall = hand_capacitance["rise"], hand_capacitance["fall"]
    if name == "kit":
        assert rise * 1e15 == pytest.approx(fall * 1e15, rel=HAND_TOLERANCE)
    else:
        low, high = (fall, rise) if name == "miller-up" else (rise, fall)
        assert high > low * (1 + 2 * HAND_TOLERANCE)


def table_entry(liberty_arc, table, slew, load):
    row = int(np.argmin(np.abs(np.array(liberty_arc["index_1"]) - slew)))
    column = int(np.argmin(np.abs(np.array(liberty_arc["index_2"]) - load)))
    assert (liberty_arc["index_1"][row], liberty_arc["index_2"][column]) == pytest.approx((slew, load))
    return liberty_arc[table][row][column] * 1e-9


def arc_bound(config, spice_delay):
    return max(config.limits["arc_error_pct"] / 100 * spice_delay, config.limits["arc_error_ps"] * 1e-12)


@pytest.mark.parametrize("copy, table", [(0, "cell_fall"), (1, "cell_rise"), (2, "cell_fall"), (3, "cell_rise")],
                         ids=["capacitance-fall", "capacitance-rise", "slow-fall", "slow-rise"])
def test_delay_against_spice(config, corner, thresholds, point, slow_point, liberty_arc, spice, copy, table):
    job, stimuli, arrays = spice
    _, _, slew, load = point
    if copy >= 2:
        slew, load = slow_point
    model_delay = table_entry(liberty_arc, table, slew, load)
    spice_delay, _ = measure_transient(arrays, copy, stimuli[copy], corner.vdd, thresholds, job)
    assert spice_delay > 0
    assert abs(model_delay - spice_delay) <= arc_bound(config, spice_delay)


def test_edges_differ_at_slow_point(config, corner, thresholds, slow_point, liberty_arc, spice):
    # the edges differ by more than the two bounds together, so a swapped cell_rise and cell_fall fail above
    job, stimuli, arrays = spice
    model = [table_entry(liberty_arc, table, *slow_point) for table in ("cell_rise", "cell_fall")]
    assert max(model) > 1.10 * min(model)
    fall, _ = measure_transient(arrays, 2, stimuli[2], corner.vdd, thresholds, job)
    rise, _ = measure_transient(arrays, 3, stimuli[3], corner.vdd, thresholds, job)
    assert max(rise, fall) > 1.10 * min(rise, fall)
    assert abs(rise - fall) > arc_bound(config, rise) + arc_bound(config, fall)
