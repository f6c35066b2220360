import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from togglecurrent import cli, groups, lock
from togglecurrent.lock import LockError, hold

ROOT = Path(__file__).resolve().parent.parent
STARTED = r"started \d{4}-\d\d-\d\d \d\d:\d\d:\d\d"


def project(tmp_path):
    for name in ("config/sg13g2_lowvdd.toml", "signoff/sg13g2_csm.limits.toml", "signoff/pending",
                 "tests/cases/arc_points.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, tmp_path / name)
    return tmp_path / "config" / "sg13g2_lowvdd.toml"


def ended_pid():
    process = subprocess.Popen([sys.executable, "-c", ""])
    process.wait()
    return process.pid


# the lock

def test_second_hold_is_refused_naming_the_first(tmp_path):
    build = tmp_path / "build"
    with hold(build, "togglecurrent library"):
        with pytest.raises(LockError) as caught:
            with hold(build, "togglecurrent verify"):
                pytest.fail("a second holder took the lock")
    assert re.fullmatch(rf"{re.escape(str(build))} is in use by togglecurrent library \(process {os.getpid()}, "
                        rf"{STARTED}\)", str(caught.value))


def test_lock_is_free_after_its_holder_leaves(tmp_path):
    build = tmp_path / "build"
    with hold(build, "togglecurrent library"):
        pass
    assert (build / ".lock").read_text() == ""
    with hold(build, "togglecurrent verify") as path:
        record = json.loads(path.read_text())
    assert record["command"] == "togglecurrent verify"
    assert record["pid"] == os.getpid()


def test_missing_build_folder_is_made(tmp_path):
    build = tmp_path / "absent" / "build"
    with hold(build, "togglecurrent library") as path:
        assert path == build / ".lock"
        assert json.loads(path.read_text())["command"] == "togglecurrent library"


def test_build_folder_that_is_a_file_is_refused(tmp_path):
    build = tmp_path / "build"
    build.write_text("")
    with pytest.raises(LockError) as caught:
        with hold(build, "togglecurrent library"):
            pytest.fail("a lock was taken in a file")
    assert str(caught.value) == f"{build / '.lock'} cannot be opened (File exists: {build})"


def test_record_left_by_a_killed_command_is_overwritten(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    (build / ".lock").write_text(json.dumps({"command": "togglecurrent library", "pid": ended_pid(),
                                             "started": "2000-01-01 00:00:00"}))
    with hold(build, "togglecurrent verify") as path:
        assert json.loads(path.read_text())["pid"] == os.getpid()


@pytest.mark.parametrize("record", ["", "{", "[]", '{"command": "togglecurrent library"}',
                                    '{"command": "togglecurrent library", "pid": "1", "started": "now"}'],
                         ids=["empty", "cut", "list", "no-pid", "pid-as-text"])
def test_held_lock_with_an_unreadable_record_is_refused(tmp_path, monkeypatch, record):
    monkeypatch.setattr(lock, "LOOKS", 3)
    build = tmp_path / "build"
    with hold(build, "togglecurrent library") as path:
        path.write_text(record)
        with pytest.raises(LockError, match=rf"is in use by another command, whose record in \.lock cannot be "
                                            rf"read$"):
            with hold(build, "togglecurrent verify"):
                pytest.fail("a second holder took the lock")


def test_held_lock_with_the_record_of_an_ended_process_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "LOOKS", 3)
    build = tmp_path / "build"
    pid = ended_pid()
    with hold(build, "togglecurrent library") as path:
        path.write_text(json.dumps({"command": "togglecurrent library", "pid": pid,
                                    "started": "2000-01-01 00:00:00"}))
        with pytest.raises(LockError, match=rf"in use by togglecurrent library \(process {pid}, started "
                                            rf"2000-01-01 00:00:00\), which has ended while a process that it "
                                            rf"started still holds the lock$"):
            with hold(build, "togglecurrent verify"):
                pytest.fail("a second holder took the lock")


# the commands

def refuse(*arguments, **options):
    raise AssertionError("a command ran while another held the build folder")


@pytest.mark.parametrize("command", cli.BUILDERS)
def test_every_build_command_is_refused_while_another_holds_the_folder(tmp_path, monkeypatch, capsys, command):
    for name in ("characterise", "build_library", "verify", "benchmark"):
        monkeypatch.setattr(cli, name, refuse)
    monkeypatch.setattr(groups, "device_groups", refuse)
    config = project(tmp_path)
    with hold(tmp_path / "build", "togglecurrent --workers 2 library"):
        assert cli.main(["--config", str(config), command]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert re.fullmatch(rf"togglecurrent: LockError: {re.escape(str(tmp_path / 'build'))} is in use by "
                        rf"togglecurrent --workers 2 library \(process {os.getpid()}, {STARTED}\)", lines[0])


@pytest.mark.parametrize("command", ["pending", "report"])
def test_reading_commands_take_no_lock(tmp_path, monkeypatch, capsys, command):
    written = []
    monkeypatch.setattr(cli, "write_samples", lambda config: written.append(config.root))
    config = project(tmp_path)
    with hold(tmp_path / "build", "togglecurrent library"):
        assert cli.main(["--config", str(config), command]) == 0
    assert "LockError" not in capsys.readouterr().err
    assert written == ([tmp_path] if command == "report" else [])


def test_build_command_holds_the_folder_while_it_runs(tmp_path, monkeypatch):
    seen = []

    def build(config, workers):
        seen.append(json.loads((config.build / ".lock").read_text()))
        with pytest.raises(LockError, match="is in use by togglecurrent --config"):
            with hold(config.build, "togglecurrent verify"):
                pass

    monkeypatch.setattr(cli, "build_library", build)
    config = project(tmp_path)
    assert cli.main(["--config", str(config), "library"]) == 0
    assert seen[0]["command"] == f"togglecurrent --config {config} library"
    assert seen[0]["pid"] == os.getpid()
    with hold(tmp_path / "build", "togglecurrent verify"):
        pass
