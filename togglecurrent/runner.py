import os
import re
import shutil
import string
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .kit import spiceinit_text

DECKS = Path(__file__).resolve().parent.parent / "decks"

FAILURE_PATTERNS = re.compile(
    r"timestep too small|no convergence|iteration limit|singular matrix|"
    r"gmin stepping failed|source stepping failed|simulation\(s\) aborted|"
    r"could not find|error|fatal",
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

    def where(self):
        return (f"cell {self.cell}, arc {self.arc}, supply {self.corner}, "
                f"deck {self.deck}, folder {self.folder}")


def fill(template, **values):
    text = (DECKS / template).read_text()
    try:
        return string.Template(text).substitute(**values)
    except KeyError as error:
        raise RunError(f"deck {template} needs the value {error}") from None


def read_raw(path, names):
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise RunError(f"raw file {path} is missing")
    try:
        raw = RawRead(str(path), traces_to_read=names, verbose=False)
        available = {n.lower(): n for n in raw.get_trace_names()}
        arrays = {}
        for name in names:
            key = available.get(name.lower())
            if key is None:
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


def run(job, kit):
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit_text(kit))
    (folder / "deck.sp").write_text(job.text)
    for name, text in job.files.items():
        (folder / name).write_text(text)

    started = time.monotonic()
    try:
        process = subprocess.run(
            ["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
            cwd=folder, env=kit.environment(), stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    except FileNotFoundError:
        raise RunError(f"ngspice is not installed ({job.where()})") from None
    job.seconds = time.monotonic() - started
    log_path = folder / "ngspice.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if process.returncode != 0:
        raise RunError(f"ngspice exited with status {process.returncode} ({job.where()})")
    failure = FAILURE_PATTERNS.search(log + process.stdout)
    if failure:
        line = next(l for l in (log + process.stdout).splitlines() if failure.group(0) in l)
        raise RunError(f"ngspice reported '{line.strip()}' ({job.where()})")

    raw = folder / "result.raw"
    try:
        arrays = read_raw(raw, job.vectors)
    except RunError as error:
        raise RunError(f"{error} ({job.where()})") from None
    raw.unlink()
    return arrays


def run_all(jobs, kit, workers=None):
    workers = workers or len(os.sched_getaffinity(0))
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job, kit) for job in jobs]
        results = []
        errors = []
        for future in futures:
            try:
                results.append(future.result())
            except RunError as error:
                errors.append(str(error))
                results.append(None)
    if errors:
        raise RunError("\n".join(errors))
    return results
