from pathlib import Path

import pytest

from togglecurrent import config as configuration
from togglecurrent import pending
from togglecurrent.flow import FlowError, active_corners
from togglecurrent.pending import PendingError, Row

ROOT = Path(__file__).resolve().parent.parent


def test_missing_list(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.read(tmp_path / "pending")


def test_row_without_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\ntodo:plots  plots are not drawn\ntodo:datasheet\n")
    with pytest.raises(PendingError, match=":4:"):
        pending.read(path)


def test_rows_with_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\ntodo:plots  plots are not drawn\n  todo:datasheet the datasheet is not written\n")
    rows = pending.read(path)
    assert [r.key for r in rows] == ["todo:plots", "todo:datasheet"]
    assert rows[0].reason == "plots are not drawn"


def test_cell_left_out_by_exact_key():
    rows = [Row(pending.cell_key("sg13g2_xor2_1", "typ_0p80V_25C"), "not characterised yet")]
    assert pending.cell_left_out(rows, "sg13g2_xor2_1", "typ_0p80V_25C")
    assert not pending.cell_left_out(rows, "sg13g2_xor2_1", "typ_0p90V_25C")
    assert not pending.cell_left_out(rows, "sg13g2_xor2_2", "typ_0p80V_25C")
    assert not pending.corner_left_out(rows, "typ_0p80V_25C")


def test_cell_left_out_by_pattern():
    rows = [Row("sg13g2_csm:liberty:sg13g2_xor2_1/*/present", "not characterised yet")]
    for corner in ("typ_1p20V_25C", "typ_0p80V_25C"):
        assert pending.cell_left_out(rows, "sg13g2_xor2_1", corner)
        assert not pending.cell_left_out(rows, "sg13g2_nand2_2", corner)
        assert not pending.corner_left_out(rows, corner)


def test_corner_left_out_by_exact_key():
    rows = [Row(pending.corner_key("typ_0p80V_25C"), "sg13g2_nand2_2 misses")]
    assert pending.corner_left_out(rows, "typ_0p80V_25C")
    assert not pending.corner_left_out(rows, "typ_0p90V_25C")
    assert pending.cell_left_out(rows, "sg13g2_inv_1", "typ_0p80V_25C")
    assert not pending.cell_left_out(rows, "sg13g2_inv_1", "typ_0p90V_25C")


def test_corner_left_out_by_pattern():
    rows = [Row("sg13g2_csm:liberty:typ_0p*V_25C/present", "low supplies miss")]
    assert pending.corner_left_out(rows, "typ_0p80V_25C")
    assert pending.corner_left_out(rows, "typ_0p90V_25C")
    assert not pending.corner_left_out(rows, "typ_1p00V_25C")
    assert pending.cell_left_out(rows, "sg13g2_inv_1", "typ_0p90V_25C")
    assert not pending.cell_left_out(rows, "sg13g2_inv_1", "typ_1p00V_25C")


@pytest.mark.parametrize("key", [
    "sg13g2_csm:arcs:sg13g2_nand2_2/typ_1p20V_25C/delay/A-Y/fall",
    "sg13g2_csm:reference:sg13g2_inv_1/typ_1p20V_25C",
    "verify:sg13g2_nand2_2/typ_0p80V_25C",
    "sg13g2_csm:*",
])
def test_accuracy_row_is_flagged(key):
    assert pending.accuracy_rows([Row(key, "misses")]) == [Row(key, "misses")]


@pytest.mark.parametrize("key", [
    "todo:arcs",
    "todo:waveform-exponential",
    "sg13g2_csm:liberty:sg13g2_xor2_1/typ_0p80V_25C/present",
    "sg13g2_csm:liberty:typ_0p80V_25C/present",
])
def test_other_row_is_not_flagged(key):
    assert pending.accuracy_rows([Row(key, "not built yet")]) == []


def test_committed_list_holds_no_accuracy_row():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows
    assert pending.accuracy_rows(rows) == []


def lowvdd():
    return configuration.load(ROOT / "config" / "sg13g2_lowvdd.toml")


def test_all_corners_active_with_no_rows():
    config = lowvdd()
    assert active_corners(config, []) == config.corners


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_2"])
def test_prerequisite_without_its_corner(cell):
    config = lowvdd()
    assert cell in config.prerequisites
    rows = [Row(pending.cell_key(cell, "typ_0p80V_25C"), "misses by 6 %")]
    with pytest.raises(FlowError, match=f"{cell}.*typ_0p80V_25C"):
        active_corners(config, rows)


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_2"])
def test_prerequisite_with_its_corner(cell):
    config = lowvdd()
    rows = [Row(pending.cell_key(cell, "typ_0p80V_25C"), "misses by 6 %"),
            Row(pending.corner_key("typ_0p80V_25C"), "a prerequisite misses")]
    corners = active_corners(config, rows)
    assert [c.name for c in corners] == [c.name for c in config.corners if c.name != "typ_0p80V_25C"]


def test_other_cell_leaves_corner_active():
    config = lowvdd()
    assert "sg13g2_xor2_1" not in config.prerequisites
    rows = [Row(pending.cell_key("sg13g2_xor2_1", "typ_0p80V_25C"), "not characterised yet")]
    assert active_corners(config, rows) == config.corners
