import ctypes
import hashlib
import json
import math
import multiprocessing
import os
import resource
import signal
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from threadpoolctl import threadpool_limits

from . import liberty, pending
from .characterise import arc_plan, arc_tables_key, characterise, logic_path, model_inputs, model_path
from .evaluate import Evaluator, Thresholds, measure, ramp
from .kit import Kit
from .model import ArcModel
from .report import provenance
from .reference import Stimulus, measure_transient, transient_job
from .runner import run_all
from .timing import edges, initial_guess, pin_timing


class FlowError(Exception):
    pass


def library_path(config, corner):
    return config.build / "lib" / f"sg13g2_csm_{corner}.lib"


def timing_path(config, corner, cell, arc):
    return config.build / "timing" / corner / cell / f"{arc}.json"


def shipped_data(config, kit):
    # keyed by the file's content and the reader's code, and always handed out as read back from JSON,
    # so that a cached and a clean run see the same plain floats
    path = config.build / "liberty" / "shipped.json"
    source = kit.liberty(config.reference_liberty)
    digest = hashlib.sha256(source.read_bytes())
    digest.update(Path(liberty.__file__).read_bytes())
    digest.update(json.dumps(sorted(config.cells)).encode())
    key = digest.hexdigest()
    if path.is_file():
        try:
            data = json.loads(path.read_text())
            if isinstance(data, dict) and data.get("key") == key:
                return data
        except json.JSONDecodeError:
            pass
    data = liberty.read_shipped(source, config.cells)
    data["source"] = str(source)
    data["key"] = key
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, default=float))
    return json.loads(path.read_text())


def active_corners(config, rows):
    refused = pending.refused_rows(rows, config)
    if refused:
        raise FlowError(pending.refusal_message(config, *refused[0]))
    corners = [c for c in config.corners if not pending.corner_left_out(rows, c.name)]
    for corner in corners:
        for cell in config.prerequisites:
            if pending.cell_left_out(rows, cell, corner.name):
                raise FlowError(f"{cell} is a prerequisite of a supply and is listed as left out at "
                                f"{corner.name}, so the corner must be listed as left out too")
    return corners


PR_SET_PDEATHSIG = 1


def _quiet_worker(parent):
    # the parent alone answers an interrupt; it cancels the queue and ends the workers
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    # a fork inherits the command's SIGTERM handler, under which a worker would catch the terminate() of
    # the clean-up as an error of its task and carry on
    signal.signal(signal.SIGTERM, signal.SIG_DFL)

    # The kernel kills the worker when its parent ends, so no worker outlives a command that is killed
    # outright. It is tied to the thread that forked the worker, which is the caller of _pool.
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        number = ctypes.get_errno()
        raise OSError(number, f"prctl PR_SET_PDEATHSIG failed: {os.strerror(number)}")
    if os.getppid() != parent:
        os.kill(os.getpid(), signal.SIGKILL)
    threadpool_limits(limits=1)


