import dataclasses
import itertools
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from togglecurrent import benchmark as bench
from togglecurrent import cli
from togglecurrent.benchmark import (REFUSAL_SHARE, check_measured, judge, listed_arcs, means, median, ratio,
                                     sample, settle_time, speed_rows)
from togglecurrent.characterise import arc_plans, run_logic
from togglecurrent.evaluate import EvaluationError, Evaluator, Result, Thresholds, ramp
from togglecurrent.flow import FlowError
from togglecurrent.model import ArcModel
from togglecurrent.pending import PendingError, Row, read
from togglecurrent.timing import initial_guess

ROOT = Path(__file__).resolve().parent.parent
CASE_MODEL = ROOT / "tests" / "cases" / "sg13g2_inv_1_A_typ_0p80V_25C.npz"
TARGETS = {"entry": 0.02, "waveform": 0.2}
ARCS = {"sg13g2_inv_1/A", "sg13g2_nand2_2/B", "sg13g2_o21ai_1/B1_A11_A20"}


def result(times, *outputs):
    output = np.column_stack(outputs)
    return Result(np.asarray(times, dtype=float), output, np.zeros_like(output), output[:, :, None], 0, [])


# settle time

def test_settle_time_of_an_exponential_against_a_hand_calculation():
    # v = 0.8 V exp(-t / 100 ps) falls into the band of 1 % of 0.8 V at 100 ps ln(100) = 460.517 ps,
    # so the first sample after it on a 1 ps grid is 461 ps; a neighbouring sample lies 0.2 % away
    times = np.arange(0, 1001) * 1e-12
    output = 0.8 * np.exp(-times / 100e-12)
    assert settle_time(result(times, output), 0, 0.8, 0.01, 0.0) == pytest.approx(461e-12, rel=1e-9, abs=0)


def test_settle_time_of_a_rising_entry_among_others():
    times = np.arange(0, 1001) * 1e-12
    falling = 0.8 * np.exp(-times / 100e-12)
    rising = 0.8 * (1 - np.exp(-times / 50e-12))
    # 50 ps ln(100) = 230.259 ps
    assert settle_time(result(times, falling, rising), 1, 0.8, 0.01, 0.8) == pytest.approx(231e-12, rel=1e-9, abs=0)
    assert settle_time(result(times, falling, rising), 0, 0.8, 0.01, 0.0) == pytest.approx(461e-12, rel=1e-9, abs=0)


def test_settle_time_of_an_output_that_never_leaves_its_rail():
    times = [0.0, 1e-12, 2e-12]
    assert settle_time(result(times, [0.0, 0.001, 0.0]), 0, 0.8, 0.01, 0.0) == 0.0


def test_settle_time_just_inside_and_just_past_the_band():
    times = [0.0, 1e-12, 2e-12, 3e-12]
    assert settle_time(result(times, [0.8, 0.0081, 0.0079, 0.0]), 0, 0.8, 0.01, 0.0) == 2e-12
    assert settle_time(result(times, [0.8, 0.0079, 0.0081, 0.0]), 0, 0.8, 0.01, 0.0) == 3e-12


def test_settle_time_fails_for_an_output_that_never_settles():
    times = [0.0, 1e-12, 2e-12]
    with pytest.raises(FlowError, match="never settles"):
        settle_time(result(times, [0.8, 0.4, 0.1]), 0, 0.8, 0.01, 0.0)


def test_settle_time_counts_a_value_that_is_not_a_number_as_outside():
    times = [0.0, 1e-12, 2e-12, 3e-12]
    assert settle_time(result(times, [0.8, 0.0, math.nan, 0.0]), 0, 0.8, 0.01, 0.0) == 3e-12
    with pytest.raises(FlowError, match="never settles"):
        settle_time(result(times, [0.8, 0.0, 0.0, math.nan]), 0, 0.8, 0.01, 0.0)


def test_settle_time_of_a_missing_entry_fails():
    with pytest.raises(FlowError, match="entry 1"):
        settle_time(result([0.0, 1e-12], [0.0, 0.0]), 1, 0.8, 0.01, 0.0)


# median and ratio

