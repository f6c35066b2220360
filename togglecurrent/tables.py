import hashlib
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .runner import Job, fill
from .stages import probe_netlist


class TableError(Exception):
    pass


@dataclass
class ArcPlan:
    cell: str
    arc: str
    corner: object
    subckt: object
    nodes: object
    sense: str
    folder: Path
    groups: list = field(default_factory=list)

    @property
    def probe(self):
        return probe_netlist(self.subckt, self.nodes.nodes)


@dataclass
class GroupPlan:
    # one device group of one arc, characterised in decks that hold only its own device lines
    plan: ArcPlan
    number: int
    terminals: list
    devices: list

    @property
    def members(self):
        return [t for t in self.terminals if t != self.plan.nodes.pin]

    @property
    def name(self):
        return f"{self.plan.cell} {self.plan.arc} group ({', '.join(self.terminals)})"


def arc_name(pin, side, single):
    if single:
        return pin
    return pin + "_" + "_".join(f"{p}{v}" for p, v in sorted(side.items()))


def grid(config, vdd, steps):
    low, high = config.grid["span"]
    return np.linspace(low * vdd, high * vdd, steps)


def capacitance_steps(config, terminals):
    steps = config.grid["capacitance_steps"].get(str(terminals))
    if steps is None:
        raise TableError(f"{config.path}: no capacitance_steps setting for a group of {terminals} terminals")
    return int(steps)


def _common(config, plan):
    return dict(cell=plan.cell, arc=plan.arc, corner=plan.corner.name, section=config.model_section,
                temp=plan.corner.temp, vdd=plan.corner.vdd, dc_options=config.grid["dc_options"])


def _group_common(config, group):
    # no cell or arc in the deck text, so that equal groups of other arcs share their tables
    corner = group.plan.corner
    return dict(corner=corner.name, section=config.model_section, temp=corner.temp, vdd=corner.vdd,
                dc_options=config.grid["dc_options"], terminals=" ".join(group.terminals))


def _net(plan, node, copy, forced):
    if node == plan.subckt.power:
        return "vdd"
    if node == plan.subckt.ground:
        return "vss"
    if node in plan.nodes.side:
        return "vdd" if plan.nodes.side[node] else "vss"
    if node in forced:
        return forced[node]
    return f"inner_{node.lower()}_{copy}"


def device_lines(group, copy, forced):
    # the kit's device lines with only their node names mapped to the deck's nets
    lines = []
    for device in group.devices:
        words = device.line.split()
        nets = [_net(group.plan, node, copy, forced) for node in words[1:5]]
        lines.append(" ".join([f"{words[0]}_{copy}"] + nets + words[5:]))
    return lines


def current_jobs(config, group):
    terminals = group.terminals
    steps = config.current_steps(len(terminals))
    values = grid(config, group.plan.corner.vdd, steps)
    swept = list(terminals[:2])
    copied = list(terminals[2:])
    combos = list(itertools.product(range(steps), repeat=len(copied)))
    size = int(config.grid["current_copies_per_deck"])
    jobs = []
    for chunk_number, start in enumerate(range(0, len(combos), size)):
        chunk = combos[start:start + size]
        body = [f"vsw_{n.lower()} sw_{n.lower()} 0 0" for n in swept]
        vectors = [f"v(sw_{n.lower()})" for n in swept]
        for copy, combo in enumerate(chunk):
            forced = {}
            for n in swept:
                body.append(f"vs_{n.lower()}_{copy} {n.lower()}_{copy} sw_{n.lower()} 0")
                forced[n] = f"{n.lower()}_{copy}"
            for n, k in zip(copied, combo):
                body.append(f"vb_{n.lower()}_{copy} {n.lower()}_{copy} 0 {values[k]:.9g}")
                forced[n] = f"{n.lower()}_{copy}"
            body += device_lines(group, copy, forced)
            for n in group.members:
                source = "vs" if n in swept else "vb"
                vectors.append(f"i({source}_{n.lower()}_{copy})")
        step = values[1] - values[0]
        sweep = " ".join(f"vsw_{n.lower()} {values[0]:.9g} {values[-1] + step / 2:.9g} {step:.9g}"
                         for n in swept)
        text = fill("dc_surface.sp", **_group_common(config, group), body="\n".join(body), sweep=sweep,
                    vectors=vectors)
        folder = group.plan.folder / f"group_{group.number}_dc_{chunk_number}"
        job = Job(group.plan.cell, group.plan.arc, group.plan.corner.name, "dc_surface.sp", text, vectors, folder)
        jobs.append((job, ("dc", chunk)))
    return jobs


