import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from togglecurrent import cli

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "sg13g2_lowvdd.toml"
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

# the command with its characterisation replaced by six runs of a fake ngspice on two threads
RUN_COMMAND = """
import signal
import sys
from pathlib import Path

from togglecurrent import cli, runner

signal.signal(signal.SIGINT, signal.SIG_IGN)
folder = Path(sys.argv[1])


def characterise(config, kit, corners, cells, workers):
    jobs = [runner.Job("sg13g2_inv_1", "A", "typ_0p80V_25C", "fake.sp", "fake run\\n.end\\n", ["v(y)"],
                       folder / f"run{n}") for n in range(6)]
    runner.run_all(jobs, kit, workers)


cli.characterise = characterise
sys.exit(cli.main(["--config", sys.argv[2], "--workers", "2", "characterise"]))
"""

SLEEPER = "#!/bin/sh\necho $$ > pid\nexec sleep 30\n"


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


def start(script, folder, work, env=None):
    (folder / "command.py").write_text(script)
    with open(folder / "stderr", "w") as errors:
        # its own process group, so that a signal to the group reaches the command and its workers only
        return subprocess.Popen([sys.executable, str(folder / "command.py"), str(work), str(CONFIG)], cwd=ROOT,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=errors, env=env,
                                start_new_session=True)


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
    assert command.poll() is None, (tmp_path / "stderr").read_text()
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
        assert (tmp_path / "stderr").read_text().splitlines() == [LINE.format("library")]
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
    command = start(RUN_COMMAND, tmp_path, work, env)
    runs = []
    try:
        wait_for(lambda: len(started_runs(work)) == 2 or command.poll() is not None, "the start of two runs")
        assert command.poll() is None, (tmp_path / "stderr").read_text()
        runs = started_runs(work)
        send(command, target, signal.SIGTERM)

        wait_for(lambda: command.poll() is not None, "the end of the command")
        wait_for(lambda: all(ended(pid) for pid in runs), "the end of both ngspice runs")
        assert len(started_runs(work)) == 2
        assert command.returncode == 143
        assert (tmp_path / "stderr").read_text().splitlines() == [LINE.format("characterise")]
    finally:
        # each fake run leads a session of its own
        stop(command, runs, group_of_each=True)


# the handler

def test_command_restores_the_sigterm_handler(monkeypatch, capsys):
    seen = []
    previous = signal.signal(signal.SIGTERM, lambda number, frame: seen.append(number))
    try:
        handler = signal.getsignal(signal.SIGTERM)
        monkeypatch.setattr(cli, "build_library", lambda config, workers: signal.raise_signal(signal.SIGTERM))
        assert cli.main(["--config", str(CONFIG), "library"]) == 143
        assert capsys.readouterr().err.splitlines() == [LINE.format("library")]
        assert seen == []
        assert signal.getsignal(signal.SIGTERM) is handler
        signal.raise_signal(signal.SIGTERM)
        assert seen == [signal.SIGTERM]
    finally:
        signal.signal(signal.SIGTERM, previous)
