import json
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from togglecurrent import flow
from togglecurrent.characterise import characterise, model_path
from togglecurrent.evaluate import Thresholds
from togglecurrent.flow import FlowError, judge_limits, limit_task, load_limits, shipped_data, written_library
from togglecurrent.model import ArcModel
from togglecurrent.pending import Row, cell_key
from togglecurrent.timing import ArcTables

CELL = "sg13g2_inv_1"


@pytest.fixture(scope="module")
def shipped(config, kit):
    return shipped_data(config, kit)


@pytest.fixture(scope="module")
def limited(config, inverter, shipped):
    plan, = inverter
    model_file = model_path(config, plan.corner.name, plan.cell, plan.arc)
    model = ArcModel.load(model_file)
    assert model.vdd == 0.80
    tables = ArcTables(model, Thresholds(**shipped["thresholds"]), config.evaluation)
    slews = [s * 1e-9 for s in shipped["indices"][CELL][0]]
    loads = [l * 1e-12 for l in shipped["indices"][CELL][1]]
    limit = shipped["max_transition"] * 1e-9
    search = float(config.liberty["max_capacitance_search_pct"])
    return model_file, tables, slews, loads, limit, search


def test_inverter_at_low_supply_is_limited_below_its_last_load(limited):
    # at 0.80 V the inverter's output transition at its last load index is past the slew limit
    model_file, tables, slews, loads, limit, search = limited
    assert tables.worst_transition(slews, loads[-1]) > limit
    load = tables.max_load(slews, loads, limit, search)
    assert loads[0] < load < loads[-1]


def test_second_evaluation_at_the_load_limit_meets_the_slew_limit(config, shipped, limited):
    model_file, tables, slews, loads, limit, search = limited
    load = tables.max_load(slews, loads, limit, search)
    transition = limit_task((str(model_file), slews, load, shipped["thresholds"], config.evaluation))
    # verify's band, which the search keeps within
    assert limit * (1 - search / 100) <= transition <= limit


def test_load_limit_rounded_as_written_passes_the_check(config, shipped, limited):
    # the library writes the limit to a millionth of a pF, and a second evaluation there moves the transition
    # by the jitter of the solver's steps, which must not take it out of the band that verify judges
    model_file, tables, slews, loads, limit, search = limited
    written = round(tables.max_load(slews, loads, limit, search) * 1e12, 6)
    transition = limit_task((str(model_file), slews, written * 1e-12, shipped["thresholds"], config.evaluation))
    record = {"corner": LOW, "cell": CELL, "last_load": loads[-1] * 1e12, "max_capacitance": written,
              "transition_ns": transition * 1e9}
    assert judge_limits([record], limit * 1e9, search) == []


def test_raised_slew_limit_gives_the_last_load(limited):
    model_file, tables, slews, loads, limit, search = limited
    # the search stops a quarter of its band below the limit, so the limit is raised past that
    above = tables.worst_transition(slews, loads[-1]) / (1 - search / 400) * 1.001
    assert tables.max_load(slews, loads, above, search) == loads[-1]


@pytest.fixture(scope="module")
def nominal(config, kit, shipped):
    corner = config.corner("typ_1p20V_25C")
    plan, = characterise(config, kit, [corner], [CELL], log=lambda text: None)[0]
    model = ArcModel.load(model_path(config, corner.name, plan.cell, plan.arc))
    assert model.vdd == 1.20
    return ArcTables(model, Thresholds(**shipped["thresholds"]), config.evaluation)


def test_inverter_at_nominal_supply_keeps_its_last_load(config, shipped, nominal):
    # at 1.20 V no transition of the inverter reaches the slew limit within its load index
    slews = [s * 1e-9 for s in shipped["indices"][CELL][0]]
    loads = [l * 1e-12 for l in shipped["indices"][CELL][1]]
    limit = shipped["max_transition"] * 1e-9
    assert nominal.worst_transition(slews, loads[-1]) < limit
    assert nominal.max_load(slews, loads, limit, float(config.liberty["max_capacitance_search_pct"])) == loads[-1]