def capacitance_jobs(config, group):
    terminals = group.terminals
    steps = capacitance_steps(config, len(terminals))
    values = grid(config, group.plan.corner.vdd, steps)
    spacing = values[1] - values[0]
    interval = float(config.grid["ramp_interval_ps"]) * 1e-12
    half = (steps + 1) * interval
    size = int(config.grid["copies_per_deck"])
    jobs = []
    for j, ramped in enumerate(terminals):
        others = [n for n in terminals if n != ramped]
        combos = list(itertools.product(range(steps), repeat=len(others)))
        for chunk_number, start in enumerate(range(0, len(combos), size)):
            chunk = combos[start:start + size]
            body = []
            vectors = ["time"]
            for copy, combo in enumerate(chunk):
                forced = {ramped: f"{ramped.lower()}_{copy}"}
                body.append(f"vs_{ramped.lower()}_{copy} {ramped.lower()}_{copy} ramp 0")
                vectors.append(f"i(vs_{ramped.lower()}_{copy})")
                for n, k in zip(others, combo):
                    body.append(f"vb_{n.lower()}_{copy} {n.lower()}_{copy} 0 {values[k]:.9g}")
                    vectors.append(f"i(vb_{n.lower()}_{copy})")
                    forced[n] = f"{n.lower()}_{copy}"
                body += device_lines(group, copy, forced)
            step = interval / int(config.grid["ramp_substeps"])
            text = fill("cap_sweep.sp", **_group_common(config, group), node=ramped,
                        options=config.grid["capacitance_options"],
                        low=f"{values[0] - spacing:.9g}", high=f"{values[-1] + spacing:.9g}",
                        half=f"{half:.9g}", period=f"{2 * half:.9g}", step=f"{step:.9g}",
                        body="\n".join(body), vectors=vectors)
            folder = group.plan.folder / f"group_{group.number}_cap_{ramped.lower()}_{chunk_number}"
            job = Job(group.plan.cell, group.plan.arc, group.plan.corner.name, "cap_sweep.sp", text, vectors,
                      folder)
            jobs.append((job, ("cap", j, others, chunk, interval, spacing)))
    return jobs


def group_jobs(config, group):
    return current_jobs(config, group) + capacitance_jobs(config, group)


def check_points(config, count):
    # grid points shared by the 13- and 9-point axes, so that the summed tables need no interpolation there;
    # every node sits at its own voltage at each of the two points, and the two points order them differently
    shared = [6, 3, 9, 0, 12]
    if count > len(shared):
        raise TableError(f"a check point of {count} distinct nodes needs more than {len(shared)} shared grid points")
    first = shared[:count]
    second = first[1:] + first[:1] if count > 1 else [3]
    return [first, second]


def check_job(config, plan):
    probe, ports = plan.probe
    nodes = plan.nodes.nodes
    values = grid(config, plan.corner.vdd, 13)
    body = []
    vectors = []
    copy = 0
    for point in check_points(config, len(nodes)):
        bias = dict(zip(nodes, values[point]))
        for excited in nodes:
            forced = {}
            for n in nodes:
                ac = " ac 1" if n == excited else ""
                body.append(f"vb_{n.lower()}_{copy} {n.lower()}_{copy} 0 dc {bias[n]:.9g}{ac}")
                vectors.append(f"i(vb_{n.lower()}_{copy})")
                forced[n] = f"{n.lower()}_{copy}"
            nets = [_net(plan, port, copy, forced) for port in ports]
            body.append(f"x{copy} {' '.join(nets)} {plan.subckt.name}")
            copy += 1
    text = fill("cap_check.sp", **_common(config, plan), body="\n".join(body),
                frequency=f"{float(config.grid['check_frequency_hz']):.6g}", vectors=vectors)
    return Job(plan.cell, plan.arc, plan.corner.name, "cap_check.sp", text, vectors, plan.folder / "cap_check",
               {"probe.sp": probe})


TABLE_FORMAT = "groups-1"


def cache_key(texts, models=b""):
    digest = hashlib.sha256(TABLE_FORMAT.encode())
    digest.update(models)
    for text in texts:
        digest.update(text.encode())
    return digest.hexdigest()


def group_key(jobs, models):
    return cache_key([job.deck + "\n" + job.text for job, _ in jobs], models)


