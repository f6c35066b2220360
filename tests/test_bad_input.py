import dataclasses
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from togglecurrent import characterise, cli, flow
from togglecurrent import config as configuration
from togglecurrent.characterise import check_shapes, group_path, group_shapes, model_path, tables_path
from togglecurrent.model import ArcModel, DeviceGroup, ModelError
from togglecurrent.tables import read_cached

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_1"


def arrays_of(path):
    with np.load(path) as data:
        return {name: np.array(data[name]) for name in data.files}


def truncate(path):
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])


def reshape_capacitance(path):
    arrays = arrays_of(path)
    arrays["group_0_capacitance"] = np.moveaxis(arrays["group_0_capacitance"], -1, 0)
    np.savez_compressed(path, **arrays)


def drop_capacitance(path):
    arrays = arrays_of(path)
    del arrays["group_0_capacitance"]
    np.savez_compressed(path, **arrays)


# models

@pytest.fixture()
def project(config, inverter, tmp_path):
    # a project whose build holds the inverter's model and the characterisation report that plans it
    plan, = inverter
    # the project's own list names corners that this one leaves out, which the list may not do
    listed = tmp_path / "signoff" / "pending"
    listed.parent.mkdir(parents=True)
    listed.write_text("todo:plots  plots are not drawn\n")
    local = dataclasses.replace(config, root=tmp_path, cells=[CELL], corners=[plan.corner], pending_path=listed)
    source = model_path(config, plan.corner.name, CELL, plan.arc)
    target = model_path(local, plan.corner.name, CELL, plan.arc)
    target.parent.mkdir(parents=True)
    shutil.copyfile(source, target)
    report = local.build / "report" / "characterise.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"arcs": [{"corner": plan.corner.name, "cell": CELL, "arc": plan.arc,
                                            "tables_key": ArcModel.load(source).info["tables_key"]}]}))
    cases = tmp_path / config.verification["cases"]
    cases.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / config.verification["cases"], cases)
    return local, target


