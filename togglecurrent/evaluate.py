import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import BDF
from scipy.integrate._ivp.bdf import BdfDenseOutput
from scipy.optimize import root

from .interpolate import TableRangeError


class EvaluationError(RuntimeError):
    pass


@dataclass
class Thresholds:
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_upper_rise: float = 0.8
    slew_lower_fall: float = 0.2
    slew_upper_fall: float = 0.8
    derate: float = 1.0

    def __post_init__(self):
        for name in ("input_rise", "input_fall", "output_rise", "output_fall", "slew_lower_rise",
                     "slew_upper_rise", "slew_lower_fall", "slew_upper_fall"):
            value = getattr(self, name)
            if not 0.0 < value < 1.0:
                raise EvaluationError(f"threshold {name} is {value!r}, not a fraction of the swing between 0 and 1")
        for rising in (True, False):
            if self.slew_share(rising) <= 0:
                edge = "rise" if rising else "fall"
                raise EvaluationError(f"the lower slew threshold of the {edge} edge is not below the upper one")
        if not (math.isfinite(self.derate) and self.derate > 0):
            raise EvaluationError(f"slew derate {self.derate!r} is not a positive number")

    def input_level(self, rising):
        # fraction of the swing at which an input edge is timed
        return self.input_rise if rising else self.input_fall

    def output_levels(self, rising):
        # delay level, lower and upper slew level of an output edge, as fractions of the swing
        if rising:
            return self.output_rise, self.slew_lower_rise, self.slew_upper_rise
        return self.output_fall, self.slew_lower_fall, self.slew_upper_fall

    def slew_share(self, rising):
        _, lower, upper = self.output_levels(rising)
        return upper - lower


@dataclass
class Waveform:
    times: np.ndarray
    volts: np.ndarray

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.volts = np.asarray(self.volts, dtype=float)
        if self.times.ndim != 1 or self.times.shape != self.volts.shape or len(self.times) < 2:
            raise EvaluationError("a waveform needs matching time and voltage arrays of two or more points")
        for name, values in (("time", self.times), ("voltage", self.volts)):
            bad = np.flatnonzero(~np.isfinite(values))
            if len(bad):
                raise EvaluationError(f"waveform {name} {values[bad[0]]} at point {bad[0]} is not a finite number")
        if np.any(np.diff(self.times) <= 0):
            raise EvaluationError("waveform times must increase")

    def value(self, t):
        return np.interp(t, self.times, self.volts)

    def slope(self, t):
        if t < self.times[0] or t >= self.times[-1]:
            return 0.0
        segment = min(int(np.searchsorted(self.times, t, side="right")) - 1, len(self.times) - 2)
        return (self.volts[segment + 1] - self.volts[segment]) / (self.times[segment + 1] - self.times[segment])


def ramp(vdd, transition, rising, thresholds, start=0.0):
    full = transition * thresholds.derate / thresholds.slew_share(rising)
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    if start > 0:
        return Waveform([0.0, start, start + full], [low, low, high])
    return Waveform([0.0, full], [low, high])


@dataclass
class Result:
    times: np.ndarray
    output: np.ndarray
    charge: np.ndarray
    states: np.ndarray
    steps: int
    segments: list
    names: list = None
    targets: np.ndarray = None
    band: float = None

    def at(self, t):
        for low, high, solution in self.segments:
            if low <= t <= high:
                return solution(t)
        raise EvaluationError(f"time {t:.4g} s lies outside the evaluation")


