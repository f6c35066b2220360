import copy
import dataclasses
import json
from pathlib import Path

import pytest

from togglecurrent import config as configuration
from togglecurrent.report import ReportError, run_report

ROOT = Path(__file__).resolve().parent.parent

ARC = {"corner": "typ_0p80V_25C", "cell": "sg13g2_inv_1", "arc": "A"}
CHARACTERISED = {
    "commit": "0123456789ab", "workers": 1, "seconds": 10.0, "ngspice_runs": 3,
    "supplies": [{"corner": "typ_0p80V_25C", "vdd": 0.8, "temp": 25.0, "extrapolated": False,
                  "above_shipped": False, "highest_shipped_vdd": 1.65, "marks": []}],
    "arcs": [dict(ARC, sense="negative_unate", states=["Y"], fixed={}, cut_off=[],
                  groups=[{"terminals": ["A", "Y"], "devices": ["XN0", "XP0"], "dc_points": 14641, "ramps": 26}],
                  capacitance_check_error_pct=0.1, dc_transfer_switching_input=0.4099,
                  dc_transfer_threshold_error_pct=0.0107, dc_transfer_level_error_pct=0.053,
                  dc_transfer_error_pct=0.053,
                  ngspice_cpu_seconds=2.0, ngspice_runs=4)],
}
LIBRARY = {
    "seconds": 20.0, "workers": 1, "max_transition": 2.5074, "largest_child_megabytes": 100.0,
    "main_process_megabytes": 200.0,
    "slowest": [{"corner": "typ_0p80V_25C", "cell": "sg13g2_a21oi_1", "pin": "B1", "state": "A1&!A2", "entries": 30,
                 "of": 98, "counts": {"!A1&!A2": 28, "!A1&A2": 40, "A1&!A2": 30}}],
    "arcs": [dict(ARC, index_1=[0.0186, 0.174], index_2=[0.001, 0.039], midpoint_error_pct=1.0, runs=4,
                  seconds=5.0, rise_capacitance=0.002, fall_capacitance=0.0021, max_capacitance=0.039)],
}
VERIFIED = {"seconds": 30.0, "workers": 1, "runs": 2, "cases": 6, "worst": []}
BENCHMARK = {"corner": "typ_0p80V_25C", "blas_threads": [1], "rows": [], "seconds": 700.0, "workers": 2, "repeats": 5}
SIGNOFF = {
    "verdict": "OPEN",
    "figures": {"kit_median_error_typ_1p20V_25C_plain_pct": 10.0},
    "checks": {
        "lock": {"status": "n/a", "items": []},
        "liberty": {"status": "open", "seconds": 1.8, "items": [{"status": "pass"}, {"status": "fail"}]},
        "logic": {"status": "pass", "seconds": 0.0, "items": [{"status": "pass"}]},
        "arcs": {"status": "fail", "seconds": 20.0, "items": [{"status": "fail"}, {"status": "fail"}]},
        "reference": {"status": "pass", "items": [{"status": "pass"}]},
        "faults": {"status": "pass", "seconds": 1149.3},
    },
}


@pytest.fixture
def project(tmp_path):
    loaded = configuration.load(ROOT / "config" / "sg13g2_lowvdd.toml")
    return dataclasses.replace(loaded, root=tmp_path)


def write_build(config, signoff=SIGNOFF, characterised=CHARACTERISED, bench=BENCHMARK):
    reports = config.build / "report"
    reports.mkdir(parents=True, exist_ok=True)
    for name, data in (("characterise.json", characterised), ("library.json", LIBRARY),
                       ("verify.json", VERIFIED), ("benchmark.json", bench)):
        (reports / name).write_text(json.dumps(data))
    path = config.build / "signoff" / "sg13g2_csm" / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(signoff))


def report_lines(config, **data):
    write_build(config, **data)
    text, commit = run_report(config)
    assert commit == CHARACTERISED["commit"]
    return text.splitlines()


