import hashlib
import json
import math
import os
import time

import numpy as np

from . import tables, transfer
from .config import spice_number
from .groups import group_cost
from .logic import logic_job, truth_table
from .model import ArcModel, DeviceGroup
from .report import provenance
from .runner import run_all
from .stages import arc_groups, arc_nodes
from .tables import ArcPlan, GroupPlan, TableError, arc_name


def logic_path(config, corner, cell):
    return config.build / "logic" / corner / f"{cell}.json"


def tables_path(config, corner, cell, arc):
    return config.build / "tables" / corner / cell / f"{arc}.npz"


def transfer_path(config, corner, cell, arc):
    return config.build / "tables" / corner / cell / f"{arc}.transfer.npz"


def model_path(config, corner, cell, arc):
    return config.build / "models" / corner / cell / f"{arc}.npz"


def run_logic(config, kit, pairs, workers):
    jobs = []
    for corner, cell in pairs:
        subckt = kit.subckt(cell)
        folder = config.build / "runs" / corner.name / cell / "logic"
        jobs.append((corner, subckt, *logic_job(kit, config, corner, subckt, folder)))
    results = run_all([j[2] for j in jobs], kit, workers)
    logic = {}
    for (corner, subckt, job, vectors), arrays in zip(jobs, results):
        cell_logic = truth_table(subckt, corner, vectors, arrays)
        logic[(corner.name, subckt.name)] = cell_logic
        path = logic_path(config, corner.name, subckt.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({
            "inputs": cell_logic.inputs, "output": cell_logic.output,
            "function": cell_logic.function,
            "table": [[list(v), o] for v, o in sorted(cell_logic.table.items())],
        }, indent=1))
    return logic


def arc_plan(config, corner, subckt, name, pin, side, sense):
    nodes, groups = arc_groups(subckt, arc_nodes(subckt, pin, side))
    folder = config.build / "runs" / corner.name / subckt.name / name
    plan = ArcPlan(subckt.name, name, corner, subckt, nodes, sense, folder)
    plan.groups = [GroupPlan(plan, number, g.terminals, g.devices) for number, g in enumerate(groups)]
    return plan


def arc_plans(config, kit, corner, cell, cell_logic):
    subckt = kit.subckt(cell)
    plans = []
    for pin in cell_logic.inputs:
        states = cell_logic.side_states(pin)
        for side in states:
            plans.append(arc_plan(config, corner, subckt, arc_name(pin, side, len(states) == 1), pin, side,
                                  cell_logic.sense(pin, side)))
    return plans


def arc_tables_key(config, kit, plan):
    # the key of the arc's cross-check from its deck texts alone
    group_keys = [tables.group_key(tables.group_jobs(config, group), kit.device_models) for group in plan.groups]
    return tables.check_key(tables.check_job(config, plan), group_keys, kit.device_models)


def model_inputs(config, plan):
    # what made the model besides its corner and its tables
    return {"model_section": config.model_section, "grid": json.loads(json.dumps(config.grid)),
            "subckt": hashlib.sha256("\n".join(plan.subckt.lines).encode()).hexdigest()}


def group_path(config, corner, key):
    return config.build / "groups" / corner / f"{key[:24]}.npz"


def group_shapes(config, group):
    # the arrays of a group's stored tables as its terminals, members and grid steps give them
    dims = len(group.terminals)
    return {"key": (), "terminals": (dims,), "members": (len(group.members),), "devices": (len(group.devices),),
            "current": (config.current_steps(dims),) * dims + (len(group.members),),
            "capacitance": (tables.capacitance_steps(config, dims),) * dims + (dims, dims),
            "ngspice_cpu_seconds": ()}


def check_shapes(config, plan):
    # the arrays of an arc's stored cross-check as its nodes, groups and check points give them
    nodes = len(plan.nodes.nodes)
    matrices = (len(tables.check_points(config, nodes)), nodes, nodes)
    return {"key": (), "groups": (len(plan.groups),), "capacitance_check": matrices,
            "capacitance_summed": matrices, "capacitance_check_error": (), "ngspice_cpu_seconds": ()}


TRANSFER_SHAPES = {"key": (), "input": (transfer.STEPS + 1,), "output": (transfer.STEPS + 1,),
                   "ngspice_cpu_seconds": ()}


def current_floor(config):
    # the abstol of the DC decks, below which a table current is solver noise; config.load refuses options without
    # one, and a configuration made otherwise stops here
    for word in str(config.grid["dc_options"]).split():
        name, _, value = word.partition("=")
        if name.lower() == "abstol":
            floor = spice_number(value)
            if floor is None or not 0 < floor < math.inf:
                raise TableError(f"{config.path}: grid.dc_options gives abstol the value {value!r}, which is no "
                                 f"number above 0, so the tables' current floor is unknown")
            return floor
    raise TableError(f"{config.path}: grid.dc_options sets no abstol, so the tables' current floor is unknown")


