import hashlib
import json
from dataclasses import asdict
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from .evaluate import Thresholds


class LibertyError(Exception):
    pass


HEADER_UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")


def _number(value):
    return float(str(value).strip('"'))


def read_shipped(path, cells):
    from liberty.parser import parse_liberty

    from .evaluate import EvaluationError

    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise LibertyError(f"shipped Liberty {path} cannot be read: {error}") from None

    def get(name):
        value = library.get(name)
        if value is None:
            raise LibertyError(f"shipped Liberty {path} has no {name}")
        return value

    try:
        thresholds = Thresholds(
            input_rise=_number(get("input_threshold_pct_rise")) / 100,
            input_fall=_number(get("input_threshold_pct_fall")) / 100,
            output_rise=_number(get("output_threshold_pct_rise")) / 100,
            output_fall=_number(get("output_threshold_pct_fall")) / 100,
            slew_lower_rise=_number(get("slew_lower_threshold_pct_rise")) / 100,
            slew_upper_rise=_number(get("slew_upper_threshold_pct_rise")) / 100,
            slew_lower_fall=_number(get("slew_lower_threshold_pct_fall")) / 100,
            slew_upper_fall=_number(get("slew_upper_threshold_pct_fall")) / 100,
            derate=_number(get("slew_derate_from_library")),
        )
    except (ValueError, EvaluationError) as error:
        raise LibertyError(f"shipped Liberty {path} has unusable thresholds: {error}") from None
    units = {name: str(get(name)).strip('"') for name in HEADER_UNITS}
    load_unit = get("capacitive_load_unit")
    units["capacitive_load_unit"] = [_number(load_unit[0]), str(load_unit[1])]
    if units["time_unit"] != "1ns" or units["capacitive_load_unit"] != [1.0, "pf"]:
        raise LibertyError(f"shipped Liberty {path} uses {units['time_unit']} and "
                           f"{units['capacitive_load_unit']}, where ns and pF are expected")

    indices = {}
    for cell in cells:
        groups = [g for g in library.get_groups("cell") if g.args and str(g.args[0]).strip('"') == cell]
        if not groups:
            raise LibertyError(f"shipped Liberty {path} has no cell {cell}")
        found = None
        for pin in groups[0].get_groups("pin"):
            for timing in pin.get_groups("timing"):
                tables = timing.get_groups("cell_rise") or timing.get_groups("cell_fall")
                if tables:
                    found = (list(tables[0].get_array("index_1")[0]), list(tables[0].get_array("index_2")[0]))
                    break
            if found:
                break
        if not found:
            raise LibertyError(f"shipped Liberty {path} has no delay table for {cell}")
        indices[cell] = found
    return {"thresholds": asdict(thresholds), "units": units, "indices": indices,
            "max_transition": _number(get("default_max_transition"))}


def _string(value):
    return EscapedString(value)


def _row(values):
    return EscapedString(", ".join(f"{v:.6g}" for v in values))


def _table(name, template, index_1, index_2, values):
    group = Group(name, [template])
    group.attributes.append(Attribute("index_1", [_row(index_1)]))
    group.attributes.append(Attribute("index_2", [_row(index_2)]))
    group.attributes.append(Attribute("values", [_row(r) for r in values]))
    return group


def _template(index_1, index_2):
    # one template for each index pair, named by its size and a short digest of the values as written
    digest = hashlib.sha1(f"{_row(index_1)}; {_row(index_2)}".encode()).hexdigest()[:6]
    return f"delay_template_{len(index_1)}x{len(index_2)}_{digest}"


def condition(side):
    return "&".join(p if v else f"!{p}" for p, v in sorted(side.items()))


def _when(side):
    return condition(side)


def _sdf_cond(side):
    return " && ".join(f"{p} == 1'b{v}" for p, v in sorted(side.items()))


