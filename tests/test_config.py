import shutil
from pathlib import Path

import pytest

from togglecurrent import config as configuration
from togglecurrent.config import ConfigError, read_limits

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "sg13g2_lowvdd.toml"
LIMITS = ROOT / "signoff" / "sg13g2_csm.limits.toml"


def test_supplies_match_locked_corners():
    config = configuration.load(CONFIG)
    named = {c.name: (c.vdd, c.temp) for c in config.corners}
    locked = read_limits(LIMITS)["corners"]
    assert len(named) == len(config.corners)
    for name, supply in named.items():
        assert name in locked
        assert supply == pytest.approx(locked[name])
    for name, supply in locked.items():
        assert name in named
        assert named[name] == pytest.approx(supply)


def copy_project(tmp_path):
    (tmp_path / "config").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(CONFIG, tmp_path / "config" / CONFIG.name)
    shutil.copy(LIMITS, tmp_path / "signoff" / LIMITS.name)
    return tmp_path / "config" / CONFIG.name, tmp_path / "signoff" / LIMITS.name


def test_copy_loads(tmp_path):
    config_path, _ = copy_project(tmp_path)
    config = configuration.load(config_path, root=tmp_path)
    assert config.limits_path == tmp_path / "signoff" / LIMITS.name


def test_missing_configuration(tmp_path):
    with pytest.raises(ConfigError, match="missing"):
        configuration.load(tmp_path / "config" / CONFIG.name, root=tmp_path)


@pytest.mark.parametrize("old, new", [
    ("[grid]", "[grid"),
    ('kit = "ihp-sg13g2"', "kit = ihp-sg13g2"),
    ('model_section = "mos_tt"\n', ""),
    ("[evaluation]", "[evaluation_settings]"),
    ("vdd = 0.80\n", ""),
    ("vdd = 0.80", 'vdd = "low"'),
], ids=["broken-table", "bare-string", "no-model-section", "no-evaluation", "corner-without-vdd", "text-vdd"])
def test_garbled_configuration(tmp_path, old, new):
    config_path, _ = copy_project(tmp_path)
    text = config_path.read_text()
    assert old in text
    config_path.write_text(text.replace(old, new, 1))
    with pytest.raises(ConfigError):
        configuration.load(config_path, root=tmp_path)


def test_configuration_of_another_kit(tmp_path):
    config_path, _ = copy_project(tmp_path)
    config_path.write_text(config_path.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(ConfigError, match="nokit"):
        configuration.load(config_path, root=tmp_path)


def test_missing_limits(tmp_path):
    config_path, limits_path = copy_project(tmp_path)
    limits_path.unlink()
    with pytest.raises(ConfigError, match="missing"):
        configuration.load(config_path, root=tmp_path)


@pytest.mark.parametrize("old, new", [
    ("[limits]", ""),
    ("[limits]", "[limits"),
    ("arc_error_ps = 2", ""),
    ("vdd = 0.80\n", ""),
], ids=["no-limits", "broken-table", "no-floor", "corner-without-vdd"])
def test_garbled_limits(tmp_path, old, new):
    _, limits_path = copy_project(tmp_path)
    limits_path.chmod(0o644)
    text = limits_path.read_text()
    assert old in text
    limits_path.write_text(text.replace(old, new, 1))
    with pytest.raises(ConfigError):
        read_limits(limits_path)
