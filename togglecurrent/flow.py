import json
import os
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import liberty, pending
from .characterise import characterise, logic_path, model_path
from .evaluate import Evaluator, Thresholds, measure, ramp
from .kit import Kit
from .model import ArcModel
from .report import provenance
from .reference import Stimulus, measure_transient, transient_job
from .runner import run_all
from .timing import arc_timing, edges, initial_guess


class FlowError(Exception):
    pass


def library_path(config, corner):
    return config.build / "lib" / f"sg13g2_csm_{corner}.lib"


def timing_path(config, corner, cell, arc):
    return config.build / "timing" / corner / cell / f"{arc}.json"


def shipped_data(config, kit):
    path = config.build / "liberty" / "shipped.json"
    source = kit.liberty(config.reference_liberty)
    if path.is_file():
        data = json.loads(path.read_text())
        if data.get("source") == str(source) and sorted(data["indices"]) == sorted(config.cells):
            return data
    data = liberty.read_shipped(source, config.cells)
    data["source"] = str(source)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return data


def active_corners(config, rows):
    corners = [c for c in config.corners if not pending.corner_left_out(rows, c.name)]
    for corner in corners:
        for cell in config.prerequisites:
            if pending.cell_left_out(rows, cell, corner.name):
                raise FlowError(f"{cell} is a prerequisite of a supply and is listed as left out at "
                                f"{corner.name}, so the corner must be listed as left out too")
    return corners


def _pool(workers, function, tasks):
    if workers == 1 or len(tasks) <= 1:
        return [function(t) for t in tasks]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, tasks))


def build_library(config, workers=None, log=print):
    workers = workers or len(os.sched_getaffinity(0))
    started = time.monotonic()
    kit = Kit(config.kit, config.library)
    rows = pending.read(config.pending_path)
    corners = active_corners(config, rows)
    plans, _ = characterise(config, kit, corners, config.cells, workers, log)
    shipped = shipped_data(config, kit)

    settings = {"evaluation": config.evaluation, "liberty": config.liberty}
    tasks = []
    for plan in plans:
        index_1, index_2 = shipped["indices"][plan.cell]
        tasks.append((str(model_path(config, plan.corner.name, plan.cell, plan.arc)),
                      str(timing_path(config, plan.corner.name, plan.cell, plan.arc)),
                      index_1, index_2, shipped["thresholds"], settings))
    log(f"library: evaluating the tables of {len(tasks)} arcs on {workers} workers")
    results = _pool(workers, arc_timing, tasks)

    written = {}
    for corner in corners:
        cells = []
        for cell in config.cells:
            if pending.cell_left_out(rows, cell, corner.name):
                log(f"library: {cell} at {corner.name} is listed in {config.pending_path.name} and left out")
                continue
            arcs = [r for r in results if r["corner"] == corner.name and r["cell"] == cell]
            logic = liberty.load_logic(logic_path(config, corner.name, cell))
            max_capacitance = shipped["indices"][cell][1][-1]
            cells.append(liberty.cell_group(cell, logic, kit.area(cell), arcs, max_capacitance))
        group = liberty.library_group(f"sg13g2_csm_{corner.name}", corner, shipped, cells)
        path = library_path(config, corner.name)
        liberty.write(path, group)
        written[corner.name] = [c.args[0] for c in cells]
        log(f"library: wrote {path.relative_to(config.root)} with {len(cells)} cells")
    for corner in config.corners:
        if corner not in corners and library_path(config, corner.name).exists():
            library_path(config, corner.name).unlink()

    summary = {"seconds": time.monotonic() - started, "workers": workers, "written": written,
               "commit": provenance(config.root),
               "arcs": [{k: r[k] for k in ("corner", "cell", "arc", "index_1", "index_2", "midpoint_error_pct",
                                           "runs", "seconds", "rise_capacitance", "fall_capacitance")}
                        for r in results]}
    out = config.build / "report" / "library.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summary, indent=1))
    log(f"library: done in {summary['seconds']:.1f} s")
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
    try:
        return [(float(c["slew_ns"]) * 1e-9, float(c["load_pf"]) * 1e-12) for c in cases]
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"verification cases {path}: a case lacks slew_ns or load_pf, or holds no number "
                        f"({type(error).__name__}: {error})") from None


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


def verify_task(task):
    model_file, cases, thresholds, settings, lead = task
    model = ArcModel.load(model_file)
    thresholds = Thresholds(**thresholds)
    evaluator = Evaluator(model, settings)
    out = []
    for input_rising, output_rising in edges(model.sense):
        waveforms = [ramp(model.vdd, s, input_rising, thresholds, start=lead) for s, _ in cases]
        result = evaluator.run(waveforms, np.array([l for _, l in cases]),
                               initial_guess(model, input_rising, output_rising))
        for i, (slew, load) in enumerate(cases):
            m = measure(result, waveforms[i], model.vdd, thresholds, input_rising, output_rising, i)
            out.append({"input_rising": input_rising, "output_rising": output_rising, "slew": slew,
                        "load": load, "delay": m.delay, "transition": m.transition,
                        "settled": float(result.times[-1])})
    return out