def _timing_group(pin, sense, arc, side=None):
    group = Group("timing", [])
    group.attributes.append(Attribute("related_pin", _string(pin)))
    group.attributes.append(Attribute("timing_sense", sense))
    group.attributes.append(Attribute("timing_type", "combinational"))
    if side:
        group.attributes.append(Attribute("when", _string(_when(side))))
        group.attributes.append(Attribute("sdf_cond", _string(_sdf_cond(side))))
    template = _template(arc["index_1"], arc["index_2"])
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        group.groups.append(_table(name, template, arc["index_1"], arc["index_2"], arc[name]))
    return group


def largest_entries(arcs):
    # each table entry by entry the largest over the states, on a common index
    index_1 = sorted({s for a in arcs for s in a["index_1"]})
    index_2 = sorted({l for a in arcs for l in a["index_2"]})
    if any(a["index_1"] != index_1 or a["index_2"] != index_2 for a in arcs):
        raise LibertyError(f"states of {arcs[0]['cell']} pin {arcs[0]['pin']} have different indices")
    merged = {"index_1": index_1, "index_2": index_2}
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        merged[name] = [[max(a[name][i][j] for a in arcs) for j in range(len(index_2))]
                        for i in range(len(index_1))]
    return merged


def cell_group(cell, logic, area, arcs, max_capacitance):
    group = Group("cell", [cell])
    group.attributes.append(Attribute("area", area))
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pg = Group("pg_pin", [name])
        pg.attributes.append(Attribute("voltage_name", name))
        pg.attributes.append(Attribute("pg_type", kind))
        group.groups.append(pg)

    by_pin = {}
    for arc in arcs:
        by_pin.setdefault(arc["pin"], []).append(arc)
    missing = [p for p in logic["inputs"] if p not in by_pin]
    if missing:
        raise LibertyError(f"{cell} has no arc from {', '.join(missing)}, so it cannot be written")

    for pin in logic["inputs"]:
        rise = max(a["rise_capacitance"] for a in by_pin[pin])
        fall = max(a["fall_capacitance"] for a in by_pin[pin])
        pin_group = Group("pin", [pin])
        for name, value in (("direction", "input"), ("related_power_pin", "VDD"), ("related_ground_pin", "VSS"),
                            ("capacitance", round(max(rise, fall), 6)), ("rise_capacitance", round(rise, 6)),
                            ("fall_capacitance", round(fall, 6))):
            pin_group.attributes.append(Attribute(name, value))
        group.groups.append(pin_group)

    output = Group("pin", [logic["output"]])
    output.attributes.append(Attribute("direction", "output"))
    output.attributes.append(Attribute("related_power_pin", "VDD"))
    output.attributes.append(Attribute("related_ground_pin", "VSS"))
    output.attributes.append(Attribute("function", _string(logic["function"])))
    output.attributes.append(Attribute("max_capacitance", max_capacitance))
    for pin in logic["inputs"]:
        states = by_pin[pin]
        senses = {a["sense"] for a in states}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        if len(states) == 1:
            output.groups.append(_timing_group(pin, sense, states[0]))
            continue
        for arc in states:
            output.groups.append(_timing_group(pin, arc["sense"], arc, arc["side"]))
        output.groups.append(_timing_group(pin, sense, largest_entries(states)))
    group.groups.append(output)
    return group