def read_groups(paths):
    groups = []
    for path in paths:
        with np.load(path) as data:
            groups.append(DeviceGroup([str(t) for t in data["terminals"]], [str(m) for m in data["members"]],
                                      np.array(data["current"]), np.array(data["capacitance"])))
    return groups


def plain_model(config, plan, groups, info=None):
    return ArcModel(plan.cell, plan.arc, plan.nodes.pin, plan.nodes.side, plan.sense,
                    plan.corner.name, plan.corner.vdd, plan.corner.temp, plan.nodes.nodes,
                    tuple(config.grid["span"]), groups, info or {"current_floor": current_floor(config)})


def model_from_tables(config, plan, group_paths, check_path):
    groups = read_groups(group_paths)
    with np.load(check_path) as data:
        info = {"capacitance_check_error": float(data["capacitance_check_error"]), "tables_key": str(data["key"]),
                "current_floor": current_floor(config)}
    info["inputs"] = model_inputs(config, plan)
    return plain_model(config, plan, groups, info)


def summed_capacitance(config, plan, groups):
    model = plain_model(config, plan, groups)
    return np.array([model.capacitances(bias[None, :])[0] for bias in tables.check_bias(config, plan)])


def supplies(config, kit, corners, log=print):
    # read before any run, so that a kit whose shipped supplies are unknown stops the build instead of going unmarked
    highest = kit.highest_shipped_supply
    low, high = config.temperature_range
    listed = []
    for corner in corners:
        marks = config.marks(corner, highest)
        for mark in marks:
            log(f"characterise: {corner.name}: {mark}")
        listed.append({"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                       "extrapolated": not low <= corner.temp <= high, "above_shipped": corner.vdd > highest,
                       "highest_shipped_vdd": highest, "marks": marks})
    return listed