class _BlockSolver(BDF):
    # The state vector holds each node voltage of every entry, then the charge of every entry. Entries are
    # independent and no derivative depends on the charge, so the Newton matrix falls apart into one small
    # block for each entry, whose last column is that of the identity. The blocks are inverted together in
    # closed form instead of factoring the whole matrix. This replaces internals of the BDF class of scipy
    # 1.17 (the Jacobian check, I, lu, solve_lu and the dense output), so a new scipy needs checking here.
    def __init__(self, fun, t0, y0, t_bound, jacobian, blocks, limit, check, **options):
        self.blocks = blocks
        self.limit = limit
        self.check = check
        self.inversions = fun.inversions
        self.failed_on = {}
        super().__init__(fun, t0, y0, t_bound, jac=jacobian, **options)
        self.I = np.eye(blocks[0])[:, :, None]
        self.lu = self._invert
        self.solve_lu = self._apply

    def _validate_jac(self, jac, sparsity):
        def wrapped(t, y):
            self.njev += 1
            return jac(t, y)

        return wrapped, wrapped(self.t, self.y)

    def _invert(self, matrix):
        self.nlu += 1
        states = self.blocks[0] - 1
        if self.blocks[1] == 1:
            rows = matrix[:, :, 0].tolist()
            block = [row[:states] for row in rows[:states]]
            inverse = _invert_small(block)
            self.inversions.kept.append(("Newton matrix", block, inverse))
            return inverse, rows[states][:states]
        block = matrix[:states, :states]
        inverse = _inverse(block)
        self.inversions.kept.append(("Newton matrix", block, inverse))
        return inverse, matrix[states, :states]

    def _apply(self, factors, vector):
        inverse, row = factors
        if self.blocks[1] == 1:
            values = vector.tolist()
            head = [sum(a * b for a, b in zip(line, values)) for line in inverse]
            return np.array(head + [values[-1] - sum(a * b for a, b in zip(row, head))])
        vector = vector.reshape(self.blocks)
        if len(inverse) == 1:
            head = inverse[0] * vector[0]
            return np.concatenate((head[0], vector[1] - row[0] * head[0]))
        head = (inverse * vector[None, :-1]).sum(axis=1)
        return np.concatenate((head.ravel(), vector[-1] - (row * head).sum(axis=0)))

    def _step_impl(self):
        self.check.steps += 1
        if self.check.steps > self.limit:
            return False, f"the step limit of {self.limit} solver steps was reached"
        success, message = super()._step_impl()
        if success:
            self.inversions.kept.clear()
            self.check(self.t, self.y)
        else:
            self.failed_on = self.inversions.singular()
        return success, message

    def record(self):
        # what the dense output of the last step needs, so that it is made only where it is asked for
        return self.t_old, self.t, self.h_abs * self.direction, self.order, self.D[:self.order + 1].copy()


_ALTERNATE = np.array([[1.0, -1.0], [-1.0, 1.0]])[:, :, None]


def _inverse(matrix):
    # inverse of each square matrix of a stack whose last axis is the entry
    size = matrix.shape[0]
    if size == 1:
        return 1.0 / matrix
    if size == 2:
        (a, b), (c, d) = matrix
        # [[d, -b], [-c, a]] over the determinant
        return matrix[::-1, ::-1].transpose(1, 0, 2) * (_ALTERNATE / (a * d - b * c))
    stack = np.moveaxis(matrix, -1, 0)
    try:
        return np.moveaxis(np.linalg.inv(stack), 0, -1)
    except np.linalg.LinAlgError:
        pass
    # numpy refuses the whole stack for one singular matrix, so each is inverted alone and a singular one
    # gives numbers that are not finite, which make the solver shrink its step as in the other paths
    inverse = np.full(stack.shape, np.nan)
    for entry, single in enumerate(stack):
        try:
            inverse[entry] = np.linalg.inv(single)
        except np.linalg.LinAlgError:
            pass
    return np.moveaxis(inverse, 0, -1)


