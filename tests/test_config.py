import dataclasses
import shutil
import tomllib
from pathlib import Path

import pytest

from togglecurrent import characterise as characterise_module
from togglecurrent import config as configuration
from togglecurrent.characterise import current_floor
from togglecurrent.cli import main
from togglecurrent.config import ConfigError, read_limits
from togglecurrent.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "sg13g2_lowvdd.toml"
LIMITS = ROOT / "signoff" / "sg13g2_csm.limits.toml"
CASES = ROOT / "tests" / "cases" / "arc_points.toml"
SIGNOFF = ROOT / "signoff" / "sg13g2_csm.toml"
CELLS = 'cells = ["sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_o21ai_1", "sg13g2_a21oi_1"]'
SPECIFICATION = ('specification_cells = ["sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_o21ai_1", "sg13g2_a21oi_1",\n'
                 '                       "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_buf_8"]')

DC_OPTIONS = 'dc_options = "abstol=1e-12 gmin=1e-12"'


def good_text():
    return CONFIG.read_text()


def copy_project(tmp_path, text=None):
    for folder in ("config", "signoff", "tests/cases"):
        (tmp_path / folder).mkdir(parents=True, exist_ok=True)
    config_path = tmp_path / "config" / CONFIG.name
    config_path.write_text(good_text() if text is None else text)
    shutil.copy(LIMITS, tmp_path / "signoff" / LIMITS.name)
    shutil.copy(CASES, tmp_path / "tests" / "cases" / CASES.name)
    return config_path, tmp_path / "signoff" / LIMITS.name


def edited(tmp_path, old, new):
    text = good_text()
    assert old in text
    config_path, _ = copy_project(tmp_path, text.replace(old, new, 1))
    return config_path


def test_real_file_loads():
    configuration.load(CONFIG)


def test_supplies_match_locked_corners(tmp_path):
    config_path, _ = copy_project(tmp_path)
    config = configuration.load(config_path, root=tmp_path)
    named = {c.name: (c.vdd, c.temp) for c in config.corners}
    locked = read_limits(LIMITS)["corners"]
    assert len(named) == len(config.corners)
    for name, supply in named.items():
        assert name in locked
        assert supply == pytest.approx(locked[name])
    for name, supply in locked.items():
        assert name in named
        assert named[name] == pytest.approx(supply)


def test_copy_loads(tmp_path):
    config_path, _ = copy_project(tmp_path)
    config = configuration.load(config_path, root=tmp_path)
    assert config.limits_path == tmp_path / "signoff" / LIMITS.name
    assert config.grid["dc_options"] == "abstol=1e-12 gmin=1e-12"
    assert config.current_steps(2) == 121


def test_specification_cells_follow_signoff_library():
    config = configuration.load(CONFIG)
    assert config.specification_cells == tomllib.loads(SIGNOFF.read_text())["library"]["cells"]
    assert set(config.cells) <= set(config.specification_cells)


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
    config_path = edited(tmp_path, old, new)
    with pytest.raises(ConfigError):
        configuration.load(config_path, root=tmp_path)