def _pool(workers, function, tasks):
    if workers == 1 or len(tasks) <= 1:
        with threadpool_limits(limits=1):
            return [function(t) for t in tasks]
    # The workers are forked from the command, whatever the default start method, because _quiet_worker
    # kills a worker whose parent is not the command and the parent-death request is tied to the forking thread.
    pool = ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork"),
                               initializer=_quiet_worker, initargs=(os.getpid(),))
    try:
        # Executor.map cancels the queued futures from this thread on an error, and Python 3.11's executor
        # thread then prints an InvalidStateError while it marks them broken. Taken one by one, they are
        # cancelled by the executor thread alone.
        futures = [pool.submit(function, task) for task in tasks]
        return [future.result() for future in futures]
    except BaseException:
        # the executor offers no way to stop running tasks, so its worker processes are ended directly
        processes = list((pool._processes or {}).values())
        for process in processes:
            process.terminate()
        pool.shutdown(wait=False, cancel_futures=True)
        for process in processes:
            process.join()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def build_library(config, workers=None, log=print):
    workers = workers or len(os.sched_getaffinity(0))
    started = time.monotonic()
    # read before the runs, so that a commit made meanwhile is not named for code that did not run
    commit = provenance(config.root)
    kit = Kit(config.kit, config.library)
    rows = pending.read(config.pending_path)
    corners = active_corners(config, rows)
    # a build that fails part way leaves no library of an earlier build behind
    for corner in config.corners:
        library_path(config, corner.name).unlink(missing_ok=True)
    plans, _ = characterise(config, kit, corners, config.cells, workers, log)
    shipped = shipped_data(config, kit)

    settings = {"evaluation": config.evaluation, "liberty": config.liberty}
    pins = {}
    for plan in plans:
        pins.setdefault((plan.corner.name, plan.cell, plan.nodes.pin), []).append(plan)
    tasks = []
    for (corner, cell, _), states in pins.items():
        index_1, index_2 = shipped["indices"][cell]
        tasks.append(([str(model_path(config, corner, cell, p.arc)) for p in states],
                      [str(timing_path(config, corner, cell, p.arc)) for p in states],
                      index_1, index_2, shipped["thresholds"], shipped["max_transition"], settings))
    log(f"library: evaluating the tables of {len(plans)} arcs of {len(tasks)} pins on {workers} workers")
    results = [r for states in _pool(workers, pin_timing, tasks) for r in states]

    slowest = slowest_states(results)
    written = {}
    for corner in corners:
        cells = []
        for cell in config.cells:
            if pending.cell_left_out(rows, cell, corner.name):
                log(f"library: {cell} at {corner.name} is listed in {config.pending_path.name} and left out")
                continue
            arcs = [r for r in results if r["corner"] == corner.name and r["cell"] == cell]
            logic = liberty.load_logic(logic_path(config, corner.name, cell))
            max_capacitance = round(min(a["max_capacitance"] for a in arcs), 6)
            cells.append(liberty.cell_group(cell, logic, kit.area(cell), arcs, max_capacitance))
        group = corner_library(config, kit, corner, shipped, cells)
        path = library_path(config, corner.name)
        liberty.write(path, group)
        written[corner.name] = [c.args[0] for c in cells]
        log(f"library: wrote {path.relative_to(config.root)} with {len(cells)} cells")

    # ru_maxrss is in kilobytes on Linux; the children are the ngspice runs and the evaluation workers
    summary = {"seconds": time.monotonic() - started, "workers": workers, "written": written,
               "max_transition": shipped["max_transition"], "slowest": slowest,
               "largest_child_megabytes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024,
               "main_process_megabytes": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
               "commit": commit,
               "arcs": [{k: r[k] for k in ("corner", "cell", "arc", "index_1", "index_2", "midpoint_error_pct",
                                           "runs", "seconds", "rise_capacitance", "fall_capacitance",
                                           "max_capacitance")}
                        for r in results]}
    out = config.build / "report" / "library.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summary, indent=1))
    log(f"library: done in {summary['seconds']:.1f} s")
    return summary


def corner_library(config, kit, corner, shipped, cells):
    # a supply above the kit's shipped libraries or a temperature outside the range is marked in the header
    return liberty.library_group(f"sg13g2_csm_{corner.name}", corner, shipped, cells,
                                 config.marks(corner, kit.highest_shipped_supply))


def slowest_states(results):
    # for each pin with several states, how many table entries each state is the slowest at
    pins = {}
    for r in results:
        pins.setdefault((r["corner"], r["cell"], r["pin"]), []).append(r)
    summary = []
    for (corner, cell, pin), states in pins.items():
        if len(states) < 2:
            continue
        counts = {liberty.condition(s["side"]): 0 for s in states}
        total = 0
        for name in ("cell_rise", "cell_fall"):
            for i in range(len(states[0]["index_1"])):
                for j in range(len(states[0]["index_2"])):
                    values = [s[name][i][j] for s in states]
                    counts[liberty.condition(states[values.index(max(values))]["side"])] += 1
                    total += 1
        state = max(counts, key=lambda c: (counts[c], c))
        summary.append({"corner": corner, "cell": cell, "pin": pin, "state": state, "entries": counts[state],
                        "of": total, "counts": counts})
    return summary


