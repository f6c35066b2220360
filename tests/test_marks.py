import dataclasses
import os
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from togglecurrent import config as configuration
from togglecurrent import flow, liberty
from togglecurrent.characterise import characterise, supplies
from togglecurrent.config import Corner
from togglecurrent.kit import Kit, KitError, nominal_voltage

from test_liberty_writer import SHIPPED

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
# the fast 1.65 V library is the highest of the kit's shipped sg13g2_stdcell libraries on this machine
SHIPPED_HIGHEST = 1.65


@pytest.fixture(scope="module")
def lowvdd():
    return configuration.load(ROOT / "config" / "sg13g2_lowvdd.toml")


@pytest.fixture(scope="module")
def kit():
    return Kit(KIT, LIBRARY)


def header(voltage, before="", after=""):
    return (f"library ({LIBRARY}_x) {{\n  comment : \"made for a test\";\n{before}  nom_temperature : 25;\n"
            f"  nom_voltage : {voltage};\n{after}  cell (sg13g2_inv_1) {{\n    area : 5.4432;\n  }}\n}}\n")


def kit_tree(tmp_path, files):
    # a kit whose Liberty folder holds the given files; files=None leaves the folder out
    reference = tmp_path / KIT / "libs.ref" / LIBRARY
    reference.mkdir(parents=True)
    if files is not None:
        (reference / "lib").mkdir()
        for name, text in files.items():
            path = reference / "lib" / name
            if isinstance(text, bytes):
                path.write_bytes(text)
            else:
                path.write_text(text)
    return Kit(KIT, LIBRARY, root=tmp_path)


def test_kit_highest_shipped_supply(kit):
    assert kit.highest_shipped_supply == SHIPPED_HIGHEST
    files = sorted((kit.reference / "lib").glob(f"{LIBRARY}_*.lib"))
    assert len(files) > 1
    assert max(nominal_voltage(f) for f in files) == SHIPPED_HIGHEST


@pytest.mark.parametrize("first, second", [("1.65", "1.2"), ("1.2", "1.65")])
def test_highest_in_either_order(tmp_path, first, second):
    kit = kit_tree(tmp_path, {f"{LIBRARY}_a.lib": header(first), f"{LIBRARY}_b.lib": header(second)})
    assert kit.highest_shipped_supply == 1.65


def test_only_the_library_files_count(tmp_path):
    kit = kit_tree(tmp_path, {f"{LIBRARY}_a.lib": header("1.2"), "other_a.lib": header("3.3"),
                              f"{LIBRARY}_b.txt": header("3.3")})
    assert kit.highest_shipped_supply == 1.2


BAD_FOLDERS = {
    "no-folder": None,
    "empty-folder": {},
    "other-library-only": {"other_a.lib": header("1.2")},
    "no-nom-voltage": {f"{LIBRARY}_a.lib": header("1.2").replace("  nom_voltage : 1.2;\n", "")},
    "text-nom-voltage": {f"{LIBRARY}_a.lib": header("high")},
    "empty-nom-voltage": {f"{LIBRARY}_a.lib": header("")},
    "zero-nom-voltage": {f"{LIBRARY}_a.lib": header("0")},
    "nan-nom-voltage": {f"{LIBRARY}_a.lib": header("nan")},
    "two-nom-voltages": {f"{LIBRARY}_a.lib": header("1.2", before="  nom_voltage : 1.65;\n")},
    "nom-voltage-inside-a-cell": {f"{LIBRARY}_a.lib": header("1.2").replace("  nom_voltage : 1.2;\n", "").replace(
        "area : 5.4432;", "area : 5.4432;\n    nom_voltage : 1.2;")},
    "one-good-one-garbled": {f"{LIBRARY}_a.lib": header("1.2"), f"{LIBRARY}_b.lib": header("1,65")},
    "not-utf-8": {f"{LIBRARY}_a.lib": header("1.2").encode() + b"\xff\xfe"},
}


@pytest.mark.parametrize("files", BAD_FOLDERS.values(), ids=BAD_FOLDERS.keys())
def test_unreadable_shipped_folder_fails(tmp_path, files):
    kit = kit_tree(tmp_path, files)
    with pytest.raises(KitError, match=str(kit.reference / "lib")):
        kit.highest_shipped_supply


def test_folder_in_place_of_a_library_fails(tmp_path):
    kit = kit_tree(tmp_path, {f"{LIBRARY}_a.lib": header("1.2")})
    (kit.reference / "lib" / f"{LIBRARY}_b.lib").mkdir()
    with pytest.raises(KitError, match="cannot be read"):
        kit.highest_shipped_supply


def corner(vdd, temp=25.0):
    return Corner(f"typ_{vdd:g}V_{temp:g}C", vdd, temp)


@pytest.mark.parametrize("vdd, marked", [(SHIPPED_HIGHEST + 0.01, True), (SHIPPED_HIGHEST, False),
                                         (1.80, True), (1.20, False)])
def test_supply_above_the_shipped_libraries_is_marked(lowvdd, kit, vdd, marked):
    marks = lowvdd.marks(corner(vdd), kit.highest_shipped_supply)
    assert len(marks) == int(marked)
    if marked:
        assert f"VDD {vdd:g} V lies above 1.65 V" in marks[0]


@pytest.mark.parametrize("temp, marked", [(-40.5, True), (-40.0, False), (125.0, False), (125.5, True)])
def test_temperature_outside_the_range_is_marked(lowvdd, kit, temp, marked):
    assert lowvdd.temperature_range == (-40, 125)
    marks = lowvdd.marks(corner(1.20, temp), kit.highest_shipped_supply)
    assert len(marks) == int(marked)
    if marked:
        assert f"{temp:g} C lies outside the specification's range of -40 to 125 C" in marks[0]