def _invert_small(matrix):
    # inverse of a small matrix given as lists; a singular one gives numbers that are not finite, as _inverse does
    size = len(matrix)
    if size == 1:
        return [[1.0 / matrix[0][0] if matrix[0][0] else math.inf]]
    if size == 2:
        (a, b), (c, d) = matrix
        determinant = a * d - b * c
        if not determinant:
            return [[math.nan, math.nan], [math.nan, math.nan]]
        return [[d / determinant, -b / determinant], [-c / determinant, a / determinant]]
    rows = [list(row) + [float(i == j) for j in range(size)] for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if not rows[pivot][column]:
            return [[math.nan] * size for _ in range(size)]
        rows[column], rows[pivot] = rows[pivot], rows[column]
        rows[column] = [x / rows[column][column] for x in rows[column]]
        for r in range(size):
            if r != column:
                factor = rows[r][column]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[column])]
    return [row[size:] for row in rows]


def _indefinite(mass):
    # Entries, on the last axis, whose matrix has a leading principal minor that is not positive. Elimination
    # without row exchanges has the ratios of successive leading minors as its pivots, so every minor is
    # positive exactly when every pivot is.
    size = mass.shape[0]
    good = np.ones(mass.shape[2:], dtype=bool)
    rows = mass
    for k in range(size):
        pivot = rows[0, 0]
        good &= pivot > 0
        if k + 1 < size:
            rows = rows[1:, 1:] - rows[1:, :1] * (rows[:1, 1:] / np.where(good, pivot, 1.0))
    return np.flatnonzero(~good)


def _indefinite_small(mass):
    # the same for one matrix given as lists
    rows = mass
    while rows:
        pivot = rows[0][0]
        if not pivot > 0:
            return True
        rows = [[a - row[0] * b / pivot for a, b in zip(row[1:], rows[0][1:])] for row in rows[1:]]
    return False


def dominance(model):
    # Lower bounds of the row and column margins (diagonal entry less the magnitudes of the others) of the
    # capacitance matrix of the state nodes over the whole table, one for each state node. A margin cannot
    # fall below its least value at the grid points of a group's table, and the margins of the groups add up.
    nodes = model.nodes
    rows, columns = np.zeros(len(nodes) - 1), np.zeros(len(nodes) - 1)
    for group in model.groups:
        kept = [k for k, terminal in enumerate(group.terminals) if terminal != nodes[0]]
        if not kept:
            continue
        capacitance = np.asarray(group.capacitance, dtype=float)
        matrices = capacitance.reshape((-1,) + capacitance.shape[-2:])[:, kept][:, :, kept]
        diagonal = np.diagonal(matrices, axis1=1, axis2=2)
        magnitude = np.abs(matrices)
        index = [nodes.index(group.terminals[k]) - 1 for k in kept]
        rows[index] += (diagonal + np.abs(diagonal) - magnitude.sum(axis=2)).min(axis=0)
        columns[index] += (diagonal + np.abs(diagonal) - magnitude.sum(axis=1)).min(axis=0)
    return rows, columns


def _proven(model):
    # Where every row, or every column, has a positive margin, so does every leading block of the matrix. Its
    # eigenvalues then lie in Gershgorin discs right of zero, so its determinant is positive. A load only adds
    # to a margin.
    rows, columns = dominance(model)
    return bool(np.all(rows > 0) or np.all(columns > 0))


class _Inversions:
    # The mass matrices and Newton blocks inverted since the last accepted step, each with its inverse, so that a
    # failed step can tell which were singular without a test at every inversion.
    def __init__(self):
        self.kept = []

    def singular(self):
        # entry -> the first block whose inverse is not finite where the block itself was
        found = {}
        for block, matrix, inverse in self.kept:
            matrix, inverse = np.asarray(matrix, dtype=float), np.asarray(inverse, dtype=float)
            if matrix.ndim == 2:
                matrix, inverse = matrix[:, :, None], inverse[:, :, None]
            broken = np.isfinite(matrix).all(axis=(0, 1)) & ~np.isfinite(inverse).all(axis=(0, 1))
            for entry in np.flatnonzero(broken):
                found.setdefault(int(entry), block)
        return found