def row(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def test_items_passed_of_each_check(project):
    lines = report_lines(project)
    assert row(lines, "| liberty |") == "| liberty | open | 1 of 2 |"
    assert row(lines, "| arcs |") == "| arcs | fail | 0 of 2 |"
    assert row(lines, "| reference |") == "| reference | pass | 1 of 1 |"


def test_check_without_items_reads_as_missing(project):
    lines = report_lines(project)
    assert row(lines, "| faults |") == "| faults | pass | not given |"
    assert row(lines, "| lock |") == "| lock | n/a | no items |"
    assert not any("0 of 0" in line for line in lines)


def test_check_without_time_reads_as_missing(project):
    lines = report_lines(project)
    assert row(lines, "| signoff reference |") == "| signoff reference | not given | | |"
    assert row(lines, "| signoff logic |") == "| signoff logic | 0.0 | | |"
    assert row(lines, "| signoff faults |") == "| signoff faults | 1149.3 | | |"


@pytest.mark.parametrize("check, key, value", [
    ("faults", "seconds", "long"),
    ("faults", "seconds", -1.0),
    ("faults", "seconds", True),
    ("faults", "seconds", [1.0]),
    ("liberty", "items", "all"),
    ("liberty", "items", ["pass"]),
], ids=["text-time", "negative-time", "true-time", "list-time", "text-items", "text-item"])
def test_garbled_check_fails(project, check, key, value):
    signoff = copy.deepcopy(SIGNOFF)
    signoff["checks"][check][key] = value
    write_build(project, signoff=signoff)
    with pytest.raises(ReportError, match=f"signoff's {check} check"):
        run_report(project)


def test_missing_signoff_report_fails(project):
    write_build(project)
    (project.build / "signoff" / "sg13g2_csm" / "report.json").unlink()
    with pytest.raises(ReportError, match="missing"):
        run_report(project)


def test_slowest_section_states_the_rule_of_the_unconditional_group(project):
    lines = report_lines(project)
    start = lines.index("## Slowest state of each pin")
    paragraph = lines[start + 2]
    assert "largest value of each table over the states" in paragraph
    assert "at which its delay is the largest" in paragraph
    assert row(lines, "| typ_0p80V_25C | sg13g2_a21oi_1 | B1 |") == \
        "| typ_0p80V_25C | sg13g2_a21oi_1 | B1 | A1&!A2 | 30 of 98 | !A1&!A2 28, !A1&A2 40, A1&!A2 30 |"


def test_dc_transfer_of_each_arc_with_its_bound(project):
    lines = report_lines(project)
    start = lines.index("## DC transfer")
    assert "the bound is 0.2 %" in lines[start + 2]
    assert row(lines, "| typ_0p80V_25C | sg13g2_inv_1 | A | 0.4099 |") == \
        "| typ_0p80V_25C | sg13g2_inv_1 | A | 0.4099 | 0.0107 | 0.0530 |"


@pytest.mark.parametrize("key", ["dc_transfer_switching_input", "dc_transfer_threshold_error_pct",
                                 "dc_transfer_level_error_pct"])
def test_arc_without_its_dc_transfer_fails(project, key):
    arc = {k: v for k, v in CHARACTERISED["arcs"][0].items() if k != key}
    with pytest.raises(ReportError, match=key):
        report_lines(project, characterised=dict(CHARACTERISED, arcs=[arc]))


def supply(vdd, temp, extrapolated, above):
    return {"corner": f"typ_{vdd:g}V_{temp:g}C", "vdd": vdd, "temp": temp, "extrapolated": extrapolated,
            "above_shipped": above, "highest_shipped_vdd": 1.65, "marks": []}


def test_supplies_are_marked(project):
    characterised = dict(CHARACTERISED, supplies=[supply(1.65, 125.0, False, False), supply(1.8, 25.0, False, True),
                                                  supply(1.2, 130.0, True, False)])
    lines = report_lines(project, characterised=characterised)
    assert row(lines, "| Corner | VDD (V) |") == \
        "| Corner | VDD (V) | Temperature (C) | Inside -40 to 125 C | At most 1.65 V |"
    assert row(lines, "| typ_1.65V_125C |") == "| typ_1.65V_125C | 1.65 | 125 | yes | yes |"
    assert row(lines, "| typ_1.8V_25C |") == "| typ_1.8V_25C | 1.80 | 25 | yes | no, above the shipped libraries |"
    assert row(lines, "| typ_1.2V_130C |") == "| typ_1.2V_130C | 1.20 | 130 | no, extrapolated | yes |"


@pytest.mark.parametrize("key", ["above_shipped", "highest_shipped_vdd", "extrapolated"])
def test_supply_without_its_mark_fails(project, key):
    entry = supply(1.8, 25.0, False, True)
    del entry[key]
    with pytest.raises(ReportError, match=key):
        report_lines(project, characterised=dict(CHARACTERISED, supplies=[entry]))


def test_supplies_with_two_shipped_limits_fail(project):
    other = dict(supply(1.2, 25.0, False, False), highest_shipped_vdd=1.5)
    with pytest.raises(ReportError, match="2 different highest shipped supplies"):
        report_lines(project, characterised=dict(CHARACTERISED, supplies=[supply(1.8, 25.0, False, True), other]))


BENCH_ROW = {"corner": "typ_0p80V_25C", "cell": "sg13g2_inv_1", "arc": "A", "entries": 49, "waveforms": 9,
             "ngspice_runs": 3, "model_entry_cpu_s": 0.01, "model_waveform_cpu_s": 0.1, "ngspice_run_cpu_s": 0.5,
             "entry_ratio": 0.02, "single_ratio": 0.2, "entry_state": "pass", "waveform_state": "listed"}


def test_benchmark_rows_give_the_state_of_each_target_and_the_run_time(project):
    lines = report_lines(project, bench={**BENCHMARK, "rows": [BENCH_ROW]})
    assert row(lines, "| typ_0p80V_25C | sg13g2_inv_1 | A | 49 |") == (
        "| typ_0p80V_25C | sg13g2_inv_1 | A | 49 | 9 | 3 | 10.0 | 100.0 | 500 | 0.0200 | 0.200 | pass | listed |")
    assert row(lines, "| benchmark |") == "| benchmark | 700.0 | 2 | 15 |"


@pytest.mark.parametrize("key", ["seconds", "repeats"])
def test_benchmark_without_its_run_time_or_repeats_fails(project, key):
    bench = {k: v for k, v in {**BENCHMARK, "rows": [BENCH_ROW]}.items() if k != key}
    with pytest.raises(ReportError, match=key):
        report_lines(project, bench=bench)


def test_benchmark_row_without_its_state_fails(project):
    bench = {**BENCHMARK, "rows": [{k: v for k, v in BENCH_ROW.items() if k != "waveform_state"}]}
    with pytest.raises(ReportError, match="waveform_state"):
        report_lines(project, bench=bench)