def test_both_marks_in_order(lowvdd, kit):
    marks = lowvdd.marks(corner(1.80, 130.0), kit.highest_shipped_supply)
    assert len(marks) == 2
    assert marks[0].startswith("VDD 1.8 V") and marks[1].startswith("130 C")


def test_configured_corners_carry_no_mark(lowvdd, kit):
    assert [c.name for c in lowvdd.corners if lowvdd.marks(c, kit.highest_shipped_supply)] == []


def test_marks_reach_the_console_and_the_report_list(lowvdd, kit):
    logged = []
    corners = [corner(1.20), corner(1.80), corner(0.80, 130.0)]
    listed = supplies(lowvdd, kit, corners, logged.append)
    assert [s["corner"] for s in listed] == [c.name for c in corners]
    assert [s["above_shipped"] for s in listed] == [False, True, False]
    assert [s["extrapolated"] for s in listed] == [False, False, True]
    assert {s["highest_shipped_vdd"] for s in listed} == {SHIPPED_HIGHEST}
    assert [len(s["marks"]) for s in listed] == [0, 1, 1]
    assert len(logged) == 2
    assert logged[0].startswith("characterise: typ_1.8V_25C: VDD 1.8 V lies above 1.65 V")
    assert logged[1].startswith("characterise: typ_0.8V_130C: 130 C lies outside")


def test_configured_corners_log_nothing(lowvdd, kit):
    logged = []
    listed = supplies(lowvdd, kit, lowvdd.corners, logged.append)
    assert logged == []
    assert [s["marks"] for s in listed] == [[]] * len(lowvdd.corners)


def test_characterisation_stops_before_any_run_without_the_shipped_folder(lowvdd, kit, tmp_path):
    # the kit's netlist, LEF and models without its Liberty folder, so only the shipped supply is unknown
    root = tmp_path / "pdk"
    reference = root / KIT / "libs.ref" / LIBRARY
    reference.mkdir(parents=True)
    for folder in ("spice", "lef"):
        (reference / folder).symlink_to(kit.reference / folder)
    (root / KIT / "libs.tech").symlink_to(kit.path / "libs.tech")
    partial = Kit(KIT, LIBRARY, root=root)
    config = dataclasses.replace(lowvdd, root=tmp_path / "project")
    with pytest.raises(KitError, match="highest shipped supply is unknown"):
        characterise(config, partial, [config.corner("typ_0p80V_25C")], ["sg13g2_inv_1"], workers=1,
                     log=lambda text: None)
    assert not config.build.exists()


def inverter_cell():
    index_1, index_2 = [0.0186, 0.174], [0.001, 0.039]
    arc = {"cell": "sg13g2_inv_1", "pin": "A", "side": {}, "sense": "negative_unate", "index_1": index_1,
           "index_2": index_2, "rise_capacitance": 0.002, "fall_capacitance": 0.0021}
    for k, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
        arc[name] = [[0.01 * (1 + k) + 0.02 * i + 0.3 * j for j in range(2)] for i in range(2)]
    logic = {"inputs": ["A"], "output": "Y", "function": "!A"}
    return liberty.cell_group("sg13g2_inv_1", logic, 5.4432, [arc], 0.039)


def marked_library(marks):
    return liberty.library_group("sg13g2_csm_typ_1p80V_130C", corner(1.80, 130.0), SHIPPED, [inverter_cell()],
                                 marks)


def test_marks_go_into_the_library_comment(lowvdd, kit):
    marks = lowvdd.marks(corner(1.80, 130.0), kit.highest_shipped_supply)
    library = parse_liberty(str(marked_library(marks)) + "\n")
    comment = str(library.get("comment")).strip('"')
    assert comment == ". ".join(marks) + "."
    assert comment.index("VDD 1.8 V lies above 1.65 V") < comment.index("130 C lies outside")
    assert len(library.get_groups("cell")) == 1


def test_unmarked_library_has_no_comment():
    unmarked = str(marked_library([]))
    assert unmarked == str(liberty.library_group("sg13g2_csm_typ_1p80V_130C", corner(1.80, 130.0), SHIPPED,
                                                 [inverter_cell()]))
    assert parse_liberty(unmarked + "\n").get("comment") is None


def read_with_sta(tmp_path, text):
    path = tmp_path / "library.lib"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    environment = dict(os.environ, HOME=str(tmp_path))
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          cwd=tmp_path, env=environment)


def test_sta_reads_a_marked_library_without_a_warning(lowvdd, kit, tmp_path):
    marks = lowvdd.marks(corner(1.80, 130.0), kit.highest_shipped_supply)
    text = str(marked_library(marks)) + "\n"
    assert "comment : " in text
    result = read_with_sta(tmp_path, text)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout + result.stderr == ""

    # the same library with a timing group from a pin that the cell lacks, which sta warns of, shows that
    # a warning would be seen
    planted = text.replace('related_pin : "A"', 'related_pin : "Q"')
    assert planted != text
    result = read_with_sta(tmp_path, planted)
    assert "Warning" in result.stdout + result.stderr


@pytest.mark.parametrize("vdd, temp, marked", [(SHIPPED_HIGHEST + 0.01, 25.0, True), (SHIPPED_HIGHEST, 25.0, False),
                                               (1.20, 125.5, True), (1.20, 125.0, False)])
def test_the_build_writes_the_marks_of_its_corner(lowvdd, kit, vdd, temp, marked):
    group = flow.corner_library(lowvdd, kit, corner(vdd, temp), SHIPPED, [inverter_cell()])
    comment = parse_liberty(str(group) + "\n").get("comment")
    assert (comment is not None) == marked
    if marked:
        assert str(comment).strip('"') == ". ".join(lowvdd.marks(corner(vdd, temp), kit.highest_shipped_supply)) + "."