def library_group(name, corner, shipped, cells, marks=()):
    library = Group("library", [name])
    units = shipped["units"]
    thresholds = shipped["thresholds"]
    attributes = [("comment", _string(". ".join(marks) + "."))] if marks else []
    attributes += [
        ("delay_model", "table_lookup"),
        ("time_unit", _string(units["time_unit"])),
        ("voltage_unit", _string(units["voltage_unit"])),
        ("current_unit", _string(units["current_unit"])),
        ("pulling_resistance_unit", _string(units["pulling_resistance_unit"])),
        ("leakage_power_unit", _string(units["leakage_power_unit"])),
        ("capacitive_load_unit", [int(units["capacitive_load_unit"][0]), units["capacitive_load_unit"][1]]),
        ("input_threshold_pct_rise", 100 * thresholds["input_rise"]),
        ("input_threshold_pct_fall", 100 * thresholds["input_fall"]),
        ("output_threshold_pct_rise", 100 * thresholds["output_rise"]),
        ("output_threshold_pct_fall", 100 * thresholds["output_fall"]),
        ("slew_lower_threshold_pct_rise", 100 * thresholds["slew_lower_rise"]),
        ("slew_upper_threshold_pct_rise", 100 * thresholds["slew_upper_rise"]),
        ("slew_lower_threshold_pct_fall", 100 * thresholds["slew_lower_fall"]),
        ("slew_upper_threshold_pct_fall", 100 * thresholds["slew_upper_fall"]),
        ("slew_derate_from_library", thresholds["derate"]),
        ("default_max_transition", shipped["max_transition"]),
        ("nom_process", 1),
        ("nom_temperature", corner.temp),
        ("nom_voltage", corner.vdd),
    ]
    for name_, value in attributes:
        library.attributes.append(Attribute(name_, value))
    library.attributes.append(Attribute("voltage_map", ["VDD", corner.vdd]))
    library.attributes.append(Attribute("voltage_map", ["VSS", 0]))
    conditions = Group("operating_conditions", [corner.name])
    conditions.attributes.append(Attribute("process", 1))
    conditions.attributes.append(Attribute("temperature", corner.temp))
    conditions.attributes.append(Attribute("voltage", corner.vdd))
    library.groups.append(conditions)
    library.attributes.append(Attribute("default_operating_conditions", corner.name))

    templates = {}
    for cell in cells:
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                table = timing.get_groups("cell_rise")[0]
                templates[table.args[0]] = table
    for template_name in sorted(templates):
        template = Group("lu_table_template", [template_name])
        template.attributes.append(Attribute("variable_1", "input_net_transition"))
        template.attributes.append(Attribute("variable_2", "total_output_net_capacitance"))
        template.attributes.append(Attribute("index_1", templates[template_name].get("index_1")))
        template.attributes.append(Attribute("index_2", templates[template_name].get("index_2")))
        library.groups.append(template)
    library.groups.extend(cells)
    return library


def _read_table(group):
    index_1 = np.asarray(group.get_array("index_1"), dtype=float).ravel()
    index_2 = np.asarray(group.get_array("index_2"), dtype=float).ravel()
    values = np.atleast_2d(np.asarray(group.get_array("values"), dtype=float))
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"{values.shape[0]} by {values.shape[1]} values on a {len(index_1)} by {len(index_2)} index")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(index_1)) and np.all(np.isfinite(index_2))):
        raise ValueError("a value that is not a finite number")
    return index_1, index_2, values


def unconditional_misses(library, relative=1e-5):
    # in a written library, every entry of each table of a pin's unconditional group must be the largest
    # entry of that table over its conditional groups; read from the file, so it judges the written view
    # and not the writer's data
    misses = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            by_pin = {}
            for timing in pin.get_groups("timing"):
                related = timing.get("related_pin")
                if related is None:
                    misses.append(f"{str(cell.args[0]).strip(chr(34))}: a timing group has no related_pin")
                    continue
                by_pin.setdefault(str(related).strip('"'), []).append(timing)
            for related, groups in by_pin.items():
                conditional = [g for g in groups if g.get("when") is not None]
                plain = [g for g in groups if g.get("when") is None]
                if not conditional and len(plain) == 1:
                    continue
                where = f"{str(cell.args[0]).strip(chr(34))} pin {related}"
                if len(plain) != 1 or not conditional:
                    misses.append(f"{where} has {len(plain)} unconditional and {len(conditional)} conditional "
                                  f"groups")
                    continue
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    tables = [g.get_groups(name) for g in conditional + plain]
                    if not all(len(t) == 1 for t in tables):
                        misses.append(f"{where} lacks a {name} table in one of its groups")
                        continue
                    try:
                        read = [_read_table(t[0]) for t in tables]
                    except (TypeError, ValueError) as error:
                        misses.append(f"{where}: a {name} table cannot be read ({error})")
                        continue
                    index_1, index_2, merged = read[-1]
                    if any(len(i) != len(index_1) or len(j) != len(index_2) or np.any(i != index_1)
                           or np.any(j != index_2) for i, j, _ in read[:-1]):
                        misses.append(f"{where}: the {name} tables of its groups differ in their indices")
                        continue
                    largest = np.max([values for _, _, values in read[:-1]], axis=0)
                    wrong = int(np.count_nonzero(np.abs(merged - largest) > relative * np.abs(merged)))
                    if wrong:
                        misses.append(f"{where}: the unconditional {name} is not the largest over its states at "
                                      f"{wrong} entries")
    return misses


