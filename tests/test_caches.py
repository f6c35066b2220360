import dataclasses
import json
import os
import shutil
import signal
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from togglecurrent import benchmark, cli, flow, runner, tables
from togglecurrent import characterise as characterise_module
from togglecurrent import config as configuration
from togglecurrent.characterise import characterise, group_path, group_shapes, model_path, tables_path
from togglecurrent.kit import parse_subckt
from togglecurrent.flow import FlowError, library_path, planned_models, shipped_data
from togglecurrent.model import ArcModel
from togglecurrent.runner import Job
from togglecurrent.tables import TableError, read_cached
from togglecurrent.timing import content_digest, read_stored

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_1"


class LibertyKit:
    # a kit whose shipped Liberty is a copy that the test may edit
    def __init__(self, path):
        self.path = path

    def liberty(self, name):
        return self.path


@pytest.fixture()
def shipped_copy(kit, config, tmp_path):
    copy = tmp_path / "shipped.lib"
    copy.write_text(kit.liberty(config.reference_liberty).read_text())
    local = dataclasses.replace(config, root=tmp_path, cells=[CELL])
    return local, copy


# shipped header and indices

def test_shipped_cache_follows_the_content(shipped_copy):
    local, copy = shipped_copy
    first = shipped_data(local, LibertyKit(copy))
    assert first["thresholds"]["slew_lower_rise"] == pytest.approx(0.2)
    copy.write_text(copy.read_text().replace("slew_lower_threshold_pct_rise : 20;",
                                             "slew_lower_threshold_pct_rise : 30;", 1))
    again = shipped_data(local, LibertyKit(copy))
    assert again["thresholds"]["slew_lower_rise"] == pytest.approx(0.3)


def test_shipped_data_is_the_same_cached_or_clean(shipped_copy):
    local, copy = shipped_copy
    clean = shipped_data(local, LibertyKit(copy))
    cached = shipped_data(local, LibertyKit(copy))
    assert json.dumps(clean) == json.dumps(cached)
    assert all(type(v) is float for v in clean["indices"][CELL][0])


# stored tables

def group_file(config, plan):
    with np.load(tables_path(config, plan.corner.name, plan.cell, plan.arc)) as data:
        key = str(data["groups"][0])
    path = group_path(config, plan.corner.name, key)
    with np.load(path) as data:
        assert str(data["key"]) == key
    return path, key


def test_corrupted_table_member_is_made_again(config, inverter, tmp_path):
    plan, = inverter
    source, key = group_file(config, plan)
    copy = tmp_path / "group.npz"
    raw = bytearray(source.read_bytes())
    # flip bytes in the middle of the file, inside a member, keeping the size
    middle = len(raw) // 2
    raw[middle:middle + 16] = bytes(b ^ 0xFF for b in raw[middle:middle + 16])
    copy.write_bytes(bytes(raw))
    limit = float(config.grid["max_table_megabytes"])
    stored, reason = read_cached(copy, key, limit, group_shapes(config, plan.groups[0]))
    assert stored is None
    assert "cannot be read" in reason


def test_stored_tables_serve_whole(config, inverter):
    plan, = inverter
    path, key = group_file(config, plan)
    limit, shapes = float(config.grid["max_table_megabytes"]), group_shapes(config, plan.groups[0])
    stored, reason = read_cached(path, key, limit, shapes)
    assert reason is None
    assert stored["capacitance"].ndim == 4
    assert read_cached(path, key + "0", limit, shapes)[0] is None


def test_tightened_size_limit_applies_to_stored_tables(config, inverter):
    plan, = inverter
    path, key = group_file(config, plan)
    with np.load(path) as data:
        megabytes = sum(np.asarray(data[n]).nbytes for n in data.files) / 2 ** 20
    shapes = group_shapes(config, plan.groups[0])
    assert read_cached(path, key, megabytes * 1.01, shapes)[0] is not None
    with pytest.raises(TableError, match="above"):
        read_cached(path, key, megabytes * 0.99, shapes)


def test_short_capacitance_ramp_is_refused(config, inverter):
    plan, = inverter
    group, = plan.groups
    jobs = tables.capacitance_jobs(config, group)[:1]
    job, meta = jobs[0]
    _, j, others, chunk, interval, spacing = meta
    steps = tables.capacitance_steps(config, len(group.terminals))
    period = 2 * (steps + 1) * interval
    time_axis = np.linspace(0, period * 0.9, 50)
    arrays = {name: np.zeros_like(time_axis) for name in job.vectors}
    arrays["time"] = time_axis
    caps = np.full((steps,) * 2 + (2, 2), np.nan)
    with pytest.raises(TableError, match="before its period"):
        tables.place_capacitances(config, group, job, meta, arrays, caps)


