import json
import math
import os
import re
import statistics
import time

import numpy as np
from threadpoolctl import threadpool_info, threadpool_limits

from . import pending
from .evaluate import Evaluator, Thresholds, ramp
from .flow import FlowError, _pool, active_corners, current_models, shipped_data
from .kit import Kit
from .model import ArcModel
from .reference import Stimulus, transient_job
from .report import provenance
from .runner import run_all
from .timing import edges, initial_guess

REPEATS = 5
SPICE_STEPS = 1000
# target name in the pending key and its budget setting
TARGETS = {"entry": "entry_ratio", "waveform": "waveform_ratio"}
ROW_PREFIX = "speed:evaluator-"
# a row is refused only when every arc under it lies below this share of its target, so that a ratio
# near its target cannot make the benchmark pass and fail by turns
REFUSAL_SHARE = 0.9
ARC_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*/[A-Za-z][A-Za-z0-9_]*")


def settle_time(result, entry, vdd, fraction, final):
    # the time after which the entry's output stays within the settle band of its final rail
    if not 0 <= entry < result.output.shape[1]:
        raise FlowError(f"entry {entry} is not in an evaluation of {result.output.shape[1]} entries")
    # a value that is not a number counts as outside the band
    outside = np.nonzero(~(np.abs(result.output[:, entry] - final) <= fraction * vdd))[0]
    if len(outside) == 0:
        return float(result.times[0])
    if outside[-1] + 1 >= len(result.times):
        raise FlowError(f"entry {entry} of the evaluation never settles")
    return float(result.times[outside[-1] + 1])


def blas_threads():
    return sorted({info["num_threads"] for info in threadpool_info()})


def median(seconds):
    values = [float(s) for s in seconds]
    if len(values) != REPEATS:
        raise FlowError(f"{len(values)} repeats were timed where the benchmark takes the median of {REPEATS}")
    if not all(math.isfinite(v) and v >= 0 for v in values):
        raise FlowError(f"the timed repeats {values} hold a value that is no CPU time")
    return statistics.median(values)


def ratio(model_seconds, spice_seconds):
    # the median of the model's repeats over the median of ngspice's
    model, spice = median(model_seconds), median(spice_seconds)
    if spice <= 0:
        raise FlowError("ngspice took no CPU time, so no ratio exists")
    return model / spice


def listed_arcs(rows, measured):
    # the CELL/ARC names that each of the benchmark's speed rows holds, by target; every word of the reason
    # that holds a slash must name an arc that the benchmark measures
    listed = {}
    for row in rows:
        if not row.key.startswith(ROW_PREFIX):
            continue
        target = row.key.removeprefix(ROW_PREFIX)
        if target not in TARGETS:
            raise FlowError(f"pending row {row.key} names no target of the benchmark "
                            f"({', '.join(ROW_PREFIX + t for t in TARGETS)})")
        if target in listed:
            raise FlowError(f"pending row {row.key} stands twice")
        names = set()
        for word in row.reason.split():
            word = word.strip(",;:.()")
            if "/" not in word:
                continue
            if not ARC_NAME.fullmatch(word):
                raise FlowError(f"pending row {row.key}: '{word}' is no arc name of the form CELL/ARC")
            if word not in measured:
                raise FlowError(f"pending row {row.key} names {word}, which the benchmark does not measure")
            names.add(word)
        if not names:
            raise FlowError(f"pending row {row.key} names no arc as CELL/ARC")
        listed[target] = names
    return listed


def speed_rows(path, measured):
    return listed_arcs(pending.read(path), measured)


def judge(ratios, targets, listed):
    # ratios: {CELL/ARC: {target: median ratio}}; the state of each arc at each target and every failure
    states = {}
    failures = []
    for target, limit in targets.items():
        held = listed.get(target, set())
        for name in held:
            if name not in ratios:
                raise FlowError(f"{ROW_PREFIX}{target} names {name}, which has no measured ratio")
        for name, measured in ratios.items():
            value = measured[target]
            if value <= limit:
                states[(name, target)] = "pass"
            elif name in held:
                states[(name, target)] = "listed"
            else:
                states[(name, target)] = "FAIL"
                failures.append(f"{name} misses the {target} target of {limit:g} with a median ratio of "
                                f"{value:.4f}, and no {ROW_PREFIX}{target} row names it")
        if held and all(ratios[n][target] < REFUSAL_SHARE * limit for n in held):
            values = ", ".join(f"{n} {ratios[n][target]:.4f}" for n in sorted(held))
            failures.append(f"{ROW_PREFIX}{target} is refused: every arc that it names measures below "
                            f"{REFUSAL_SHARE:g} of the target of {limit:g} ({values}), so the row must go")
    return states, failures