def test_median_of_five_in_any_order():
    orders = list(itertools.permutations([0.31, 0.29, 0.35, 0.30, 0.52]))
    assert len(orders) == 120
    assert {median(order) for order in orders} == {0.31}


@pytest.mark.parametrize("values", [[], [1.0] * 4, [1.0] * 6])
def test_median_needs_five_repeats(values):
    with pytest.raises(FlowError, match="median of 5"):
        median(values)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -0.1])
def test_median_refuses_a_value_that_is_no_cpu_time(bad):
    with pytest.raises(FlowError, match="no CPU time"):
        median([0.3, 0.3, bad, 0.3, 0.3])


def test_ratio_from_known_cpu_seconds():
    # medians 0.50 s and 22.0 s, so 0.5 / 22 = 0.022727
    model = [0.50, 0.31, 0.92, 0.44, 0.61]
    spice = [20.0, 22.0, 25.0, 21.0, 30.0]
    assert ratio(model, spice) == pytest.approx(0.0227273, rel=1e-5)
    assert ratio(model[::-1], spice[::-1]) == pytest.approx(0.0227273, rel=1e-5)
    assert ratio(spice, model) == pytest.approx(44.0)


def test_ratio_without_ngspice_time_fails():
    with pytest.raises(FlowError, match="no CPU time"):
        ratio([0.1] * 5, [0.0, 0.0, 0.0, 1.0, 1.0])


def test_means_of_each_repeat():
    assert means([[0.3, 0.3, 0.3], [0.6, 0.3, 0.9]], 3) == [pytest.approx(0.3, rel=1e-12, abs=0),
                                                            pytest.approx(0.6, rel=1e-12, abs=0)]


@pytest.mark.parametrize("repeats", [[[0.3, 0.3]], [[0.3, 0.3, 0.3, 0.3]], [[0.3, 0.3, 0.3], []]])
def test_means_of_a_repeat_with_another_count_fail(repeats):
    with pytest.raises(FlowError, match="samples 3"):
        means(repeats, 3)


# the sample of a table

def test_sample_of_the_shipped_seven_by_seven_index():
    # rows of seven loads; the first, middle and last index are 0, 3 and 6 on both axes
    waveforms, diagonal = sample(7, 7)
    assert waveforms == [0, 3, 6, 21, 24, 27, 42, 45, 48]
    assert diagonal == [0, 24, 48]


@pytest.mark.parametrize("counts, waveforms, diagonal", [
    ((7, 5), [0, 2, 4, 15, 17, 19, 30, 32, 34], [0, 17, 34]),
    ((5, 7), [0, 3, 6, 14, 17, 20, 28, 31, 34], [0, 17, 34]),
    ((4, 4), [0, 1, 3, 4, 5, 7, 12, 13, 15], [0, 5, 15]),
    ((2, 2), [0, 1, 2, 3], [0, 3]),
    ((1, 3), [0, 1, 2], [0, 1, 2]),
    ((1, 1), [0], [0]),
])
def test_sample_of_other_tables(counts, waveforms, diagonal):
    assert sample(*counts) == (waveforms, diagonal)


@pytest.mark.parametrize("counts", [(0, 7), (7, 0)])
def test_sample_of_an_empty_axis_fails(counts):
    with pytest.raises(FlowError, match="no entry"):
        sample(*counts)


# the arcs measured

def test_measured_arcs_that_the_build_plans_pass():
    check_measured(["sg13g2_inv_1/A", "sg13g2_nand2_2/B"], ["sg13g2_nand2_2/B", "sg13g2_inv_1/A"], "typ_0p80V_25C")


def test_benchmark_that_measures_no_arc_fails():
    with pytest.raises(FlowError, match="timed no arc"):
        check_measured(["sg13g2_inv_1/A"], [], "typ_0p80V_25C")
    with pytest.raises(FlowError, match="timed no arc"):
        check_measured([], [], "typ_0p80V_25C")


