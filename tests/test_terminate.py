import fcntl
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from togglecurrent import cli

ROOT = Path(__file__).resolve().parent.parent
LOOKS = 1000
LINE = "togglecurrent: {} terminated; queued runs were cancelled"

# The command with its library step replaced by six evaluation tasks on two workers. Each task writes a file
# every 10 ms for over 10 s. SIGINT is ignored from the start, as under nohup.
POOL_COMMAND = """
import os
import signal
import sys
import time
from pathlib import Path

from togglecurrent import cli, flow

signal.signal(signal.SIGINT, signal.SIG_IGN)
folder = Path(sys.argv[1])


def writer(number):
    (folder / f"started_{os.getpid()}_{number}").write_text("")
    for tick in range(1000):
        time.sleep(0.01)
        (folder / f"tick_{os.getpid()}_{number}_{tick}").write_text("")
    return number


cli.build_library = lambda config, workers: flow._pool(workers, writer, list(range(6)))
sys.exit(cli.main(["--config", sys.argv[2], "--workers", "2", "library"]))
"""

# the command with its characterisation replaced by six runs on two threads of the deck in the file deck
RUN_COMMAND = """
import signal
import sys
from pathlib import Path

from togglecurrent import cli, runner

signal.signal(signal.SIGINT, signal.SIG_IGN)
folder = Path(sys.argv[1])


def characterise(config, kit, corners, cells, workers):
    text = (folder / "deck").read_text()
    jobs = [runner.Job("sg13g2_inv_1", "A", "typ_0p80V_25C", "test.sp", text, ["v(y)"], folder / f"run{n}")
            for n in range(6)]
    runner.run_all(jobs, kit, workers)


cli.characterise = characterise
sys.exit(cli.main(["--config", sys.argv[2], "--workers", "2", "characterise"]))
"""

SLEEPER = "#!/bin/sh\necho $$ > pid\nexec sleep 30\n"

# each run of this deck takes about a minute of real ngspice
LONG_DECK = """togglecurrent long run
vtop top 0 pulse(0 1 0 1p 1p 5n 10n)
r1 top a 1k
c1 a 0 1p
.control
repeat 100
tran 1p 100n
destroy all
end
.endc
.end
"""

# A pool of two workers under the default start method that the first argument names. Each task gives the
# parent of its worker.
START_METHOD_COMMAND = """
import json
import multiprocessing
import os
import sys

from togglecurrent import flow


def parent(task):
    return os.getppid()


if __name__ == "__main__":
    multiprocessing.set_start_method(sys.argv[1])
    print(json.dumps({"command": os.getpid(), "parents": flow._pool(2, parent, list(range(4)))}))
"""

# the command with its library step replaced by a wait for the file finish, which is cut off after a count
HOLD_COMMAND = """
import sys
import time
from pathlib import Path

from togglecurrent import cli

folder = Path(sys.argv[1])


def build(config, workers):
    (folder / "started").write_text("")
    for _ in range(3000):
        if (folder / "finish").exists():
            return
        time.sleep(0.01)
    raise SystemExit("the test did not let the build finish")


cli.build_library = build
sys.exit(cli.main(["--config", sys.argv[2], "--workers", "2", "library"]))
"""


def project(tmp_path):
    # a root of its own, so that the build folder and its lock are the test's
    root = tmp_path / "project"
    for name in ("config/sg13g2_lowvdd.toml", "signoff/sg13g2_csm.limits.toml", "signoff/pending",
                 "tests/cases/arc_points.toml"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, root / name)
    return root / "config" / "sg13g2_lowvdd.toml"


def start(script, folder, work, env=None, config=None, name="command"):
    config = config or project(folder)
    (folder / f"{name}.py").write_text(script)
    with open(folder / f"{name}.stderr", "w") as output:
        # its own process group, so that a signal to the group reaches the command and its workers only
        return subprocess.Popen([sys.executable, str(folder / f"{name}.py"), str(work), str(config)], cwd=ROOT,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=output, env=env,
                                start_new_session=True)


def errors(folder, name="command"):
    return (folder / f"{name}.stderr").read_text()


def wait_for(condition, what):
    # a bounded count of looks, and no assert on how long they took
    for _ in range(LOOKS):
        if condition():
            return
        time.sleep(0.01)
    pytest.fail(f"{what} did not happen in {LOOKS} looks")


def ended(pid):
    # a process that PID 1 has not reaped yet counts as ended
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return True
    return stat.rsplit(")", 1)[1].split()[0] in ("Z", "X")


def send(command, target, number):
    if target == "group":
        os.killpg(command.pid, number)
    else:
        os.kill(command.pid, number)


