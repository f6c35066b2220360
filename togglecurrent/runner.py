import os
import re
import shutil
import signal
import string
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .kit import spiceinit_text

DECKS = Path(__file__).resolve().parent.parent / "decks"

# ngspice 45 takes at most 999 vectors in one write; past that it prints "write: too many args.",
# writes nothing and still exits with status 0
VECTORS_PER_WRITE = 500

FAILURE_PATTERNS = re.compile(
    r"timestep too small|no convergence|iteration limit|singular matrix|"
    r"gmin stepping failed|source stepping failed|simulation\(s\) aborted|"
    r"could not find|too many args|error|fatal",
    re.IGNORECASE,
)


class RunError(Exception):
    pass


@dataclass
class Job:
    cell: str
    arc: str
    corner: str
    deck: str
    text: str
    vectors: list
    folder: Path
    files: dict = field(default_factory=dict)
    seconds: float = 0.0
    cpu_seconds: float = 0.0

    def where(self):
        return (f"cell {self.cell}, arc {self.arc}, supply {self.corner}, "
                f"deck {self.deck}, folder {self.folder}")


def write_lines(vectors):
    if isinstance(vectors, str) or not all(isinstance(v, str) for v in vectors):
        raise RunError(f"vectors to write must be a list of names, not {vectors!r:.60}")
    vectors = list(vectors)
    if not vectors:
        raise RunError("a deck needs at least one vector to write")

    # ngspice puts the plot's scale (time, frequency, v-sweep) into every raw file by itself
    lines = []
    for number, start in enumerate(range(0, len(vectors), VECTORS_PER_WRITE), 1):
        lines.append(f"write result_{number}.raw {' '.join(vectors[start:start + VECTORS_PER_WRITE])}")
    return "\n".join(lines)


def fill(template, **values):
    text = (DECKS / template).read_text()
    if "vectors" in values:
        values["write"] = write_lines(values.pop("vectors"))

    # string.Template's own substitution, with the deck, line and placeholder named in every refusal
    def place(match):
        if match.group("escaped") is not None:
            return "$"
        name = match.group("named") or match.group("braced")
        number = text.count("\n", 0, match.start()) + 1
        line = text.splitlines()[number - 1].strip()
        placeholder = re.match(r"\S*", text[match.start():]).group()
        where = f"at line {number}, '{placeholder}' in '{line}'"
        if name is None:
            raise RunError(f"deck {template} has an invalid placeholder {where}")
        if name not in values:
            raise RunError(f"deck {template} needs the value '{name}' {where}")
        try:
            return str(values[name])
        except Exception as error:
            raise RunError(f"deck {template} cannot take the value '{name}' {where}: "
                           f"{type(error).__name__}: {error}") from None

    return string.Template.pattern.sub(place, text)


def read_raw(path, names, partial=False):
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise RunError(f"raw file {path} is missing")
    try:
        raw = RawRead(str(path), traces_to_read=list(names), verbose=False)
        available = {n.lower(): n for n in raw.get_trace_names()}
        arrays = {}
        for name in names:
            key = available.get(name.lower())
            if key is None:
                if partial:
                    continue
                raise RunError(f"raw file {path} has no vector {name}")
            wave = np.array(raw.get_trace(key).get_wave())
            if name.lower() in ("time", "frequency"):
                wave = np.abs(wave) if name.lower() == "time" else np.real(wave)
            arrays[name] = wave
    except RunError:
        raise
    except Exception as error:
        raise RunError(f"raw file {path} cannot be read: {type(error).__name__}: {error}") from None
    return arrays


def raw_parts(folder):
    numbers = []
    for path in folder.glob("result_*.raw"):
        suffix = path.stem.removeprefix("result_")
        if suffix.isdigit():
            numbers.append(int(suffix))
    parts = [folder / f"result_{n}.raw" for n in range(1, max(numbers, default=0) + 1)]
    if not parts or (folder / "result.raw").exists():
        parts.insert(0, folder / "result.raw")
    return parts


def read_parts(parts, names):
    if len(parts) == 1:
        return read_raw(parts[0], names)

    # the scale is in every part, and the first part's copy serves
    arrays = {}
    points = {}
    for path in parts:
        if not path.is_file():
            raise RunError(f"raw file {path} is missing")
        wanted = [n for n in names if n not in arrays]
        if not wanted:
            continue
        found = read_raw(path, wanted, partial=True)
        if found:
            points[path.name] = len(next(iter(found.values())))
        arrays.update(found)
    if len(set(points.values())) > 1:
        counts = ", ".join(f"{name} {count}" for name, count in points.items())
        raise RunError(f"raw files in {parts[0].parent} differ in their number of points ({counts})")
    for name in names:
        if name not in arrays:
            listed = ", ".join(p.name for p in parts)
            raise RunError(f"raw files {listed} in {parts[0].parent} have no vector {name}")
    return arrays