# (old text, new text, dotted key the refusal must name); each just past a limit or of a wrong type
REFUSED = {
    "vdd-text": ("vdd = 0.80", 'vdd = "0.80"', "corner[4].vdd"),
    "vdd-bool": ("vdd = 0.80", "vdd = true", "corner[4].vdd"),
    "vdd-zero": ("vdd = 0.80", "vdd = 0", "corner[4].vdd"),
    "temp-nan": ("temp = 25", "temp = nan", "corner[1].temp"),
    "corner-no-name": ('name = "typ_1p20V_25C"\n', "", "corner[1].name"),
    "corner-unknown": ("vdd = 0.80", "vdd = 0.80\nvdd_mv = 800", "corner[4].vdd_mv"),
    "corner-twice": ('name = "typ_0p80V_25C"', 'name = "typ_0p90V_25C"', "corner[4].name"),
    "corner-same-conditions": ("vdd = 1.00\ntemp = 25", "vdd = 1.20\ntemp = 25", "corner[2]"),
    "corner-same-conditions-written-otherwise": ("vdd = 1.00\ntemp = 25", "vdd = 1.2\ntemp = 25.0", "corner[2]"),
    "corner-same-integer-supply": ("vdd = 1.20", "vdd = 1", "corner[2]"),
    "range-flat": ("temperature_range = [-40, 125]", "temperature_range = [25, 25]", "temperature_range"),
    "range-short": ("temperature_range = [-40, 125]", "temperature_range = [-40]", "temperature_range"),
    "top-unknown": ('kit = "ihp-sg13g2"', 'kit = "ihp-sg13g2"\nkits = 1', "kits"),
    "cells-empty": (CELLS, "cells = []", "cells"),
    "cells-twice": (CELLS, 'cells = ["sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_inv_1"]', "cells"),
    "specification-empty": (SPECIFICATION, "specification_cells = []", "specification_cells"),
    "specification-missing": (SPECIFICATION + "\n", "", "specification_cells"),
    "specification-text": (SPECIFICATION, 'specification_cells = "sg13g2_inv_1"', "specification_cells"),
    "specification-blank": (SPECIFICATION, 'specification_cells = ["sg13g2_inv_1", " "]', "specification_cells"),
    "specification-twice": (SPECIFICATION, 'specification_cells = ["sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_inv_1"]',
                            "specification_cells"),
    "cell-not-in-specification": (SPECIFICATION, 'specification_cells = ["sg13g2_inv_1"]', "cells"),
    "prerequisite-not-cell": ('prerequisites = ["sg13g2_inv_1", "sg13g2_nand2_2"]',
                              'prerequisites = ["sg13g2_inv_1", "sg13g2_xor2_1"]', "prerequisites"),
    "span-equal": ("span = [-0.35, 1.35]", "span = [1.35, 1.35]", "grid.span"),
    "span-text": ("span = [-0.35, 1.35]", 'span = [-0.35, "1.35"]', "grid.span"),
    "steps-one": ("current_steps = {2 = 121, 3 = 49}", "current_steps = {2 = 1, 3 = 49}", "grid.current_steps.2"),
    "steps-float": ("current_steps = {2 = 121, 3 = 49}", "current_steps = {2 = 121.0, 3 = 49}",
                    "grid.current_steps.2"),
    "steps-axes": ("current_steps = {2 = 121, 3 = 49}", "current_steps = {two = 121, 3 = 49}",
                   "grid.current_steps.two"),
    "cap-steps-two": ("capacitance_steps = {2 = 13, 3 = 13}", "capacitance_steps = {2 = 2, 3 = 13}",
                      "grid.capacitance_steps.2"),
    "copies-zero": ("copies_per_deck = 729", "copies_per_deck = 0", "grid.copies_per_deck"),
    "current-copies-zero": ("current_copies_per_deck = 7", "current_copies_per_deck = 0",
                            "grid.current_copies_per_deck"),
    "ramp-zero": ("ramp_interval_ps = 40.0", "ramp_interval_ps = 0.0", "grid.ramp_interval_ps"),
    "substeps-zero": ("ramp_substeps = 4", "ramp_substeps = 0", "grid.ramp_substeps"),
    "frequency-zero": ("check_frequency_hz = 1.0e6", "check_frequency_hz = 0.0", "grid.check_frequency_hz"),
    "tolerance-zero": ("check_tolerance_pct = 2.0", "check_tolerance_pct = 0", "grid.check_tolerance_pct"),
    "transfer-tolerance-zero": ("transfer_tolerance_pct = 0.2", "transfer_tolerance_pct = 0",
                                "grid.transfer_tolerance_pct"),
    "transfer-tolerance-text": ("transfer_tolerance_pct = 0.2", 'transfer_tolerance_pct = "0.2"',
                                "grid.transfer_tolerance_pct"),
    "transfer-tolerance-missing": ("transfer_tolerance_pct = 0.2\n", "", "grid.transfer_tolerance_pct"),
    "megabytes-zero": ("max_table_megabytes = 64", "max_table_megabytes = 0", "grid.max_table_megabytes"),
    "grid-unknown": ("[grid]\n", "[grid]\nspan_v = 1.0\n", "grid.span_v"),
    "budget-corner": ('corner = "typ_0p80V_25C"\nentry_ratio', 'corner = "typ_0p70V_25C"\nentry_ratio',
                      "budget.corner"),
    "budget-ratio-zero": ("entry_ratio = 0.02", "entry_ratio = 0", "budget.entry_ratio"),
    "budget-missing": ("waveform_ratio = 0.2\n", "", "budget.waveform_ratio"),
    "grid-missing": ("ramp_substeps = 4\n", "", "grid.ramp_substeps"),
    "option-rtoll": ('capacitance_options = "reltol=1e-4"', 'capacitance_options = "rtoll=1e-4"',
                     "grid.capacitance_options"),
    "option-reltoll": ('capacitance_options = "reltol=1e-4"', 'capacitance_options = "reltoll=1e-4"',
                       "grid.capacitance_options"),
    "option-text": ('capacitance_options = "reltol=1e-4"', 'capacitance_options = "reltol=abc"',
                    "grid.capacitance_options"),
    "option-bare": ('capacitance_options = "reltol=1e-4"', 'capacitance_options = "reltol"',
                    "grid.capacitance_options"),
    "option-spaced": ('capacitance_options = "reltol=1e-4"', 'capacitance_options = "reltol = 1e-4"',
                      "grid.capacitance_options"),
    "option-count": ('capacitance_options = "reltol=1e-4"', 'capacitance_options = "itl1=2.5"',
                     "grid.capacitance_options"),
    "option-method": ('capacitance_options = "reltol=1e-4"', 'capacitance_options = "method=euler"',
                      "grid.capacitance_options"),
    "option-number": ('capacitance_options = "reltol=1e-4"', "capacitance_options = 1e-4",
                      "grid.capacitance_options"),
    "dc-option": ('dc_options = "abstol=1e-12 gmin=1e-12"', 'dc_options = "abstol=1e-12 gmn=1e-12"',
                  "grid.dc_options"),
    "dc-missing": ('dc_options = "abstol=1e-12 gmin=1e-12"\n', "", "grid.dc_options"),
    "dc-no-abstol": (DC_OPTIONS, 'dc_options = "gmin=1e-12"', "grid.dc_options"),
    "dc-empty": (DC_OPTIONS, 'dc_options = ""', "grid.dc_options"),
    "dc-abstol-zero": (DC_OPTIONS, 'dc_options = "abstol=0 gmin=1e-12"', "grid.dc_options"),
    "dc-abstol-scaled-zero": (DC_OPTIONS, 'dc_options = "abstol=0p gmin=1e-12"', "grid.dc_options"),
    "dc-abstol-negative": (DC_OPTIONS, 'dc_options = "abstol=-1e-12 gmin=1e-12"', "grid.dc_options"),
    "dc-abstol-underflow": (DC_OPTIONS, 'dc_options = "abstol=1e-400 gmin=1e-12"', "grid.dc_options"),
    "dc-abstol-overflow": (DC_OPTIONS, 'dc_options = "abstol=1e400 gmin=1e-12"', "grid.dc_options"),
    "dc-abstol-text": (DC_OPTIONS, 'dc_options = "abstol=small gmin=1e-12"', "grid.dc_options"),
    "dc-abstol-bare": (DC_OPTIONS, 'dc_options = "abstol gmin=1e-12"', "grid.dc_options"),
    "transient-option": ('transient_options = "reltol=1e-4"', 'transient_options = "rtoll=1e-4"',
                         "verification.transient_options"),
    "max-steps-zero": ("max_steps = 20000", "max_steps = 0", "evaluation.max_steps"),
    "rtol-zero": ("rtol = 1.0e-4", "rtol = 0.0", "evaluation.rtol"),
    "rtol-missing": ("rtol = 1.0e-4\n", "", "evaluation.rtol"),
    "rtol-misspelt": ("rtol = 1.0e-4", "rtoll = 1.0e-4", "evaluation.rtoll"),
    "atol-negative": ("atol_volts = 1.0e-5", "atol_volts = -1.0e-5", "evaluation.atol_volts"),
    "settle-one": ("settle_fraction = 0.01", "settle_fraction = 1.0", "evaluation.settle_fraction"),
    "settle-zero": ("settle_fraction = 0.01", "settle_fraction = 0.0", "evaluation.settle_fraction"),
    "entries-zero": ("entries_per_run = 64", "entries_per_run = 0", "evaluation.entries_per_run"),
    "refine-zero": ("refine_pct = 2.0", "refine_pct = 0.0", "liberty.refine_pct"),
    "index-points-one": ("max_index_points = 24", "max_index_points = 1", "liberty.max_index_points"),
    "slew-index-negative": ("capacitance_slew_index = 1", "capacitance_slew_index = -1",
                            "liberty.capacitance_slew_index"),
    "load-index-float": ("capacitance_load_index = 0", "capacitance_load_index = 0.0",
                         "liberty.capacitance_load_index"),
    "search-hundred": ("max_capacitance_search_pct = 0.5", "max_capacitance_search_pct = 100",
                       "liberty.max_capacitance_search_pct"),
    "search-zero": ("max_capacitance_search_pct = 0.5", "max_capacitance_search_pct = 0",
                    "liberty.max_capacitance_search_pct"),
    "search-missing": ("max_capacitance_search_pct = 0.5\n", "", "liberty.max_capacitance_search_pct"),
    "liberty-unknown": ("refine_pct = 2.0", "refine_pct = 2.0\nrefine = 2.0", "liberty.refine"),
    "cases-missing": ('cases = "tests/cases/arc_points.toml"', 'cases = "tests/cases/no_points.toml"',
                      "verification.cases"),
    "lead-zero": ("lead_ps = 20.0", "lead_ps = 0.0", "verification.lead_ps"),
    "step-zero": ("step_ps = 0.5", "step_ps = 0", "verification.step_ps"),
    "verification-unknown": ("step_ps = 0.5", "step_ps = 0.5\nstop_ps = 9.0", "verification.stop_ps"),
}