def read_cases(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"verification cases {path} are missing") from None
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"verification cases {path} cannot be read: {error}") from None
    cases = data.get("case")
    if not cases:
        raise FlowError(f"verification cases {path} hold no [[case]]")
    points = []
    for number, case in enumerate(cases, 1):
        try:
            slew, load = float(case["slew_ns"]), float(case["load_pf"])
        except (KeyError, TypeError, ValueError) as error:
            raise FlowError(f"verification cases {path}: case {number} lacks slew_ns or load_pf, or holds no "
                            f"number ({type(error).__name__}: {error})") from None
        if isinstance(case["slew_ns"], bool) or isinstance(case["load_pf"], bool):
            raise FlowError(f"verification cases {path}: case {number} holds a truth value, not a number")
        if not math.isfinite(slew) or slew <= 0:
            raise FlowError(f"verification cases {path}: case {number} has slew_ns {slew}, which must be above 0")
        if not math.isfinite(load) or load < 0:
            raise FlowError(f"verification cases {path}: case {number} has load_pf {load}, which must not be "
                            f"negative")
        points.append((slew * 1e-9, load * 1e-12))
    return points


def arc_error(model_delay, spice_delay, limits):
    bound = max(limits["arc_error_pct"] / 100 * abs(spice_delay), limits["arc_error_ps"] * 1e-12)
    return abs(model_delay - spice_delay), bound


def worst_records(records):
    # the record of each arc that comes nearest its bound, or furthest past it
    worst = {}
    for r in records:
        key = (r["corner"], r["cell"], r["arc"])
        if key not in worst or r["error_ps"] / r["bound_ps"] > worst[key]["error_ps"] / worst[key]["bound_ps"]:
            worst[key] = r
    return worst


def judge(records):
    # the worst record of each arc, and the unlisted arcs among them that miss their bound
    if not records:
        raise FlowError("verification made no records, so nothing can pass")
    worst = worst_records(records)
    failed = [r for r in worst.values() if not r["pass"] and not r["listed"]]
    return worst, failed


def planned_arcs(config, corners):
    # every arc that the last characterisation planned at the corners and with the cells in use
    report = config.build / "report" / "characterise.json"
    if not report.is_file():
        raise FlowError(f"{report.relative_to(config.root)} is missing; run the library first")
    try:
        arcs = json.loads(report.read_text())["arcs"]
        names = {c.name for c in corners}
        planned = [a for a in arcs if a["corner"] in names and a["cell"] in config.cells]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"{report.relative_to(config.root)} cannot be read: {error}") from None
    for corner in corners:
        for cell in config.cells:
            if not any(a["corner"] == corner.name and a["cell"] == cell for a in planned):
                raise FlowError(f"{report.relative_to(config.root)} plans no arc of {cell} at {corner.name}; "
                                f"run the library first")
    return planned


def model_files(config, planned):
    # every planned arc must have its model, made from the same tables
    models = []
    for a in planned:
        path = model_path(config, a["corner"], a["cell"], a["arc"])
        if not path.is_file():
            raise FlowError(f"the model of {a['cell']} {a['arc']} at {a['corner']} is missing ({path})")
        if ArcModel.load(path).info.get("tables_key") != a["tables_key"]:
            raise FlowError(f"the model of {a['cell']} {a['arc']} at {a['corner']} was not made from the tables "
                            f"of the last characterisation ({path})")
        models.append(path)
    return models


def planned_models(config, corners):
    return model_files(config, planned_arcs(config, corners))


def _planned_state(a):
    # the pin, side and sense of a planned arc, or FlowError when the report garbles them
    pin, side, sense = a.get("pin"), a.get("side"), a.get("sense")
    if not (isinstance(pin, str) and pin and isinstance(side, dict) and isinstance(sense, str)
            and all(isinstance(p, str) and type(v) is int and v in (0, 1) for p, v in side.items())
            and pin not in side):
        raise FlowError(f"build/report/characterise.json gives {a.get('cell')} {a.get('arc')} at {a.get('corner')} the pin {pin!r}, "
                        f"side {side!r} and sense {sense!r}, which are no input, held levels and sense")
    return pin, side, sense


def planned_states(planned):
    # the planned sides of each pin: {corner: {cell: {pin: [side, ...]}}}
    states = {}
    for a in planned:
        pin, side, _ = _planned_state(a)
        states.setdefault(a["corner"], {}).setdefault(a["cell"], {}).setdefault(pin, []).append(side)
    return states


def state_misses(corners, planned, libraries, rows):
    # a cell listed as left out may be absent
    states = planned_states(planned)
    misses = []
    for corner in corners:
        cells = states.get(corner.name, {})
        left_out = {cell for cell in cells if pending.cell_left_out(rows, cell, corner.name)}
        misses += [f"{corner.name} {m}" for m in liberty.state_misses(libraries[corner.name], cells, left_out)]
    return misses