def sample(count_1, count_2):
    # the first, middle and last index of each axis as flat table positions, and the diagonal among them
    if count_1 < 1 or count_2 < 1:
        raise FlowError(f"a table of {count_1} by {count_2} index points has no entry to time")
    picks_1 = [0, (count_1 - 1) // 2, count_1 - 1]
    picks_2 = [0, (count_2 - 1) // 2, count_2 - 1]
    waveforms = sorted({i * count_2 + j for i in picks_1 for j in picks_2})
    diagonal = sorted({i * count_2 + j for i, j in zip(picks_1, picks_2)})
    return waveforms, diagonal


def spice_job(config, kit, corner, subckt, model, waveform, load, input_rising, output_rising, stop, folder):
    # A fixed count of steps to the entry's settle time keeps the cost of a run nearly flat across the table.
    # A step set from the edges, as verification sets it, would make the diagonal entries unlike the mean.
    return transient_job(config, kit, corner, subckt, model.arc, model.pin, model.side,
                         [Stimulus(waveform, float(load), input_rising, output_rising)], stop, folder,
                         step=stop / SPICE_STEPS)


def _time_model(model_file, settings, waveforms, loads, slews, guess, singles):
    # CPU seconds of the whole table as one system, and of each sampled waveform alone from a fresh load, as a
    # user who asks for one waveform pays the loading and the DC solution too
    started = time.process_time()
    model = ArcModel.load(model_file)
    result = Evaluator(model, settings).run(waveforms, loads, guess, slews=slews)
    table = time.process_time() - started
    single = []
    for k in singles:
        started = time.process_time()
        model = ArcModel.load(model_file)
        Evaluator(model, settings).run(waveforms[k], np.array([loads[k]]), guess, slews=[slews[k]])
        single.append(time.process_time() - started)
    return result, table, single


def time_arc(task):
    # all repeats of one arc in one process, whose ngspice runs go one at a time so that the arc keeps one core
    config, kit, corner, model_file, index_1, index_2, thresholds = task
    lead = float(config.verification["lead_ps"]) * 1e-12
    settle = float(config.evaluation["settle_fraction"])
    with threadpool_limits(limits=1):
        threads = blas_threads()
        if threads != [1]:
            raise FlowError(f"the BLAS libraries run {threads} threads where the benchmark needs one")
        model = ArcModel.load(model_file)
        input_rising, output_rising = edges(model.sense)[0]
        guess = initial_guess(model, input_rising, output_rising)
        entries = [(s * 1e-9, l * 1e-12) for s in index_1 for l in index_2]
        slews = [s for s, _ in entries]
        waveforms = [ramp(model.vdd, s, input_rising, Thresholds(**thresholds), start=lead) for s in slews]
        loads = np.array([l for _, l in entries])
        singles, diagonal = sample(len(index_1), len(index_2))
        subckt = kit.subckt(model.cell)
        final = model.vdd if output_rising else 0.0

        # each repeat times the model and then ngspice, so that drift of the machine falls on both
        jobs, stops = [], []
        table, single, spice = [], [], []
        for repeat in range(REPEATS):
            result, table_seconds, single_seconds = _time_model(model_file, config.evaluation, waveforms, loads,
                                                                slews, guess, singles)
            table.append(table_seconds)
            single.append(single_seconds)
            if not jobs:
                for k in diagonal:
                    stop = settle_time(result, k, model.vdd, settle, final)
                    if stop <= 0:
                        raise FlowError(f"{model.cell} {model.arc}: the output of entry {k} never leaves its "
                                        f"final rail")
                    stops.append(stop)
                    folder = config.build / "runs" / corner.name / model.cell / model.arc / f"benchmark_{k}"
                    jobs.append(spice_job(config, kit, corner, subckt, model, waveforms[k], loads[k],
                                          input_rising, output_rising, stop, folder))
            # each run's own CPU time is read when its process is reaped
            run_all(jobs, kit, 1)
            spice.append([job.cpu_seconds for job in jobs])

    def points(positions):
        return [[entries[k][0], entries[k][1]] for k in positions]

    return {"cell": model.cell, "arc": model.arc, "blas_threads": threads, "entries": len(entries),
            "steps": result.steps, "waveforms": points(singles), "ngspice": points(diagonal),
            "stops_s": stops,
            "model_table_cpu_s": table, "model_waveform_cpu_s": single, "ngspice_cpu_s": spice}


def means(repeats, count):
    # the mean cost of one waveform or run in each repeat
    values = []
    for seconds in repeats:
        if len(seconds) != count:
            raise FlowError(f"a repeat timed {len(seconds)} runs where the benchmark samples {count}")
        values.append(math.fsum(seconds) / count)
    return values


def kept_models(config, kit, corner, rows):
    # the planned models of the cells that the pending list keeps at the corner
    _, models = current_models(config, kit, [corner], "timed")
    models = [m for m in models if not pending.cell_left_out(rows, m.parent.name, corner.name)]
    if not models:
        raise FlowError(f"the benchmark has no arc to time at {corner.name}, because every cell there is listed "
                        f"as left out while the corner is not")
    return models


def check_measured(expected, measured, corner):
    # a benchmark that times no arc, or fewer arcs than the build plans and keeps at the corner, cannot pass
    if not measured:
        raise FlowError(f"the benchmark timed no arc at {corner}, so nothing can pass")
    missing = sorted(set(expected) - set(measured))
    other = sorted(set(measured) - set(expected))
    if missing or other or len(measured) != len(expected):
        raise FlowError(f"the benchmark timed {len(measured)} arcs at {corner} where the build plans "
                        f"{len(expected)}: missing {', '.join(missing) or 'none'}, not planned "
                        f"{', '.join(other) or 'none'}")


def benchmark(config, corner_name, workers=None, log=print):
    # the model and ngspice on a sample of each table, each timed as CPU seconds of one core, one arc a worker
    workers = workers or len(os.sched_getaffinity(0))
    started = time.monotonic()
    # the commit is read before the timing, which takes minutes, so that a commit made meanwhile is not named
    commit = provenance(config.root)
    kit = Kit(config.kit, config.library)
    shipped = shipped_data(config, kit)
    corner = config.corner(corner_name)
    rows = pending.read(config.pending_path)
    # the rows that the build refuses stop the benchmark too
    active_corners(config, rows)
    if pending.corner_left_out(rows, corner.name):
        raise FlowError(f"{corner.name} is listed as left out, so it has no models to time")
    targets = {target: float(config.budget[key]) for target, key in TARGETS.items()}
    models = kept_models(config, kit, corner, rows)
    expected = [f"{m.parent.name}/{m.stem}" for m in models]

    # the rows are read before any timing, so that a garbled row fails at once
    listed = listed_arcs(rows, set(expected))

    tasks = []
    for model_file in models:
        index_1, index_2 = shipped["indices"][model_file.parent.name]
        tasks.append((config, kit, corner, str(model_file), index_1, index_2, shipped["thresholds"]))
    log(f"benchmark: timing {len(tasks)} arcs at {corner.name} on {workers} workers, one arc a worker")
    timed = _pool(workers, time_arc, tasks)

    table = []
    ratios = {}
    threads = sorted({t for arc in timed for t in arc["blas_threads"]})
    for arc in timed:
        name = f"{arc['cell']}/{arc['arc']}"
        entry = [seconds / arc["entries"] for seconds in arc["model_table_cpu_s"]]
        waveform = means(arc["model_waveform_cpu_s"], len(arc["waveforms"]))
        run = means(arc["ngspice_cpu_s"], len(arc["ngspice"]))
        ratios[name] = {"entry": ratio(entry, run), "waveform": ratio(waveform, run)}
        table.append({"corner": corner.name, "cell": arc["cell"], "arc": arc["arc"], "entries": arc["entries"],
                      "waveforms": len(arc["waveforms"]), "ngspice_runs": len(arc["ngspice"]),
                      "model_entry_cpu_s": median(entry), "model_waveform_cpu_s": median(waveform),
                      "ngspice_run_cpu_s": median(run), "entry_ratio": ratios[name]["entry"],
                      "single_ratio": ratios[name]["waveform"], "steps": arc["steps"],
                      "sample": {k: arc[k] for k in ("waveforms", "ngspice", "stops_s")},
                      "repeats": {k: arc[k] for k in ("model_table_cpu_s", "model_waveform_cpu_s",
                                                      "ngspice_cpu_s")}})
        log(f"benchmark: {name}: medians of {REPEATS} repeats {median(entry) * 1e3:.1f} ms of CPU a table entry "
            f"({arc['entries']} entries as one system), {median(waveform) * 1e3:.0f} ms one waveform alone "
            f"({len(arc['waveforms'])} waveforms), ngspice {median(run) * 1e3:.0f} ms a run "
            f"({len(arc['ngspice'])} runs), ratios {ratios[name]['entry']:.4f} a table entry and "
            f"{ratios[name]['waveform']:.4f} a waveform")
    check_measured(expected, [f"{r['cell']}/{r['arc']}" for r in table], corner.name)
    if threads != [1]:
        raise FlowError(f"the BLAS libraries ran {threads} threads where the benchmark needs one")

    states, failures = judge(ratios, targets, listed)
    for row in table:
        name = f"{row['cell']}/{row['arc']}"
        row["entry_state"] = states[(name, "entry")]
        row["waveform_state"] = states[(name, "waveform")]
    seconds = time.monotonic() - started
    out = config.build / "report" / "benchmark.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"commit": commit, "corner": corner.name, "blas_threads": threads,
                               "workers": workers, "repeats": REPEATS, "targets": targets,
                               "listed": {t: sorted(n) for t, n in listed.items()}, "seconds": seconds,
                               "failures": failures, "rows": table}, indent=1))
    log(f"benchmark: done in {seconds:.1f} s, {len(failures)} failures")
    return {"rows": table, "failures": failures, "seconds": seconds}