class _StepCheck:
    # after every accepted step, each state on its table and the mass matrix of each entry positive definite
    def __init__(self, model, equation, named):
        self.model = model
        self.equation = equation
        self.count = equation.count
        self.named = named
        self.steps = 0
        self.axis = model.axis("state", 2)
        # the mass matrix is looked up again only where the tables do not show it positive definite throughout
        self.proven = _proven(model)

    def __call__(self, t, y):
        x = y[:len(self.model.states) * self.count]
        if not (x.min() >= self.axis.low and x.max() <= self.axis.high):
            x = x.reshape(-1, self.count).T
            outside = ~self.axis.contains(x)
            if np.any(outside):
                entry, k = np.argwhere(outside)[0]
                node = self.model.states[k]
                raise TableRangeError(node, float(x[entry, k]), self.axis.low, self.axis.high,
                                      f" at {t * 1e12:.3f} ps in {self.named([entry])}")
        if self.proven:
            return
        found = self.equation.indefinite(t, y)
        if found is not None:
            entry, point = found
            voltages = ", ".join(f"{node} at {v:.4f} V" for node, v in zip(self.model.nodes, point))
            raise EvaluationError(f"{self.named([entry])}: the capacitance matrix of the state nodes is not "
                                  f"positive definite at {t * 1e12:.3f} ps, with {voltages}")


class _Equation:
    # the right-hand side answers from the evaluation that the Jacobian kept at the same point
    kept = None

    def __call__(self, t, y):
        kept = self.kept
        if kept is not None:
            self.kept = None
            if kept[0] == t and np.array_equal(kept[1], y):
                return kept[2]
        return self.evaluate(t, y)[0]


class _Entries(_Equation):
    # The state equation of every entry. The Jacobian is asked for at the point of the next evaluation, so
    # that evaluation is kept.
    def __init__(self, model, loads):
        self.model = model
        self.lookup = model._lookup()
        # the capacitance tables alone, made at the first check that needs them
        self.capacitances = None
        self.count = len(loads)
        self.states = len(model.states)
        self.low, self.high = model.span[0] * model.vdd, model.span[1] * model.vdd
        self.points = np.empty((self.states + 1, self.count))
        self.loads = loads
        self.inversions = _Inversions()
        self.kept = None

    def segment(self, base, origin, slope):
        self.base, self.origin, self.slope = base, origin, slope
        self.kept = None

    def evaluate(self, t, y):
        count, states = self.count, self.states
        points = self.points
        np.multiply(self.slope, t - self.base, out=points[0])
        points[0] += self.origin
        x = y[:states * count].reshape(states, count)
        # fmax and fmin take the table edge for a state that is not a number, so that the step fails in the solver
        np.fmin(np.fmax(x, self.low, out=points[1:]), self.high, out=points[1:])
        current, slope, c = self.lookup(points)
        mass = c[1:, 1:]
        mass[0, 0] += self.loads
        inverse = _inverse(mass)
        self.inversions.kept.append(("capacitance matrix of the state nodes", mass, inverse))
        drive = current - c[1:, 0] * self.slope
        if states == 1:
            dx = inverse[0] * drive
        else:
            dx = (inverse * drive[None]).sum(axis=1)
        # charge is carried in femtocoulombs so that the volt tolerance suits it
        dq = (c[0, 0] * self.slope + (c[0, 1:] * dx).sum(axis=0)) * 1e15
        return np.concatenate((dx.ravel(), dq)), inverse, slope, c

    def indefinite(self, t, y):
        # the first entry whose mass matrix is not positive definite at an accepted point, with its node voltages
        count, states = self.count, self.states
        points = np.empty_like(self.points)
        np.multiply(self.slope, t - self.base, out=points[0])
        points[0] += self.origin
        # an accepted state may lie past its table edge by the slack of the range check
        np.clip(y[:states * count].reshape(states, count), self.low, self.high, out=points[1:])
        if self.capacitances is None:
            self.capacitances = self.model._lookup(currents=False)
        mass = self.capacitances(points)[2][1:, 1:]
        mass[0, 0] += self.loads
        bad = _indefinite(mass)
        if len(bad):
            return int(bad[0]), points[:, bad[0]].tolist()
        return None

    def jacobian(self, t, y):
        derivative, inverse, slope, c = self.evaluate(t, y)
        self.kept = (t, y.copy(), derivative)
        states = self.states
        block = (inverse[:, :, None] * slope[None, :, 1:]).sum(axis=1)
        matrix = np.zeros((states + 1, states + 1, self.count))
        matrix[:states, :states] = block
        matrix[states, :states] = (c[0, 1:, None] * block).sum(axis=0) * 1e15
        return matrix


