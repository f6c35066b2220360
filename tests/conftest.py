import dataclasses
import signal
from pathlib import Path

import numpy as np
import pytest

from togglecurrent import config as configuration
from togglecurrent.characterise import characterise
from togglecurrent.kit import Kit
from togglecurrent.runner import run_all
from togglecurrent.tables import current_jobs, place_currents

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ_0p80V_25C"
NOMINAL_CORNER = "typ_1p20V_25C"
CELL = "sg13g2_inv_1"


@pytest.fixture(scope="session")
def config(tmp_path_factory):
    loaded = configuration.load(ROOT / "config" / "sg13g2_lowvdd.toml", ROOT)
    # build follows root, so a temporary root keeps the project's own build/ untouched
    return dataclasses.replace(loaded, root=tmp_path_factory.mktemp("project"))


@pytest.fixture(scope="session")
def kit(config):
    return Kit(config.kit, config.library)


@pytest.fixture(scope="session")
def corner(config):
    return config.corner(CORNER)


@pytest.fixture(scope="session")
def inverter(config, kit, corner):
    plans, _ = characterise(config, kit, [corner], [CELL])
    return plans


@pytest.fixture(scope="session")
def nominal_inverter(config, kit):
    plans, _ = characterise(config, kit, [config.corner(NOMINAL_CORNER)], [CELL])
    return plans


@pytest.fixture
def interrupt_handler():
    # A shell that starts a job in the background hands it SIGINT ignored, and Python then sets no handler of
    # its own, so a test that sends SIGINT sets the handler that it needs and puts the old one back.
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, previous)


@pytest.fixture(scope="session")
def current_tables(config, kit):
    # the current table of each group of a two-terminal plan from its own .dc decks, with other jobs run in the
    # same batch and their results handed back
    def make(plan, others=()):
        pairs = [(group, current_jobs(config, group)) for group in plan.groups]
        jobs = [job for _, group_jobs in pairs for job, _ in group_jobs]
        results = run_all(jobs + list(others), kit)
        steps = config.current_steps(2)
        tables = []
        for (group, group_jobs), arrays in zip(pairs, results):
            current = np.full((steps, steps, len(group.members)), np.nan)
            (job, meta), = group_jobs
            place_currents(config, group, job, meta[1], arrays, current)
            tables.append(current)
        return tables, results[len(jobs):]

    return make
