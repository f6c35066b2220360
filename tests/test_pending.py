import codecs
import dataclasses
import fnmatch
import itertools
import re
import shutil
from pathlib import Path

import pytest

from togglecurrent import benchmark as bench
from togglecurrent import config as configuration
from togglecurrent import pending
from togglecurrent.cli import main
from togglecurrent.flow import FlowError, active_corners
from togglecurrent.pending import PendingError, Row, refused_rows

ROOT = Path(__file__).resolve().parent.parent
CONFIG = configuration.load(ROOT / "config" / "sg13g2_lowvdd.toml")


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
    assert pending.accuracy_rows([Row(key, "misses")], CONFIG) == [Row(key, "misses")]


@pytest.mark.parametrize("key", [
    "todo:arcs",
    "todo:waveform-exponential",
    "sg13g2_csm:liberty:sg13g2_xor2_1/typ_0p80V_25C/present",
    "sg13g2_csm:liberty:typ_0p80V_25C/present",
])
def test_other_row_is_not_flagged(key):
    assert pending.accuracy_rows([Row(key, "not built yet")], CONFIG) == []


# keys that can match a key of signoff's accuracy checks, arcs and reference, or togglecurrent's verify
@pytest.mark.parametrize("key", [
    "sg13g2_csm:*:sg13g2_inv_1/*",
    "sg13g2_csm:ar*:x",
    "sg13g2_csm:[a]rcs:x",
    "*:arcs:x",
    "sg13g2_csm:arcs:x",
    "sg13g2_csm:reference:x",
    "sg13g2_csm:?????:x",
    "sg13g2_csm:????:x",
    "sg13g2_csm:arcs",
    "sg13g2_csm:reference",
    "sg13g2_csm:arcs[:]x",
    "sg13g2_csm-fast:arcs:x",
    "sg13g2_*:a[r]c?:x",
    "sg13g2_csm*liberty:typ_0p80V_25C/present",
    "*",
    "*:x",
    "v*:x",
    "verify:x",
])
def test_accuracy_gate_is_refused(key):
    row = Row(key, "misses")
    assert pending.refused_rows([row], CONFIG) == [(row, pending.ACCURACY_REASON)]
    assert "accuracy gate" in pending.ACCURACY_REASON
    assert pending.accuracy_rows([row], CONFIG) == [row]
    assert pending.unknown_rows([row], CONFIG) == []


@pytest.mark.parametrize("key", [
    "sg13g2_csm:logic:x",
    "sg13g2_csm:faults:x",
    "sg13g2_csm:liberty:x",
    "sg13g2_csm:liberty:sg13g2_inv_1/typ_0p80V_25C",
    "sg13g2_csm:liberty:sg13g2_inv_1/typ_0p80V_25C/present/x",
    "sg13g2_csm:liberty:/present",
    "sg13g2_csm:liberty:sg13g2_inv_1/typ_0p80V_25C/present:x",
    "sg13g2_csm:lib*:sg13g2_inv_1/typ_0p80V_25C/present",
    "sg13g2_csm:[!a]rcs:x",
    "sg13g2_csm:???:x",
    "sg13g2_csm?liberty:typ_0p80V_25C/present",
    "other:x",
    "todo",
    "todo:",
    "todo:*",
    "todo:Verilog",
    "todo:verilog-",
    "todo:verilog:x",
    "speed:evaluator_entry",
    "tool:-arcs",
])
def test_unknown_kind_is_refused(key):
    row = Row(key, "misses")
    assert pending.refused_rows([row], CONFIG) == [(row, pending.UNKNOWN_REASON)]
    assert pending.unknown_rows([row], CONFIG) == [row]
    assert pending.accuracy_rows([row], CONFIG) == []


@pytest.mark.parametrize("key", [
    "sg13g2_csm:liberty:sg13g2_inv_1/typ_0p80V_25C/present",
    "sg13g2_csm:liberty:sg13g2_inv_1/*/present",
    "sg13g2_csm:liberty:sg13g2_*/typ_0p[89]0V_25C/present",
    "sg13g2_csm:liberty:typ_0p80V_25C/present",
    "sg13g2_csm:liberty:typ_0p?0V_25C/present",
    "todo:verilog",
    "todo:arcs",
    "todo:xor2-stack-tables",
    "speed:evaluator-entry",
    "tool:arcs-between",
])
def test_project_row_is_accepted(key):
    rows = [Row(key, "not built yet")]
    assert pending.refused_rows(rows, CONFIG) == []
    assert pending.accuracy_rows(rows, CONFIG) == []
    assert pending.unknown_rows(rows, CONFIG) == []