def check_key(job, group_keys, models):
    # the probe netlist is a file of the run folder, not of the deck text, so it is hashed too
    files = [f"{name}\n{text}" for name, text in sorted(job.files.items())]
    return cache_key([job.deck + "\n" + job.text] + files + list(group_keys), models)


def _match(found, expected, what, job):
    if found.shape != expected.shape or not np.allclose(found, expected, atol=1e-6, rtol=0):
        raise TableError(f"{what} of {job.where()} does not match the grid")


def place_currents(config, group, job, chunk, arrays, table):
    terminals = group.terminals
    steps = config.current_steps(len(terminals))
    values = grid(config, group.plan.corner.vdd, steps)
    swept = terminals[:2]
    rows = steps ** len(swept)
    inner = arrays[f"v(sw_{swept[0].lower()})"]
    if inner.shape[0] != rows:
        raise TableError(f"dc sweep gave {inner.shape[0]} rows, not {rows} ({job.where()})")
    _match(inner, np.tile(values, steps ** (len(swept) - 1)), "inner sweep", job)
    if len(swept) > 1:
        _match(arrays[f"v(sw_{swept[1].lower()})"], np.repeat(values, steps), "outer sweep", job)
    for copy, combo in enumerate(chunk):
        for m, n in enumerate(group.members):
            source = "vs" if n in swept else "vb"
            # the source's positive terminal is the cell's node, so its current is the injected one
            injected = np.asarray(arrays[f"i({source}_{n.lower()}_{copy})"], dtype=float)
            # rows run with the first swept axis fastest
            surface = injected.reshape(steps, steps).T if len(swept) == 2 else injected
            table[(slice(None),) * len(swept) + tuple(combo) + (m,)] = surface


def place_capacitances(config, group, job, meta, arrays, caps):
    _, j, others, chunk, interval, spacing = meta
    terminals = group.terminals
    steps = capacitance_steps(config, len(terminals))
    time = arrays["time"]
    period = 2 * (steps + 1) * interval
    if len(time) < 2 or time[-1] < period * (1 - 1e-6):
        reached = time[-1] * 1e12 if len(time) else 0.0
        raise TableError(f"capacitance ramp ends at {reached:.1f} ps before its period of "
                         f"{period * 1e12:.1f} ps ({job.where()})")
    rate = spacing / interval
    ramped = terminals[j]
    up = (np.arange(steps) + 1) * interval
    down = 2 * (steps + 1) * interval - up
    other_index = [terminals.index(n) for n in others]
    for copy, combo in enumerate(chunk):
        for k, n in enumerate(terminals):
            source = "vs" if n == ramped else "vb"
            into = -np.asarray(arrays[f"i({source}_{n.lower()}_{copy})"], dtype=float)
            column = (np.interp(up, time, into) - np.interp(down, time, into)) / (2 * rate)
            where = [slice(None)] * len(terminals)
            for axis, value in zip(other_index, combo):
                where[axis] = value
            caps[tuple(where) + (k, j)] = column


def assemble(config, group, jobs, results):
    terminals = group.terminals
    steps = config.current_steps(len(terminals))
    current = np.full((steps,) * len(terminals) + (len(group.members),), np.nan)
    steps_c = capacitance_steps(config, len(terminals))
    caps = np.full((steps_c,) * len(terminals) + (len(terminals), len(terminals)), np.nan)
    for (job, meta), arrays in zip(jobs, results):
        if meta[0] == "dc":
            place_currents(config, group, job, meta[1], arrays, current)
        else:
            place_capacitances(config, group, job, meta, arrays, caps)
    if np.isnan(caps).any():
        raise TableError(f"capacitance table of {group.name} at {group.plan.corner.name} has gaps")
    if np.isnan(current).any():
        raise TableError(f"current table of {group.name} at {group.plan.corner.name} has gaps")
    return current, caps


def ac_matrices(config, plan, arrays):
    nodes = plan.nodes.nodes
    omega = 2 * math.pi * float(config.grid["check_frequency_hz"])
    matrices = []
    copy = 0
    for _ in check_points(config, len(nodes)):
        check = np.zeros((len(nodes), len(nodes)))
        for j in range(len(nodes)):
            for k, n in enumerate(nodes):
                into = -np.asarray(arrays[f"i(vb_{n.lower()}_{copy})"])[0]
                check[k, j] = np.imag(into) / omega
            copy += 1
        matrices.append(check)
    return np.array(matrices)