# stored timing

def test_edited_timing_value_is_not_served(tmp_path):
    result = {"key": "k", "cell_rise": [[0.05, 0.06]], "max_capacitance": 0.3}
    result["digest"] = content_digest(result)
    path = tmp_path / "A.json"
    path.write_text(json.dumps(result))
    assert read_stored(path, "k") == result
    assert read_stored(path, "other") is None
    path.write_text(json.dumps(result).replace("0.06", "0.07"))
    assert read_stored(path, "k") is None
    path.write_text("{garbled")
    assert read_stored(path, "k") is None


# planned models

def planned_report(config, arcs):
    path = config.build / "report" / "characterise.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"arcs": arcs}))


def test_planned_models_need_every_model(config, inverter, tmp_path):
    plan, = inverter
    model = ArcModel.load(model_path(config, plan.corner.name, plan.cell, plan.arc))
    local = dataclasses.replace(config, root=tmp_path, cells=[CELL])
    arc = {"corner": plan.corner.name, "cell": CELL, "arc": "A", "tables_key": model.info["tables_key"]}
    planned_report(local, [arc])
    with pytest.raises(FlowError, match="missing"):
        planned_models(local, [plan.corner])
    model.save(model_path(local, plan.corner.name, CELL, "A"))
    assert planned_models(local, [plan.corner]) == [model_path(local, plan.corner.name, CELL, "A")]
    planned_report(local, [dict(arc, tables_key="stale")])
    with pytest.raises(FlowError, match="not made from the tables"):
        planned_models(local, [plan.corner])
    planned_report(local, [])
    with pytest.raises(FlowError, match="plans no arc"):
        planned_models(local, [plan.corner])


# interrupted and failed builds

def test_failed_build_leaves_no_earlier_library(config, tmp_path, monkeypatch):
    local = dataclasses.replace(config, root=tmp_path)
    for corner in local.corners:
        path = library_path(local, corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library (old) { }\n")

    def failing(*arguments, **options):
        raise TableError("made to fail")

    monkeypatch.setattr(flow, "characterise", failing)
    with pytest.raises(TableError):
        flow.build_library(local, 1, log=lambda text: None)
    assert not any(library_path(local, c.name).exists() for c in local.corners)


def sleeper(task):
    # a task that is ended writes no finished file; one that is not ends by itself after its sleep
    folder, seconds = task
    (Path(folder) / "started" / str(os.getpid())).write_text("")
    time.sleep(seconds)
    (Path(folder) / "finished" / str(os.getpid())).write_text("")
    return seconds


# polls of 10 ms that the interrupt waits for the workers to start
POLLS = 3000


def interrupt_when_started(folder, count, done, sent):
    # a real signal, as a terminal's Ctrl-C sends, once the workers run, which wakes the waiting main thread
    for _ in range(POLLS):
        if done.is_set():
            return
        if len(list((Path(folder) / "started").iterdir())) >= count:
            os.kill(os.getpid(), signal.SIGINT)
            sent.append(True)
            return
        time.sleep(0.01)


def test_interrupt_cancels_the_evaluation_queue(tmp_path, interrupt_handler):
    for name in ("started", "finished"):
        (tmp_path / name).mkdir()
    done, sent = threading.Event(), []
    interrupter = threading.Thread(target=interrupt_when_started, args=(tmp_path, 2, done, sent), daemon=True)
    interrupter.start()
    try:
        with pytest.raises(KeyboardInterrupt):
            flow._pool(2, sleeper, [(str(tmp_path), 30.0)] * 6)
    finally:
        # no interrupt may arrive after the test
        done.set()
        interrupter.join()
    assert sent, f"the workers did not start within {POLLS} polls"
    started = [int(p.name) for p in (tmp_path / "started").iterdir()]
    assert len(started) == 2
    assert not list((tmp_path / "finished").iterdir())
    for pid in started:
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)


# a build against the configuration that verifies it

@pytest.fixture()
def built(config, kit, inverter, tmp_path):
    # a characterisation of the inverter at 0.80 V in a project of its own, from the session's stored tables
    plan, = inverter
    local = dataclasses.replace(config, root=tmp_path, cells=[CELL], corners=[plan.corner],
                                pending_path=tmp_path / "pending")
    # the project's own list names corners that this project does not have, which the commands refuse
    local.pending_path.write_text("todo:plots  not drawn yet\n")
    for folder in ("groups", "tables"):
        shutil.copytree(config.build / folder, local.build / folder)
    characterise(local, kit, local.corners, local.cells, 1, log=lambda text: None)
    return local, flow.planned_arcs(local, local.corners)