@pytest.mark.parametrize("measured, message", [
    (["sg13g2_inv_1/A"], "missing sg13g2_nand2_2/B, not planned none"),
    (["sg13g2_nand2_2/B"], "missing sg13g2_inv_1/A, not planned none"),
    (["sg13g2_inv_1/A", "sg13g2_nand2_2/A"], "missing sg13g2_nand2_2/B, not planned sg13g2_nand2_2/A"),
    (["sg13g2_inv_1/A", "sg13g2_nand2_2/B", "sg13g2_inv_1/A"], "timed 3 arcs"),
])
def test_benchmark_that_measures_other_arcs_than_planned_fails(measured, message):
    with pytest.raises(FlowError, match=message):
        check_measured(["sg13g2_inv_1/A", "sg13g2_nand2_2/B"], measured, "typ_0p80V_25C")


# the rule of targets and rows

def ratios(values, target):
    return {name: {"entry": 0.001, "waveform": 0.01, target: value} for name, value in values.items()}


@pytest.mark.parametrize("target", TARGETS)
def test_arc_at_its_target_passes(target):
    states, failures = judge(ratios({"sg13g2_inv_1/A": TARGETS[target]}, target), TARGETS, {})
    assert states[("sg13g2_inv_1/A", target)] == "pass"
    assert failures == []


@pytest.mark.parametrize("target", TARGETS)
def test_arc_just_past_its_target_fails_without_a_row(target):
    states, failures = judge(ratios({"sg13g2_inv_1/A": TARGETS[target] * 1.0001}, target), TARGETS, {})
    assert states[("sg13g2_inv_1/A", target)] == "FAIL"
    assert len(failures) == 1
    assert "sg13g2_inv_1/A misses the " + target in failures[0]


@pytest.mark.parametrize("target", TARGETS)
def test_arc_just_past_its_target_is_held_by_its_row(target):
    states, failures = judge(ratios({"sg13g2_inv_1/A": TARGETS[target] * 1.0001}, target), TARGETS,
                             {target: {"sg13g2_inv_1/A"}})
    assert states[("sg13g2_inv_1/A", target)] == "listed"
    assert failures == []


@pytest.mark.parametrize("target", TARGETS)
def test_row_of_the_other_target_does_not_hold_an_arc(target):
    other = next(t for t in TARGETS if t != target)
    _, failures = judge(ratios({"sg13g2_inv_1/A": TARGETS[target] * 1.0001}, target), TARGETS,
                        {other: {"sg13g2_inv_1/A"}})
    # the miss, and the other row refused as its arc is far below that target
    assert len(failures) == 2
    assert any("misses the " + target in f for f in failures)
    assert any(f"speed:evaluator-{other} is refused" in f for f in failures)


@pytest.mark.parametrize("target", TARGETS)
def test_row_whose_arcs_all_lie_just_below_the_band_is_refused(target):
    share = TARGETS[target] * (REFUSAL_SHARE - 0.0001)
    values = {"sg13g2_inv_1/A": share, "sg13g2_nand2_2/B": share}
    states, failures = judge(ratios(values, target), TARGETS, {target: set(values)})
    assert set(states[(n, target)] for n in values) == {"pass"}
    assert len(failures) == 1
    assert f"speed:evaluator-{target} is refused" in failures[0]


@pytest.mark.parametrize("target", TARGETS)
@pytest.mark.parametrize("order", [0, 1])
def test_row_with_one_arc_just_inside_the_band_is_kept(target, order):
    below = TARGETS[target] * (REFUSAL_SHARE - 0.0001)
    inside = TARGETS[target] * (REFUSAL_SHARE + 0.0001)
    pair = [below, inside] if order == 0 else [inside, below]
    values = dict(zip(["sg13g2_inv_1/A", "sg13g2_nand2_2/B"], pair))
    _, failures = judge(ratios(values, target), TARGETS, {target: set(values)})
    assert failures == []


@pytest.mark.parametrize("order", [0, 1])
def test_one_miss_among_arcs_that_pass(order):
    pair = [0.0199, 0.0201] if order == 0 else [0.0201, 0.0199]
    values = dict(zip(["sg13g2_inv_1/A", "sg13g2_nand2_2/B"], pair))
    states, failures = judge(ratios(values, "entry"), TARGETS, {})
    missed = [n for n, v in values.items() if v > 0.02]
    assert [n for n in values if states[(n, "entry")] == "FAIL"] == missed
    assert len(failures) == 1 and missed[0] in failures[0]


