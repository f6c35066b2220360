import hashlib
import json
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from .evaluate import Evaluator, Thresholds, measure, ramp
from .model import ArcModel

SOURCES = ("evaluate.py", "interpolate.py", "model.py", "timing.py")


class RefinementError(RuntimeError):
    pass


def edges(sense):
    # (input rising, output rising) for each edge of the arc
    if sense == "positive_unate":
        return [(True, True), (False, False)]
    return [(True, False), (False, True)]


def initial_guess(model, input_rising, output_rising):
    start_high = not output_rising
    guess = [model.vdd if start_high else 0.0] + [model.vdd / 2] * (len(model.states) - 1)
    return np.array(guess)


class ArcTables:
    def __init__(self, model, thresholds, settings):
        self.model = model
        self.thresholds = thresholds
        self.evaluator = Evaluator(model, settings)
        self.settings = settings
        self.cache = {}
        self.runs = 0

    def ensure(self, slews, loads):
        # every missing entry of an edge goes into one vectorised system, in batches
        batch = int(self.settings["entries_per_run"])
        for input_rising, output_rising in edges(self.model.sense):
            missing = [(s, l) for s in slews for l in loads if (input_rising, s, l) not in self.cache]
            for first in range(0, len(missing), batch):
                chunk = missing[first:first + batch]
                waveforms = [ramp(self.model.vdd, s, input_rising, self.thresholds) for s, _ in chunk]
                guess = initial_guess(self.model, input_rising, output_rising)
                result = self.evaluator.run(waveforms, np.array([l for _, l in chunk]), guess,
                                            slews=[s for s, _ in chunk])
                self.runs += 1
                for i, (slew, load) in enumerate(chunk):
                    self.cache[(input_rising, slew, load)] = measure(
                        result, waveforms[i], self.model.vdd, self.thresholds, input_rising, output_rising, i)

    def value(self, input_rising, slew, load, quantity):
        return getattr(self.cache[(input_rising, slew, load)], quantity)

    def misses(self, slews, loads, limit):
        # midpoints where linear interpolation between neighbours misses the model
        add_slews, add_loads = set(), set()
        mid_slews = [(a, b, 0.5 * (a + b)) for a, b in zip(slews[:-1], slews[1:])]
        mid_loads = [(a, b, 0.5 * (a + b)) for a, b in zip(loads[:-1], loads[1:])]
        self.ensure([m for _, _, m in mid_slews], loads)
        self.ensure(slews, [m for _, _, m in mid_loads])
        worst = 0.0
        for input_rising, _ in edges(self.model.sense):
            for quantity in ("delay", "transition"):
                for a, b, m in mid_slews:
                    for load in loads:
                        error = self._error(input_rising, quantity, (a, load), (b, load), (m, load))
                        worst = max(worst, error)
                        if error > limit:
                            add_slews.add(m)
                for a, b, m in mid_loads:
                    for slew in slews:
                        error = self._error(input_rising, quantity, (slew, a), (slew, b), (slew, m))
                        worst = max(worst, error)
                        if error > limit:
                            add_loads.add(m)
        return add_slews, add_loads, worst

    def _error(self, input_rising, quantity, first, second, middle):
        linear = 0.5 * (self.value(input_rising, *first, quantity) + self.value(input_rising, *second, quantity))
        exact = self.value(input_rising, *middle, quantity)
        return abs(linear - exact) / abs(exact)

    def refine(self, slews, loads, limit_pct, max_points):
        return refine_together([self], slews, loads, limit_pct, max_points)

    def table(self, slews, loads, input_rising, quantity):
        return [[self.value(input_rising, s, l, quantity) for l in loads] for s in slews]

    def worst_transition(self, slews, load):
        self.ensure(slews, [load])
        return max(self.value(input_rising, s, load, "transition")
                   for input_rising, _ in edges(self.model.sense) for s in slews)

    def max_load(self, slews, loads, limit, search_pct, max_steps=40):
        # the largest load at which both output transitions stay within the slew limit at every index slew
        # The search stops in the middle half of the band below the limit, not anywhere in it. A second
        # evaluation at a load rounded for the Liberty moves the transition by the jitter of the solver's steps
        # (0.02 % of 2.495 ns for sg13g2_a21oi_1 at 1.00 V), which took a result 0.016 % inside the band's
        # lower edge across it.
        ceiling = limit * (1 - search_pct / 400)
        floor = limit * (1 - 3 * search_pct / 400)
        worst = [self.worst_transition(slews, load) for load in loads]
        if max(worst) <= ceiling:
            return loads[-1]
        first = next(k for k, w in enumerate(worst) if w > ceiling)
        where = f"{self.model.cell} {self.model.arc} at {self.model.corner}"
        if first == 0:
            raise RefinementError(f"{where}: the transition exceeds {ceiling * 1e9:.4g} ns, a quarter of the "
                                  f"search band below the slew limit of {limit * 1e9:.4g} ns, at the smallest "
                                  f"load of the index")
        low, high = loads[first - 1], loads[first]
        low_value, high_value = worst[first - 1], worst[first]
        if low_value >= floor:
            return low
        aim = 0.5 * (floor + ceiling)
        for _ in range(max_steps):
            # regula falsi, kept off the ends of the bracket so that it always shrinks
            share = min(max((aim - low_value) / (high_value - low_value), 0.05), 0.95)
            middle = low + share * (high - low)
            value = self.worst_transition(slews, middle)
            if value > ceiling:
                high, high_value = middle, value
            else:
                low, low_value = middle, value
                if value >= floor:
                    return middle
        raise RefinementError(f"{where}: no load with a transition in the middle half of the band "
                              f"{search_pct} % below the slew limit of {limit * 1e9:.4g} ns was found in "
                              f"{max_steps} evaluations")