# the written max_capacitance against every arc of its cell, with known transitions in place of the evaluation

LOW = "typ_0p80V_25C"
NAND = "sg13g2_nand2_2"
SLEWS_NS = [0.0186, 0.174, 1.263]
LOADS_PF = [0.001, 0.039, 0.6]
SLEW_LIMIT = 2.5074
SEARCH_PCT = 0.5
# the load in pF at which each arc's worst transition is 0.999 of the slew limit
ARC_LIMITS = {"A": 0.2, "B": 0.3}
CONVERTED = Path(__file__).resolve().parent / "cases" / "sg13g2_inv_1_A_typ_0p80V_25C.npz"


def reported(tmp_path, arcs, slews=SLEWS_NS, loads=LOADS_PF):
    # build/report/library.json as the library step writes it, with each arc's own limit as evaluated there
    build = tmp_path / "build"
    (build / "report").mkdir(parents=True, exist_ok=True)
    records = [{"corner": LOW, "cell": cell, "arc": arc, "index_1": slews, "index_2": loads,
                "max_capacitance": ARC_LIMITS.get(arc, loads[-1])} for cell, arc in arcs]
    (build / "report" / "library.json").write_text(json.dumps({"arcs": records}))
    return SimpleNamespace(root=tmp_path, build=build, evaluation={})


def library_text(cell, output):
    return (f"library (sg13g2_csm_{LOW}) {{\n  cell ({cell}) {{\n    pin (Y) {{\n      direction : output;\n"
            f"{output}    }}\n  }}\n}}\n")


def written(cell, value):
    return parse_liberty(library_text(cell, f"      max_capacitance : {value};\n"))


def known_transitions(task):
    model_file, slews, load, thresholds, settings = task
    assert slews == pytest.approx([s * 1e-9 for s in SLEWS_NS])
    return 0.999 * SLEW_LIMIT * 1e-9 * load / (ARC_LIMITS[Path(model_file).stem] * 1e-12)


def judged(config, library, names, monkeypatch, rows=()):
    monkeypatch.setattr(flow, "limit_task", known_transitions)
    arcs = [(LOW, NAND, name, f"models/{LOW}/{NAND}/{name}.npz") for name in names]
    limits = load_limits(config, arcs, {LOW: library}, list(rows), {}, 1)
    return limits, judge_limits(limits, SLEW_LIMIT, SEARCH_PCT)


ORDERS = [("A", "B"), ("B", "A")]


@pytest.mark.parametrize("names", ORDERS)
def test_written_smaller_limit_passes(tmp_path, monkeypatch, names):
    config = reported(tmp_path, [(NAND, n) for n in names])
    limits, failed = judged(config, written(NAND, 0.2), names, monkeypatch)
    assert failed == []
    assert len(limits) == 1
    assert limits[0]["max_capacitance"] == 0.2
    assert limits[0]["transition_ns"] == pytest.approx(0.999 * SLEW_LIMIT)
    assert limits[0]["pass"] is True


@pytest.mark.parametrize("names", ORDERS)
def test_written_larger_limit_fails(tmp_path, monkeypatch, names):
    config = reported(tmp_path, [(NAND, n) for n in names])
    limits, failed = judged(config, written(NAND, 0.3), names, monkeypatch)
    assert len(failed) == 1
    assert failed[0]["max_capacitance"] == 0.3
    assert failed[0]["transition_ns"] == pytest.approx(0.999 * SLEW_LIMIT * 1.5)


@pytest.mark.parametrize("names", ORDERS)
def test_every_arc_of_the_cell_is_judged_at_the_written_limit(tmp_path, monkeypatch, names):
    # judged on arc B alone, 0.2 pF would lie below the search band and fail
    config = reported(tmp_path, [(NAND, n) for n in names])
    limits, failed = judged(config, written(NAND, 0.2), names[:1], monkeypatch)
    assert (failed == []) == (names[0] == "A")


