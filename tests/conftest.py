import dataclasses
import signal
from pathlib import Path

import pytest

from togglecurrent import config as configuration
from togglecurrent.characterise import characterise
from togglecurrent.kit import Kit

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