def refine_together(states, slews, loads, limit_pct, max_points):
    # one index for all states of a pin: a midpoint goes in wherever any state needs it
    slews, loads = sorted(slews), sorted(loads)
    for tables in states:
        tables.ensure(slews, loads)
    while True:
        add_slews, add_loads, worst = set(), set(), 0.0
        for tables in states:
            more_slews, more_loads, error = tables.misses(slews, loads, limit_pct / 100)
            add_slews |= more_slews
            add_loads |= more_loads
            worst = max(worst, error)
        if not add_slews and not add_loads:
            return slews, loads, worst
        slews = sorted(set(slews) | add_slews)
        loads = sorted(set(loads) | add_loads)
        if len(slews) > max_points or len(loads) > max_points:
            model = states[0].model
            raise RefinementError(
                f"{model.cell} pin {model.pin} at {model.corner}: the index needs more than "
                f"{max_points} points to keep linear interpolation within {limit_pct} %")
        for tables in states:
            tables.ensure(slews, loads)


def cache_key(model_files, index_1, index_2, thresholds, max_transition, settings):
    digest = hashlib.sha256()
    for model_file in model_files:
        digest.update(Path(model_file).read_bytes())
    digest.update(json.dumps([[float(v) for v in index_1], [float(v) for v in index_2], asdict(thresholds),
                              float(max_transition), settings], sort_keys=True).encode())
    here = Path(__file__).resolve().parent
    for name in SOURCES:
        digest.update((here / name).read_bytes())
    return digest.hexdigest()


def arc_timing(task):
    model_file, output_file, *rest = task
    return pin_timing(([model_file], [output_file], *rest))[0]


def pin_timing(task):
    # every state of one pin, evaluated on one index
    model_files, output_files, index_1, index_2, thresholds, max_transition, settings = task
    thresholds = Thresholds(**thresholds)
    key = cache_key(model_files, index_1, index_2, thresholds, max_transition, settings)
    output_files = [Path(f) for f in output_files]
    stored = [read_stored(f, key) for f in output_files]
    if all(s is not None for s in stored):
        return stored

    started = time.process_time()
    liberty = settings["liberty"]
    states = [ArcTables(ArcModel.load(f), thresholds, settings["evaluation"]) for f in model_files]
    slews, loads, worst = refine_together(states, [s * 1e-9 for s in index_1], [l * 1e-12 for l in index_2],
                                          float(liberty["refine_pct"]), int(liberty["max_index_points"]))
    shared = time.process_time() - started
    results = []
    for tables, output_file in zip(states, output_files):
        started = time.process_time()
        results.append(state_result(tables, key, slews, loads, worst, index_1, index_2, max_transition, liberty))
        # the joint refinement is shared out evenly among the states
        results[-1]["seconds"] = time.process_time() - started + shared / len(states)
        results[-1]["digest"] = content_digest(results[-1])
        output_file.parent.mkdir(parents=True, exist_ok=True)
        output_file.write_text(json.dumps(results[-1], indent=1))
    return results


def state_result(tables, key, slews, loads, worst, index_1, index_2, max_transition, liberty):
    model = tables.model
    # input capacitance as charge over swing
    slew_c = index_1[int(liberty["capacitance_slew_index"])] * 1e-9
    load_c = index_2[int(liberty["capacitance_load_index"])] * 1e-12
    tables.ensure([slew_c], [load_c])
    capacitance = {}
    result = {"key": key, "cell": model.cell, "arc": model.arc, "pin": model.pin, "side": model.side,
              "sense": model.sense, "corner": model.corner, "vdd": model.vdd,
              "index_1": [s * 1e9 for s in slews], "index_2": [l * 1e12 for l in loads],
              "midpoint_error_pct": 100 * worst}
    for input_rising, output_rising in edges(model.sense):
        edge = "rise" if output_rising else "fall"
        result[f"cell_{edge}"] = [[v * 1e9 for v in row] for row in tables.table(slews, loads, input_rising, "delay")]
        result[f"{edge}_transition"] = [[v * 1e9 for v in row]
                                        for row in tables.table(slews, loads, input_rising, "transition")]
        charge = tables.value(input_rising, slew_c, load_c, "charge")
        swing = model.vdd if input_rising else -model.vdd
        capacitance["rise" if input_rising else "fall"] = charge / swing * 1e12
    result["max_capacitance"] = tables.max_load(slews, loads, max_transition * 1e-9,
                                                float(liberty["max_capacitance_search_pct"])) * 1e12
    result["rise_capacitance"] = capacitance["rise"]
    result["fall_capacitance"] = capacitance["fall"]
    result["runs"] = tables.runs
    return result


def content_digest(result):
    body = {k: v for k, v in result.items() if k != "digest"}
    return hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest()


def read_stored(path, key):
    # a stored result serves only if its inputs match and its values are as written
    if not path.is_file():
        return None
    try:
        stored = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError):
        return None
    if not isinstance(stored, dict) or stored.get("key") != key or stored.get("digest") != content_digest(stored):
        return None
    return stored
