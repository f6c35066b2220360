import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .interpolate import StackedTable, UniformAxis, refine

REMAKE = "make library makes it again"


class ModelError(Exception):
    pass


class _Unfit(Exception):
    pass


@dataclass
class DeviceGroup:
    # current holds I_gk for each member (a state-node terminal), capacitance holds C_gkj between terminals
    terminals: list
    members: list
    current: np.ndarray
    capacitance: np.ndarray


@dataclass
class ArcModel:
    cell: str
    arc: str
    pin: str
    side: dict
    sense: str
    corner: str
    vdd: float
    temp: float
    nodes: list
    span: tuple
    groups: list
    info: dict = field(default_factory=dict)

    @property
    def states(self):
        return self.nodes[1:]

    @property
    def output(self):
        return self.nodes[1]

    def axis(self, node, count):
        cache = self.__dict__.setdefault("_axes", {})
        if (node, count) not in cache:
            low, high = self.span
            cache[(node, count)] = UniformAxis(low * self.vdd, high * self.vdd, count, name=node)
        return cache[(node, count)]

    def _lookup(self, currents=True):
        # the group tables prepared for lookups, made again when a group or table is replaced; without currents
        # the lookup gives the capacitance matrix alone, from each table on its own grid
        caches = self.__dict__.setdefault("_lookup_cache", {})
        cache = caches.get(currents)
        held = [(g, g.current, g.capacitance) for g in self.groups]
        names = (list(self.nodes), list(self.span), self.vdd,
                 [(list(g.terminals), list(g.members)) for g in self.groups])
        if cache is None or cache[1] != names or len(cache[0]) != len(held) or any(
                a is not b for old, new in zip(cache[0], held) for a, b in zip(old, new)):
            low, high = self.span
            cache = (held, names, _Lookup(self.nodes, self.groups, low * self.vdd, high * self.vdd, currents))
            caches[currents] = cache
        return cache[2]

    def _inside(self, points):
        points = np.atleast_2d(np.asarray(points, dtype=float))
        if points.ndim != 2 or points.shape[1] != len(self.nodes):
            raise ValueError(f"points need one voltage for each of the {len(self.nodes)} nodes "
                             f"{', '.join(self.nodes)}")
        low, high = self.span[0] * self.vdd, self.span[1] * self.vdd
        slack = 1e-9 * (high - low)
        if not (points.min() >= low - slack and points.max() <= high + slack):
            for column in self._lookup().used:
                self.axis(self.nodes[column], 2).check(points[:, column])
        return np.clip(points, low, high).T

    def currents(self, points):
        # current injected into each state node as the sum over groups, and its slope against every node
        current, slope, _ = self._lookup()(self._inside(points))
        return current.T.copy(), np.moveaxis(slope, -1, 0).copy()

    def capacitances(self, points):
        # the capacitance matrix of all nodes as the sum over groups; entries that no group touches are zero
        return np.moveaxis(self._lookup()(self._inside(points))[2], -1, 0).copy()

    def save(self, path):
        path = Path(path)
        for group in self.groups:
            problem = _misfit(self.nodes, group)
            if problem:
                raise ModelError(f"model of {self.cell} {self.arc} at {self.corner} cannot be saved to {path}: "
                                 f"{problem}")
        path.parent.mkdir(parents=True, exist_ok=True)
        meta = dict(cell=self.cell, arc=self.arc, pin=self.pin, side=self.side, sense=self.sense,
                    corner=self.corner, vdd=self.vdd, temp=self.temp, nodes=self.nodes,
                    span=list(self.span), info=self.info,
                    groups=[dict(terminals=g.terminals, members=g.members,
                                 steps=[np.shape(g.current)[0], np.shape(g.capacitance)[0]]) for g in self.groups])
        arrays = {}
        for i, group in enumerate(self.groups):
            arrays[f"group_{i}_current"] = group.current
            arrays[f"group_{i}_capacitance"] = group.capacitance
        np.savez_compressed(path, meta=np.array(json.dumps(meta)), **arrays)

    @classmethod
    def load(cls, path):
        # every array is read and checked against the meta here, so that a damaged file stops the command
        # that loads it with its name, before any evaluation worker meets it
        path = Path(path)
        try:
            with np.load(path) as data:
                arrays = {name: data[name] for name in data.files}
        except Exception as error:
            raise ModelError(f"model {path} cannot be read ({type(error).__name__}: {error}); {REMAKE}") from None
        try:
            return cls._unpack(arrays)
        except _Unfit as error:
            raise ModelError(f"model {path} {error}; {REMAKE}") from None

    @classmethod
    def _unpack(cls, arrays):
        if "meta" not in arrays:
            raise _Unfit("lacks its meta")
        try:
            meta = json.loads(str(arrays["meta"]))
        except json.JSONDecodeError as error:
            raise _Unfit(f"holds meta that is not JSON ({error})") from None
        if not isinstance(meta, dict):
            raise _Unfit("holds meta that is not a table of entries")
        for key in ("cell", "arc", "pin", "side", "sense", "corner", "vdd", "temp", "nodes", "span", "groups"):
            if key not in meta:
                raise _Unfit(f"holds meta without '{key}'")
        nodes = meta["nodes"]
        if (not isinstance(nodes, list) or len(nodes) < 2 or not all(isinstance(n, str) for n in nodes)
                or len(set(nodes)) != len(nodes)):
            raise _Unfit(f"names the nodes {nodes!r}, which are not an input and distinct state nodes")
        span, vdd = meta["span"], meta["vdd"]
        if not (isinstance(span, list) and len(span) == 2 and all(_number(v) for v in span) and span[0] < span[1]
                and _number(vdd) and vdd > 0):
            raise _Unfit(f"states the span {span!r} and supply {vdd!r}, which are not a rising pair and a "
                         f"positive voltage")
        if not isinstance(meta["groups"], list) or not all(
                isinstance(g, dict) and isinstance(g.get("terminals"), list) and isinstance(g.get("members"), list)
                for g in meta["groups"]):
            raise _Unfit("holds groups in its meta without their terminals and members")

        expected = {"meta"} | {f"group_{i}_{table}" for i in range(len(meta["groups"]))
                               for table in ("current", "capacitance")}
        missing = sorted(expected - set(arrays))
        if missing:
            raise _Unfit(f"lacks the array {missing[0]}")
        extra = sorted(set(arrays) - expected)
        if extra:
            raise _Unfit(f"holds the array {extra[0]}, which no group of its meta names")

        groups = []
        for i, entry in enumerate(meta["groups"]):
            # models saved before the step counts were stored state none
            steps = entry.get("steps")
            if steps is not None and not (isinstance(steps, list) and len(steps) == 2 and
                                          all(type(n) is int and n >= 2 for n in steps)):
                raise _Unfit(f"states the grid steps {steps!r} of group {i}, which are not two counts of 2 or more")
            group = DeviceGroup(entry["terminals"], entry["members"], arrays[f"group_{i}_current"],
                                arrays[f"group_{i}_capacitance"])
            problem = _misfit(nodes, group, steps)
            if problem:
                raise _Unfit(f"has group {i} {problem}")
            groups.append(group)
        return cls(meta["cell"], meta["arc"], meta["pin"], meta["side"], meta["sense"], meta["corner"],
                   meta["vdd"], meta["temp"], nodes, tuple(meta["span"]), groups, meta.get("info", {}))