def stop(command, pids, group_of_each=False):
    for pid in pids:
        if not ended(pid):
            (os.killpg if group_of_each else os.kill)(pid, signal.SIGKILL)
    if command.poll() is None:
        os.killpg(command.pid, signal.SIGKILL)
        command.wait()


# evaluation workers

def started_workers(folder):
    return sorted({int(p.name.split("_")[1]) for p in folder.glob("started_*")})


def wait_for_two_tasks(command, tmp_path, work):
    wait_for(lambda: len(list(work.glob("started_*"))) == 2 or command.poll() is not None,
             "the start of two tasks")
    assert command.poll() is None, errors(tmp_path)
    workers = started_workers(work)
    assert len(workers) == 2
    return workers


@pytest.mark.parametrize("target", ["process", "group"])
def test_sigterm_ends_the_evaluation_workers(tmp_path, target):
    work = tmp_path / "work"
    work.mkdir()
    command = start(POOL_COMMAND, tmp_path, work)
    workers = []
    try:
        workers = wait_for_two_tasks(command, tmp_path, work)
        send(command, target, signal.SIGTERM)

        wait_for(lambda: command.poll() is not None, "the end of the command")
        written = sorted(p.name for p in work.iterdir())
        wait_for(lambda: all(ended(pid) for pid in workers), "the end of both workers")
        assert sorted(p.name for p in work.iterdir()) == written
        assert len(list(work.glob("started_*"))) == 2
        assert command.returncode == 143
        assert errors(tmp_path).splitlines() == [LINE.format("library")]
    finally:
        stop(command, workers)


def test_killed_command_takes_its_workers_along(tmp_path):
    # SIGKILL runs no clean-up, so only the workers' own request to the kernel can end them
    work = tmp_path / "work"
    work.mkdir()
    command = start(POOL_COMMAND, tmp_path, work)
    workers = []
    try:
        workers = wait_for_two_tasks(command, tmp_path, work)
        send(command, "process", signal.SIGKILL)
        wait_for(lambda: command.poll() is not None, "the end of the command")
        wait_for(lambda: all(ended(pid) for pid in workers), "the end of both workers")
        assert command.returncode == -signal.SIGKILL
    finally:
        stop(command, workers)


@pytest.mark.parametrize("method", ["forkserver", "spawn"])
def test_pool_forks_its_workers_whatever_the_default(tmp_path, method):
    # a worker from a forkserver has the server as its parent, which _quiet_worker takes for a lost command
    script = tmp_path / "command.py"
    script.write_text(START_METHOD_COMMAND)
    with open(tmp_path / "stdout", "w") as output, open(tmp_path / "stderr", "w") as errors:
        command = subprocess.Popen([sys.executable, str(script), method], cwd=ROOT, stdin=subprocess.DEVNULL,
                                   stdout=output, stderr=errors, start_new_session=True)
    try:
        wait_for(lambda: command.poll() is not None, "the end of the command")
        assert command.returncode == 0, (tmp_path / "stderr").read_text()
        assert json.loads((tmp_path / "stdout").read_text()) == {"command": command.pid,
                                                                  "parents": [command.pid] * 4}
    finally:
        stop(command, [])


# ngspice runs

def started_runs(work):
    texts = [p.read_text() for p in work.glob("run*/pid")]
    return [int(text) for text in texts if text.strip()]