@pytest.mark.parametrize("old, new, key", REFUSED.values(), ids=REFUSED.keys())
def test_refused(tmp_path, old, new, key):
    config_path = edited(tmp_path, old, new)
    with pytest.raises(ConfigError) as caught:
        configuration.load(config_path, root=tmp_path)
    message = str(caught.value)
    assert CONFIG.name in message and f"'{key}'" in message and "\n" not in message


@pytest.mark.parametrize("value, word", [("rtoll=1e-4", "rtoll"), ("reltoll=1e-4", "reltoll"),
                                         ("reltol=1e-4 rtoll", "rtoll")])
def test_misspelt_option_is_named(tmp_path, value, word):
    config_path = edited(tmp_path, 'capacitance_options = "reltol=1e-4"', f'capacitance_options = "{value}"')
    with pytest.raises(ConfigError, match=f"'{word}', which is no ngspice option"):
        configuration.load(config_path, root=tmp_path)


# just inside each limit, or a corner outside temperature_range, which is reported as extrapolated
ACCEPTED = {
    "vdd-small": ("vdd = 0.80", "vdd = 0.01"),
    "vdd-integer": ("vdd = 1.20", "vdd = 2"),
    "corner-hot": ("temp = 25", "temp = 150"),
    "corner-other-supply-only": ("vdd = 1.00\ntemp = 25", "vdd = 1.21\ntemp = 25"),
    "corner-other-temperature-only": ("vdd = 1.00\ntemp = 25", "vdd = 1.20\ntemp = 26"),
    "span-narrow": ("span = [-0.35, 1.35]", "span = [0.0, 0.001]"),
    "steps-two": ("current_steps = {2 = 121, 3 = 49}", "current_steps = {2 = 2, 3 = 2}"),
    "cap-steps-three": ("capacitance_steps = {2 = 13, 3 = 13}", "capacitance_steps = {2 = 13, 3 = 3}"),
    "transfer-tolerance-small": ("transfer_tolerance_pct = 0.2", "transfer_tolerance_pct = 1e-9"),
    "settle-below-one": ("settle_fraction = 0.01", "settle_fraction = 0.999"),
    "index-zero": ("capacitance_slew_index = 1", "capacitance_slew_index = 0"),
    "search-below-hundred": ("max_capacitance_search_pct = 0.5", "max_capacitance_search_pct = 99.9"),
    "cells-whole-specification": (CELLS,
                                  'cells = ["sg13g2_buf_8", "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_a21oi_1", '
                                  '"sg13g2_o21ai_1", "sg13g2_nand2_2", "sg13g2_inv_1"]'),
    "specification-equals-cells": (SPECIFICATION,
                                   'specification_cells = ["sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_nand2_2", "sg13g2_inv_1"]'),
    "no-prerequisites": ('prerequisites = ["sg13g2_inv_1", "sg13g2_nand2_2"]', "prerequisites = []"),
    "options-many": ('capacitance_options = "reltol=1e-4"',
                     'capacitance_options = "RELTOL=1u abstol=1p gmin=1e-12 itl1=200 method=gear noopiter klu"'),
    "options-none": ('transient_options = "reltol=1e-4"', 'transient_options = ""'),
    "dc-abstol-only": (DC_OPTIONS, 'dc_options = "abstol=1e-12"'),
    "dc-abstol-scaled": (DC_OPTIONS, 'dc_options = "gmin=1e-12 ABSTOL=1p"'),
    "dc-abstol-least": (DC_OPTIONS, 'dc_options = "abstol=5e-324 gmin=1e-12"'),
    "dc-abstol-large": (DC_OPTIONS, 'dc_options = "abstol=1e300 gmin=1e-12"'),
}