def test_refused_rows_keep_the_list_order():
    rows = [Row("todo:plots", "plots are not drawn"), Row("sg13g2_csm:logic:x", "misses"),
            Row("sg13g2_csm:arcs:x", "misses"), Row("speed:evaluator-entry", "slow")]
    assert pending.refused_rows(rows, CONFIG) == [(rows[1], pending.UNKNOWN_REASON),
                                                  (rows[2], pending.ACCURACY_REASON), (rows[3], pending.SHORT_REASON)]


def test_committed_list_holds_no_accuracy_row():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows
    assert pending.accuracy_rows(rows, CONFIG) == []


def test_committed_list_holds_only_project_rows():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert pending.refused_rows(rows, CONFIG) == []


def _brute_overlap(first, second, strings):
    return any(fnmatch.fnmatchcase(s, first) and fnmatch.fnmatchcase(s, second) for s in strings)


def test_overlap_agrees_with_every_short_text():
    # a pattern against a pattern without brackets, as the accuracy keys are, over all texts of up to 4 characters
    strings = ["".join(t) for n in range(5) for t in itertools.product("ab:[]", repeat=n)]
    pieces = ["a", ":", "*", "?", "[a]", "[!a]", "[a:]", "[", "]", "[]a]"]
    firsts = [""] + ["".join(t) for n in (1, 2) for t in itertools.product(pieces, repeat=n)]
    seconds = ["", "a", "a:", "*", "a*", "*a", "a:*", "*:a", "a*:"]
    for first in firsts:
        for second in seconds:
            assert pending.overlap(first, second) == _brute_overlap(first, second, strings), (first, second)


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


@pytest.mark.parametrize("key, reason, refused", [
    ("sg13g2_csm:liberty:sg13g2_buf_8/typ_1p20V_25C/area", "tool: the LEF of the kit gives no size", False),
    ("sg13g2_csm:liberty:sg13g2_buf_8/typ_1p20V_25C/area", "not built yet", True),
    ("sg13g2_csm:arcs:sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise", "tool: an accuracy item all the same", True),
])
def test_tool_reason_stands_only_for_a_check_other_than_accuracy(key, reason, refused):
    rows = [Row(key, reason)]
    assert bool(refused_rows(rows, CONFIG)) == refused


def test_build_refuses_a_list_that_the_pending_command_refuses():
    config = configuration.load(ROOT / "config" / "sg13g2_lowvdd.toml")
    with pytest.raises(FlowError, match="accuracy gate"):
        active_corners(config, [Row("sg13g2_csm:ar*:sg13g2_inv_1/typ_1p20V_25C", "not built yet")])
    with pytest.raises(FlowError, match="sg13g2_csm:logic:x"):
        active_corners(config, [Row("sg13g2_csm:logic:x", "not built yet")])


# signoff stops on a reason of fewer than three words, so the list's own reader refuses it first
@pytest.mark.parametrize("key", ["todo:plots", "speed:evaluator-entry",
                                 "sg13g2_csm:liberty:sg13g2_xor2_1/typ_0p80V_25C/present"])
@pytest.mark.parametrize("reason, refused", [
    ("not drawn", True),
    ("  not   drawn  ", True),
    ("misses", True),
    ("plots not drawn", False),
    ("the plots are not drawn", False),
], ids=["two-words", "two-words-spaced", "one-word", "three-words", "five-words"])
def test_reason_needs_three_words(key, reason, refused):
    row = Row(key, reason)
    assert pending.refused_rows([row], CONFIG) == ([(row, pending.SHORT_REASON)] if refused else [])


def test_tool_row_with_two_words_is_refused():
    row = Row("sg13g2_csm:liberty:sg13g2_buf_8/typ_1p20V_25C/area", "tool: unreadable")
    assert pending.refused_rows([row], CONFIG) == [(row, pending.SHORT_REASON)]
    assert pending.refused_rows([Row(row.key, "tool: LEF unreadable")], CONFIG) == []


