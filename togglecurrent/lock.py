import fcntl
import json
import os
import time
from contextlib import contextmanager

LOOKS = 100


class LockError(Exception):
    pass


def running(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def read_holder(path):
    try:
        record = json.loads(path.read_text())
        command, pid, started = record["command"], record["pid"], record["started"]
    except (OSError, ValueError, TypeError, KeyError):
        return None, False
    if not (isinstance(command, str) and type(pid) is int and isinstance(started, str)):
        return None, False
    return f"{command} (process {pid}, started {started})", running(pid)


def take(descriptor, build, path):
    # The holder takes the lock before it writes its record, and the kernel frees the lock of a command a
    # moment after the command has ended, so a record that cannot be read or names no running process is
    # read again a number of times.
    for _ in range(LOOKS):
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return
        except BlockingIOError:
            description, alive = read_holder(path)
            if alive:
                raise LockError(f"{build} is in use by {description}") from None
        time.sleep(0.01)
    if description is None:
        raise LockError(f"{build} is in use by another command, whose record in {path.name} cannot be read")
    raise LockError(f"{build} is in use by {description}, which has ended while a process that it started "
                    f"still holds the lock")


@contextmanager
def hold(build, command):
    # The lock belongs to the open file, so it ends with the last process that holds the file, forked
    # evaluation workers included, and a killed command leaves no stale lock.
    path = build / ".lock"
    try:
        build.mkdir(parents=True, exist_ok=True)
        descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    except OSError as error:
        raise LockError(f"{path} cannot be opened ({error.strerror}: {error.filename})") from None
    try:
        take(descriptor, build, path)
        record = json.dumps({"command": command, "pid": os.getpid(), "started": time.strftime("%Y-%m-%d %H:%M:%S")})
        os.ftruncate(descriptor, 0)
        os.pwrite(descriptor, record.encode() + b"\n", 0)
        try:
            yield path
        finally:
            os.ftruncate(descriptor, 0)
    finally:
        os.close(descriptor)