@pytest.mark.parametrize("output", [
    "",
    "      max_capacitance : fast;\n",
    "      max_capacitance : nan;\n",
    "      max_capacitance : 0;\n",
    "      max_capacitance : -0.2;\n",
], ids=["no-attribute", "text", "nan", "zero", "negative"])
def test_written_limit_missing_or_garbled_fails(tmp_path, monkeypatch, output):
    config = reported(tmp_path, [(NAND, "A"), (NAND, "B")])
    limits, failed = judged(config, parse_liberty(library_text(NAND, output)), ["A", "B"], monkeypatch)
    assert len(failed) == 1
    assert failed[0]["pass"] is False
    assert failed[0]["max_capacitance"] is None
    assert NAND in failed[0]["missing"]


def test_cell_missing_from_the_written_library_fails(tmp_path, monkeypatch):
    config = reported(tmp_path, [(NAND, "A"), (NAND, "B")])
    limits, failed = judged(config, written("sg13g2_inv_1", 0.2), ["A", "B"], monkeypatch)
    assert [r["missing"] for r in failed] == [f"the written library holds 0 cells named {NAND}"]


def test_listed_cell_missing_from_the_written_library_is_listed(tmp_path, monkeypatch):
    config = reported(tmp_path, [(NAND, "A"), (NAND, "B")])
    rows = [Row(cell_key(NAND, LOW), "left out while its arcs miss")]
    limits, failed = judged(config, written("sg13g2_inv_1", 0.2), ["A", "B"], monkeypatch, rows)
    assert failed == []
    assert len(limits) == 1
    assert limits[0]["listed"] and limits[0]["pass"] is None


def test_arc_missing_from_the_library_report_is_refused(tmp_path, monkeypatch):
    config = reported(tmp_path, [(NAND, "A")])
    with pytest.raises(FlowError, match=f"{NAND} B at {LOW}"):
        judged(config, written(NAND, 0.2), ["A", "B"], monkeypatch)


def test_missing_or_garbled_written_library_is_refused(tmp_path):
    config = SimpleNamespace(root=tmp_path, build=tmp_path / "build")
    with pytest.raises(FlowError, match="is missing"):
        written_library(config, LOW)
    path = tmp_path / "build" / "lib" / f"sg13g2_csm_{LOW}.lib"
    path.parent.mkdir(parents=True)
    path.write_text(library_text(NAND, "      max_capacitance : 0.2;\n")[:-4])
    with pytest.raises(FlowError, match="cannot be read"):
        written_library(config, LOW)


@pytest.fixture(scope="module")
def committed(config, shipped):
    # the committed inverter model at 0.80 V and its own load limit, by evaluation alone
    model = ArcModel.load(CONVERTED)
    assert (model.cell, model.corner) == (CELL, LOW)
    slews, loads = shipped["indices"][CELL]
    tables = ArcTables(model, Thresholds(**shipped["thresholds"]), config.evaluation)
    limit = tables.max_load([s * 1e-9 for s in slews], [l * 1e-12 for l in loads], shipped["max_transition"] * 1e-9,
                            float(config.liberty["max_capacitance_search_pct"]))
    assert limit < loads[-1] * 1e-12
    return slews, loads, round(limit * 1e12, 6)


@pytest.mark.parametrize("which, passes", [("own", True), ("last", False), ("first", False)])
def test_committed_model_judged_at_its_written_limit(tmp_path, config, shipped, committed, which, passes):
    slews, loads, own = committed
    value = {"own": own, "last": loads[-1], "first": loads[0]}[which]
    checked = reported(tmp_path, [(CELL, "A")], slews, loads)
    checked.evaluation = config.evaluation
    limits = load_limits(checked, [(LOW, CELL, "A", CONVERTED)], {LOW: written(CELL, value)}, [],
                         shipped["thresholds"], 1)
    failed = judge_limits(limits, shipped["max_transition"], float(config.liberty["max_capacitance_search_pct"]))
    assert (failed == []) == passes
    assert limits[0]["max_capacitance"] == value
    if which == "last":
        assert limits[0]["transition_ns"] > shipped["max_transition"]