def characterise(config, kit, corners, cells, workers=None, log=print):
    workers = workers or len(os.sched_getaffinity(0))
    started = time.monotonic()
    # read before the runs, so that a commit made meanwhile is not named for code that did not run
    commit = provenance(config.root)
    supplied = supplies(config, kit, corners, log)
    limit = float(config.grid["max_table_megabytes"])
    pairs = [(corner, cell) for corner in corners for cell in cells]
    logic = run_logic(config, kit, pairs, workers)

    plans = []
    for corner, cell in pairs:
        plans += arc_plans(config, kit, corner, cell, logic[(corner.name, cell)])

    # group tables, shared wherever the whole deck text is equal
    group_keys = {}
    unique = {}
    for plan in plans:
        keys = []
        for group in plan.groups:
            jobs = tables.group_jobs(config, group)
            key = tables.group_key(jobs, kit.device_models)
            keys.append(key)
            unique.setdefault((plan.corner.name, key), (group, jobs))
        group_keys[id(plan)] = keys
    to_make = []
    for (corner, key), (group, jobs) in unique.items():
        path = group_path(config, corner, key)
        stored, reason = tables.read_cached(path, key, limit, group_shapes(config, group))
        if stored is not None:
            continue
        if path.is_file():
            log(f"characterise: {path.relative_to(config.root)} {reason}, so it is made again")
        to_make.append((group, jobs, key, path))

    # the capacitance cross-check of every arc on the whole probe cell
    checks = []
    for plan in plans:
        job = tables.check_job(config, plan)
        key = tables.check_key(job, group_keys[id(plan)], kit.device_models)
        path = tables_path(config, plan.corner.name, plan.cell, plan.arc)
        stored, reason = tables.read_cached(path, key, limit, check_shapes(config, plan))
        if stored is None and path.is_file():
            log(f"characterise: {path.relative_to(config.root)} {reason}, so it is made again")
        checks.append((plan, job, key, path, stored))
    check_jobs = [c for c in checks if c[4] is None]

    # the .dc transfer of every arc on the kit's own subcircuit
    transfers = []
    for plan in plans:
        job = transfer.transfer_job(config, kit, plan)
        key = tables.cache_key([job.deck + "\n" + job.text, "\n".join(plan.subckt.lines)], kit.device_models)
        path = transfer_path(config, plan.corner.name, plan.cell, plan.arc)
        stored, reason = tables.read_cached(path, key, limit, TRANSFER_SHAPES)
        if stored is None and path.is_file():
            log(f"characterise: {path.relative_to(config.root)} {reason}, so it is made again")
        transfers.append((plan, job, key, path, stored))
    transfer_jobs = [t for t in transfers if t[4] is None]

    runs = sum(len(jobs) for _, jobs, _, _ in to_make) + len(check_jobs) + len(transfer_jobs)
    log(f"characterise: {len(plans)} arcs of {len(unique)} distinct groups, {runs} ngspice runs to make "
        f"({len(unique) - len(to_make)} groups found in build/groups)")
    flat = ([job for _, jobs, _, _ in to_make for job, _ in jobs] + [c[1] for c in check_jobs]
            + [t[1] for t in transfer_jobs])
    results = run_all(flat, kit, workers)
    position = 0
    for group, jobs, key, path in to_make:
        chunk = results[position:position + len(jobs)]
        position += len(jobs)
        current, caps = tables.assemble(config, group, jobs, chunk)
        seconds = sum(job.cpu_seconds for job, _ in jobs)
        tables.save_group(path, key, group, current, caps, seconds, limit)
    made = {}
    for (plan, job, key, path, _), arrays in zip(check_jobs, results[position:position + len(check_jobs)]):
        made[id(plan)] = (tables.ac_matrices(config, plan, arrays), job.cpu_seconds)
    position += len(check_jobs)
    curves = {id(plan): (stored["input"], stored["output"], float(stored["ngspice_cpu_seconds"]))
              for plan, _, _, _, stored in transfers if stored is not None}
    for (plan, job, key, path, _), arrays in zip(transfer_jobs, results[position:]):
        inputs, outputs = transfer.transfer_curve(plan, job, arrays)
        tables.save_transfer(path, key, inputs, outputs, job.cpu_seconds)
        curves[id(plan)] = (inputs, outputs, job.cpu_seconds)

    report = []
    for plan, job, key, path, stored in checks:
        paths = [group_path(config, plan.corner.name, k) for k in group_keys[id(plan)]]
        groups = read_groups(paths)
        summed = summed_capacitance(config, plan, groups)
        touched = tables.touched_pairs(plan.nodes.nodes, groups)
        if stored is None:
            check, seconds = made[id(plan)]
        else:
            # stored checks pass again, in case the bound was tightened
            check, seconds = stored["capacitance_check"], float(stored["ngspice_cpu_seconds"])
        worst = tables.check_capacitance(config, plan, summed, check, touched)
        if stored is None:
            tables.save_check(path, key, group_keys[id(plan)], check, summed, worst, seconds)

        model = model_from_tables(config, plan, paths, path)
        inputs, cell_outputs, transfer_seconds = curves[id(plan)]
        started_transfer = time.process_time()
        transferred = transfer.check_transfer(config, plan, inputs, cell_outputs,
                                              transfer.model_transfer(model, config.evaluation, inputs))
        model_seconds = time.process_time() - started_transfer
        model.save(model_path(config, plan.corner.name, plan.cell, plan.arc))
        entries = []
        for group, group_file, group_key in zip(plan.groups, paths, group_keys[id(plan)]):
            with np.load(group_file) as data:
                group_seconds = float(data["ngspice_cpu_seconds"])
            dc_points, ramps = group_cost(group.terminals, config.current_steps,
                                          lambda count: tables.capacitance_steps(config, count))
            entries.append({
                "terminals": group.terminals, "devices": [d.name for d in group.devices], "key": group_key[:12],
                "dc_points": dc_points, "ramps": ramps,
                "ngspice_runs": len(tables.group_jobs(config, group)), "ngspice_cpu_seconds": group_seconds,
                "shared": sum(k == group_key for p in plans if p.corner.name == plan.corner.name
                              for k in group_keys[id(p)]) > 1,
            })
        report.append({
            "corner": plan.corner.name, "temp": plan.corner.temp, "cell": plan.cell, "arc": plan.arc,
            "pin": plan.nodes.pin, "side": plan.nodes.side, "sense": plan.sense,
            "states": plan.nodes.states, "fixed": plan.nodes.fixed, "cut_off": plan.nodes.cut_off,
            "groups": entries, "capacitance_check_error_pct": 100 * worst,
            "check_cpu_seconds": seconds, "tables_key": model.info["tables_key"],
            "dc_transfer_error_pct": 100 * transferred.worst,
            "dc_transfer_threshold_error_pct": 100 * transferred.threshold_error,
            "dc_transfer_level_error_pct": 100 * transferred.level_error,
            "dc_transfer_switching_input": transferred.switching_input,
            "dc_transfer_cpu_seconds": transfer_seconds, "dc_transfer_model_cpu_seconds": model_seconds,
            "ngspice_cpu_seconds": seconds + transfer_seconds + sum(e["ngspice_cpu_seconds"] for e in entries),
            "ngspice_runs": 2 + sum(e["ngspice_runs"] for e in entries),
        })
    elapsed = time.monotonic() - started
    summary = {"supplies": supplied, "arcs": report, "ngspice_runs": runs + len(pairs), "seconds": elapsed,
               "workers": workers, "commit": commit}
    out = config.build / "report" / "characterise.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summary, indent=1))
    log(f"characterise: done in {elapsed:.1f} s")
    return plans, logic