def _flat(prefix, value):
    if isinstance(value, dict) and value:
        return {k: v for key in sorted(value) for k, v in _flat(f"{prefix}.{key}", value[key]).items()}
    return {prefix: value}


NOT_STATED = "not stated"
# a changed corner differs in every one of its models, so a refusal shows only the first differences
STALE_LINES = 20


def stale_models(config, kit, planned):
    # the tables key is formed again from the deck texts, which runs no ngspice
    differences = []
    for a in planned:
        corner = config.corner(a["corner"])
        pin, side, sense = _planned_state(a)
        model = ArcModel.load(model_path(config, a["corner"], a["cell"], a["arc"]))
        plan = arc_plan(config, corner, kit.subckt(a["cell"]), a["arc"], pin, side, sense)
        where = f"{a['corner']} {a['cell']} {a['arc']}"
        configured = {"vdd": corner.vdd, "temp": corner.temp}
        stored = {"vdd": model.vdd, "temp": model.temp}
        if "inputs" in model.info:
            configured.update(_flat("inputs", model_inputs(config, plan)))
            stored.update(_flat("inputs", model.info["inputs"]))
        else:
            differences.append(f"{where}: the model does not state the inputs that made it")
        configured["tables_key"] = arc_tables_key(config, kit, plan)
        stored["tables_key"] = model.info.get("tables_key", NOT_STATED)
        for field in configured:
            if stored.get(field, NOT_STATED) != configured[field]:
                differences.append(f"{where}: {field} is {_shown(stored.get(field, NOT_STATED))} in the model and "
                                   f"{_shown(configured[field])} in the configuration")
        for field in sorted(set(stored) - set(configured)):
            differences.append(f"{where}: {field} is {_shown(stored[field])} in the model and {NOT_STATED} in the "
                               f"configuration")
    return differences


def _shown(value):
    return value if isinstance(value, str) else json.dumps(value)


def evaluate_points(model_file, points, thresholds, settings, lead=0.0):
    # every (slew, load) point on both edges of the arc, each edge as one system
    model = ArcModel.load(model_file)
    thresholds = Thresholds(**thresholds)
    evaluator = Evaluator(model, settings)
    out = []
    for input_rising, output_rising in edges(model.sense):
        waveforms = [ramp(model.vdd, s, input_rising, thresholds, start=lead) for s, _ in points]
        result = evaluator.run(waveforms, np.array([l for _, l in points]),
                               initial_guess(model, input_rising, output_rising), slews=[s for s, _ in points])
        for i, (slew, load) in enumerate(points):
            m = measure(result, waveforms[i], model.vdd, thresholds, input_rising, output_rising, i)
            out.append({"input_rising": input_rising, "output_rising": output_rising, "slew": slew,
                        "load": load, "delay": m.delay, "transition": m.transition,
                        "settled": float(result.times[-1])})
    return out


def limit_task(task):
    # a second evaluation at the written max_capacitance, at every index slew and both edges
    model_file, slews, load, thresholds, settings = task
    return max(e["transition"] for e in evaluate_points(model_file, [(s, load) for s in slews], thresholds, settings))


def judge_limits(limits, max_transition, search_pct):
    # each cell's worst transition at its max_capacitance lies within the slew limit, and within the search
    # band below it wherever the load is below the last index
    failed = []
    for r in limits:
        if r.get("listed"):
            r["pass"] = None
            continue
        if r.get("max_capacitance") is None or r.get("transition_ns") is None:
            r["pass"] = False
            failed.append(r)
            continue
        high = r["transition_ns"] <= max_transition
        low = r["max_capacitance"] >= r["last_load"] or r["transition_ns"] >= max_transition * (1 - search_pct / 100)
        r["pass"] = bool(high and low)
        if not r["pass"]:
            failed.append(r)
    return failed


def written_library(config, corner):
    from liberty.parser import parse_liberty

    path = library_path(config, corner)
    if not path.is_file():
        raise FlowError(f"{path.relative_to(config.root)} is missing; run the library first")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise FlowError(f"{path.relative_to(config.root)} cannot be read: {error}") from None


