import math
from dataclasses import dataclass

import numpy as np

from .evaluate import EvaluationError, Evaluator
from .reference import port_nets
from .runner import Job, fill
from .tables import TableError

# output levels whose input crossings are compared, the logic levels of a 0 and a 1 and the delay threshold as
# fractions of the supply
LEVELS = (0.1, 0.5, 0.9)

# VDD/240 puts six sweep points into the narrowest switching region of the built arcs and more than three into
# every input interval of the 121-point current tables
STEPS = 240


@dataclass
class Transfer:
    threshold_error: float
    level_error: float
    switching_input: float

    @property
    def worst(self):
        return max(self.threshold_error, self.level_error)


def sweep_inputs(vdd):
    return np.linspace(0.0, vdd, STEPS + 1)


def transfer_job(config, kit, plan):
    subckt = plan.subckt
    try:
        nets = port_nets(subckt, plan.nodes.pin, plan.nodes.side, "in", "out", plan.nodes.nodes[1])
    except KeyError as error:
        raise TableError(f"{plan.cell} {plan.arc} at {plan.corner.name}: port {error.args[0]} of the kit subcircuit "
                         f"is neither a rail, an input nor the output {plan.nodes.nodes[1]}") from None
    vdd = plan.corner.vdd
    step = vdd / STEPS
    vectors = ["v(in)", "v(out)"]
    # the stop lies half a step past VDD, so that rounding in ngspice neither drops nor adds the last point
    text = fill("dc_transfer.sp", cell=plan.cell, arc=plan.arc, corner=plan.corner.name,
                section=config.model_section, netlist=kit.netlist, temp=plan.corner.temp, vdd=vdd,
                dc_options=config.grid["dc_options"],
                body="\n".join(["vin in 0 0", f"x0 {' '.join(nets)} {subckt.name}"]),
                sweep=f"vin 0 {vdd + step / 2:.9g} {step:.9g}", vectors=vectors)
    return Job(plan.cell, plan.arc, plan.corner.name, "dc_transfer.sp", text, vectors, plan.folder / "dc_transfer")


def transfer_curve(plan, job, arrays):
    # the input and output of the .dc sweep, refused unless they lie on the sweep's inputs and are finite
    expected = sweep_inputs(plan.corner.vdd)
    inputs, outputs = (np.asarray(arrays.get(name, []), dtype=float).real for name in ("v(in)", "v(out)"))
    if inputs.shape != expected.shape or outputs.shape != expected.shape:
        raise TableError(f"dc transfer gave {inputs.size} inputs and {outputs.size} outputs, not {expected.size} "
                         f"({job.where()})")
    if not np.all(np.isfinite(outputs)):
        raise TableError(f"dc transfer output holds values that are not finite ({job.where()})")
    if not np.allclose(inputs, expected, atol=1e-6, rtol=0):
        raise TableError(f"dc transfer inputs are not the sweep's ({job.where()})")
    return expected, outputs


def model_transfer(model, settings, inputs):
    # the model's DC output along the sweep, each solution starting from the last one found, and not a number
    # where the model has none
    evaluator = Evaluator(model, settings)
    rising = model.sense == "positive_unate"
    guess = np.array([0.0 if rising else model.vdd] + [model.vdd / 2] * (len(model.states) - 1))
    outputs = np.full(len(inputs), np.nan)
    for number, u in enumerate(inputs):
        try:
            guess = evaluator.dc_state(float(u), guess)
        except EvaluationError:
            continue
        outputs[number] = guess[0]
    return outputs


def crossings(inputs, outputs, level):
    # inputs at which the output crosses the level, between neighbouring points that both have a value
    above = outputs > level
    both = np.isfinite(outputs[:-1]) & np.isfinite(outputs[1:])
    found = []
    for i in np.flatnonzero(both & (above[:-1] != above[1:])):
        found.append(inputs[i] + (level - outputs[i]) * (inputs[i + 1] - inputs[i]) / (outputs[i + 1] - outputs[i]))
    return found


def flat_points(inputs, outputs):
    # points outside the switching region, where the slope of the transfer is at most one on both sides
    slope = np.abs(np.diff(outputs) / np.diff(inputs))
    left = np.concatenate(([0.0], slope))
    right = np.concatenate((slope, [0.0]))
    return (left <= 1.0) & (right <= 1.0)


def check_transfer(config, plan, inputs, cell, model):
    # the input at each output crossing, and the output wherever the cell's transfer is flat, within the bound of
    # the cell's as a share of the supply
    where = f"{plan.cell} {plan.arc} at {plan.corner.name}"
    vdd = plan.corner.vdd
    bound = float(config.grid["transfer_tolerance_pct"]) / 100
    inputs, cell, model = (np.asarray(a, dtype=float) for a in (inputs, cell, model))
    if not (inputs.ndim == 1 and inputs.shape == cell.shape == model.shape and len(inputs) >= 3):
        raise TableError(f"{where}: the DC transfer has {inputs.shape} inputs, {cell.shape} outputs of the cell "
                         f"and {model.shape} of the model")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(cell))):
        raise TableError(f"{where}: the .dc sweep of the cell holds values that are not finite")
    if np.any(np.diff(inputs) <= 0):
        raise TableError(f"{where}: the inputs of the DC transfer do not rise")

    # thresholds
    thresholds = []
    for fraction in LEVELS:
        level = fraction * vdd
        found = crossings(inputs, cell, level)
        if len(found) != 1:
            raise TableError(f"{where}: the output of the .dc sweep of the cell crosses {fraction * 100:g} % of the "
                             f"supply {len(found)} times, so the DC transfer has no threshold to compare")
        own = crossings(inputs, model, level)
        if own:
            far = max(own, key=lambda u: abs(u - found[0]))
            thresholds.append((abs(far - found[0]) / vdd, fraction, far, found[0]))
        elif np.all(np.isfinite(model)):
            thresholds.append((math.inf, fraction, None, found[0]))

    # output levels
    levels = []
    flat = flat_points(inputs, cell) & np.isfinite(model)
    for k in np.flatnonzero(flat):
        levels.append((abs(model[k] - cell[k]) / vdd, inputs[k], model[k], cell[k]))

    threshold = max(thresholds, default=(0.0,), key=lambda t: t[0])
    level = max(levels, default=(0.0,), key=lambda t: t[0])
    missed = f"{where}: the model's DC transfer misses the .dc sweep of the cell"
    if threshold[0] > bound and threshold[0] >= level[0]:
        error, fraction, own, found = threshold
        if own is None:
            raise TableError(f"{missed}, whose output crosses {fraction * 100:g} % of the supply at input "
                             f"{found:.4f} V while the model's never does")
        raise TableError(f"{missed} by {error * 100:.2f} % of the supply, above the bound of {bound * 100:g} %, in "
                         f"the input at which the output crosses {fraction * 100:g} % of the supply, {own:.4f} V in "
                         f"the model against {found:.4f} V in the cell")
    if level[0] > bound:
        error, u, own, found = level
        raise TableError(f"{missed} by {error * 100:.2f} % of the supply, above the bound of {bound * 100:g} %, in "
                         f"the output level at input {u:.4f} V, {own:.4f} V in the model against {found:.4f} V in "
                         f"the cell")
    unsolved = np.flatnonzero(~np.isfinite(model))
    if len(unsolved):
        raise TableError(f"{where}: the model has no DC solution at {len(unsolved)} of the {len(inputs)} inputs of "
                         f"the DC transfer sweep, the first at {inputs[unsolved[0]]:.4f} V")
    return Transfer(threshold[0], level[0], crossings(inputs, cell, LEVELS[1] * vdd)[0])