def _name(group):
    return str(group.args[0]).strip('"') if group.args else ""


def state_misses(library, planned, left_out=()):
    # planned is {cell: {pin: [side, ...]}}, and a cell in left_out may be absent
    misses = []
    written = {}
    for cell in library.get_groups("cell"):
        written.setdefault(_name(cell), []).append(cell)
    for name in sorted(set(written) - set(planned)):
        misses.append(f"{name} is written but not planned")
    for name in sorted(planned):
        cells = written.get(name, [])
        if not cells:
            if name not in left_out:
                misses.append(f"{name} is missing from the written library")
            continue
        if len(cells) > 1:
            misses.append(f"{name} is written {len(cells)} times")
            continue
        inputs = {_name(p) for p in cells[0].get_groups("pin") if str(p.get("direction")).strip('"') == "input"}
        by_pin = {}
        for pin in cells[0].get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = timing.get("related_pin")
                by_pin.setdefault(None if related is None else str(related).strip('"'), []).append(timing)
        if None in by_pin:
            misses.append(f"{name}: {len(by_pin.pop(None))} timing groups have no related_pin")
        for pin in sorted(set(by_pin) - set(planned[name])):
            misses.append(f"{name} pin {pin} has timing groups but no planned state")
        for pin in sorted(planned[name]):
            misses += _pin_misses(f"{name} pin {pin}", planned[name][pin], by_pin.get(pin, []), pin in inputs)
    return misses


def _pin_misses(where, sides, groups, written):
    misses = [] if written else [f"{where} is not written as an input pin"]
    plain = [g for g in groups if g.get("when") is None]
    conditional = [g for g in groups if g.get("when") is not None]
    if len(sides) == 1:
        if len(plain) != 1 or conditional:
            misses.append(f"{where} has {len(plain)} unconditional and {len(conditional)} conditional groups, where "
                          f"its one planned state needs one unconditional group")
        return misses
    if len(plain) != 1:
        misses.append(f"{where} has {len(plain)} unconditional groups, where its {len(sides)} planned states need one")
    expected = {condition(side): side for side in sides}
    found = [str(g.get("when")).strip('"') for g in conditional]
    missing = sorted(set(expected) - set(found))
    extra = sorted(set(found) - set(expected))
    twice = sorted({w for w in found if found.count(w) > 1})
    if missing:
        misses.append(f"{where} has no when group for its planned states {', '.join(missing)}")
    if extra:
        misses.append(f"{where} has when groups {', '.join(extra)}, which are no planned state")
    if twice:
        misses.append(f"{where} has more than one when group for {', '.join(twice)}")
    for group, when in zip(conditional, found):
        sdf = group.get("sdf_cond")
        if when in expected and (sdf is None or str(sdf).strip('"') != _sdf_cond(expected[when])):
            misses.append(f"{where} has the sdf_cond {sdf} in its when group {when}, where "
                          f"\"{_sdf_cond(expected[when])}\" is formed from the state")
    return misses


def write(path, library):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(str(library) + "\n")


def load_logic(path):
    return json.loads(Path(path).read_text())