def test_every_miss_without_a_row_is_named():
    values = {"sg13g2_inv_1/A": 0.03, "sg13g2_nand2_2/B": 0.04, "sg13g2_o21ai_1/B1_A11_A20": 0.01}
    _, failures = judge(ratios(values, "entry"), TARGETS, {"entry": {"sg13g2_nand2_2/B"}})
    assert len(failures) == 1
    assert "sg13g2_inv_1/A" in failures[0]


def test_row_naming_an_arc_without_a_ratio_fails():
    with pytest.raises(FlowError, match="no measured ratio"):
        judge(ratios({"sg13g2_inv_1/A": 0.01}, "entry"), TARGETS, {"entry": {"sg13g2_nand2_2/B"}})


# reading the rows

def test_rows_name_their_arcs():
    rows = [Row("speed:evaluator-entry", "costs more on sg13g2_inv_1/A (0.026) and sg13g2_nand2_2/B (0.036),"),
            Row("speed:evaluator-waveform", "costs more on sg13g2_o21ai_1/B1_A11_A20 (0.201)."),
            Row("speed:ci-projection", "not the benchmark's, and build/report/benchmark.json is no arc"),
            Row("todo:plots", "not drawn")]
    assert listed_arcs(rows, ARCS) == {"entry": {"sg13g2_inv_1/A", "sg13g2_nand2_2/B"},
                                       "waveform": {"sg13g2_o21ai_1/B1_A11_A20"}}


@pytest.mark.parametrize("row, message", [
    (Row("speed:evaluator-slew", "sg13g2_inv_1/A (0.3)"), "names no target"),
    (Row("speed:evaluator-*", "sg13g2_inv_1/A (0.3)"), "names no target"),
    (Row("speed:evaluator-entry", "sg13g2_mux2_1/S (0.03)"), "does not measure"),
    (Row("speed:evaluator-entry", "sg13g2_inv_1/B (0.03)"), "does not measure"),
    (Row("speed:evaluator-entry", "sg13g2_inv_1 A (0.03)"), "names no arc"),
    (Row("speed:evaluator-entry", "sg13g2_inv_1/A/rise (0.03)"), "no arc name"),
    (Row("speed:evaluator-entry", "sg13g2_inv_1/A and build/report (0.03)"), "does not measure"),
])
def test_garbled_row_fails(row, message):
    with pytest.raises(FlowError, match=message):
        listed_arcs([row], ARCS)


def test_row_that_stands_twice_fails():
    rows = [Row("speed:evaluator-entry", "sg13g2_inv_1/A (0.03)"),
            Row("speed:evaluator-entry", "sg13g2_nand2_2/B (0.03)")]
    with pytest.raises(FlowError, match="stands twice"):
        listed_arcs(rows, ARCS)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        speed_rows(tmp_path / "pending", ARCS)


@pytest.fixture(scope="module")
def configured_arcs(config, kit):
    # the arcs that the logic plans for the cells in use at the budget's corner, from the kit netlist
    corner = config.corner(config.budget["corner"])
    logic = run_logic(config, kit, [(corner, cell) for cell in config.cells], 2)
    return {f"{cell}/{plan.arc}" for cell in config.cells
            for plan in arc_plans(config, kit, corner, cell, logic[(corner.name, cell)])}


def test_committed_rows_name_arcs_of_cells_in_use(configured_arcs):
    listed = listed_arcs(read(ROOT / "signoff" / "pending"), configured_arcs)
    assert set(listed) == {"entry", "waveform"}


def test_row_naming_a_pin_that_the_cell_lacks_fails(configured_arcs):
    assert "sg13g2_inv_1/A" in configured_arcs
    rows = read(ROOT / "signoff" / "pending")
    rows = [Row(r.key, r.reason + " and sg13g2_inv_1/B (0.03)") if r.key == "speed:evaluator-entry" else r
            for r in rows]
    with pytest.raises(FlowError, match="names sg13g2_inv_1/B, which the benchmark does not measure"):
        listed_arcs(rows, configured_arcs)


# the command

