import json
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

    lines = [
        "# Run report",
        "",
        f"Written by `togglecurrent report` from the build of `make check` at commit {characterised['commit']} "
        f"on {characterised['workers']} cores. The figures below are that run's.",
        "",
        "## Supplies",
        "",
        "| Corner | VDD (V) | Temperature (C) | Inside -40 to 125 C |",
        "|---|---|---|---|",
    ]
    for s in characterised["supplies"]:
        lines.append(f"| {s['corner']} | {s['vdd']:.2f} | {s['temp']:g} | {'no, extrapolated' if s['extrapolated'] else 'yes'} |")

    lines += ["", "## State nodes and table axes", "",
              "| Corner | Cell | Arc | Sense | State nodes | Fixed | Cut off | Current axes | C check (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for a in characterised["arcs"]:
        fixed = ", ".join(f"{n}={v}" for n, v in a["fixed"].items()) or "none"
        axes = "; ".join(f"I_{n}({', '.join(x)}) {a['current_steps'][n]}" for n, x in a["axes"].items())
        lines.append(f"| {a['corner']} | {a['cell']} | {a['arc']} | {a['sense']} | {', '.join(a['states'])} | "
                     f"{fixed} | {', '.join(a['cut_off']) or 'none'} | {axes} | {a['capacitance_check_error_pct']:.2f} |")

    lines += ["", "## Liberty tables", "",
              "| Corner | Cell | Arc | Index points | Worst midpoint error (%) | Solver runs | Rise cap (fF) | Fall cap (fF) |",
              "|---|---|---|---|---|---|---|---|"]
    for a in library["arcs"]:
        lines.append(f"| {a['corner']} | {a['cell']} | {a['arc']} | {len(a['index_1'])} x {len(a['index_2'])} | "
                     f"{a['midpoint_error_pct']:.2f} | {a['runs']} | {a['rise_capacitance'] * 1e3:.3f} | "
                     f"{a['fall_capacitance'] * 1e3:.3f} |")

    lines += ["", "## Arc verification against direct transistor runs", "",
              f"Straight ramps at the {verified['cases']} points of tests/cases/arc_points.toml, both edges. "
              "The bound is the larger of 5 % and 2 ps.", "",
              "| Corner | Cell | Arc | Worst error (ps) | (%) | Slew (ps) | Load (fF) | Edge | Result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(verified["worst"], key=lambda r: (r["corner"], r["cell"], r["arc"])):
        state = "pass" if r["pass"] else ("listed miss" if r["listed"] else "fail")
        lines.append(f"| {r['corner']} | {r['cell']} | {r['arc']} | {r['error_ps']:.2f} | {r['error_pct']:.2f} | "
                     f"{r['slew_ps']:.1f} | {r['load_ff']:.1f} | {r['edge']} | {state} |")

    lines += ["", "## Evaluator against ngspice", "",
              "One table row of shipped slews and loads for the first edge of every arc, the model integrating "
              "all entries as one system, against plain ngspice runs of one entry each (a thousand time steps), "
              "both on one core in the same benchmark run. The target for a table entry is a tenth of an "
              "ngspice run.", "",
              "| Corner | Cell | Arc | Entries | Model per entry (ms) | ngspice per run (ms) | Ratio per entry | "
              "Ratio of one waveform alone |", "|---|---|---|---|---|---|---|---|"]
    for b in bench["rows"]:
        lines.append(f"| {b['corner']} | {b['cell']} | {b['arc']} | {b['entries']} | "
                     f"{b['model_table_s'] / b['entries'] * 1e3:.1f} | {b['ngspice_run_s'] * 1e3:.0f} | "
                     f"{b['entry_ratio']:.3f} | {b['single_ratio']:.2f} |")

    figures = signoff.get("figures", {})
    median = figures.get("kit_median_error_typ_1p20V_25C_plain_pct")
    lines += ["", "## Sign-off", "",
              f"`signoff run signoff/sg13g2_csm.toml` gave {signoff.get('verdict')}.", "",
              "| Check | Status | Items passed |", "|---|---|---|"]
    for name, check in checks.items():
        items = check.get("items", [])
        passed = sum(1 for i in items if i.get("status") == "pass")
        lines.append(f"| {name} | {check.get('status')} | {passed} of {len(items)} |")
    if median is not None:
        value = median["value"] if isinstance(median, dict) else median
        lines += ["", f"The median error of the 1.20 V tables against the kit's typical tables is {value:.2f} %."]

    cost = {}
    for a in characterised["arcs"]:
        entry = cost.setdefault((a["corner"], a["cell"]), [0, 0.0, 0.0])
        entry[0] += a["ngspice_runs"]
        entry[1] += a["ngspice_seconds"]
    for a in library["arcs"]:
        cost.setdefault((a["corner"], a["cell"]), [0, 0.0, 0.0])[2] += a["seconds"]
    lines += ["", "## Cost of each cell and supply", "",
              "Core-seconds of the runs that made the tables and the Liberty evaluations, whichever run made "
              "them first (cached results keep their cost).", "",
              "| Corner | Cell | ngspice runs | ngspice (core-s) | Evaluation (core-s) |", "|---|---|---|---|---|"]
    for (corner, cell), (runs, spice, evaluation) in cost.items():
        lines.append(f"| {corner} | {cell} | {runs} | {spice:.1f} | {evaluation:.1f} |")
    total = sum(spice + evaluation for _, spice, evaluation in cost.values()) / 60
    lines += ["", f"Characterisation of these cells at these supplies took {total:.1f} core-minutes in all, "
              "against the 120 core-minutes that the budget gives the seven cells at four supplies."]

    lines += ["", "## Run times", "",
              "| Step | Wall time (s) | Workers | ngspice runs |", "|---|---|---|---|",
              f"| characterise | {characterised['seconds']:.1f} | {characterised['workers']} | {characterised['ngspice_runs']} |",
              f"| library, characterisation included | {library['seconds']:.1f} | {library['workers']} | |",
              f"| verify | {verified['seconds']:.1f} | {verified['workers']} | {verified['runs']} |"]
    for name in ("liberty", "logic", "arcs", "reference", "faults"):
        if name in checks:
            lines.append(f"| signoff {name} | {checks[name].get('seconds', 0):.1f} | | |")
    return "\n".join(lines) + "\n", characterised["commit"]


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
