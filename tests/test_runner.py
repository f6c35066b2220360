import os
import re
import signal
import string
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from togglecurrent.kit import Kit, KitError
from togglecurrent.logic import logic_job
from togglecurrent import runner
from togglecurrent.runner import (Job, Processes, RunError, bound_to_parent, fill, read_raw, run, run_all,
                                  write_lines)

CELL = "sg13g2_inv_1"

# polls of 10 ms that a test waits for something that must happen before it fails
POLLS = 3000


def wait_for(condition, what):
    for _ in range(POLLS):
        if condition():
            return
        time.sleep(0.01)
    pytest.fail(f"{what} within {POLLS} polls")


def inverter_job(kit, corner, folder, control, extra="", vectors=("v(y)",), section="mos_tt"):
    text = "\n".join([
        "togglecurrent runner test",
        f".lib cornerMOSlv.lib {section}",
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


def plain_job(folder, lines, control, vectors):
    text = "\n".join(["togglecurrent runner test", *lines, ".control", *control, ".endc", ".end", ""])
    return Job(CELL, "A", "none", "runner_test.sp", text, list(vectors), folder)


def sweep_job(config, kit, corner, folder):
    # the inverter's own device lines, as a group deck holds them
    nets = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    devices = [" ".join([d.name] + [nets[n] for n in d.line.split()[1:5]] + d.line.split()[5:])
               for d in kit.subckt(CELL).devices]
    body = "\n".join(["vs_a a 0 0", "vs_y y 0 0", *devices])
    text = fill("dc_surface.sp", terminals="A Y", corner=corner.name, section=config.model_section,
                temp=corner.temp, vdd=corner.vdd, body=body, dc_options=config.grid["dc_options"],
                sweep="vs_a -0.28 1.08 0.01 vs_y -0.28 1.08 0.01", vectors=["i(vs_y)"])
    return Job(CELL, "A", corner.name, "dc_surface.sp", text, ["i(vs_y)"], folder)


# the deck waits after its sweep until the test has read ngspice's threads, so that the reading does not
# depend on how fast the sweep runs; the wait ends by itself after a count of polls
PAUSE = f""": > swept
n=0
while [ ! -e sampled ] && [ $n -lt {POLLS} ]; do sleep 0.01; n=$((n + 1)); done
"""


def paused_sweep_job(config, kit, corner, folder):
    job = sweep_job(config, kit, corner, folder)
    lines = job.text.splitlines()
    sweep = next(k for k, line in enumerate(lines) if line.startswith("dc "))
    lines.insert(sweep + 1, "shell sh pause.sh")
    job.text = "\n".join(lines) + "\n"
    job.files = {"pause.sh": PAUSE}
    return job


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

def test_deck_runs_with_wrong_pdk_set(config, kit, corner, tmp_path, monkeypatch):
    # the caller's PDK names no installed kit, and the runner sets the kit's own
    monkeypatch.setenv("PDK", "nokit")
    subckt = kit.subckt(CELL)
    job, vectors = logic_job(kit, config, corner, subckt, tmp_path / "logic")
    arrays = run(job, kit)
    assert vectors == [(0,), (1,)]
    assert arrays["v(y0)"][0] > 0.99 * corner.vdd
    assert arrays["v(y1)"][0] < 0.01 * corner.vdd
    log = (tmp_path / "logic" / "ngspice.log").read_text()
    assert "nokit" not in log
    assert "osdi" not in log.lower()


def test_missing_ngspice_fails(kit, corner, tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    job = inverter_job(kit, corner, tmp_path / "run", ["op", "write result.raw v(y)"])
    with pytest.raises(RunError, match=re.escape(f"ngspice is not installed (cell {CELL}")):
        run(job, kit)


def test_ngspice_runs_one_thread(config, kit, corner, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    job = paused_sweep_job(config, kit, corner, tmp_path / "dc")
    with ThreadPoolExecutor(max_workers=1) as pool:
        future = pool.submit(run, job, kit)
        wait_for(lambda: (job.folder / "swept").exists() or future.done(), "ngspice did not finish its sweep")
        counts = ngspice_threads(os.getpid())
        (job.folder / "sampled").write_text("")
        arrays = future.result()
    assert len(arrays["i(vs_y)"]) > 10000
    assert counts == [1]


def test_kit_spiceinit_alone_starts_two_threads(config, kit, corner, tmp_path):
    # the kit's .spiceinit without the project's line, which shows that the watch above can see a second thread
    job = paused_sweep_job(config, kit, corner, tmp_path / "dc")
    job.folder.mkdir()
    (job.folder / ".spiceinit").write_text(kit.spiceinit)
    (job.folder / "deck.sp").write_text(job.text)
    for name, text in job.files.items():
        (job.folder / name).write_text(text)
    process = subprocess.Popen(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"], cwd=job.folder,
                               env=kit.environment(), stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    try:
        wait_for(lambda: (job.folder / "swept").exists() or process.poll() is not None,
                 "ngspice did not finish its sweep")
        counts = ngspice_threads(os.getpid())
        (job.folder / "sampled").write_text("")
        assert process.wait() == 0
    finally:
        process.kill()
        process.wait()
    assert counts == [2]


# failing decks

# tight tolerances make the transient's operating point fail, and the relaxed .op after it still writes
# the raw file and exits with status 0, so only the log tells
TIGHT = ".options reltol=1e-12 abstol=1e-22 vntol=1e-15 itl4=2"
RELAXED = "option reltol=1e-3 abstol=1e-12 vntol=1e-6 itl4=10"
OP = ["op", "write result.raw v(y)"]

FAILURES = {
    "error": ("mos_tt", ".include absent.sp", OP, ("v(y)",),
              r"exited with status 1: 'Error: Could not find include file absent\.sp'"),
    "section": ("mos_absent", "", OP, ("v(y)",),
                r"exited with status 1: 'ERROR, library file cornerMOSlv\.lib, section definition mos_absent "
                r"not found'"),
    "status": ("mos_tt", "", OP + ["quit 3"], ("v(y)",), "exited with status 3, with no error line in its log"),
    "convergence": ("mos_tt", TIGHT, ["tran 0.1p 100p", RELAXED] + OP, ("v(y)",),
                    "reported 'Warning: Dynamic gmin stepping failed'"),
    "no raw": ("mos_tt", "", ["op"], ("v(y)",), "result.raw is missing"),
    "no vector": ("mos_tt", "", OP, ("v(y)", "v(z)"), r"has no vector v\(z\)"),
}


def assert_names_the_job(message, folder, supply):
    for part in (f"cell {CELL}", "arc A", f"supply {supply}", "deck runner_test.sp", f"folder {folder}"):
        assert part in message


@pytest.mark.parametrize("case", FAILURES)
def test_failing_deck_names_the_job(kit, corner, tmp_path, case):
    section, extra, control, vectors, reason = FAILURES[case]
    folder = tmp_path / "run"
    job = inverter_job(kit, corner, folder, control, extra, vectors, section)
    with pytest.raises(RunError, match=reason) as caught:
        run(job, kit)
    assert_names_the_job(str(caught.value), folder, corner.name)


# a step edge into an RC under absurd tolerances, which ngspice 45 gives up on at once with status 1
TIMESTEP = ["v1 b 0 pwl(0 0 1n 0 1.00000000001n 1)", "r1 b a 1k", "c1 a 0 1p",
            ".options trtol=1e-20 reltol=1e-12 abstol=1e-22 vntol=1e-15 chgtol=1e-30"]


def divider_lines(count):
    lines = ["vtop top 0 1"]
    for n in range(count):
        lines += [f"rt{n} top n{n} {n + 1}k", f"rb{n} n{n} 0 1k"]
    return lines


def node_voltages(count):
    return [f"v(n{n})" for n in range(count)]


def test_timestep_too_small_is_quoted(kit, tmp_path):
    folder = tmp_path / "run"
    job = plain_job(folder, TIMESTEP, ["tran 1p 2n", "write result.raw v(a)"], ["v(a)"])
    with pytest.raises(RunError, match=r"exited with status 1: 'doAnalyses: TRAN:  Timestep too small; "
                                       r"time = 1e-09") as caught:
        run(job, kit)
    assert_names_the_job(str(caught.value), folder, "none")


# ngspice 45 takes at most 999 vectors in one write; past that it writes nothing and exits with status 0
@pytest.mark.parametrize("count, fails", [(999, False), (1000, True), (1200, True)])
def test_long_write_fails(kit, tmp_path, count, fails):
    folder = tmp_path / "run"
    vectors = node_voltages(count)
    job = plain_job(folder, divider_lines(count), ["op", f"write result.raw {' '.join(vectors)}"], vectors)
    if not fails:
        assert len(run(job, kit)) == count
        return
    with pytest.raises(RunError, match=r"ngspice reported 'write: too many args\.'") as caught:
        run(job, kit)
    assert_names_the_job(str(caught.value), folder, "none")


# split writes

def test_write_lines_split():
    per = runner.VECTORS_PER_WRITE
    assert per < 999
    assert write_lines(["v(a)", "v(b)"]) == "write result_1.raw v(a) v(b)"
    assert len(write_lines(node_voltages(per)).splitlines()) == 1
    lines = write_lines(node_voltages(2 * per + 1)).splitlines()
    assert [line.split()[1] for line in lines] == ["result_1.raw", "result_2.raw", "result_3.raw"]
    assert [len(line.split()) - 2 for line in lines] == [per, per, 1]
    assert " ".join(" ".join(line.split()[2:]) for line in lines) == " ".join(node_voltages(2 * per + 1))


@pytest.mark.parametrize("vectors", ["v(a) v(b)", [], ["v(a)", 3]], ids=["string", "empty", "not a name"])
def test_write_lines_refuse(vectors):
    with pytest.raises(RunError, match="vector"):
        write_lines(vectors)


def test_deck_template_needs_vectors(config, corner):
    with pytest.raises(RunError, match=r"deck logic\.sp needs the value 'write' at line 10, '\$\{write\}' in "
                                       r"'\$\{write\}'$"):
        fill("logic.sp", cell=CELL, corner=corner.name, section=config.model_section, netlist="x.spice",
             temp=corner.temp, vdd=corner.vdd, body="")


def test_many_vectors_run(config, kit, corner, tmp_path):
    count = 2500
    vectors = node_voltages(count)
    body = [f"vtop top 0 {corner.vdd}"]
    for n in range(count):
        body += [f"rt{n} top n{n} {n + 1}k", f"rb{n} n{n} 0 1k"]
    text = fill("logic.sp", cell=CELL, corner=corner.name, section=config.model_section, netlist=kit.netlist,
                temp=corner.temp, vdd=corner.vdd, body="\n".join(body), vectors=vectors)
    assert text.count("\nwrite result_") == 5
    folder = tmp_path / "run"
    arrays = run(Job(CELL, "logic", corner.name, "logic.sp", text, vectors, folder), kit)
    assert list(arrays) == vectors

    # divider n: 1 kOhm below, n + 1 kOhm above
    expected = corner.vdd / (np.arange(count) + 2)
    measured = np.array([arrays[v][0] for v in vectors])
    assert np.allclose(measured, expected, rtol=1e-6)
    assert not list(folder.glob("*.raw"))


def test_split_transient_keeps_scale(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "VECTORS_PER_WRITE", 2)
    lines = ["v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "r2 b 0 1k", "r3 a c 3k", "r4 c 0 1k"]
    vectors = ["time", "v(a)", "v(b)", "v(c)"]
    folder = tmp_path / "run"
    control = ["tran 10p 1n", *write_lines(vectors).splitlines()]
    arrays = run(plain_job(folder, lines, control, vectors), kit)
    assert list(arrays) == vectors
    assert len(arrays["time"]) == len(arrays["v(c)"]) > 10
    assert np.allclose(arrays["v(a)"], arrays["time"] * 1e9, atol=1e-9)
    assert np.allclose(arrays["v(b)"], arrays["v(a)"] / 2, atol=1e-9)
    assert np.allclose(arrays["v(c)"], arrays["v(a)"] / 4, atol=1e-9)


SPLIT_FAILURES = {
    "gap": (["op", "write result_1.raw v(n0)", "write result_3.raw v(n1)"], r"result_2\.raw is missing"),
    "points": (["op", "write result_1.raw v(n0)", "dc vtop 0 1 0.5", "write result_2.raw v(n1)"],
               r"differ in their number of points \(result_1\.raw 1, result_2\.raw 3\)"),
    "no vector": (["op", "write result_1.raw v(n0)", "write result_2.raw v(n0)"],
                  r"raw files result_1\.raw, result_2\.raw in .* have no vector v\(n1\)"),
}


@pytest.mark.parametrize("case", SPLIT_FAILURES)
def test_split_parts_fail(kit, tmp_path, case):
    control, reason = SPLIT_FAILURES[case]
    folder = tmp_path / "run"
    with pytest.raises(RunError, match=reason) as caught:
        run(plain_job(folder, divider_lines(2), control, node_voltages(2)), kit)
    assert_names_the_job(str(caught.value), folder, "none")


# deck templates

def surface_values(config, corner):
    return dict(terminals="A Y", corner=corner.name, section=config.model_section, temp=corner.temp,
                vdd=corner.vdd, body="", dc_options=config.grid["dc_options"], sweep="vs_a 0 1 0.1",
                vectors=["i(vs_y)"])


def edited_deck(tmp_path, monkeypatch, name, old, new):
    decks = tmp_path / "decks"
    decks.mkdir()
    text = (runner.DECKS / name).read_text()
    assert old in text
    (decks / name).write_text(text.replace(old, new, 1))
    monkeypatch.setattr(runner, "DECKS", decks)


BAD_PLACEHOLDERS = {
    "unclosed": (".lib cornerMOSlv.lib ${section}", ".lib cornerMOSlv.lib ${section", 2, "${section"),
    "digit": ("vdd vdd 0 ${vdd}", "vdd vdd 0 $5", 5, "$5"),
    "space": (".temp ${temp}", ".temp $ ${temp}", 3, "$"),
    "line end": (".options ${dc_options}", ".options ${dc_options} $", 4, "$"),
}


@pytest.mark.parametrize("case", BAD_PLACEHOLDERS)
def test_deck_with_a_bad_placeholder_names_its_line(config, corner, tmp_path, monkeypatch, case):
    old, new, number, placeholder = BAD_PLACEHOLDERS[case]
    edited_deck(tmp_path, monkeypatch, "dc_surface.sp", old, new)
    expected = f"deck dc_surface.sp has an invalid placeholder at line {number}, '{placeholder}' in '{new}'"
    with pytest.raises(RunError) as caught:
        fill("dc_surface.sp", **surface_values(config, corner))
    assert str(caught.value) == expected


def test_deck_value_that_cannot_be_written_names_its_line(config, corner):
    class Unprintable:
        def __str__(self):
            raise ValueError("no text")

    values = dict(surface_values(config, corner), temp=Unprintable())
    with pytest.raises(RunError) as caught:
        fill("dc_surface.sp", **values)
    assert str(caught.value) == ("deck dc_surface.sp cannot take the value 'temp' at line 3, '${temp}' in "
                                 "'.temp ${temp}': ValueError: no text")


def test_escaped_dollar_is_written_once(config, corner, tmp_path, monkeypatch):
    edited_deck(tmp_path, monkeypatch, "dc_surface.sp", "vss vss 0 0", "vss vss 0 0\n* $$5 ${temp}")
    text = fill("dc_surface.sp", **surface_values(config, corner))
    assert f"\n* $5 {corner.temp}\n" in text


@pytest.mark.parametrize("name", sorted(p.name for p in runner.DECKS.glob("*.sp")))
def test_shipped_deck_fills_as_string_template_does(name):
    text = (runner.DECKS / name).read_text()
    template = string.Template(text)
    assert template.is_valid()
    values = {key: f"<{key}>" for key in template.get_identifiers()}
    assert fill(name, **values) == template.substitute(values)


# fake ngspice

ASCII_RAW = """Title: fake
Date: none
Command: ngspice-45
Plotname: Operating Point
Flags: real
No. Variables: 1
No. Points: 1
Variables:
\t0\tv(y)\tvoltage
Values:
 0\t0.5
"""

# a fake run that is stopped writes no finished file; one that is not ends by itself after 30 s
SLEEPER = "#!/bin/sh\necho $$ > pid\nsleep 30\necho $$ > finished\n"

# spins until it has used the CPU seconds that its run folder asks for, then sleeps as long as it asks
BURNER = f"""#!{sys.executable}
import time
from pathlib import Path
burn = float(Path("burn").read_text())
while time.process_time() < burn:
    pass
time.sleep(float(Path("nap").read_text()))
Path("result.raw").write_text({ASCII_RAW!r})
"""


def fake_ngspice(tmp_path, monkeypatch, text):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(text)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


class Interrupter(threading.Thread):
    # A real SIGINT to the main thread once count fake runs have written their pid, as a terminal's Ctrl-C
    # arrives. _thread.interrupt_main() only sets a flag, which a main thread blocked on a lock does not see.
    def __init__(self, jobs, count):
        super().__init__(daemon=True)
        self.jobs = jobs
        self.count = count
        self.sent = False
        self.done = threading.Event()

    def run(self):
        for _ in range(POLLS):
            if self.done.is_set():
                return
            if len(started_pids(self.jobs)) >= self.count:
                signal.pthread_kill(threading.main_thread().ident, signal.SIGINT)
                self.sent = True
                return
            time.sleep(0.01)

    def finish(self):
        # no interrupt may arrive after the test
        self.done.set()
        self.join()
        assert self.sent, f"{self.count} fake runs did not start within {POLLS} polls"


def started_pids(jobs):
    # a pid file may exist a moment before the fake run has written its number
    texts = [(job.folder / "pid").read_text() for job in jobs if (job.folder / "pid").is_file()]
    return [int(text) for text in texts if text.strip()]


def assert_gone(pids):
    for pid in pids:
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)


# parent-death request

# records the parent-death signal that the kernel holds for it and its parent, then writes its raw file
RECORDER = f"""#!{sys.executable}
import ctypes
import os
from pathlib import Path
libc = ctypes.CDLL(None, use_errno=True)
number = ctypes.c_int(-1)
if libc.prctl(2, ctypes.byref(number), 0, 0, 0) != 0:
    raise OSError(ctypes.get_errno(), "prctl PR_GET_PDEATHSIG failed")
Path("request").write_text(f"{{number.value}} {{os.getppid()}}")
Path("result.raw").write_text({ASCII_RAW!r})
"""


def ended_pid():
    process = subprocess.Popen([sys.executable, "-c", ""])
    process.wait()
    return process.pid


def test_ngspice_asks_to_be_killed_with_its_parent(kit, corner, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, RECORDER)
    job = inverter_job(kit, corner, tmp_path / "run", OP)
    assert run(job, kit)["v(y)"][0] == 0.5
    assert (job.folder / "request").read_text() == f"{int(signal.SIGKILL)} {os.getpid()}"


@pytest.mark.parametrize("parent", ["command", "another"])
def test_ngspice_starts_only_under_its_command(tmp_path, monkeypatch, parent):
    # a command that ended before the request leaves its run with another parent, and that run must not start
    fake_ngspice(tmp_path, monkeypatch, RECORDER)
    command = bound_to_parent(["ngspice", "-b", "deck.sp"], dict(os.environ))
    if parent == "another":
        command[command.index(str(os.getpid()))] = str(ended_pid())
    folder = tmp_path / "run"
    folder.mkdir()
    status = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL).returncode
    assert status == (0 if parent == "command" else 1)
    assert (folder / "request").exists() == (parent == "command")


def test_missing_setpriv_fails(kit, corner, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, RECORDER)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    job = inverter_job(kit, corner, tmp_path / "run", OP)
    with pytest.raises(RunError, match=re.escape(f"setpriv (util-linux) is not installed, and ngspice is started "
                                                 f"under it so that it ends with the command (cell {CELL}")):
        run(job, kit)
    assert not (job.folder / "request").exists()


# interrupts

def test_interrupt_stops_all_runs(kit, corner, tmp_path, monkeypatch, interrupt_handler):
    fake_ngspice(tmp_path, monkeypatch, SLEEPER)
    jobs = [inverter_job(kit, corner, tmp_path / f"run{n}", OP) for n in range(6)]
    interrupter = Interrupter(jobs, 2)
    interrupter.start()
    try:
        with pytest.raises(KeyboardInterrupt):
            run_all(jobs, kit, workers=2)
    finally:
        interrupter.finish()
    pids = started_pids(jobs)
    assert len(pids) == 2
    assert_gone(pids)
    assert not [job.folder for job in jobs if (job.folder / "finished").exists()]


def test_interrupt_stops_a_single_run(kit, corner, tmp_path, monkeypatch, interrupt_handler):
    fake_ngspice(tmp_path, monkeypatch, SLEEPER)
    job = inverter_job(kit, corner, tmp_path / "run", OP)
    interrupter = Interrupter([job], 1)
    interrupter.start()
    try:
        with pytest.raises(KeyboardInterrupt):
            run(job, kit)
    finally:
        interrupter.finish()
    pids = started_pids([job])
    assert len(pids) == 1
    assert_gone(pids)
    assert not (job.folder / "finished").exists()


def test_stopped_run_is_interrupted(kit, corner, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, SLEEPER)
    processes = Processes()
    job = inverter_job(kit, corner, tmp_path / "run", OP)
    with ThreadPoolExecutor(max_workers=1) as pool:
        future = pool.submit(run, job, kit, processes)
        wait_for(lambda: started_pids([job]) or future.done(), "the fake run did not start")
        processes.stop()
        # the fake ends by itself after 30 s, so this wait is bounded even where stop() kills nothing
        with pytest.raises(RunError, match=r"ngspice run interrupted \(cell sg13g2_inv_1"):
            future.result()
    assert not (job.folder / "finished").exists()
    assert_gone(started_pids([job]))

    queued = inverter_job(kit, corner, tmp_path / "queued", OP)
    with pytest.raises(RunError, match="interrupted before it started"):
        run(queued, kit, processes)
    assert not started_pids([queued])


# CPU time

def test_cpu_seconds_of_real_runs(config, kit, corner, tmp_path):
    short = inverter_job(kit, corner, tmp_path / "op", OP)
    long = sweep_job(config, kit, corner, tmp_path / "dc")
    for job in (long, short):
        run(job, kit)
        assert 0 < job.cpu_seconds <= job.seconds
    assert short.cpu_seconds < long.cpu_seconds


def test_cpu_seconds_count_each_child_alone(kit, corner, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, BURNER)
    # two at a time, so that each short run shares its time with a long one; the sleeping run lasts longer
    # than a long run while it uses the CPU time of a short one
    burns = [0.9, 0.3, 0.3, 0.9]
    naps = [0.0, 0.0, 1.2, 0.0]
    jobs = []
    for n, (burn, nap) in enumerate(zip(burns, naps)):
        job = inverter_job(kit, corner, tmp_path / f"run{n}", OP)
        job.files = {"burn": str(burn), "nap": str(nap)}
        jobs.append(job)
    results = run_all(jobs, kit, workers=2)
    assert [r["v(y)"][0] for r in results] == [0.5] * 4
    for job, burn in zip(jobs, burns):
        others = [b for other, b in zip(jobs, burns) if other is not job]
        assert burn <= job.cpu_seconds < burn + min(others)
        assert job.cpu_seconds <= job.seconds
    assert jobs[2].cpu_seconds < jobs[0].cpu_seconds < jobs[2].seconds