def _misfit(nodes, group, steps=None):
    # what keeps a group's tables from fitting its terminals, members and grid, or None when they fit
    terminals, members = group.terminals, group.members
    name = f"({', '.join(map(str, terminals))})"
    if not all(isinstance(t, str) and t in nodes for t in terminals) or len(set(terminals)) != len(terminals):
        return f"{name}, whose terminals are not distinct nodes of the model ({', '.join(nodes)})"
    if not all(isinstance(m, str) and m in terminals and m != nodes[0] for m in members) or \
            len(set(members)) != len(members):
        return f"{name}, whose members {members} are not distinct state-node terminals"
    dims = len(terminals)
    tables = {"current": (np.asarray(group.current), (len(members),)),
              "capacitance": (np.asarray(group.capacitance), (dims, dims))}
    for number, (table, (array, tail)) in enumerate(tables.items()):
        count = array.shape[0] if array.ndim else 0
        stated = steps[number] if steps is not None else count
        shape = (stated,) * dims + tail
        if array.shape != shape or count < 2:
            grid = f"{stated} grid steps" if steps is not None else f"a first axis of {count} points"
            return (f"{name}, whose {table} table has the shape {array.shape} where its members "
                    f"({', '.join(members)}) and {grid} give {shape}")
        if array.dtype.kind != "f" or not np.isfinite(array).all():
            return f"{name}, whose {table} table holds values that are not finite numbers"
    return None


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)


