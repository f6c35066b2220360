import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from togglecurrent.kit import Kit, KitError
from togglecurrent.logic import logic_job
from togglecurrent.runner import Job, RunError, fill, read_raw, run
from togglecurrent.stages import probe_netlist

CELL = "sg13g2_inv_1"


def inverter_job(kit, corner, folder, control, extra="", vectors=("v(y)",)):
    text = "\n".join([
        "togglecurrent runner test",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {kit.netlist}",
        extra,
        f".temp {corner.temp}",
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        f"va a 0 pwl(0 0 10p 0 11p {corner.vdd})",
        "x0 y a vdd vss sg13g2_inv_1",
        "c0 y 0 1f",
        ".control", *control, ".endc", ".end", ""])
    return Job(CELL, "A", corner.name, "runner_test.sp", text, list(vectors), folder)


def sweep_job(config, kit, corner, folder):
    probe, _ = probe_netlist(kit.subckt(CELL), ["A", "Y"])
    body = "vs_a a 0 0\nvs_y y 0 0\nx0 y a vdd vss sg13g2_inv_1"
    text = fill("dc_surface.sp", cell=CELL, arc="A", corner=corner.name, section=config.model_section,
                temp=corner.temp, vdd=corner.vdd, body=body,
                sweep="vs_a -0.28 1.08 0.01 vs_y -0.28 1.08 0.01", vectors="i(vs_y)")
    return Job(CELL, "A", corner.name, "dc_surface.sp", text, ["i(vs_y)"], folder, {"probe.sp": probe})


def ngspice_threads(parent):
    counts = []
    for status in Path("/proc").glob("[0-9]*/status"):
        try:
            text = status.read_text()
        except (FileNotFoundError, ProcessLookupError):
            continue
        fields = dict(line.split(":", 1) for line in text.splitlines() if ":" in line)
        if fields["Name"].strip() == "ngspice" and int(fields["PPid"]) == parent:
            counts.append(int(fields["Threads"]))
    return counts


@pytest.fixture
def raw_file(kit, corner, tmp_path):
    control = ["tran 1p 100p", "write result.raw v(y)", "write kept.raw time v(a) v(y)"]
    run(inverter_job(kit, corner, tmp_path / "run", control), kit)
    return tmp_path / "run" / "kept.raw"


# raw files

def test_raw_file_reads(raw_file, corner):
    arrays = read_raw(raw_file, ["time", "v(y)"])
    assert arrays["v(y)"][0] > 0.99 * corner.vdd
    assert arrays["v(y)"][-1] < 0.01 * corner.vdd


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "random.raw"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(RunError, match="cannot be read"):
        read_raw(path, ["v(y)"])


@pytest.mark.parametrize("cut", ["header", "half", "last byte"])
def test_truncated_raw_fails(raw_file, tmp_path, cut):
    data = raw_file.read_bytes()
    size = {"header": 100, "half": len(data) // 2, "last byte": len(data) - 1}[cut]
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[:size])
    with pytest.raises(RunError, match="raw file"):
        read_raw(path, ["v(y)"])


def test_missing_vector_fails(raw_file):
    with pytest.raises(RunError, match=r"has no vector v\(z\)"):
        read_raw(raw_file, ["v(y)", "v(z)"])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RunError, match="is missing"):
        read_raw(tmp_path / "absent.raw", ["v(y)"])


# kit

def test_missing_kit_file(kit):
    with pytest.raises(KitError, match="absent.spice is missing"):
        kit.file("libs.ref", kit.library, "spice", "absent.spice")


def test_wrong_kit_name():
    with pytest.raises(KitError, match="kit nokit is not supported"):
        Kit("nokit")


def test_kit_not_installed(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        Kit("ihp-sg13g2", root=tmp_path)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit("ihp-sg13g2")


# runs

def test_deck_runs_with_other_pdk(config, kit, corner, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    subckt = kit.subckt(CELL)
    job, vectors = logic_job(kit, config, corner, subckt, tmp_path / "logic")
    arrays = run(job, kit)
    assert vectors == [(0,), (1,)]
    assert arrays["v(y0)"][0] > 0.99 * corner.vdd
    assert arrays["v(y1)"][0] < 0.01 * corner.vdd
    assert "sky130A" not in (tmp_path / "logic" / "ngspice.log").read_text()


def test_missing_ngspice_fails(kit, corner, tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    job = inverter_job(kit, corner, tmp_path / "run", ["op", "write result.raw v(y)"])
    with pytest.raises(RunError, match=re.escape(f"ngspice is not installed (cell {CELL}")):
        run(job, kit)


def test_ngspice_runs_one_thread(config, kit, corner, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    job = sweep_job(config, kit, corner, tmp_path / "dc")
    samples = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        future = pool.submit(run, job, kit)
        while not future.done():
            samples += ngspice_threads(os.getpid())
            time.sleep(0.01)
        arrays = future.result()
    assert len(arrays["i(vs_y)"]) > 10000
    # a few readings show that ngspice was watched while it ran; how many depends on the machine's speed
    assert len(samples) >= 5
    assert set(samples) == {1}


def test_kit_spiceinit_alone_starts_two_threads(config, kit, corner, tmp_path):
    # the kit's .spiceinit without the project's line, which shows that the watch above can see a second thread
    job = sweep_job(config, kit, corner, tmp_path / "dc")
    job.folder.mkdir()
    (job.folder / ".spiceinit").write_text(kit.spiceinit)
    (job.folder / "deck.sp").write_text(job.text)
    (job.folder / "probe.sp").write_text(job.files["probe.sp"])
    process = subprocess.Popen(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"], cwd=job.folder,
                               env=kit.environment(), stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    most = 0
    try:
        while process.poll() is None and most < 2:
            most = max([most] + ngspice_threads(os.getpid()))
            time.sleep(0.01)
    finally:
        process.kill()
        process.wait()
    assert most == 2


# failing decks

# tight tolerances make the transient's operating point fail, and the relaxed .op after it still writes
# the raw file and exits with status 0, so only the log tells
TIGHT = ".options reltol=1e-12 abstol=1e-22 vntol=1e-15 itl4=2"
RELAXED = "option reltol=1e-3 abstol=1e-12 vntol=1e-6 itl4=10"

FAILURES = {
    "error": (".include absent.sp", ["op", "write result.raw v(y)"], ("v(y)",), "exited with status 1"),
    "status": ("", ["op", "write result.raw v(y)", "quit 3"], ("v(y)",), "exited with status 3"),
    "convergence": (TIGHT, ["tran 0.1p 100p", RELAXED, "op", "write result.raw v(y)"], ("v(y)",),
                    "reported .*stepping failed"),
    "no raw": ("", ["op"], ("v(y)",), "result.raw is missing"),
    "no vector": ("", ["op", "write result.raw v(y)"], ("v(y)", "v(z)"), r"has no vector v\(z\)"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failing_deck_names_the_job(kit, corner, tmp_path, case):
    extra, control, vectors, reason = FAILURES[case]
    folder = tmp_path / "run"
    job = inverter_job(kit, corner, folder, control, extra, vectors)
    with pytest.raises(RunError, match=reason) as caught:
        run(job, kit)
    message = str(caught.value)
    for part in (f"cell {CELL}", "arc A", f"supply {corner.name}", "deck runner_test.sp", f"folder {folder}"):
        assert part in message