def check_capacitance(config, plan, summed, check, touched):
    # each entry within the bound of the larger diagonal entry of its row and column, and entries that no
    # group touches zero on both sides
    nodes = plan.nodes.nodes
    values = grid(config, plan.corner.vdd, 13)
    tolerance = float(config.grid["check_tolerance_pct"]) / 100
    points = check_points(config, len(nodes))
    expected = (len(points), len(nodes), len(nodes))
    if np.asarray(summed).shape != expected or np.asarray(check).shape != expected:
        raise TableError(f"{plan.cell} {plan.arc} at {plan.corner.name}: the capacitance check has "
                         f"{np.asarray(check).shape} entries for {len(nodes)} nodes at {len(points)} points")
    worst = 0.0
    for number, (point, model, ac) in enumerate(zip(points, summed, check)):
        where = ", ".join(f"{n} at {v:.3f} V" for n, v in zip(nodes, values[point]))
        for k in range(len(nodes)):
            for j in range(len(nodes)):
                scale = max(abs(ac[k, k]), abs(ac[j, j]))
                name = f"C({nodes[k]},{nodes[j]})"
                if not touched[k][j]:
                    error = 0.0 if model[k, j] == 0 and abs(ac[k, j]) <= 1e-9 * scale else math.inf
                else:
                    error = abs(model[k, j] - ac[k, j]) / scale if scale > 0 else math.inf
                if not error <= tolerance:
                    raise TableError(
                        f"{plan.cell} {plan.arc} at {plan.corner.name}: summed {name} {model[k, j] * 1e15:.4f} fF "
                        f"differs from the AC value {ac[k, j] * 1e15:.4f} fF by {error * 100:.2f} % of the larger "
                        f"diagonal entry{'' if touched[k][j] else ', where no group touches both nodes'}, "
                        f"at check point {number + 1} with {where}")
                worst = max(worst, error)
    return worst


def check_bias(config, plan):
    nodes = plan.nodes.nodes
    values = grid(config, plan.corner.vdd, 13)
    return np.array([values[point] for point in check_points(config, len(nodes))])


def touched_pairs(nodes, groups):
    return [[any(a in g.terminals and b in g.terminals for g in groups) for b in nodes] for a in nodes]


def save_group(path, key, group, current, caps, seconds, limit):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {
        "key": np.array(key),
        "terminals": np.array(group.terminals),
        "members": np.array(group.members),
        "devices": np.array([d.line for d in group.devices]),
        "current": current,
        "capacitance": caps,
        "ngspice_cpu_seconds": np.array(seconds),
    }
    _size_check(arrays, limit, f"tables of {group.name} at {group.plan.corner.name}")
    np.savez_compressed(path, **arrays)


def save_check(path, key, group_keys, check, summed, worst, seconds):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, key=np.array(key), groups=np.array(group_keys), capacitance_check=check,
                        capacitance_summed=summed, capacitance_check_error=np.array(worst),
                        ngspice_cpu_seconds=np.array(seconds))


def save_transfer(path, key, inputs, outputs, seconds):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, key=np.array(key), input=np.asarray(inputs, dtype=float),
                        output=np.asarray(outputs, dtype=float), ngspice_cpu_seconds=np.array(seconds))


def _size_check(arrays, limit, what):
    megabytes = sum(a.nbytes for a in arrays.values()) / 2 ** 20
    if megabytes > limit:
        raise TableError(f"{what} take {megabytes:.1f} MB, above {limit:g} MB")


def read_cached(path, key, limit, shapes):
    # stored tables serve only when whole, made by the same decks, of the shapes that the key stands for, and
    # within the size limit
    path = Path(path)
    if not path.is_file():
        return None, "not made yet"
    try:
        with np.load(path) as data:
            arrays = {name: np.array(data[name]) for name in data.files}
    except Exception as error:
        return None, f"cannot be read ({type(error).__name__}: {error})"
    if "key" not in arrays or str(arrays["key"]) != key:
        return None, "made by other decks"
    for name, shape in shapes.items():
        if name not in arrays:
            return None, f"lacks the array {name}"
        if arrays[name].shape != tuple(shape):
            return None, f"holds {name} of shape {arrays[name].shape} where its key stands for {tuple(shape)}"
        if arrays[name].dtype.kind == "f" and not np.isfinite(arrays[name]).all():
            return None, f"holds {name} with values that are not finite"
    _size_check(arrays, limit, f"stored tables {path}")
    return arrays, None