class _Entry(_Equation):
    # The state equation of a single entry, worked with plain numbers because array operations on a few
    # values cost more than the arithmetic itself. It gives the same results as _Entries.
    def __init__(self, model, load):
        self.model = model
        self.lookup = model._lookup()
        # the capacitance tables alone, made at the first check that needs them
        self.capacitances = None
        self.count = 1
        self.states = len(model.states)
        self.load = float(load)
        self.low, self.high = model.span[0] * model.vdd, model.span[1] * model.vdd
        self.inversions = _Inversions()
        self.kept = None

    def segment(self, base, origin, slope):
        self.base, self.origin, self.slope = base, float(origin[0]), float(slope[0])
        self.kept = None

    def evaluate(self, t, y):
        states, low, high, rate = self.states, self.low, self.high, self.slope
        values = y.tolist()
        point = [self.origin + rate * (t - self.base)] + [min(high, max(low, v)) for v in values[:states]]
        current, slope, c = self.lookup.point(point)
        mass = [row[1:] for row in c[1:]]
        mass[0][0] += self.load
        inverse = _invert_small(mass)
        self.inversions.kept.append(("capacitance matrix of the state nodes", mass, inverse))
        drive = [current[i] - c[i + 1][0] * rate for i in range(states)]
        dx = [sum(a * b for a, b in zip(line, drive)) for line in inverse]
        dq = (c[0][0] * rate + sum(a * b for a, b in zip(c[0][1:], dx))) * 1e15
        return np.array(dx + [dq]), inverse, slope, c

    def indefinite(self, t, y):
        low, high = self.low, self.high
        point = [self.origin + self.slope * (t - self.base)] + [min(high, max(low, v))
                                                                for v in y[:self.states].tolist()]
        if self.capacitances is None:
            self.capacitances = self.model._lookup(currents=False)
        c = self.capacitances.point(point)[2]
        mass = [row[1:] for row in c[1:]]
        mass[0][0] += self.load
        return (0, point) if _indefinite_small(mass) else None

    def jacobian(self, t, y):
        derivative, inverse, slope, c = self.evaluate(t, y)
        self.kept = (t, y.copy(), derivative)
        states = self.states
        block = [[sum(inverse[i][k] * slope[k][j + 1] for k in range(states)) for j in range(states)]
                 for i in range(states)]
        charge = [sum(c[0][k + 1] * block[k][j] for k in range(states)) * 1e15 for j in range(states)]
        return np.array([row + [0.0] for row in block] + [charge + [0.0]])[:, :, None]


class _Piece:
    # dense output of one solver's steps, in the order of the result: the states and charge of one entry
    # after another
    def __init__(self, start, steps, width, count):
        self.times = np.array([start] + [record[1] for record in steps])
        self.steps = steps
        self.width = width
        self.count = count
        self.made = {}

    def __call__(self, t):
        step = min(max(int(np.searchsorted(self.times, t, side="left")) - 1, 0), len(self.steps) - 1)
        if step not in self.made:
            self.made[step] = BdfDenseOutput(*self.steps[step])
        return self.made[step](t).reshape(self.width, self.count).T.ravel()