@pytest.mark.parametrize("old, new", ACCEPTED.values(), ids=ACCEPTED.keys())
def test_accepted(tmp_path, old, new):
    configuration.load(edited(tmp_path, old, new), root=tmp_path)


def test_configuration_of_another_kit(tmp_path):
    config_path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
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


def test_same_conditions_under_two_names_name_both(tmp_path):
    config_path = edited(tmp_path, "vdd = 0.80\ntemp = 25", "vdd = 0.90\ntemp = 25")
    with pytest.raises(ConfigError) as caught:
        configuration.load(config_path, root=tmp_path)
    message = str(caught.value)
    assert "'typ_0p80V_25C'" in message and "'typ_0p90V_25C'" in message
    assert message.index("'typ_0p80V_25C'") < message.index("'typ_0p90V_25C'")


@pytest.mark.parametrize("options, missing", [("gmin=1e-12", True), ("abstol=0 gmin=1e-12", False)],
                         ids=["no-abstol", "zero"])
def test_dc_options_without_abstol_name_it(tmp_path, options, missing):
    config_path = edited(tmp_path, DC_OPTIONS, f'dc_options = "{options}"')
    with pytest.raises(ConfigError) as caught:
        configuration.load(config_path, root=tmp_path)
    message = str(caught.value)
    assert str(config_path) in message and "'grid.dc_options'" in message
    assert ("sets no abstol" in message) == missing
    assert ("gives ngspice option 'abstol' the value '0'" in message) == (not missing)