def test_characterisation_names_the_commit_that_it_started_at(config, kit, inverter, tmp_path, monkeypatch):
    plan, = inverter
    local = dataclasses.replace(config, root=tmp_path, cells=[CELL], corners=[plan.corner])
    for folder in ("groups", "tables"):
        shutil.copytree(config.build / folder, local.build / folder)
    # a commit lands while the logic runs
    head = {"commit": "1111111"}
    run_all = characterise_module.run_all

    def runs_and_commit(*arguments):
        head["commit"] = "2222222"
        return run_all(*arguments)

    monkeypatch.setattr(characterise_module, "provenance", lambda root: head["commit"])
    monkeypatch.setattr(characterise_module, "run_all", runs_and_commit)
    characterise(local, kit, local.corners, local.cells, 1, log=lambda text: None)
    assert json.loads((local.build / "report" / "characterise.json").read_text())["commit"] == "1111111"


def changed(local, **settings):
    grid = dict(local.grid, **settings.pop("grid", {}))
    corner = dataclasses.replace(local.corners[0], **settings.pop("corner", {}))
    return dataclasses.replace(local, grid=grid, corners=[corner], **settings)


def stored_key(local):
    model = ArcModel.load(model_path(local, "typ_0p80V_25C", CELL, "A"))
    return model.info["tables_key"]


def test_unchanged_configuration_matches_the_build(built, kit):
    local, planned = built
    assert flow.stale_models(local, kit, planned) == []


@pytest.mark.parametrize("settings, field, stored, configured", [
    ({"corner": {"temp": 27.0}}, "temp", "25.0", "27.0"),
    ({"corner": {"temp": 25.000001}}, "temp", "25.0", "25.000001"),
    ({"corner": {"vdd": 0.81}}, "vdd", "0.8", "0.81"),
    ({"corner": {"vdd": 0.8000000001}}, "vdd", "0.8", "0.8000000001"),
    ({"model_section": "mos_ss"}, "inputs.model_section", "mos_tt", "mos_ss"),
    ({"grid": {"current_steps": {"2": 123, "3": 49}}}, "inputs.grid.current_steps.2", "121", "123"),
    ({"grid": {"span": [-0.35, 1.4]}}, "inputs.grid.span", "[-0.35, 1.35]", "[-0.35, 1.4]"),
    ({"grid": {"dc_options": "abstol=1e-12 gmin=1e-13"}}, "inputs.grid.dc_options", "abstol=1e-12 gmin=1e-12",
     "abstol=1e-12 gmin=1e-13"),
], ids=["temperature", "temperature-just-past", "supply", "supply-just-past", "section", "current-steps", "span",
        "dc-options"])
def test_changed_configuration_is_refused(built, kit, settings, field, stored, configured):
    local, planned = built
    differences = flow.stale_models(changed(local, **settings), kit, planned)
    assert differences[0] == (f"typ_0p80V_25C {CELL} A: {field} is {stored} in the model and {configured} in the "
                              f"configuration")
    assert len(differences) == 2
    assert differences[1].startswith(f"typ_0p80V_25C {CELL} A: tables_key is {stored_key(local)} in the model and ")


def test_changed_tolerance_is_refused_with_the_same_tables(built, kit):
    # the tolerance of the cross-check makes no deck, so only the stated input differs
    local, planned = built
    assert flow.stale_models(changed(local, grid={"check_tolerance_pct": 1.0}), kit, planned) == [
        f"typ_0p80V_25C {CELL} A: inputs.grid.check_tolerance_pct is 2.0 in the model and 1.0 in the configuration"]


class WidenedKit:
    # the kit with the inverter's NMOS widened, as a changed netlist would give it
    def __init__(self, kit):
        self.device_models = kit.device_models
        self.kit = kit

    def subckt(self, cell):
        text = "\n".join(self.kit.subckt(cell).lines)
        assert text.count("w=740.00n") == 1
        return parse_subckt(text.replace("w=740.00n", "w=750.00n"), cell)


def test_changed_kit_netlist_is_refused(built, kit):
    local, planned = built
    differences = flow.stale_models(local, WidenedKit(kit), planned)
    assert [d.split(" is ")[0] for d in differences] == [f"typ_0p80V_25C {CELL} A: inputs.subckt",
                                                         f"typ_0p80V_25C {CELL} A: tables_key"]


class RemodelledKit:
    # the kit with other bytes in its device model files
    def __init__(self, kit):
        self.device_models = kit.device_models + b"*"
        self.subckt = kit.subckt


def test_changed_device_models_are_refused(built, kit):
    local, planned = built
    differences = flow.stale_models(local, RemodelledKit(kit), planned)
    assert [d.split(" is ")[0] for d in differences] == [f"typ_0p80V_25C {CELL} A: tables_key"]