@pytest.mark.parametrize("damage, reason", [
    (truncate, "cannot be read"),
    (reshape_capacitance, r"capacitance table has the shape \(2, 13, 13, 2\)"),
    (drop_capacitance, "lacks the array group_0_capacitance"),
], ids=["truncated", "wrong-shape", "missing-array"])
def test_damaged_model_stops_verify_with_its_name(project, monkeypatch, capsys, damage, reason):
    local, target = project
    damage(target)

    def no_pool(*arguments):
        raise AssertionError("an evaluation worker was started with a damaged model")

    monkeypatch.setattr(configuration, "load", lambda path: local)
    monkeypatch.setattr(flow, "_pool", no_pool)
    assert cli.main(["--workers", "2", "verify"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"togglecurrent: ModelError: model {target} ")
    assert lines[0].endswith("; make library makes it again")
    assert len(re.findall(reason, lines[0])) == 1


def test_whole_model_passes_the_same_load(project):
    local, target = project
    plan = json.loads((local.build / "report" / "characterise.json").read_text())["arcs"][0]
    assert flow.planned_models(local, local.corners) == [target]
    model = ArcModel.load(target)
    assert (model.cell, model.arc, model.corner) == (CELL, plan["arc"], plan["corner"])


def small_model(current_steps=3, capacitance_steps=2):
    current = np.arange(current_steps ** 2, dtype=float).reshape(current_steps, current_steps, 1)
    capacitance = np.arange(capacitance_steps ** 2 * 4, dtype=float).reshape(
        capacitance_steps, capacitance_steps, 2, 2) * 1e-15
    return ArcModel(CELL, "A", "A", {}, "negative_unate", "typ_0p80V_25C", 0.8, 25.0, ["A", "Y"], (-0.35, 1.35),
                    [DeviceGroup(["A", "Y"], ["Y"], current, capacitance)], {"current_floor": 1e-12})


def edit_meta(path, change):
    arrays = arrays_of(path)
    meta = json.loads(str(arrays["meta"]))
    change(meta)
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez_compressed(path, **arrays)


def edit_array(path, name, change):
    arrays = arrays_of(path)
    arrays[name] = change(arrays[name])
    np.savez_compressed(path, **arrays)


@pytest.mark.parametrize("damage, reason", [
    (lambda p: p.write_bytes(b"not a zip file"), "cannot be read"),
    (lambda p: p.unlink(), "cannot be read"),
    (lambda p: edit_array(p, "meta", lambda a: np.array("{garbled")), "meta that is not JSON"),
    (lambda p: edit_meta(p, lambda m: m.pop("nodes")), "meta without 'nodes'"),
    (lambda p: edit_meta(p, lambda m: m.update(span=[1.35, -0.35])), "span"),
    (lambda p: edit_meta(p, lambda m: m["groups"][0].update(members=["A"])), "members"),
    (lambda p: edit_meta(p, lambda m: m["groups"][0].update(terminals=["A", "net1"])), "terminals"),
    (lambda p: edit_meta(p, lambda m: m["groups"][0].update(steps=[3, 1])), "grid steps"),
    (lambda p: edit_meta(p, lambda m: m["groups"][0].update(steps=[3, 3])), "and 3 grid steps give"),
    (lambda p: edit_meta(p, lambda m: m["groups"].append(m["groups"][0])), "lacks the array group_1_capacitance"),
    (lambda p: edit_array(p, "group_0_current", lambda a: a[:, :2]), r"shape \(3, 2, 1\)"),
    (lambda p: edit_array(p, "group_0_current", lambda a: a[..., [0, 0]]), r"shape \(3, 3, 2\)"),
    (lambda p: edit_array(p, "group_0_capacitance", lambda a: np.where(a > 2e-15, np.nan, a)), "not finite"),
    (lambda p: edit_array(p, "group_0_current", lambda a: a.astype(str)), "not finite numbers"),
], ids=["not-zip", "missing", "meta-garbled", "meta-no-nodes", "span-falling", "input-member", "foreign-terminal",
        "one-step", "steps-differ", "group-without-arrays", "axes-differ", "members-differ", "nan", "text-table"])
def test_garbled_model_is_refused(tmp_path, damage, reason):
    path = tmp_path / "A.npz"
    small_model().save(path)
    damage(path)
    with pytest.raises(ModelError, match=reason) as caught:
        ArcModel.load(path)
    assert str(path) in str(caught.value)
    assert str(caught.value).endswith("make library makes it again")


def test_extra_array_is_refused(tmp_path):
    path = tmp_path / "A.npz"
    small_model().save(path)
    arrays = arrays_of(path)
    arrays["group_1_current"] = arrays["group_0_current"]
    np.savez_compressed(path, **arrays)
    with pytest.raises(ModelError, match="group_1_current, which no group"):
        ArcModel.load(path)


def test_smallest_grid_loads_and_one_point_is_refused(tmp_path):
    path = tmp_path / "A.npz"
    small_model(current_steps=2, capacitance_steps=2).save(path)
    loaded = ArcModel.load(path)
    assert loaded.groups[0].current.shape == (2, 2, 1)
    assert loaded.groups[0].capacitance.shape == (2, 2, 2, 2)
    with pytest.raises(ModelError, match="cannot be saved"):
        small_model(current_steps=1).save(tmp_path / "B.npz")
    assert not (tmp_path / "B.npz").exists()


def test_model_without_stated_steps_loads(tmp_path):
    path = tmp_path / "A.npz"
    small_model().save(path)
    edit_meta(path, lambda m: m["groups"][0].pop("steps"))
    assert ArcModel.load(path).groups[0].current.shape == (3, 3, 1)
    edit_array(path, "group_0_current", lambda a: a[:, :2])
    with pytest.raises(ModelError, match=r"shape \(3, 2, 1\) where its members \(Y\) and a first axis of 3 points "
                                         r"give \(3, 3, 1\)"):
        ArcModel.load(path)


# stored group tables

def stored_group(config, plan):
    with np.load(tables_path(config, plan.corner.name, plan.cell, plan.arc)) as data:
        key = str(data["groups"][0])
    return group_path(config, plan.corner.name, key), key


def test_stored_group_is_judged_by_the_shapes_of_its_key(config, inverter, tmp_path):
    plan, = inverter
    group, = plan.groups
    source, key = stored_group(config, plan)
    shapes = group_shapes(config, group)
    limit = float(config.grid["max_table_megabytes"])
    assert shapes["capacitance"] == (13, 13, 2, 2)

    stored, reason = read_cached(source, key, limit, shapes)
    assert reason is None
    assert stored["current"].shape == (121, 121, 1)

    wrong = tmp_path / "wrong.npz"
    arrays = arrays_of(source)
    arrays["capacitance"] = np.moveaxis(arrays["capacitance"], -1, 0)
    np.savez_compressed(wrong, **arrays)
    stored, reason = read_cached(wrong, key, limit, shapes)
    assert stored is None
    assert reason == "holds capacitance of shape (2, 13, 13, 2) where its key stands for (13, 13, 2, 2)"

    missing = tmp_path / "missing.npz"
    arrays = arrays_of(source)
    del arrays["current"]
    np.savez_compressed(missing, **arrays)
    stored, reason = read_cached(missing, key, limit, shapes)
    assert stored is None
    assert reason == "lacks the array current"

    gap = tmp_path / "gap.npz"
    arrays = arrays_of(source)
    arrays["current"][60, 60, 0] = np.nan
    np.savez_compressed(gap, **arrays)
    assert read_cached(gap, key, limit, shapes) == (None, "holds current with values that are not finite")


def test_stored_check_is_judged_by_the_shapes_of_its_key(config, inverter, tmp_path):
    plan, = inverter
    source = tables_path(config, plan.corner.name, plan.cell, plan.arc)
    key = str(arrays_of(source)["key"])
    shapes = check_shapes(config, plan)
    limit = float(config.grid["max_table_megabytes"])
    assert read_cached(source, key, limit, shapes)[1] is None

    wrong = tmp_path / "wrong.npz"
    arrays = arrays_of(source)
    arrays["capacitance_check"] = arrays["capacitance_check"][:1]
    np.savez_compressed(wrong, **arrays)
    assert read_cached(wrong, key, limit, shapes) == (
        None, "holds capacitance_check of shape (1, 2, 2) where its key stands for (2, 2, 2)")


def test_characterisation_remakes_a_stored_group_of_wrong_shape(config, kit, inverter, tmp_path):
    plan, = inverter
    local = dataclasses.replace(config, root=tmp_path)
    source, key = stored_group(config, plan)
    target = group_path(local, plan.corner.name, key)
    target.parent.mkdir(parents=True)
    arrays = arrays_of(source)
    arrays["capacitance"] = np.moveaxis(arrays["capacitance"], -1, 0)
    np.savez_compressed(target, **arrays)

    lines = []
    characterise.characterise(local, kit, [plan.corner], [CELL], 1, log=lines.append)
    remade = [line for line in lines if "made again" in line]
    assert remade == [f"characterise: {target.relative_to(tmp_path)} holds capacitance of shape (2, 13, 13, 2) "
                      f"where its key stands for (13, 13, 2, 2), so it is made again"]
    assert arrays_of(target)["capacitance"].shape == (13, 13, 2, 2)
    model = ArcModel.load(model_path(local, plan.corner.name, CELL, plan.arc))
    assert model.groups[0].capacitance.shape == (13, 13, 2, 2)