def test_dc_options_without_abstol_stop_the_command_before_any_run(tmp_path, capsys, monkeypatch):
    def no_run(*arguments, **keywords):
        raise AssertionError("an ngspice run was started")

    monkeypatch.setattr(characterise_module, "run_all", no_run)
    config_path = edited(tmp_path, DC_OPTIONS, 'dc_options = "gmin=1e-12"')
    assert main(["--config", str(config_path), "--workers", "1", "characterise"]) == 1
    printed = capsys.readouterr().err
    assert "ConfigError" in printed and "'grid.dc_options' sets no abstol" in printed


@pytest.mark.parametrize("options, floor", [("abstol=1e-12 gmin=1e-12", 1e-12), ("gmin=1e-12 ABSTOL=2.5p", 2.5e-12),
                                            ("abstol=1e-300", 1e-300)])
def test_current_floor_is_the_abstol_of_the_dc_options(tmp_path, options, floor):
    config = configuration.load(edited(tmp_path, DC_OPTIONS, f'dc_options = "{options}"'), root=tmp_path)
    assert current_floor(config) == pytest.approx(floor, rel=1e-15)


@pytest.mark.parametrize("options, message", [
    ("gmin=1e-12", "sets no abstol"),
    ("abstol=0 gmin=1e-12", "gives abstol the value '0'"),
    ("abstol=-1p", "gives abstol the value '-1p'"),
    ("abstol=small", "gives abstol the value 'small'"),
], ids=["no-abstol", "zero", "negative", "text"])
def test_current_floor_of_options_that_bypass_the_check_fails(tmp_path, options, message):
    # a configuration built in code instead of read by config.load still may not give a floor
    config = configuration.load(edited(tmp_path, DC_OPTIONS, DC_OPTIONS), root=tmp_path)
    config = dataclasses.replace(config, grid={**config.grid, "dc_options": options})
    with pytest.raises(TableError, match=message):
        current_floor(config)


@pytest.mark.parametrize("text, value", [
    ("1e-12", 1e-12), ("1p", 1e-12), ("1P", 1e-12), ("2.5meg", 2.5e6), ("1m", 1e-3), ("1MEG", 1e6),
    ("3mil", 3 * 25.4e-6), (".5u", 0.5e-6), ("-4n", -4e-9), ("1.e3f", 1e-12), ("7k", 7e3), ("2g", 2e9), ("1t", 1e12),
])
def test_spice_number_reads_scale_suffixes(text, value):
    assert configuration.spice_number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["", "p", "1pA", "1e", "1x", "abc", "1..2", "e-12"])
def test_spice_number_refuses_other_text(text):
    assert configuration.spice_number(text) is None