def error_line(text):
    for line in text.splitlines():
        if FAILURE_PATTERNS.search(line):
            return line.strip()
    return None


# The kernel kills ngspice when the thread that started it ends, so no run outlives a command that is killed
# outright. setpriv makes that request and execs sh, which execs ngspice only while its parent is still the
# command, because a command that ended before the request would leave a run that nothing watches.
GUARD = '[ "$PPID" = "$1" ] || exit 1; shift; exec "$@"'


def bound_to_parent(command, env):
    search = env.get("PATH", os.defpath)
    program = shutil.which(command[0], path=search)
    if program is None:
        raise RunError(f"{command[0]} is not installed")
    setpriv = shutil.which("setpriv", path=search)
    if setpriv is None:
        raise RunError(f"setpriv (util-linux) is not installed, and {command[0]} is started under it so that it "
                       f"ends with the command")
    return [setpriv, "--pdeathsig", "KILL", "/bin/sh", "-c", GUARD, "sh", str(os.getpid()), program, *command[1:]]


class Processes:
    def __init__(self):
        self.lock = threading.Lock()
        self.running = {}
        self.stopped = False

    def start(self, command, **options):
        with self.lock:
            if self.stopped:
                return None
            # its own session keeps a terminal's Ctrl-C from reaching ngspice as well as Python
            process = subprocess.Popen(command, start_new_session=True, **options)
            self.running[process.pid] = process
            return process

    def finish(self, process):
        with self.lock:
            self.running.pop(process.pid, None)

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.running.values():
                _kill(process)


def _kill(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def _reap(process, processes):
    # waitid with WNOWAIT leaves the exited child unreaped, so its pid cannot be reused while it is
    # still in the registry; wait4 then reaps it and gives that child's own CPU time
    try:
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
    except BaseException:
        _kill(process)
        raise
    finally:
        processes.finish(process)
        _, status, usage = os.wait4(process.pid, 0)
        # Popen must not wait on the pid again
        process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


def run(job, kit, processes=None):
    processes = processes or Processes()
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit_text(kit))
    (folder / "deck.sp").write_text(job.text)
    for name, text in job.files.items():
        (folder / name).write_text(text)

    # run
    env = kit.environment()
    try:
        command = bound_to_parent(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"], env)
    except RunError as error:
        raise RunError(f"{error} ({job.where()})") from None
    started = time.monotonic()
    with open(folder / "stdout.log", "w") as output:
        process = processes.start(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=output,
                                  stderr=subprocess.STDOUT)
        if process is None:
            raise RunError(f"ngspice run interrupted before it started ({job.where()})")
        job.cpu_seconds = _reap(process, processes)
    job.seconds = time.monotonic() - started
    if processes.stopped:
        raise RunError(f"ngspice run interrupted ({job.where()})")

    # failures
    log_path = folder / "ngspice.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    text = log + "\n" + (folder / "stdout.log").read_text(errors="replace")
    line = error_line(text)
    status = process.returncode
    if status < 0:
        raise RunError(f"ngspice was killed by {signal.Signals(-status).name} ({job.where()})")
    if status != 0:
        reason = f": '{line}'" if line else ", with no error line in its log"
        raise RunError(f"ngspice exited with status {status}{reason} ({job.where()})")
    if line:
        raise RunError(f"ngspice reported '{line}' ({job.where()})")

    # results
    parts = raw_parts(folder)
    try:
        arrays = read_parts(parts, job.vectors)
    except RunError as error:
        raise RunError(f"{error} ({job.where()})") from None
    for path in parts:
        path.unlink()
    return arrays


def run_all(jobs, kit, workers=None):
    workers = workers or len(os.sched_getaffinity(0))
    if not jobs:
        return []
    processes = Processes()
    pool = ThreadPoolExecutor(max_workers=workers)
    results = []
    errors = []
    try:
        futures = [pool.submit(run, job, kit, processes) for job in jobs]
        for future in futures:
            try:
                results.append(future.result())
            except RunError as error:
                errors.append(str(error))
                results.append(None)
    except BaseException:
        # an interrupt or a crash: nothing queued starts, and running ngspice processes are killed
        pool.shutdown(wait=False, cancel_futures=True)
        processes.stop()
        pool.shutdown(wait=True)
        raise
    pool.shutdown(wait=True)
    if errors:
        raise RunError("\n".join(errors))
    return results