def test_build_refuses_a_reason_of_two_words():
    config = lowvdd()
    with pytest.raises(FlowError, match="todo:plots has a reason of fewer than 3 words"):
        active_corners(config, [Row("todo:plots", "not drawn")])
    assert active_corners(config, [Row("todo:plots", "plots not drawn")]) == config.corners


def pending_project(tmp_path, row):
    for folder in ("config", "signoff", "tests/cases"):
        (tmp_path / folder).mkdir(parents=True)
    shutil.copy(ROOT / "config" / "sg13g2_lowvdd.toml", tmp_path / "config")
    shutil.copy(ROOT / "signoff" / "sg13g2_csm.limits.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "tests" / "cases" / "arc_points.toml", tmp_path / "tests" / "cases")
    (tmp_path / "signoff" / "pending").write_text(f"todo:datasheet  the datasheet is not written\n{row}\n")
    return tmp_path / "config" / "sg13g2_lowvdd.toml"


@pytest.mark.parametrize("row, status", [("todo:plots  not drawn", 1), ("todo:plots  plots not drawn", 0)],
                         ids=["two-words", "three-words"])
def test_pending_command_refuses_a_reason_of_two_words(tmp_path, capsys, row, status):
    assert main(["--config", str(pending_project(tmp_path, row)), "pending"]) == status
    printed = capsys.readouterr()
    assert "2 rows" in printed.out
    assert ("todo:plots has a reason of fewer than 3 words" in printed.err) == bool(status)


def test_reasons_cite_only_rows_of_the_list():
    rows = pending.read(ROOT / "signoff" / "pending")
    keys = {row.key for row in rows}
    cited = [key for row in rows for key in re.findall(r"\b(?:todo|speed|tool):[a-z0-9]+(?:-[a-z0-9]+)*", row.reason)]
    assert cited
    assert [key for key in cited if key not in keys] == []


# the architecture builds the multi-stage cells only once the benchmark meets both targets on every built arc
@pytest.mark.parametrize("cell", ["sg13g2_buf_8", "sg13g2_mux2_1", "sg13g2_xor2_1"])
def test_multi_stage_cells_wait_on_the_benchmark(cell):
    config = lowvdd()
    assert cell in config.specification_cells and cell not in config.cells
    rows = pending.read(ROOT / "signoff" / "pending")
    present = [row for row in rows for corner in config.corners if row.key == pending.cell_key(cell, corner.name)]
    assert len(present) == len(config.corners)
    for row in present:
        assert "(speed:evaluator-entry, speed:evaluator-waveform)" in row.reason
        assert ("(todo:xor2-capacitance-check)" in row.reason) == (cell == "sg13g2_xor2_1")


def written_list(tmp_path, data):
    path = tmp_path / "pending"
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("data, line, name", [
    (codecs.BOM_UTF8 + b"todo:plots  plots are not drawn\n", 1, "UTF-8 byte-order mark"),
    (codecs.BOM_UTF16_LE + "todo:plots  plots are not drawn\n".encode("utf-16-le"), 1, "UTF-16 byte-order mark"),
    (codecs.BOM_UTF16_BE + "todo:plots  plots are not drawn\n".encode("utf-16-be"), 1, "UTF-16 byte-order mark"),
    ("# rows\n\n\ufefftodo:plots  plots are not drawn\n".encode(), 3, "byte-order mark (U+FEFF)"),
], ids=["utf-8", "utf-16-le", "utf-16-be", "third-line"])
def test_byte_order_mark_is_named(tmp_path, data, line, name):
    with pytest.raises(PendingError, match=re.escape(f":{line}: ") + ".*" + re.escape(name)):
        pending.read(written_list(tmp_path, data))


def test_list_without_byte_order_mark_is_read(tmp_path):
    rows = pending.read(written_list(tmp_path, "# rows\n\ntodo:plots  plots are not drawn\n".encode()))
    assert [(row.key, row.line) for row in rows] == [("todo:plots", 3)]


def test_list_that_is_not_utf8_is_refused(tmp_path):
    with pytest.raises(PendingError, match="byte 15 is not UTF-8"):
        pending.read(written_list(tmp_path, b"todo:plots  not\xff drawn yet\n"))


@pytest.mark.parametrize("second", [
    "todo:plots  plots are still not drawn",
    "todo:plots plots are not drawn",
], ids=["other-reason", "same-reason"])
def test_key_that_stands_twice_is_refused(tmp_path, second):
    text = f"todo:plots  plots are not drawn\n\n# more\n{second}\n"
    with pytest.raises(PendingError, match=":4: row 'todo:plots' stands twice, first at line 1"):
        pending.read(written_list(tmp_path, text.encode()))


def test_keys_that_differ_by_one_character_are_read(tmp_path):
    text = "todo:plots  plots are not drawn\ntodo:plot  one plot is not drawn\n"
    assert [row.key for row in pending.read(written_list(tmp_path, text.encode()))] == ["todo:plots", "todo:plot"]


def test_pattern_and_exact_key_of_one_cell_are_read(tmp_path):
    # two keys that match one cell are not the same key
    text = (f"{pending.cell_key('sg13g2_xor2_1', '*')}  not characterised yet\n"
            f"{pending.cell_key('sg13g2_xor2_1', 'typ_0p80V_25C')}  misses the capacitance check\n")
    assert len(pending.read(written_list(tmp_path, text.encode()))) == 2


SPEED_KEYS = ["speed:evaluator-entry", "speed:evaluator-waveform", "speed:characterisation-projection",
              "speed:ci-projection"]


@pytest.mark.parametrize("key", SPEED_KEYS)
def test_speed_figure_of_the_project_is_accepted(key):
    assert pending.refused_rows([Row(key, "misses its target by far")], CONFIG) == []


@pytest.mark.parametrize("key", [
    "speed:evaluator-entries",
    "speed:evaluator",
    "speed:evaluator-slew",
    "speed:ci-projections",
    "speed:characterization-projection",
    "speed:projection",
])
def test_speed_row_of_no_figure_is_refused(key):
    row = Row(key, "misses its target by far")
    [(refused, reason)] = pending.refused_rows([row], CONFIG)
    assert refused == row and reason.startswith("is no speed figure of the project")
    assert all(name in reason for name in SPEED_KEYS)


def test_speed_figures_follow_the_benchmark_targets(monkeypatch):
    # the evaluator's keys come from the benchmark's own table of targets
    assert pending.speed_keys() == tuple(SPEED_KEYS)
    monkeypatch.setattr(bench, "TARGETS", {**bench.TARGETS, "memory": "memory_ratio"})
    assert pending.refused_rows([Row("speed:evaluator-memory", "misses its target by far")], CONFIG) == []


@pytest.mark.parametrize("key, named", [
    ("sg13g2_csm:liberty:sg13g2_inv1/typ_0p80V_25C/present", "the cell 'sg13g2_inv1'"),
    ("sg13g2_csm:liberty:sg13g2_inv_2/typ_0p80V_25C/present", "the cell 'sg13g2_inv_2'"),
    ("sg13g2_csm:liberty:sg13g2_inv_??/*/present", "the cell 'sg13g2_inv_??'"),
    ("sg13g2_csm:liberty:sg13g2_nor*/typ_0p80V_25C/present", "the cell 'sg13g2_nor*'"),
    ("sg13g2_csm:liberty:sg13g2_inv_1/typ_0p70V_25C/present", "the corner 'typ_0p70V_25C'"),
    ("sg13g2_csm:liberty:sg13g2_inv_1/typ_0p80V_25c/present", "the corner 'typ_0p80V_25c'"),
    ("sg13g2_csm:liberty:sg13g2_inv_1/typ_0p[57]0V_25C/present", "the corner 'typ_0p[57]0V_25C'"),
    ("sg13g2_csm:liberty:typ_0p70V_25C/present", "the corner 'typ_0p70V_25C'"),
    ("sg13g2_csm:liberty:typ_?p?0V_85C/present", "the corner 'typ_?p?0V_85C'"),
])
def test_liberty_row_that_names_no_cell_or_corner_is_refused(key, named):
    row = Row(key, "not characterised yet")
    [(refused, reason)] = pending.refused_rows([row], CONFIG)
    assert refused == row
    assert reason.startswith(f"names {named}, which matches no ")
    assert CONFIG.path.name in reason


@pytest.mark.parametrize("key", [
    "sg13g2_csm:liberty:sg13g2_inv_1/typ_0p80V_25C/present",
    "sg13g2_csm:liberty:sg13g2_inv_?/typ_0p80V_25C/present",
    "sg13g2_csm:liberty:sg13g2_buf_8/typ_1p20V_25C/present",
    "sg13g2_csm:liberty:sg13g2_*/*/present",
    "sg13g2_csm:liberty:sg13g2_inv_1/typ_0p[58]0V_25C/present",
    "sg13g2_csm:liberty:typ_0p80V_25C/present",
    "sg13g2_csm:liberty:typ_?p?0V_25C/present",
])
def test_liberty_row_that_names_a_cell_and_corner_is_accepted(key):
    assert pending.refused_rows([Row(key, "not characterised yet")], CONFIG) == []


def test_liberty_row_follows_the_configuration():
    # a cell of the specification that is not built yet may be listed; one outside it may not
    key = pending.cell_key("sg13g2_nor2_1", "typ_0p80V_25C")
    assert pending.refused_rows([Row(key, "not characterised yet")], CONFIG) != []
    wider = dataclasses.replace(CONFIG, specification_cells=CONFIG.specification_cells + ["sg13g2_nor2_1"])
    assert pending.refused_rows([Row(key, "not characterised yet")], wider) == []


@pytest.mark.parametrize("check", ["lock", "logic", "liberty", "spec", "rebuilt", "goals", "faults"])
def test_tool_row_of_a_signoff_check_is_accepted(check):
    row = Row(f"sg13g2_csm:{check}:sg13g2_buf_8/typ_1p20V_25C", "tool: signoff cannot read this item")
    assert pending.refused_rows([row], CONFIG) == []


@pytest.mark.parametrize("check", ["logics", "Logic", "libertys", "drc", "slack", "function"])
def test_tool_row_of_no_signoff_check_is_refused(check):
    row = Row(f"sg13g2_csm:{check}:sg13g2_buf_8/typ_1p20V_25C", "tool: signoff cannot read this item")
    [(refused, reason)] = pending.refused_rows([row], CONFIG)
    assert refused == row and reason.startswith(f"names the check '{check}', which is no check of signoff")


def test_signoff_checks_hold_the_accuracy_checks():
    assert set(pending.ACCURACY_CHECKS) <= set(pending.SIGNOFF_CHECKS)


MISSPELT = "sg13g2_csm:liberty:sg13g2_inv1/typ_0p80V_25C/present  not characterised yet"


def test_pending_command_names_the_line_of_a_refused_row(tmp_path, capsys):
    assert main(["--config", str(pending_project(tmp_path, MISSPELT)), "pending"]) == 1
    printed = capsys.readouterr()
    assert "2 rows" in printed.out
    assert (f"pending: signoff/pending:2: sg13g2_csm:liberty:sg13g2_inv1/typ_0p80V_25C/present names the cell "
            f"'sg13g2_inv1', which matches no cell of specification_cells in config/sg13g2_lowvdd.toml") in printed.err


def test_build_names_the_line_of_a_refused_row(tmp_path):
    config = configuration.load(pending_project(tmp_path, MISSPELT))
    rows = pending.read(config.pending_path)
    with pytest.raises(FlowError, match=re.escape("signoff/pending:2: sg13g2_csm:liberty:sg13g2_inv1/")):
        active_corners(config, rows)


@pytest.mark.parametrize("data, message", [
    (codecs.BOM_UTF8 + b"todo:datasheet  the datasheet is not written\n", "byte-order mark"),
    (b"todo:datasheet  the datasheet is not written\ntodo:datasheet  not written yet\n", "stands twice"),
], ids=["byte-order-mark", "twice"])
def test_pending_command_refuses_a_list_that_cannot_be_read(tmp_path, capsys, data, message):
    config_path = pending_project(tmp_path, "todo:plots  plots not drawn")
    (tmp_path / "signoff" / "pending").write_bytes(data)
    assert main(["--config", str(config_path), "pending"]) == 1
    assert message in capsys.readouterr().err


def test_pending_command_passes_the_committed_list(capsys):
    assert main(["--config", str(ROOT / "config" / "sg13g2_lowvdd.toml"), "pending"]) == 0
    assert capsys.readouterr().err == ""