def verify(config, workers=None, log=print):
    workers = workers or len(os.sched_getaffinity(0))
    started = time.monotonic()
    kit = Kit(config.kit, config.library)
    rows = pending.read(config.pending_path)
    corners = active_corners(config, rows)
    cases = read_cases(config.root / config.verification["cases"])
    shipped = shipped_data(config, kit)
    lead = float(config.verification["lead_ps"]) * 1e-12

    models = sorted(config.build.glob("models/*/*/*.npz"))
    models = [m for m in models if m.parent.parent.name in {c.name for c in corners}
              and m.parent.name in config.cells]
    if not models:
        raise FlowError("no arc models under build/models; run the library first")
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

    worst = worst_records(records)
    failed = [r for r in worst.values() if not r["pass"] and not r["listed"]]
    summary = {"seconds": time.monotonic() - started, "cases": len(cases), "records": records,
               "workers": workers, "runs": len(jobs), "commit": provenance(config.root),
               "worst": list(worst.values()), "failed": len(failed)}
    out = config.build / "report" / "verify.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summary, indent=1))
    for r in sorted(worst.values(), key=lambda r: (r["corner"], r["cell"], r["arc"])):
        state = "pass" if r["pass"] else ("listed miss" if r["listed"] else "FAIL")
        log(f"verify: {r['corner']} {r['cell']} {r['arc']}: worst {r['error_ps']:.2f} ps "
            f"({r['error_pct']:.2f} %) at {r['slew_ps']:.1f} ps, {r['load_ff']:.1f} fF, {r['edge']}: {state}")
    log(f"verify: done in {summary['seconds']:.1f} s")
    return summary


def benchmark(config, corner_name, log=print):
    # model and ngspice timed side by side, each on one core, on one table row of every arc
    kit = Kit(config.kit, config.library)
    shipped = shipped_data(config, kit)
    thresholds = Thresholds(**shipped["thresholds"])
    corner = config.corner(corner_name)
    lead = float(config.verification["lead_ps"]) * 1e-12
    rows = []
    for cell in config.cells:
        index_1, index_2 = shipped["indices"][cell]
        for model_file in sorted((config.build / "models" / corner.name / cell).glob("*.npz")):
            model = ArcModel.load(model_file)
            evaluator = Evaluator(model, config.evaluation)
            input_rising, output_rising = edges(model.sense)[0]
            guess = initial_guess(model, input_rising, output_rising)
            slews = [s * 1e-9 for s in index_1]
            loads = [l * 1e-12 for l in index_2]
            waveforms = [ramp(model.vdd, s, input_rising, thresholds, start=lead) for s in slews for _ in loads]
            entries = [l for _ in slews for l in loads]

            started = time.process_time()
            result = evaluator.run(waveforms, np.array(entries), guess)
            table_seconds = time.process_time() - started
            started = time.process_time()
            single = evaluator.run(waveforms[0], np.array(entries[:1]), guess)
            single_seconds = time.process_time() - started

            subckt = kit.subckt(cell)
            spice_seconds = []
            for k in range(len(loads)):
                stimulus = Stimulus(waveforms[k], entries[k], input_rising, output_rising)
                stop = 2 * float(result.times[-1])
                folder = config.build / "runs" / corner.name / cell / model.arc / f"benchmark_{k}"
                # the plain run takes a thousand steps, where verification uses its finer reference step
                job = transient_job(config, kit, corner, subckt, model.arc, model.pin, model.side,
                                    [stimulus], stop, folder, step=stop / 1000)
                run_all([job], kit, 1)
                spice_seconds.append(job.seconds)
            spice = float(np.mean(spice_seconds))
            rows.append({"corner": corner.name, "cell": cell, "arc": model.arc, "entries": len(entries),
                         "model_table_s": table_seconds, "model_single_s": single_seconds,
                         "ngspice_run_s": spice, "entry_ratio": table_seconds / len(entries) / spice,
                         "single_ratio": single_seconds / spice_seconds[0], "steps": result.steps + single.steps})
            log(f"benchmark: {cell} {model.arc}: {table_seconds / len(entries) * 1e3:.1f} ms a table entry, "
                f"ngspice {spice * 1e3:.0f} ms a run, ratio {rows[-1]['entry_ratio']:.3f}; one waveform alone "
                f"{single_seconds * 1e3:.0f} ms, ratio {rows[-1]['single_ratio']:.2f}")
    out = config.build / "report" / "benchmark.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"commit": provenance(config.root), "rows": rows}, indent=1))
    return rows