class Evaluator:
    def __init__(self, model, settings):
        self.model = model
        try:
            self.max_steps = int(settings["max_steps"])
            self.rtol = float(settings["rtol"])
            self.atol = float(settings["atol_volts"])
            self.settle = float(settings["settle_fraction"])
        except (KeyError, TypeError, ValueError) as error:
            raise EvaluationError(f"evaluation settings lack a number for {error}") from None
        # a DC solution is accepted when no node current exceeds the abstol of the decks that made the tables
        try:
            self.current_floor = float(model.info["current_floor"])
        except (KeyError, TypeError, ValueError):
            raise EvaluationError(f"{model.cell} {model.arc} at {model.corner}: the model does not state the "
                                  f"current floor of its tables") from None
        self.known = {}

    def dc_state(self, u, guess):
        model = self.model
        states = len(model.states)
        low, high = model.span[0] * model.vdd, model.span[1] * model.vdd

        lookup = model._lookup()

        def residual(x):
            current, slope, _ = lookup.point([u] + [min(high, max(low, v)) for v in x.tolist()])
            return np.array(current) * 1e6, np.array(slope)[:, 1:] * 1e6

        tries = [np.asarray(guess, dtype=float)]
        tries += [np.full(states, level) for level in (0.0, model.vdd / 2, model.vdd)]
        for start in tries:
            solution = root(residual, start, jac=True, method="hybr")
            x = solution.x
            # hybr can stall at a kink of the interpolant with the residual already met, so the residual decides
            if np.all((x >= low) & (x <= high)) and np.max(np.abs(residual(x)[0])) <= self.current_floor * 1e6:
                return x
        raise EvaluationError(f"{model.cell} {model.arc} at {model.corner}: no DC solution of the model "
                              f"at input {u:.4f} V")

    def run(self, waveforms, loads, guess, slews=None):
        # One entry for each load. A single waveform drives them all, or a list gives one for each. The slews
        # of ramps, where the caller has them, name the entries in errors.
        model = self.model
        where = f"{model.cell} {model.arc} at {model.corner}"
        # adding zero turns a load of -0.0 into 0.0
        loads = np.atleast_1d(np.asarray(loads, dtype=float)) + 0.0
        count = len(loads)
        if isinstance(waveforms, Waveform):
            waveforms = [waveforms] * count
        if len(waveforms) != count:
            raise EvaluationError(f"{where}: each load needs its own waveform, or one waveform serves them all")
        if slews is not None and len(slews) != count:
            raise EvaluationError(f"{where}: {len(slews)} slews name {count} entries")
        names = _entry_names(waveforms, loads, slews)

        def listed(indices):
            # the entries that an error concerns, every entry of the run where the failing one cannot be told
            return f"{'entry' if len(indices) == 1 else 'entries'} " + ", ".join(f"{k} ({names[k]})" for k in indices)

        def named(indices):
            return f"{where}, {listed(indices)}"

        def failure(integrator, message):
            # a failed step names the entries whose blocks were singular in it, or else every entry
            found = integrator.failed_on
            if not found:
                return f"{named(range(count))}: {message}"
            blocks = [f"the {block} of entry {entry}" for entry, block in sorted(found.items())]
            blocks = blocks[0] if len(blocks) == 1 else ", ".join(blocks[:-1]) + " and " + blocks[-1]
            return (f"{named(sorted(found))}: the solver step after {integrator.t * 1e12:.3f} ps failed because "
                    f"{blocks} {'is' if len(found) == 1 else 'are'} singular")

        bad = np.flatnonzero(~np.isfinite(loads) | (loads < 0))
        if len(bad):
            raise EvaluationError(f"{named(bad[:1])}: load {loads[bad[0]]} F of entry {bad[0]} is not a finite "
                                  f"capacitance of zero or more")
        states = len(model.states)
        low, high = model.span[0] * model.vdd, model.span[1] * model.vdd
        input_axis = model.axis(model.pin, 2)
        for waveform in waveforms:
            inside = input_axis.contains(waveform.volts)
            if not np.all(inside):
                bad = np.argwhere(~inside)[0][0]
                users = [k for k, other in enumerate(waveforms) if other is waveform]
                raise TableRangeError(model.pin, float(waveform.volts[bad]), low, high,
                                      f" at {waveform.times[bad] * 1e12:.3f} ps in {named(users)}")

        solved = {}

        def dc(u, start_guess):
            # an evaluator keeps the DC states it has found, as the table flow asks for the same ones often
            if u not in solved:
                key = (float(u), tuple(np.asarray(start_guess, dtype=float).tolist()))
                if key not in self.known:
                    try:
                        self.known[key] = self.dc_state(u, start_guess)
                    except EvaluationError:
                        users = [k for k, w in enumerate(waveforms) if u in (w.volts[0], w.volts[-1])]
                        # the reason comes first, because the entries of a table run are many
                        raise EvaluationError(f"{where}: no DC solution of the model at input {u:.4f} V, for "
                                              f"{listed(users)}") from None
                solved[u] = self.known[key]
            return solved[u]

        start = np.array([dc(w.volts[0], guess) for w in waveforms])
        target = np.array([dc(w.volts[-1], _rail_guess(model, guess))[0] for w in waveforms])
        y0 = np.concatenate((start.T.ravel(), np.zeros(count)))

        # the capacitance matrix of the state nodes must be positive definite where every entry starts
        start_points = np.column_stack((np.array([w.volts[0] for w in waveforms]), start))
        mass = np.moveaxis(model.capacitances(start_points)[:, 1:, 1:], 0, -1)
        mass[0, 0] += loads
        bad = _indefinite(mass)
        if len(bad):
            raise EvaluationError(f"{named(bad[:1])}: the capacitance matrix of the state nodes is not "
                                  f"positive definite where the entry starts")

        entries = _Entry(model, loads[0]) if count == 1 else _Entries(model, loads)
        check = _StepCheck(model, entries, named)
        times = [np.array([0.0])]
        values = [y0[None, :]]
        segments = []

        def solver(t0, t1, y):
            return _BlockSolver(entries, t0, y, t1, entries.jacobian, (states + 1, count), self.max_steps, check,
                                rtol=self.rtol, atol=self.atol, first_step=min(1e-13, (t1 - t0) / 4))

        def advance(integrator):
            # steps to the solver's end, kept as a piece of the result
            t0 = integrator.t
            steps, reached = [], []
            while integrator.status == "running":
                message = integrator.step()
                if integrator.status == "failed":
                    raise EvaluationError(failure(integrator, message))
                steps.append(integrator.record())
                reached.append(integrator.y)
            if steps:
                segments.append((t0, integrator.t, _Piece(t0, steps, states + 1, count)))
                times.append(np.array([record[1] for record in steps]))
                values.append(np.array(reached))
            return integrator.y

        def segment(t0, t1):
            middle = 0.5 * (t0 + t1)
            origin = np.array([w.value(t0) for w in waveforms])
            slope = np.array([w.slope(middle) for w in waveforms])
            entries.segment(t0, origin, slope)
            return slope

        breakpoints = np.unique(np.concatenate([w.times for w in waveforms]))
        y = y0
        moved = False
        for t0, t1 in zip(breakpoints[:-1], breakpoints[1:]):
            slope = segment(t0, t1)
            moved = moved or bool(np.any(slope != 0))
            if not moved:
                # every entry rests at its DC state until its input first moves
                segments.append((t0, t1, _Constant(y.reshape(states + 1, count).T.ravel())))
                times.append(np.array([t1]))
                values.append(y[None, :])
                continue
            y = advance(solver(t0, t1, y))

        # settle after the last breakpoint
        span = max(breakpoints[-1] - breakpoints[0], 20e-12)
        t = breakpoints[-1]
        while not np.all(np.abs(y[:count] - target) <= self.settle * model.vdd):
            segment(t, t + span)
            y = advance(solver(t, t + span, y))
            t += span
            span *= 2

        times = np.concatenate(times)
        values = np.concatenate(values).reshape(len(times), states + 1, count).transpose(0, 2, 1)
        return Result(times, values[:, :, 0], values[:, :, states], values[:, :, :states], check.steps, segments,
                      [named([k]) for k in range(count)], target, self.settle * model.vdd)