class _Lookup:
    # Groups whose tables share a grid are looked up together, and matrices of ones add their columns into
    # the state currents, their slopes and the capacitance matrix. A capacitance table on a grid that nests
    # in a small current grid is resampled onto it, so that one lookup gives both.
    def __init__(self, node_names, groups, low, high, currents=True):
        nodes = len(node_names)
        states = nodes - 1
        self.nodes = nodes
        self.states = states
        constant = np.zeros((nodes, nodes))
        shared = {}
        used = set()
        for group in groups:
            name = "-".join(group.terminals)
            unknown = [n for n in list(group.terminals) + list(group.members) if n not in node_names]
            if unknown:
                raise ValueError(f"group {name}: {unknown[0]} is not a node of the model ({', '.join(node_names)})")
            if node_names[0] in group.members:
                raise ValueError(f"group {name}: the input {node_names[0]} takes no current from the model")
            columns = [node_names.index(t) for t in group.terminals]
            rows = [node_names.index(m) - 1 for m in group.members]
            dims = len(columns)
            used.update(columns)
            current = np.asarray(group.current, dtype=float)
            capacitance = np.asarray(group.capacitance, dtype=float)
            if current.shape[dims:] != (len(rows),) or capacitance.shape[dims:] != (dims, dims):
                raise ValueError(f"group {name}: current table {current.shape} or "
                                 f"capacitance table {capacitance.shape} does not fit {dims} terminals and "
                                 f"{len(rows)} members")
            if not currents:
                rows = []
            flat = capacitance.reshape((-1, dims * dims))
            if np.all(flat == flat[0]):
                constant[np.ix_(columns, columns)] += flat[0].reshape(dims, dims)
                capacitance = None
            grid = current.shape[:dims]
            # Resampling a capacitance table onto a grid of three axes costs more than a run saves, so only
            # two-terminal grids (14641 cells at 121 points) take it.
            if (capacitance is not None and rows and np.prod(grid) <= 20000
                    and _nests(capacitance.shape[:dims], grid)):
                shared.setdefault(grid, []).append((columns, rows, current, refine(capacitance, grid)))
                continue
            if rows:
                shared.setdefault(grid, []).append((columns, rows, current, None))
            if capacitance is not None:
                shared.setdefault(capacitance.shape[:dims], []).append((columns, [], None, capacitance))
        self.used = sorted(used)
        self.constant = constant[:, :, None] if constant.any() else None

        self.stacks = []
        self.single = []
        for grid, members in shared.items():
            dims = len(grid)
            widths = [(len(rows) if current is not None else 0, dims * dims if capacitance is not None else 0)
                      for _, rows, current, capacitance in members]
            width = max(a + b for a, b in widths)
            sloped = max(a for a, _ in widths)
            tables = len(members)
            values = np.zeros((tables,) + grid + (width,))
            # a looked-up column w of table g sits in row w * tables + g, and its slope along axis k in row
            # (k * sloped + w) * tables + g
            into_values = np.zeros((states + nodes * nodes, width * tables))
            into_slopes = np.zeros((states * nodes, dims * sloped * tables))
            for g, ((columns, rows, current, capacitance), (currents, terms)) in enumerate(zip(members, widths)):
                if currents:
                    values[g, ..., :currents] = current
                if terms:
                    values[g, ..., currents:currents + terms] = capacitance.reshape(grid + (terms,))
                for j, row in enumerate(rows[:currents]):
                    into_values[row, j * tables + g] = 1.0
                    for k, column in enumerate(columns):
                        into_slopes[row * nodes + column, (k * sloped + j) * tables + g] = 1.0
                for term in range(terms):
                    first, second = columns[term // dims], columns[term % dims]
                    into_values[states + first * nodes + second, (currents + term) * tables + g] = 1.0
            axes = [UniformAxis(low, high, count) for count in grid]
            self.stacks.append((StackedTable(axes, values), np.array([m[0] for m in members]).T, into_values,
                                into_slopes if sloped else None, sloped))
            # the same sums as lists of (table, column, target) for the lookup of a single point
            sums = [(int(r), divmod(int(place), tables)) for r, place in zip(*np.nonzero(into_values))]
            self.single.append(([m[0] for m in members],
                                [(g, w, r) for r, (w, g) in sums if r < states],
                                [(g, w, *divmod(r - states, nodes)) for r, (w, g) in sums if r >= states],
                                [(g, *divmod(q, sloped), *divmod(int(r), nodes))
                                 for r, place in zip(*np.nonzero(into_slopes))
                                 for q, g in [divmod(int(place), tables)]]))

    def __call__(self, points):
        # Currents, their slopes against every node and the capacitance matrix, each with the point as its
        # last axis, at points of shape (nodes, count) that lie on the tables.
        count = points.shape[1]
        total = slope = None
        for table, columns, into_values, into_slopes, sloped in self.stacks:
            if into_slopes is None:
                value = table.lookup(points[columns])
            else:
                value, gradient = table.lookup(points[columns], gradient=True, sloped=sloped)
                part = into_slopes @ gradient.reshape(-1, count)
                slope = part if slope is None else slope + part
            part = into_values @ value.reshape(-1, count)
            total = part if total is None else total + part
        states, nodes = self.states, self.nodes
        if total is None:
            total = np.zeros((states + nodes * nodes, count))
        if slope is None:
            slope = np.zeros((states * nodes, count))
        matrix = total[states:].reshape(nodes, nodes, count)
        if self.constant is not None:
            matrix = matrix + self.constant
        return total[:states], slope.reshape(states, nodes, count), matrix

    def point(self, voltages):
        # the same as a call at one point given as a list of node voltages, with the results as lists
        states, nodes = self.states, self.nodes
        current = [0.0] * states
        slope = [[0.0] * nodes for _ in range(states)]
        if self.constant is None:
            matrix = [[0.0] * nodes for _ in range(nodes)]
        else:
            matrix = self.constant[:, :, 0].tolist()
        for (table, *_, sloped), (columns, into_currents, into_matrix, into_slopes) in zip(self.stacks, self.single):
            values, slopes = table.point([[voltages[c] for c in group] for group in columns], sloped)
            for g, w, r in into_currents:
                current[r] += values[g][w]
            for g, w, i, j in into_matrix:
                matrix[i][j] += values[g][w]
            for g, k, w, row, column in into_slopes:
                slope[row][column] += slopes[g][k][w]
        return current, slope, matrix


def _nests(coarse, fine):
    return all(c >= 2 and (f - 1) % (c - 1) == 0 for c, f in zip(coarse, fine))