def test_command_fails_on_a_failure_of_the_rule(monkeypatch, capsys, config):
    # the command locks its build folder, so it runs on the session's temporary root
    monkeypatch.setattr(cli.configuration, "load", lambda *args, **kwargs: config)
    monkeypatch.setattr(cli, "benchmark", lambda *a: {"rows": [], "failures": ["sg13g2_inv_1/A misses"]})
    assert cli.main(["--config", str(ROOT / "config" / "sg13g2_lowvdd.toml"), "benchmark"]) == 1
    assert "benchmark: sg13g2_inv_1/A misses" in capsys.readouterr().err
    monkeypatch.setattr(cli, "benchmark", lambda *a: {"rows": [], "failures": []})
    assert cli.main(["--config", str(ROOT / "config" / "sg13g2_lowvdd.toml"), "benchmark"]) == 0


INDEX = [[0.02, 0.05, 0.1], [0.001, 0.005, 0.01]]


def place_model(project, arc="A"):
    model = ArcModel.load(CASE_MODEL)
    model.arc = arc
    path = project.build / "models" / "typ_0p80V_25C" / "sg13g2_inv_1" / f"{arc}.npz"
    model.save(path)
    return path


def prepare(config, root, monkeypatch):
    # the converted first-release model of sg13g2_inv_1 on a table of three slews and three loads, with real
    # ngspice runs
    project = dataclasses.replace(config, root=root, pending_path=root / "pending")
    models = [place_model(project)]
    shipped = {"thresholds": dataclasses.asdict(Thresholds()), "indices": {"sg13g2_inv_1": INDEX}}
    monkeypatch.setattr(bench, "shipped_data", lambda *a: shipped)
    monkeypatch.setattr(bench, "current_models", lambda *a: ([], list(models)))

    calls = []
    time_model, run_all = bench._time_model, bench.run_all

    def timed_model(*arguments):
        calls.append("model")
        return time_model(*arguments)

    def timed_runs(jobs, kit, workers):
        calls.append(f"ngspice {len(jobs)} on {workers}")
        return run_all(jobs, kit, workers)

    monkeypatch.setattr(bench, "_time_model", timed_model)
    monkeypatch.setattr(bench, "run_all", timed_runs)
    return project, calls, models, shipped


def quiet(line):
    pass


# the timing of one arc with one waveform and one ngspice run, for tests that need no real timing
TIMED = {"cell": "sg13g2_inv_1", "arc": "A", "blas_threads": [1], "entries": 9, "steps": 100,
         "waveforms": [[0.0, 0.0]], "ngspice": [[0.0, 0.0]], "stops_s": [1e-9],
         "model_table_cpu_s": [0.09] * 5, "model_waveform_cpu_s": [[0.1]] * 5, "ngspice_cpu_s": [[0.3]] * 5}


@pytest.fixture
def small(config, tmp_path, monkeypatch):
    return prepare(config, tmp_path, monkeypatch)


@pytest.fixture(scope="module")
def sampled(config, tmp_path_factory):
    # one benchmark of the three by three table with an entry target that it misses
    with pytest.MonkeyPatch.context() as monkeypatch:
        project, calls, [model_file], _ = prepare(config, tmp_path_factory.mktemp("sampled"), monkeypatch)
        project.pending_path.write_text("todo:plots  not drawn yet\n")
        project = dataclasses.replace(project, budget={**project.budget, "entry_ratio": 1e-9})
        summary = bench.benchmark(project, "typ_0p80V_25C", workers=1, log=quiet)
    return project, calls, model_file, summary


def test_benchmark_interleaves_five_repeats_of_its_sample_and_fails_a_miss(sampled):
    project, calls, _, summary = sampled
    assert calls == ["model", "ngspice 3 on 1"] * 5
    [row] = summary["rows"]
    assert (row["entries"], row["waveforms"], row["ngspice_runs"]) == (9, 9, 3)
    assert row["sample"]["ngspice"] == [[INDEX[0][i] * 1e-9, INDEX[1][i] * 1e-12] for i in range(3)]
    assert [len(v) for v in row["repeats"].values()] == [5, 5, 5]
    assert {len(v) for v in row["repeats"]["model_waveform_cpu_s"]} == {9}
    assert {len(v) for v in row["repeats"]["ngspice_cpu_s"]} == {3}
    assert row["entry_state"] == "FAIL"
    assert len(summary["failures"]) == 1 and "sg13g2_inv_1/A misses the entry" in summary["failures"][0]
    written = json.loads((project.build / "report" / "benchmark.json").read_text())
    assert written["failures"] == summary["failures"]