def written_max_capacitance(library, cell):
    # the max_capacitance of the cell's output pin as written, or no value and the reason
    cells = [c for c in library.get_groups("cell") if c.args and str(c.args[0]).strip('"') == cell]
    if len(cells) != 1:
        return None, f"the written library holds {len(cells)} cells named {cell}"
    outputs = [p for p in cells[0].get_groups("pin") if str(p.get("direction")).strip('"') == "output"]
    if len(outputs) != 1:
        return None, f"the written {cell} has {len(outputs)} output pins"
    value = outputs[0].get("max_capacitance")
    if value is None:
        return None, f"the written output pin of {cell} has no max_capacitance"
    try:
        load = float(str(value).strip('"'))
    except ValueError:
        return None, f"the written max_capacitance of {cell} is {value}, which is not a number"
    if not math.isfinite(load) or load <= 0:
        return None, f"the written max_capacitance of {cell} is {value}, which must be above 0"
    return load, None


def load_limits(config, arcs, libraries, rows, thresholds, workers):
    # each cell's max_capacitance as written in the library of its supply, evaluated on every arc of the
    # cell at every index slew of that arc; arcs are (corner, cell, arc, model file)
    reported = {}
    for a in _read_report(config, "library.json")["arcs"]:
        reported.setdefault((a["corner"], a["cell"]), []).append(a)
    limits = {}
    tasks = []
    for corner, cell, arc, model_file in arcs:
        states = reported.get((corner, cell))
        if not states:
            raise FlowError(f"{cell} at {corner} has no arcs in build/report/library.json")
        if (corner, cell) not in limits:
            load, missing = written_max_capacitance(libraries[corner], cell)
            limits[(corner, cell)] = {"corner": corner, "cell": cell, "last_load": states[0]["index_2"][-1],
                                      "max_capacitance": load, "missing": missing, "transition_ns": None,
                                      "listed": pending.cell_left_out(rows, cell, corner)}
        load = limits[(corner, cell)]["max_capacitance"]
        if load is None:
            continue
        same = [a for a in states if a["arc"] == arc]
        if len(same) != 1:
            raise FlowError(f"{cell} {arc} at {corner} stands {len(same)} times in build/report/library.json")
        tasks.append(((corner, cell), (str(model_file), [x * 1e-9 for x in same[0]["index_1"]], load * 1e-12,
                                       thresholds, config.evaluation)))
    transitions = _pool(workers, limit_task, [t for _, t in tasks])
    for (key, _), transition in zip(tasks, transitions):
        entry = limits[key]
        entry["transition_ns"] = max(transition * 1e9, entry["transition_ns"] or 0.0)
    return list(limits.values())


def verify_task(task):
    model_file, cases, thresholds, settings, lead = task
    return evaluate_points(model_file, cases, thresholds, settings, lead)


def current_models(config, kit, corners, purpose):
    # the planned arcs and their model files, refused before any run where the configuration no longer makes them
    planned = planned_arcs(config, corners)
    models = model_files(config, planned)
    stale = stale_models(config, kit, planned)
    if stale:
        shown = stale[:STALE_LINES] + ([f"and {len(stale) - STALE_LINES} more"] if len(stale) > STALE_LINES else [])
        raise FlowError(f"the build does not match {config.path.name}, so it is not {purpose}; make library makes "
                        f"it again:\n  " + "\n  ".join(shown))
    return planned, models