@pytest.mark.parametrize("target", ["process", "group"])
def test_sigterm_ends_the_running_ngspice(tmp_path, target):
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text(SLEEPER)
    (binary / "ngspice").chmod(0o755)
    env = dict(os.environ, PATH=f"{binary}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    (work / "deck").write_text("fake run\n.end\n")
    command = start(RUN_COMMAND, tmp_path, work, env)
    runs = []
    try:
        wait_for(lambda: len(started_runs(work)) == 2 or command.poll() is not None, "the start of two runs")
        assert command.poll() is None, errors(tmp_path)
        runs = started_runs(work)
        send(command, target, signal.SIGTERM)

        wait_for(lambda: command.poll() is not None, "the end of the command")
        wait_for(lambda: all(ended(pid) for pid in runs), "the end of both ngspice runs")
        assert len(started_runs(work)) == 2
        assert command.returncode == 143
        assert errors(tmp_path).splitlines() == [LINE.format("characterise")]
    finally:
        # each fake run leads a session of its own
        stop(command, runs, group_of_each=True)


def ngspice_processes(work):
    # real ngspice processes whose run folder lies under work
    found = []
    for comm in Path("/proc").glob("[0-9]*/comm"):
        try:
            if comm.read_text().strip() == "ngspice" and os.readlink(comm.parent / "cwd").startswith(f"{work}/"):
                found.append(int(comm.parent.name))
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
    return [pid for pid in found if not ended(pid)]


def test_killed_command_takes_its_ngspice_runs_along(tmp_path):
    # SIGKILL runs no clean-up, so only the request that each run makes before it execs ngspice can end it
    work = tmp_path / "work"
    work.mkdir()
    (work / "deck").write_text(LONG_DECK)
    command = start(RUN_COMMAND, tmp_path, work)
    runs = []
    try:
        wait_for(lambda: len(ngspice_processes(work)) == 2 or command.poll() is not None, "the start of two runs")
        assert command.poll() is None, errors(tmp_path)
        runs = ngspice_processes(work)
        send(command, "process", signal.SIGKILL)
        wait_for(lambda: command.poll() is not None, "the end of the command")
        wait_for(lambda: not ngspice_processes(work), "the end of every ngspice run")
        assert command.returncode == -signal.SIGKILL
        assert len(runs) == 2
    finally:
        stop(command, runs + ngspice_processes(work), group_of_each=True)


# the build folder's lock

def lock_is_free(config):
    with open(config.parent.parent / "build" / ".lock") as file:
        try:
            fcntl.flock(file, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return False
    return True


def refusal(config, holder, command):
    build = config.parent.parent / "build"
    return re.compile(rf"togglecurrent: LockError: {re.escape(str(build))} is in use by togglecurrent --config "
                      rf"{re.escape(str(config))} --workers 2 {command} \(process {holder}, started "
                      rf"\d{{4}}-\d\d-\d\d \d\d:\d\d:\d\d\)")


def test_second_build_is_refused_naming_the_first(tmp_path):
    config = project(tmp_path)
    work = tmp_path / "work"
    work.mkdir()
    first = start(HOLD_COMMAND, tmp_path, work, config=config, name="first")
    second = None
    try:
        wait_for(lambda: (work / "started").exists() or first.poll() is not None, "the start of the first build")
        assert first.poll() is None, errors(tmp_path, "first")

        with open(tmp_path / "second.stderr", "w") as output:
            second = subprocess.Popen([sys.executable, "-m", "togglecurrent", "--config", str(config), "--workers",
                                       "2", "library"], cwd=ROOT, stdin=subprocess.DEVNULL,
                                      stdout=subprocess.DEVNULL, stderr=output, start_new_session=True)
        wait_for(lambda: second.poll() is not None, "the refusal of the second build")
        lines = errors(tmp_path, "second").splitlines()
        assert second.returncode == 1
        assert len(lines) == 1 and refusal(config, first.pid, "library").fullmatch(lines[0]), lines
        assert first.poll() is None

        (work / "finish").write_text("")
        wait_for(lambda: first.poll() is not None, "the end of the first build")
        assert first.returncode == 0, errors(tmp_path, "first")
        wait_for(lambda: lock_is_free(config), "the release of the lock")
    finally:
        stop(first, [])
        if second is not None:
            stop(second, [])


def test_lock_is_free_after_the_holder_is_killed(tmp_path):
    # the workers hold the lock file too, so the lock is free once the kernel has ended them
    config = project(tmp_path)
    work = tmp_path / "work"
    work.mkdir()
    command = start(POOL_COMMAND, tmp_path, work, config=config)
    workers = []
    try:
        workers = wait_for_two_tasks(command, tmp_path, work)
        assert not lock_is_free(config)
        send(command, "process", signal.SIGKILL)
        wait_for(lambda: command.poll() is not None, "the end of the command")
        wait_for(lambda: all(ended(pid) for pid in workers), "the end of both workers")
        wait_for(lambda: lock_is_free(config), "the release of the lock")
    finally:
        stop(command, workers)

    follower = tmp_path / "follower"
    follower.mkdir()
    (follower / "finish").write_text("")
    command = start(HOLD_COMMAND, tmp_path, follower, config=config, name="follower")
    try:
        wait_for(lambda: command.poll() is not None, "the end of the next build")
        assert command.returncode == 0, errors(tmp_path, "follower")
    finally:
        stop(command, [])


# the handler

def test_command_restores_the_sigterm_handler(tmp_path, monkeypatch, capsys):
    seen = []
    previous = signal.signal(signal.SIGTERM, lambda number, frame: seen.append(number))
    try:
        handler = signal.getsignal(signal.SIGTERM)
        monkeypatch.setattr(cli, "build_library", lambda config, workers: signal.raise_signal(signal.SIGTERM))
        assert cli.main(["--config", str(project(tmp_path)), "library"]) == 143
        assert capsys.readouterr().err.splitlines() == [LINE.format("library")]
        assert seen == []
        assert signal.getsignal(signal.SIGTERM) is handler
        signal.raise_signal(signal.SIGTERM)
        assert seen == [signal.SIGTERM]
    finally:
        signal.signal(signal.SIGTERM, previous)