def test_benchmark_deck_steps_a_thousandth_of_its_stop_to_the_settle_time_of_its_entry(sampled):
    project, _, model_file, summary = sampled
    [row] = summary["rows"]

    # the settle time of each diagonal entry from an evaluation of the whole table, as the benchmark makes it
    model = ArcModel.load(model_file)
    entries = [(s * 1e-9, l * 1e-12) for s in INDEX[0] for l in INDEX[1]]
    waveforms = [ramp(model.vdd, s, True, Thresholds(), start=20e-12) for s, _ in entries]
    result = Evaluator(model, project.evaluation).run(waveforms, np.array([l for _, l in entries]),
                                                      initial_guess(model, True, False))
    settle = [settle_time(result, k, model.vdd, project.evaluation["settle_fraction"], 0.0) for k in (0, 4, 8)]
    assert row["sample"]["stops_s"] == settle

    for k, stop in zip((0, 4, 8), settle):
        deck = (project.build / "runs" / "typ_0p80V_25C" / "sg13g2_inv_1" / "A" / f"benchmark_{k}" / "deck.sp")
        [line] = [line for line in deck.read_text().splitlines() if line.startswith("tran ")]
        step, end, start, maximum = line.split()[1:]
        assert (end, start) == (f"{stop:.6g}", "0")
        assert step == maximum == f"{stop / 1000:.6g}"


def test_ratios_are_medians_of_the_mean_of_each_repeat(small, monkeypatch):
    project, _, _, _ = small
    project.pending_path.write_text("todo:plots  not drawn yet\n")
    # per repeat: 49 entries as one system, nine waveforms alone and three ngspice runs; the means of the
    # repeats are 0.01, 0.02, 0.01, 0.01 and 0.03 s an entry, 0.1, 0.2, 0.1, 0.3 and 0.1 s a waveform and
    # 0.3, 0.4, 0.5, 0.4 and 0.3 s a run, while the median of each ngspice entry alone is 0.3 s
    timed = {"cell": "sg13g2_inv_1", "arc": "A", "blas_threads": [1], "entries": 49, "steps": 100,
             "waveforms": [[0.0, 0.0]] * 9, "ngspice": [[0.0, 0.0]] * 3, "stops_s": [1e-9] * 3,
             "model_table_cpu_s": [0.49, 0.98, 0.49, 0.49, 1.47],
             "model_waveform_cpu_s": [[0.1] * 9, [0.2] * 9, [0.1] * 9, [0.3] * 9, [0.05, 0.15] * 4 + [0.1]],
             "ngspice_cpu_s": [[0.3, 0.3, 0.3], [0.6, 0.3, 0.3], [0.3, 0.3, 0.9], [0.3, 0.6, 0.3], [0.3, 0.3, 0.3]]}
    monkeypatch.setattr(bench, "time_arc", lambda task: timed)
    [row] = bench.benchmark(project, "typ_0p80V_25C", workers=1, log=quiet)["rows"]
    assert row["model_entry_cpu_s"] == pytest.approx(0.01, rel=1e-12, abs=0)
    assert row["model_waveform_cpu_s"] == pytest.approx(0.1, rel=1e-12, abs=0)
    assert row["ngspice_run_cpu_s"] == pytest.approx(0.4, rel=1e-12, abs=0)
    assert row["entry_ratio"] == pytest.approx(0.025, rel=1e-12, abs=0)
    assert row["single_ratio"] == pytest.approx(0.25, rel=1e-12, abs=0)