class _Constant:
    def __init__(self, y):
        self.y = y.copy()

    def __call__(self, t):
        return self.y


def _entry_names(waveforms, loads, slews):
    names = []
    for k, (waveform, load) in enumerate(zip(waveforms, loads)):
        if slews is None:
            span = (waveform.times[-1] - waveform.times[0]) * 1e12
            drive = f"an input of {len(waveform.times)} points over {span:.6g} ps"
        else:
            drive = f"slew {slews[k] * 1e12:.6g} ps"
        names.append(f"{drive}, load {load * 1e15:.6g} fF")
    return names


def _rail_guess(model, guess):
    flipped = np.asarray(guess, dtype=float).copy()
    flipped[0] = model.vdd - flipped[0]
    return flipped


def last_crossing(times, values, level, rising, refine=None):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        raise EvaluationError(f"the waveform never crosses {level:.4f} V {'upward' if rising else 'downward'}")
    i = index[-1]
    t0, t1 = times[i], times[i + 1]
    v0, v1 = values[i], values[i + 1]
    if refine is None:
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    from scipy.optimize import brentq
    return brentq(lambda t: refine(t) - level, t0, t1, xtol=1e-16)


@dataclass
class Measurement:
    delay: float
    transition: float
    charge: float


def measure(result, waveform, vdd, thresholds, input_rising, output_rising, load_index):
    level_in = thresholds.input_level(input_rising) * vdd
    column = result.output[:, load_index]
    states = result.states.shape[2]
    stride = states + 1

    def dense(t):
        return result.at(t)[load_index * stride]

    level_out, lower, upper = (share * vdd for share in thresholds.output_levels(output_rising))
    try:
        t_in = last_crossing(waveform.times, waveform.volts, level_in, input_rising)
        t_out = last_crossing(result.times, column, level_out, output_rising, dense)
        t_lower = last_crossing(result.times, column, lower, output_rising, dense)
        t_upper = last_crossing(result.times, column, upper, output_rising, dense)
        # The charge is read at the later of the end of the input edge and the settling of the entry's own
        # output. The end of the run would add the drift of a cut-off stack node until the slowest entry of the
        # batch settles, and an earlier read would miss the charge of the rest of the input edge.
        t_charge = max(edge_end(waveform), settled_time(result, load_index, output_rising, dense))
        charge = float(result.at(t_charge)[load_index * stride + states]) * 1e-15
    except (EvaluationError, ValueError) as error:
        if result.names is None:
            raise
        raise EvaluationError(f"{result.names[load_index]}: {error}") from None
    transition = abs(t_upper - t_lower) / thresholds.derate
    return Measurement(t_out - t_in, transition, charge)


def edge_end(waveform):
    # where the input reaches its final voltage, which a flat tail of the waveform does not move
    moving = np.flatnonzero(np.diff(waveform.volts) != 0)
    if len(moving) == 0:
        return float(waveform.times[0])
    return float(waveform.times[moving[-1] + 1])


def settled_time(result, entry, output_rising, dense):
    # where the output enters for good the settle band about its final DC value
    if result.targets is None or result.band is None:
        raise EvaluationError("the result gives no settle band of its entries")
    target = float(result.targets[entry])
    column = result.output[:, entry]
    if np.all(np.abs(column - target) <= result.band):
        return float(result.times[0])
    level = target - result.band if output_rising else target + result.band
    return last_crossing(result.times, column, level, output_rising, dense)