def verify(config, workers=None, log=print):
    workers = workers or len(os.sched_getaffinity(0))
    started = time.monotonic()
    # read before the runs, so that a commit made meanwhile is not named for code that did not run
    commit = provenance(config.root)
    kit = Kit(config.kit, config.library)
    rows = pending.read(config.pending_path)
    corners = active_corners(config, rows)
    cases = read_cases(config.root / config.verification["cases"])
    shipped = shipped_data(config, kit)
    lead = float(config.verification["lead_ps"]) * 1e-12

    planned, models = current_models(config, kit, corners, "verified")
    libraries = {corner.name: written_library(config, corner.name) for corner in corners}
    states = state_misses(corners, planned, libraries, rows)
    tasks = [(str(m), cases, shipped["thresholds"], config.evaluation, lead) for m in models]
    evaluations = _pool(workers, verify_task, tasks)

    jobs = []
    for model_file, evaluated in zip(models, evaluations):
        model = ArcModel.load(model_file)
        corner = config.corner(model.corner)
        subckt = kit.subckt(model.cell)
        for input_rising, output_rising in edges(model.sense):
            points = [e for e in evaluated if e["input_rising"] == input_rising]
            stimuli = [Stimulus(ramp(corner.vdd, e["slew"], input_rising, Thresholds(**shipped["thresholds"]),
                                     start=lead), e["load"], input_rising, output_rising) for e in points]
            stop = 2 * max(e["settled"] for e in points)
            edge = "rise" if input_rising else "fall"
            folder = config.build / "runs" / corner.name / model.cell / model.arc / f"verify_{edge}"
            jobs.append((model, points, stimuli, transient_job(config, kit, corner, subckt, model.arc,
                                                                model.pin, model.side, stimuli, stop, folder)))
    log(f"verify: {len(jobs)} ngspice runs of {len(cases)} cases each")
    results = run_all([j[3] for j in jobs], kit, workers)

    records = []
    thresholds = Thresholds(**shipped["thresholds"])
    for (model, points, stimuli, job), arrays in zip(jobs, results):
        for copy, (point, stimulus) in enumerate(zip(points, stimuli)):
            delay, transition = measure_transient(arrays, copy, stimulus, model.vdd, thresholds, job)
            error, bound = arc_error(point["delay"], delay, config.limits)
            records.append({
                "corner": model.corner, "cell": model.cell, "arc": model.arc,
                "edge": "input rise" if point["input_rising"] else "input fall",
                "slew_ps": point["slew"] * 1e12, "load_ff": point["load"] * 1e15,
                "model_ps": point["delay"] * 1e12, "spice_ps": delay * 1e12,
                "error_ps": error * 1e12, "bound_ps": bound * 1e12, "error_pct": 100 * error / delay,
                "model_transition_ps": point["transition"] * 1e12, "spice_transition_ps": transition * 1e12,
                "pass": bool(error <= bound),
                "listed": pending.cell_left_out(rows, model.cell, model.corner),
            })

    worst, failed = judge(records)

    arcs = []
    for model_file in models:
        model = ArcModel.load(model_file)
        arcs.append((model.corner, model.cell, model.arc, model_file))
    limits = load_limits(config, arcs, libraries, rows, shipped["thresholds"], workers)
    search_pct = float(config.liberty["max_capacitance_search_pct"])
    missed_limits = judge_limits(limits, shipped["max_transition"], search_pct)
    # the unconditional groups of the written libraries against their states
    unconditional = []
    for corner in corners:
        unconditional += [f"{corner.name} {m}" for m in liberty.unconditional_misses(libraries[corner.name])]

    summary = {"seconds": time.monotonic() - started, "cases": len(cases), "records": records,
               "unconditional_misses": unconditional, "state_misses": states,
               "workers": workers, "runs": len(jobs), "commit": commit,
               "worst": list(worst.values()), "failed": len(failed), "load_limits": limits,
               "failed_load_limits": len(missed_limits)}
    out = config.build / "report" / "verify.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summary, indent=1))
    for r in sorted(worst.values(), key=lambda r: (r["corner"], r["cell"], r["arc"])):
        state = "pass" if r["pass"] else ("listed miss" if r["listed"] else "FAIL")
        log(f"verify: {r['corner']} {r['cell']} {r['arc']}: worst {r['error_ps']:.2f} ps "
            f"({r['error_pct']:.2f} %) at {r['slew_ps']:.1f} ps, {r['load_ff']:.1f} fF, {r['edge']}: {state}")
    for r in limits:
        state = "listed" if r["listed"] else ("pass" if r["pass"] else "FAIL")
        if r["max_capacitance"] is None:
            log(f"verify: {r['corner']} {r['cell']}: {r['missing']}: {state}")
            continue
        band = ""
        if r["max_capacitance"] < r["last_load"]:
            band = f" and the search band's lower edge of {shipped['max_transition'] * (1 - search_pct / 100):.6g} ns"
        log(f"verify: {r['corner']} {r['cell']}: max_capacitance {r['max_capacitance']:.6g} pF gives a worst "
            f"transition of {r['transition_ns']:.6g} ns against the slew limit of {shipped['max_transition']:g} ns"
            f"{band}: {state}")
    for miss in unconditional + states:
        log(f"verify: {miss}: FAIL")
    log(f"verify: done in {summary['seconds']:.1f} s")
    return summary


def _read_report(config, name):
    path = config.build / "report" / name
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"build/report/{name} is missing; run the library first") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"build/report/{name} cannot be read: {error}") from None