def test_benchmark_names_the_commit_that_it_started_at(small, monkeypatch):
    project, _, _, _ = small
    project.pending_path.write_text("todo:plots  not drawn yet\n")
    commit = {"head": "1111111"}

    def committed_meanwhile(task):
        commit["head"] = "2222222"
        return TIMED

    monkeypatch.setattr(bench, "provenance", lambda root: commit["head"])
    monkeypatch.setattr(bench, "time_arc", committed_meanwhile)
    bench.benchmark(project, "typ_0p80V_25C", workers=1, log=quiet)
    assert json.loads((project.build / "report" / "benchmark.json").read_text())["commit"] == "1111111"


def test_benchmark_times_two_arcs_at_once_each_in_its_own_process(small, monkeypatch):
    project, calls, models, shipped = small
    project.pending_path.write_text("todo:plots  not drawn yet\n")
    models.append(place_model(project, "A_copy"))
    shipped["indices"]["sg13g2_inv_1"] = [[0.05], [0.001]]
    pools = []
    pool = bench._pool

    def counted(workers, function, tasks):
        pools.append((workers, len(tasks)))
        return pool(workers, function, tasks)

    monkeypatch.setattr(bench, "_pool", counted)
    summary = bench.benchmark(project, "typ_0p80V_25C", workers=2, log=quiet)
    assert pools == [(2, 2)]
    # the arcs were timed in the processes of the pool, whose calls to the replaced functions stay there
    assert calls == []
    assert [(r["cell"], r["arc"], r["ngspice_runs"]) for r in summary["rows"]] == [("sg13g2_inv_1", "A", 1),
                                                                                   ("sg13g2_inv_1", "A_copy", 1)]


def test_benchmark_with_every_cell_of_its_corner_left_out_fails(small):
    project, calls, _, _ = small
    # the build refuses a prerequisite left out at a corner that is not, so the cell is no prerequisite here
    project = dataclasses.replace(project, prerequisites=[])
    project.pending_path.write_text("sg13g2_csm:liberty:sg13g2_inv_1/typ_0p80V_25C/present  left out for this test\n")
    with pytest.raises(FlowError, match="no arc to time at typ_0p80V_25C"):
        bench.benchmark(project, "typ_0p80V_25C", workers=1, log=quiet)
    assert calls == []
    assert not (project.build / "report" / "benchmark.json").exists()


def test_benchmark_that_times_fewer_arcs_than_planned_fails(small, monkeypatch):
    project, _, models, _ = small
    project.pending_path.write_text("todo:plots  not drawn yet\n")
    models.append(place_model(project, "A_copy"))
    monkeypatch.setattr(bench, "_pool", lambda workers, function, tasks: [TIMED])
    with pytest.raises(FlowError, match="timed 1 arcs at typ_0p80V_25C where the build plans 2: missing "
                                        "sg13g2_inv_1/A_copy"):
        bench.benchmark(project, "typ_0p80V_25C", workers=1, log=quiet)


def test_benchmark_refuses_a_garbled_row_before_timing(small):
    project, calls, _, _ = small
    project.pending_path.write_text("speed:evaluator-entry  costs more on sg13g2_nand2_2/B (0.036)\n")
    with pytest.raises(FlowError, match="does not measure"):
        bench.benchmark(project, "typ_0p80V_25C", workers=1, log=quiet)
    assert calls == []


def test_evaluation_that_ends_names_the_slew_and_load_of_its_entries(small):
    project, calls, _, _ = small
    project.pending_path.write_text("todo:plots  not drawn yet\n")
    project = dataclasses.replace(project, evaluation={**project.evaluation, "max_steps": 2})
    with pytest.raises(EvaluationError) as caught:
        bench.benchmark(project, "typ_0p80V_25C", workers=1, log=quiet)
    message = str(caught.value)
    assert "sg13g2_inv_1" in message and "typ_0p80V_25C" in message
    assert "slew 20 ps, load 1 fF" in message and "slew 100 ps, load 10 fF" in message
    assert calls == ["model"]


def test_benchmark_refuses_a_row_that_the_build_refuses(small):
    project, calls, _, _ = small
    project.pending_path.write_text("sg13g2_csm:liberty:sg13g2_inv1/typ_0p80V_25C/present  misspelt for this test\n")
    with pytest.raises(FlowError, match="sg13g2_inv1"):
        bench.benchmark(project, "typ_0p80V_25C", workers=1, log=quiet)
    assert calls == []