@pytest.mark.parametrize("template", ["dc_surface.sp", "cap_sweep.sp", "cap_check.sp"])
def test_changed_deck_template_is_refused(built, kit, tmp_path, monkeypatch, template):
    local, planned = built
    decks = tmp_path / "decks"
    shutil.copytree(runner.DECKS, decks)
    text = (decks / template).read_text()
    (decks / template).write_text(text.replace(".temp ${temp}\n", ".temp ${temp}\n.options savecurrents\n", 1))
    assert (decks / template).read_text() != text
    monkeypatch.setattr(runner, "DECKS", decks)
    differences = flow.stale_models(local, kit, planned)
    assert [d.split(" is ")[0] for d in differences] == [f"typ_0p80V_25C {CELL} A: tables_key"]


def edited_model(local, change):
    path = model_path(local, "typ_0p80V_25C", CELL, "A")
    model = ArcModel.load(path)
    change(model.info)
    model.save(path)


def test_model_without_its_inputs_is_refused(built, kit):
    local, planned = built
    edited_model(local, lambda info: info.pop("inputs"))
    assert flow.stale_models(local, kit, planned) == [
        f"typ_0p80V_25C {CELL} A: the model does not state the inputs that made it"]


def test_model_with_garbled_inputs_is_refused(built, kit):
    local, planned = built
    edited_model(local, lambda info: info.update(inputs="mos_tt"))
    differences = flow.stale_models(local, kit, planned)
    assert f"typ_0p80V_25C {CELL} A: inputs.model_section is not stated in the model and mos_tt in the " \
           f"configuration" in differences
    assert differences[-1] == f"typ_0p80V_25C {CELL} A: inputs is mos_tt in the model and not stated in the configuration"


def test_model_without_its_tables_key_is_refused(built, kit):
    local, planned = built
    edited_model(local, lambda info: info.pop("tables_key"))
    differences = flow.stale_models(local, kit, planned)
    assert len(differences) == 1
    assert differences[0].startswith(f"typ_0p80V_25C {CELL} A: tables_key is not stated in the model and ")


@pytest.mark.parametrize("garble", [{"side": None}, {"side": {"B": 2}}, {"side": {"A": 1}}, {"pin": ""},
                                    {"sense": None}])
def test_garbled_plan_is_refused(built, kit, garble):
    local, planned = built
    with pytest.raises(FlowError, match="which are no input, held levels and sense"):
        flow.stale_models(local, kit, [dict(planned[0], **garble)])


@pytest.fixture()
def verified(built, monkeypatch):
    # the verify command on the built project, with no run or evaluation allowed
    local, _ = built
    cases = local.root / local.verification["cases"]
    cases.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / local.verification["cases"], cases)

    def no_run(*arguments, **options):
        raise AssertionError("verify started a run or an evaluation")

    monkeypatch.setattr(flow, "run_all", no_run)
    monkeypatch.setattr(flow, "_pool", no_run)
    return local


def test_verify_refuses_the_build_at_another_temperature(verified, monkeypatch, capsys):
    warmer = changed(verified, corner={"temp": 27.0})
    monkeypatch.setattr(configuration, "load", lambda path: warmer)
    assert cli.main(["--workers", "1", "verify"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == ("togglecurrent: FlowError: the build does not match sg13g2_lowvdd.toml, so it is not "
                        "verified; make library makes it again:")
    assert lines[1] == f"  typ_0p80V_25C {CELL} A: temp is 25.0 in the model and 27.0 in the configuration"
    assert lines[2].startswith(f"  typ_0p80V_25C {CELL} A: tables_key is ")
    assert len(lines) == 3


def test_benchmark_refuses_the_build_at_another_temperature(verified, monkeypatch, capsys):
    warmer = changed(verified, corner={"temp": 27.0})
    monkeypatch.setattr(configuration, "load", lambda path: warmer)
    monkeypatch.setattr(benchmark, "_pool", lambda *arguments: pytest.fail("the benchmark timed a stale build"))
    assert cli.main(["--workers", "1", "benchmark", "--corner", "typ_0p80V_25C"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == ("togglecurrent: FlowError: the build does not match sg13g2_lowvdd.toml, so it is not "
                        "timed; make library makes it again:")
    assert lines[1] == f"  typ_0p80V_25C {CELL} A: temp is 25.0 in the model and 27.0 in the configuration"


def test_verify_takes_the_build_at_its_own_temperature_on_to_the_library(verified, monkeypatch, capsys):
    monkeypatch.setattr(configuration, "load", lambda path: verified)
    assert cli.main(["--workers", "1", "verify"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "togglecurrent: FlowError: build/lib/sg13g2_csm_typ_0p80V_25C.lib is missing; run the library first"]
