import math
from dataclasses import dataclass

import numpy as np

from .evaluate import last_crossing
from .runner import Job, RunError, fill


@dataclass
class Stimulus:
    waveform: object
    load: float
    input_rising: bool
    output_rising: bool


def port_nets(subckt, pin, side, input_net, output_net, output=None):
    # the deck nets of the kit subcircuit's ports, the side inputs at their rails; with an output named, any
    # other port is refused with a KeyError that names it
    nets = []
    for port in subckt.ports:
        if port == subckt.power:
            nets.append("vdd")
        elif port == subckt.ground:
            nets.append("vss")
        elif port == pin:
            nets.append(input_net)
        elif port in side:
            nets.append("vdd" if side[port] else "vss")
        elif output is None or port == output:
            nets.append(output_net)
        else:
            raise KeyError(port)
    return nets


def transient_job(config, kit, corner, subckt, arc, pin, side, stimuli, stop, folder, step=None):
    body = []
    vectors = ["time"]
    for copy, stimulus in enumerate(stimuli):
        if not (math.isfinite(stimulus.load) and stimulus.load >= 0):
            raise RunError(f"{subckt.name} {arc} at {corner.name}: load {stimulus.load} F of copy {copy} is not "
                           f"a finite capacitance of zero or more")
        points = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(stimulus.waveform.times, stimulus.waveform.volts))
        body.append(f"vin{copy} in{copy} 0 pwl({points})")
        nets = port_nets(subckt, pin, side, f"in{copy}", f"out{copy}")
        body.append(f"x{copy} {' '.join(nets)} {subckt.name}")
        body.append(f"cl{copy} out{copy} 0 {stimulus.load:.6g}")
        vectors += [f"v(in{copy})", f"v(out{copy})"]
    step = step or max(float(config.verification["step_ps"]) * 1e-12, stop / 10000)
    text = fill("arc_transient.sp", cell=subckt.name, arc=arc, corner=corner.name,
                section=config.model_section, netlist=kit.netlist, temp=corner.temp, vdd=corner.vdd,
                options=config.verification["transient_options"], body="\n".join(body),
                step=f"{step:.6g}", stop=f"{stop:.6g}", maximum=f"{step:.6g}", vectors=vectors)
    return Job(subckt.name, arc, corner.name, "arc_transient.sp", text, vectors, folder)


def measure_transient(arrays, copy, stimulus, vdd, thresholds, job):
    time = arrays["time"]
    vin = arrays[f"v(in{copy})"]
    vout = arrays[f"v(out{copy})"]
    for name, values in (("time", time), (f"v(in{copy})", vin), (f"v(out{copy})", vout)):
        if not np.all(np.isfinite(values)):
            raise RunError(f"{name} holds a value that is not a finite number ({job.where()})")
    final = vdd if stimulus.output_rising else 0.0
    if abs(vout[-1] - final) > 0.02 * vdd:
        raise RunError(f"output of copy {copy} ends at {vout[-1]:.4f} V, not settled at {final:.3f} V "
                       f"({job.where()})")
    level_in = thresholds.input_level(stimulus.input_rising) * vdd
    level, lower, upper = (share * vdd for share in thresholds.output_levels(stimulus.output_rising))
    t_in = last_crossing(time, vin, level_in, stimulus.input_rising)
    t_out = last_crossing(time, vout, level, stimulus.output_rising)
    transition = abs(last_crossing(time, vout, upper, stimulus.output_rising)
                     - last_crossing(time, vout, lower, stimulus.output_rising)) / thresholds.derate
    return t_out - t_in, transition
