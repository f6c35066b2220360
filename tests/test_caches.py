import dataclasses
import json
import os
import signal
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from togglecurrent import flow, tables
from togglecurrent.characterise import group_path, group_shapes, model_path, tables_path
from togglecurrent.flow import FlowError, library_path, planned_models, shipped_data
from togglecurrent.model import ArcModel
from togglecurrent.runner import Job
from togglecurrent.tables import TableError, read_cached
from togglecurrent.timing import content_digest, read_stored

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
