import json
import math
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty


class ReportError(Exception):
    pass


def provenance(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return commit + (" with uncommitted changes" if dirty else "")


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run make check first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} cannot be read: {error}") from None


def run_report(config):
    build = config.build
    characterised = _load(build / "report" / "characterise.json")
    library = _load(build / "report" / "library.json")
    verified = _load(build / "report" / "verify.json")
    signoff = _load(build / "signoff" / "sg13g2_csm" / "report.json")
    bench = _load(build / "report" / "benchmark.json")
    checks = signoff.get("checks", {})
    for name in ("liberty", "arcs", "reference", "faults"):
        if name not in checks:
            raise ReportError(f"signoff's report has no {name} check")

    low, high = config.temperature_range
    supplies = characterised["supplies"]
    highest = {_field(s, "highest_shipped_vdd", "characterise.json") for s in supplies}
    if len(highest) != 1:
        raise ReportError(f"characterise.json gives {len(highest)} different highest shipped supplies")
    highest = highest.pop()
    lines = [
        "# Run report",
        "",
        f"Written by `togglecurrent report` from the build of `make check` at commit {characterised['commit']} "
        f"on {characterised['workers']} cores. The figures below are that run's.",
        "",
        "## Supplies",
        "",
        f"The highest supply of the kit's shipped libraries is {highest:g} V, the largest nom_voltage of its "
        f"{config.library} Liberty files. A corner above it, or outside the specification's temperature range, is "
        "characterised all the same and marked on the console and in this table.",
        "",
        f"| Corner | VDD (V) | Temperature (C) | Inside {low:g} to {high:g} C | At most {highest:g} V |",
        "|---|---|---|---|---|",
    ]
    for s in supplies:
        inside = "no, extrapolated" if _field(s, "extrapolated", "characterise.json") else "yes"
        shipped = "no, above the shipped libraries" if _field(s, "above_shipped", "characterise.json") else "yes"
        lines.append(f"| {s['corner']} | {s['vdd']:.2f} | {s['temp']:g} | {inside} | {shipped} |")

    lines += ["", "## State nodes and device groups", "",
              "The C check column is the worst error of the summed group capacitances against `.ac` on the whole "
              "cell at two bias points, as a share of the larger diagonal entry of its row and column.", "",
              "| Corner | Cell | Arc | Sense | State nodes | Fixed | Cut off | Groups (terminals: devices) | "
              "C check (%) |", "|---|---|---|---|---|---|---|---|---|"]
    for a in characterised["arcs"]:
        fixed = ", ".join(f"{n}={v}" for n, v in a["fixed"].items()) or "none"
        groups = "; ".join(f"({', '.join(g['terminals'])}): {' '.join(g['devices'])}" for g in a["groups"])
        lines.append(f"| {a['corner']} | {a['cell']} | {a['arc']} | {a['sense']} | {', '.join(a['states'])} | "
                     f"{fixed} | {', '.join(a['cut_off']) or 'none'} | {groups} | "
                     f"{a['capacitance_check_error_pct']:.3f} |")

    lines += ["", "## DC transfer", "",
              "The model's DC output along a `.dc` sweep of the input from 0 to VDD, against the same sweep of the "
              "kit's subcircuit with the side inputs at their rails. The threshold error is the largest difference "
              "of the input at which the output crosses 10 %, 50 % and 90 % of the supply. The level error is the "
              "largest difference of the output wherever the cell's transfer has a slope of at most one. Both are "
              f"shares of the supply, and the bound is {config.grid['transfer_tolerance_pct']:g} %. The switching "
              "input is the cell's input at 50 % of the supply.", "",
              "| Corner | Cell | Arc | Switching input (V) | Threshold error (%) | Level error (%) |",
              "|---|---|---|---|---|---|"]
    for a in characterised["arcs"]:
        fields = [_field(a, key, "characterise.json") for key in
                  ("dc_transfer_switching_input", "dc_transfer_threshold_error_pct", "dc_transfer_level_error_pct")]
        lines.append(f"| {a['corner']} | {a['cell']} | {a['arc']} | {fields[0]:.4f} | {fields[1]:.4f} | "
                     f"{fields[2]:.4f} |")

    lines += ["", "## Liberty tables", "",
              "| Corner | Cell | Arc | Index points | Worst midpoint error (%) | Solver runs | Rise cap (fF) | Fall cap (fF) |",
              "|---|---|---|---|---|---|---|---|"]
    for a in library["arcs"]:
        lines.append(f"| {a['corner']} | {a['cell']} | {a['arc']} | {len(a['index_1'])} x {len(a['index_2'])} | "
                     f"{a['midpoint_error_pct']:.2f} | {a['runs']} | {a['rise_capacitance'] * 1e3:.3f} | "
                     f"{a['fall_capacitance'] * 1e3:.3f} |")

    lines += ["", "## Output load limits", "",
              f"The slew limit is the shipped header's default_max_transition of {library['max_transition']:g} ns. "
              "Each output's max_capacitance is the smaller of the last load index and the largest load at which "
              "the model's rise and fall transitions stay within the slew limit at every index slew.", "",
              "| Corner | Cell | Last load index (pF) | max_capacitance (pF) |", "|---|---|---|---|"]
    for (corner, cell), (last, limit) in sorted(_load_limits(library["arcs"]).items()):
        lines.append(f"| {corner} | {cell} | {last:g} | {limit:.6g} |")

    lines += ["", "## Slowest state of each pin", "",
              "The unconditional group of a pin with several sensitising states takes, entry by entry, the "
              "largest value of each table over the states, so its delay and transition at one entry can come "
              "from different states. For each such pin the table counts, for each state, the entries of the "
              "cell_rise and cell_fall tables at which its delay is the largest, and names the state with the "
              "most.",
              "", "| Corner | Cell | Pin | Slowest state | Entries where slowest | Entries of each state |",
              "|---|---|---|---|---|---|"]
    for r in library["slowest"]:
        counts = ", ".join(f"{c} {n}" for c, n in sorted(r["counts"].items()))
        lines.append(f"| {r['corner']} | {r['cell']} | {r['pin']} | {r['state']} | {r['entries']} of {r['of']} | "
                     f"{counts} |")

    limits = config.limits
    lines += ["", "## Arc verification against direct transistor runs", "",
              f"Straight ramps at the {verified['cases']} points of {config.verification['cases']}, both edges. "
              f"The bound is the larger of {limits['arc_error_pct']:g} % and {limits['arc_error_ps']:g} ps.", "",
              "| Corner | Cell | Arc | Worst error (ps) | (%) | Slew (ps) | Load (fF) | Edge | Result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(verified["worst"], key=lambda r: (r["corner"], r["cell"], r["arc"])):
        state = "pass" if r["pass"] else ("listed miss" if r["listed"] else "fail")
        lines.append(f"| {r['corner']} | {r['cell']} | {r['arc']} | {r['error_ps']:.2f} | {r['error_pct']:.2f} | "
                     f"{r['slew_ps']:.1f} | {r['load_ff']:.1f} | {r['edge']} | {state} |")

    budget = config.budget
    lines += ["", "## Evaluator against ngspice", "",
              f"The first edge of every arc at {bench['corner']}. The model integrates every entry of the "
              "shipped index as one system, and then the entries at the first, middle and last index of each "
              "axis alone, each from a fresh load of its model. ngspice runs the three diagonal entries among "
              "them, each as a plain run of a thousand time steps to that entry's own settle time. Each repeat "
              "gives the mean cost of an entry, a waveform alone and an ngspice run, and each figure is the "
              "median of five interleaved repeats. Both sides are CPU seconds of "
              f"one core with {', '.join(str(t) for t in bench['blas_threads'])} BLAS thread, the model's "
              "including the loading of its file and the ngspice side including its start-up. The targets are "
              f"{budget['entry_ratio']:g} of an ngspice run for a table entry and {budget['waveform_ratio']:g} "
              "for one waveform alone.", "",
              "| Corner | Cell | Arc | Entries | Waveforms alone | ngspice runs | Model per entry (ms) | "
              "Model per waveform alone (ms) | ngspice per run (ms) | Ratio per entry | Ratio per waveform alone | "
              "Entry | Waveform |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for b in bench["rows"]:
        lines.append(f"| {b['corner']} | {b['cell']} | {b['arc']} | {b['entries']} | {b['waveforms']} | "
                     f"{b['ngspice_runs']} | {b['model_entry_cpu_s'] * 1e3:.1f} | "
                     f"{b['model_waveform_cpu_s'] * 1e3:.1f} | "
                     f"{b['ngspice_run_cpu_s'] * 1e3:.0f} | {b['entry_ratio']:.4f} | "
                     f"{b['single_ratio']:.3f} | {_field(b, 'entry_state', 'benchmark.json')} | "
                     f"{_field(b, 'waveform_state', 'benchmark.json')} |")
    lines += ["", "An arc passes a target, is listed under a `speed:` row of `signoff/pending`, or fails."]

    figures = signoff.get("figures", {})
    median = figures.get("kit_median_error_typ_1p20V_25C_plain_pct")
    lines += ["", "## Sign-off", "",
              f"`signoff run signoff/sg13g2_csm.toml` gave {signoff.get('verdict')}.", "",
              "| Check | Status | Items passed |", "|---|---|---|"]
    for name, check in checks.items():
        lines.append(f"| {name} | {check.get('status')} | {_items_passed(name, check)} |")
    if median is None:
        raise ReportError("signoff's report has no kit median of typ_1p20V_25C")
    value = median["value"] if isinstance(median, dict) else median
    lines += ["", f"The median error of the 1.20 V tables against the kit's typical tables is {value:.2f} %, "
              f"against the limit of {config.limits['reference_plain_pct']:g} %."]

    evaluation = {(a["corner"], a["cell"], a["arc"]): a["seconds"] for a in library["arcs"]}
    lines += ["", "## Cost of each arc and supply", "",
              "CPU seconds of the ngspice runs that made the group tables and the capacitance check, and of the "
              "Liberty evaluations, whichever run made them first (cached results keep their cost). A group "
              "shared by several arcs counts in each of them.", "",
              "| Corner | Cell | Arc | Groups | DC points | Ramps | ngspice runs | ngspice (core-s) | "
              "Evaluation (core-s) | Total (core-s) |", "|---|---|---|---|---|---|---|---|---|---|"]
    total = 0.0
    for a in characterised["arcs"]:
        key = (a["corner"], a["cell"], a["arc"])
        if key not in evaluation:
            raise ReportError(f"the library report has no evaluation of {a['cell']} {a['arc']} at {a['corner']}")
        spice = a["ngspice_cpu_seconds"]
        total += spice + evaluation[key]
        lines.append(f"| {a['corner']} | {a['cell']} | {a['arc']} | {len(a['groups'])} | "
                     f"{sum(g['dc_points'] for g in a['groups'])} | {sum(g['ramps'] for g in a['groups'])} | "
                     f"{a['ngspice_runs']} | {spice:.1f} | {evaluation[key]:.1f} | {spice + evaluation[key]:.1f} |")
    total /= 60
    lines += ["", f"Characterisation of these cells at these supplies took {total:.1f} core-minutes in all, "
              f"against the {budget['characterisation_core_minutes']:g} core-minutes that the budget gives the "
              "seven cells at four supplies."]

    lines += ["", "## Memory", "",
              f"The largest resident size of one process of `togglecurrent library` was "
              f"{library['largest_child_megabytes']:.0f} MB for an ngspice run or evaluation worker and "
              f"{library['main_process_megabytes']:.0f} MB for the main process."]

    lines += ["", "## Run times", "",
              "| Step | Wall time (s) | Workers | ngspice runs |", "|---|---|---|---|",
              f"| characterise | {characterised['seconds']:.1f} | {characterised['workers']} | {characterised['ngspice_runs']} |",
              f"| library, characterisation included | {library['seconds']:.1f} | {library['workers']} | |",
              f"| verify | {verified['seconds']:.1f} | {verified['workers']} | {verified['runs']} |",
              f"| benchmark | {_field(bench, 'seconds', 'benchmark.json'):.1f} | "
              f"{_field(bench, 'workers', 'benchmark.json')} | "
              f"{sum(b['ngspice_runs'] for b in bench['rows']) * _field(bench, 'repeats', 'benchmark.json')} |"]
    for name in ("liberty", "logic", "arcs", "reference", "faults"):
        if name in checks:
            lines.append(f"| signoff {name} | {_seconds(name, checks[name])} | | |")
    return "\n".join(lines) + "\n", characterised["commit"]


def _field(entry, key, source):
    if key not in entry:
        raise ReportError(f"{source} gives no {key} of {entry.get('corner', 'an entry')}; run make check again")
    return entry[key]


# signoff leaves out a figure that it did not make, which must read as missing and never as a zero
def _items_passed(name, check):
    items = check.get("items")
    if items is None:
        return "not given"
    if not isinstance(items, list) or not all(isinstance(i, dict) for i in items):
        raise ReportError(f"signoff's {name} check gives items that cannot be read")
    if not items:
        return "no items"
    passed = sum(1 for i in items if i.get("status") == "pass")
    return f"{passed} of {len(items)}"


def _seconds(name, check):
    seconds = check.get("seconds")
    if seconds is None:
        return "not given"
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0:
        raise ReportError(f"signoff's {name} check gives {seconds!r} seconds, which is no time")
    return f"{seconds:.1f}"


def _load_limits(arcs):
    limits = {}
    for a in arcs:
        last, limit = limits.get((a["corner"], a["cell"]), (a["index_2"][-1], a["max_capacitance"]))
        limits[(a["corner"], a["cell"])] = (last, min(limit, a["max_capacitance"]))
    return limits


def liberty_sample(config, corner, cell):
    path = config.build / "lib" / f"sg13g2_csm_{corner}.lib"
    if not path.is_file():
        raise ReportError(f"{path} is missing; run make library first")
    library = parse_liberty(path.read_text())
    cells = [g for g in library.groups if g.group_name == "cell"]
    keep = [g for g in cells if str(g.args[0]).strip('"') == cell]
    if not keep:
        raise ReportError(f"{path} has no cell {cell}")
    used = set()
    for pin in keep[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                used.add(str(table.args[0]))
    library.groups = [g for g in library.groups
                      if g.group_name != "cell" and (g.group_name != "lu_table_template" or str(g.args[0]) in used)]
    library.groups += keep
    return library
