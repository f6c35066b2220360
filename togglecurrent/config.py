import difflib
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


@dataclass
class Config:
    path: Path
    root: Path
    kit: str
    library: str
    model_section: str
    reference_liberty: str
    limits_path: Path
    pending_path: Path
    temperature_range: tuple
    specification_cells: list
    cells: list
    prerequisites: list
    corners: list
    grid: dict
    evaluation: dict
    liberty: dict
    verification: dict
    budget: dict
    limits: dict = field(default_factory=dict)

    @property
    def build(self):
        return self.root / "build"

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"{self.path}: no corner named {name}")

    def marks(self, corner, highest_supply):
        marks = []
        if corner.vdd > highest_supply:
            marks.append(f"VDD {corner.vdd:g} V lies above {highest_supply:g} V, the highest supply of the kit's "
                         f"shipped libraries")
        low, high = self.temperature_range
        if not low <= corner.temp <= high:
            marks.append(f"{corner.temp:g} C lies outside the specification's range of {low:g} to {high:g} C, "
                         f"so the corner is extrapolated")
        return marks

    def current_steps(self, axes):
        steps = self.grid["current_steps"].get(str(axes))
        if steps is None:
            raise ConfigError(f"{self.path}: no current_steps setting for a table of {axes} axes")
        return int(steps)


def _require(table, key, path, kind=None):
    if key not in table:
        raise ConfigError(f"{path}: missing key '{key}'")
    value = table[key]
    if kind is not None and not isinstance(value, kind):
        raise ConfigError(f"{path}: key '{key}' must be {kind.__name__}")
    return value


def read_limits(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ConfigError(f"limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"limits file {path} cannot be read: {error}") from None
    try:
        corners = {}
        for corner in _require(data, "corner", path, list):
            corners[corner["name"]] = (float(corner["vdd"]), float(corner["temp"]))
        limits = _require(data, "limits", path, dict)
        return {
            "kit": _require(data, "kit", path, str),
            "corners": corners,
            "arc_error_pct": float(_require(limits, "arc_error_pct", path)),
            "arc_error_ps": float(_require(limits, "arc_error_ps", path)),
            "reference_plain_pct": float(_require(limits, "reference_plain_pct", path)),
        }
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"limits file {path}: a corner or limit is missing or not a number "
                          f"({type(error).__name__}: {error})") from None


# the simulator options of the ngspice User's Manual (ngspice-45), section Simulator Variables (.options)
NGSPICE_OPTIONS = frozenset({
    "acct", "noacct", "noinit", "list", "nomod", "nopage", "node", "norefvalue", "opts", "seed", "seedinfo",
    "temp", "tnom", "warn", "maxwarns", "savecurrents",
    "abstol", "gmin", "itl1", "itl2", "keepopinfo", "noopiter", "pivrel", "pivtol", "reltol", "rshunt", "vntol",
    "noopac",
    "autostop", "chgtol", "convstep", "convabsstep", "gminsteps", "interp", "itl3", "itl4", "itl5", "itl6",
    "maxevtiter", "maxopalter", "maxord", "method", "noopalter", "ramptime", "srcsteps", "trtol", "xmu",
    "cshunt",
    "badmos3", "defad", "defas", "defl", "defw", "scale",
    "trytocompact",
    "klu", "sparse",
})
# options that stand alone as a bare word (ngspice also takes them as name=number)
NGSPICE_FLAGS = frozenset({
    "acct", "noacct", "noinit", "list", "nomod", "nopage", "node", "norefvalue", "opts", "seedinfo",
    "savecurrents", "keepopinfo", "noopiter", "noopac", "autostop", "interp", "noopalter", "badmos3",
    "trytocompact", "klu", "sparse",
})
# options that take a whole number (ngspice rounds any fraction away without a word)
NGSPICE_COUNTS = frozenset({
    "itl1", "itl2", "itl3", "itl4", "itl5", "itl6", "gminsteps", "srcsteps", "maxord", "maxwarns", "warn",
    "maxevtiter", "maxopalter",
})
NGSPICE_METHODS = ("trap", "trapezoidal", "gear")
_SPICE_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])?", re.IGNORECASE)
_SPICE_COUNT = re.compile(r"[+-]?\d+")
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}


def spice_number(text):
    # the value of an ngspice number with its scale suffix, or None when the text is no such number
    match = _SPICE_NUMBER.fullmatch(text)
    if match is None:
        return None
    suffix = match.group(3)
    if suffix is None:
        return float(text)
    return float(text[:match.start(3)]) * SPICE_SCALES[suffix.lower()]


class _Bad(Exception):
    def __init__(self, key, message):
        super().__init__(message)
        self.key = key
        self.message = message


def _show(value):
    if isinstance(value, dict):
        return "a table"
    text = json.dumps(value, default=str)
    return text if len(text) <= 60 else text[:57] + "..."


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _text(key, value):
    if not isinstance(value, str) or not value.strip():
        raise _Bad(key, f"must be a non-empty string, not {_show(value)}")
    return value


def _number(key, value, what="a finite number"):
    if not _is_number(value) or not math.isfinite(value):
        raise _Bad(key, f"must be {what}, not {_show(value)}")
    return value


def _positive(key, value):
    value = _number(key, value, "a number above 0")
    if value <= 0:
        raise _Bad(key, f"must be a number above 0, not {_show(value)}")
    return value


def _between(low, high):
    def check(key, value):
        what = f"a number above {low:g} and below {high:g}"
        value = _number(key, value, what)
        if not low < value < high:
            raise _Bad(key, f"must be {what}, not {_show(value)}")
        return value
    return check


def _count(minimum, why=""):
    def check(key, value):
        what = f"a whole number of at least {minimum}{why}"
        if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
            raise _Bad(key, f"must be {what}, not {_show(value)}")
        return value
    return check


def _rising_pair(key, value):
    what = "a list of two finite numbers, the first below the second"
    if (not isinstance(value, list) or len(value) != 2
            or not all(_is_number(v) and math.isfinite(v) for v in value)):
        raise _Bad(key, f"must be {what}, not {_show(value)}")
    if not value[0] < value[1]:
        raise _Bad(key, f"must be {what}; {_show(value)} does not rise")
    return value


def _names(key, value, allow_empty=False):
    if not isinstance(value, list) or (not value and not allow_empty):
        what = "a list of cell names" if allow_empty else "a non-empty list of cell names"
        raise _Bad(key, f"must be {what}, not {_show(value)}")
    for name in value:
        if not isinstance(name, str) or not name.strip():
            raise _Bad(key, f"must hold cell names as non-empty strings, not {_show(name)}")
        if value.count(name) > 1:
            raise _Bad(key, f"names {name!r} twice")
    return value


def _current_steps(key, value, minimum=2):
    if not isinstance(value, dict) or not value:
        raise _Bad(key, f"must be a table of axis counts to steps, like {{2 = 121, 3 = 49}}, not {_show(value)}")
    for axes, steps in value.items():
        if not re.fullmatch(r"[0-9]+", axes) or int(axes) < 1:
            raise _Bad(f"{key}.{axes}", "is no axis count; its keys are axis counts such as 2 or 3")
        why = " (a table needs two points per axis)" if minimum == 2 else " (the capacitance fit needs three voltages)"
        _count(minimum, why)(f"{key}.{axes}", steps)
    return value


def _options(key, value):
    # an ngspice .options line of name=value words and bare flags; ngspice itself passes over an unknown name
    # without a word (ngspice-45 runs ".options rtoll=1e-4" silently at the default reltol), so it is refused here
    if not isinstance(value, str):
        raise _Bad(key, f"must be a string of ngspice options such as \"reltol=1e-4\", not {_show(value)}")
    if re.search(r"\s=|=\s", value):
        raise _Bad(key, f"holds {value!r}, with a space beside '='; write name=value without spaces")
    seen = set()
    for word in value.split():
        name, equals, setting = word.partition("=")
        low = name.lower()
        if not name or (equals and not setting):
            raise _Bad(key, f"holds {word!r}, which is no option; write name=value without spaces")
        if low not in NGSPICE_OPTIONS:
            near = difflib.get_close_matches(low, sorted(NGSPICE_OPTIONS), n=2)
            hint = f" (did you mean {' or '.join(repr(n) for n in near)}?)" if near else ""
            raise _Bad(key, f"names {name!r}, which is no ngspice option{hint}")
        if low in seen:
            raise _Bad(key, f"names {name!r} twice")
        seen.add(low)
        if not equals:
            if low not in NGSPICE_FLAGS:
                raise _Bad(key, f"gives ngspice option {name!r} no value; write {low}=value")
        elif low == "method":
            if setting.lower() not in NGSPICE_METHODS:
                raise _Bad(key, f"gives ngspice option 'method' the value {setting!r}; "
                                f"it takes {', '.join(NGSPICE_METHODS)}")
        elif low == "seed":
            if setting.lower() != "random" and not _SPICE_COUNT.fullmatch(setting):
                raise _Bad(key, f"gives ngspice option 'seed' the value {setting!r}; it takes a whole number "
                                f"or random")
        elif low in NGSPICE_COUNTS:
            if not _SPICE_COUNT.fullmatch(setting):
                raise _Bad(key, f"gives ngspice option {name!r} the value {setting!r}, which is no whole number")
        elif not _SPICE_NUMBER.fullmatch(setting):
            raise _Bad(key, f"gives ngspice option {name!r} the value {setting!r}, which is no number")
    return value


def _dc_options(key, value):
    # the tables' current floor is the abstol of the DC decks, so it is stated rather than left to ngspice
    _options(key, value)
    settings = [setting for name, _, setting in (word.partition("=") for word in value.split())
                if name.lower() == "abstol"]
    if not settings:
        raise _Bad(key, "sets no abstol, which the tables' current floor needs; write abstol=NUMBER")
    floor = spice_number(settings[0])
    if floor is None or not 0 < floor < math.inf:
        raise _Bad(key, f"gives ngspice option 'abstol' the value {settings[0]!r}, which is no number above 0")
    return value


def _table(key, value, schema):
    # every key of the table known, present and valid; a near miss is named to help the reader
    where = f"{key}." if key else ""
    if not isinstance(value, dict):
        raise _Bad(key, f"must be a table, not {_show(value)}")
    for name in value:
        if name not in schema:
            near = difflib.get_close_matches(name, list(schema), n=1)
            hint = f" (did you mean {near[0]!r}?)" if near else ""
            raise _Bad(f"{where}{name}", f"is unknown{hint}")
    for name, check in schema.items():
        if name not in value:
            raise _Bad(f"{where}{name}", "is missing")
        check(f"{where}{name}", value[name])
    return value


GRID = {
    "span": _rising_pair,
    "current_steps": _current_steps,
    "capacitance_steps": lambda key, value: _current_steps(key, value, 3),
    "copies_per_deck": _count(1),
    "current_copies_per_deck": _count(1),
    "ramp_interval_ps": _positive,
    "ramp_substeps": _count(1),
    "capacitance_options": _options,
    "dc_options": _dc_options,
    "check_frequency_hz": _positive,
    "check_tolerance_pct": _positive,
    "transfer_tolerance_pct": _positive,
    "max_table_megabytes": _positive,
}
EVALUATION = {
    "max_steps": _count(1),
    "rtol": _positive,
    "atol_volts": _positive,
    "settle_fraction": _between(0, 1),
    "entries_per_run": _count(1),
}
LIBERTY = {
    "refine_pct": _positive,
    "max_index_points": _count(2, " (an index needs two points)"),
    "capacitance_slew_index": _count(0),
    "capacitance_load_index": _count(0),
    "max_capacitance_search_pct": _between(0, 100),
}
VERIFICATION = {
    "cases": _text,
    "lead_ps": _positive,
    "step_ps": _positive,
    "transient_options": _options,
}
BUDGET = {
    "corner": _text,
    "entry_ratio": _positive,
    "waveform_ratio": _positive,
    "characterisation_core_minutes": _positive,
}
CORNER = {
    "name": _text,
    "vdd": _positive,
    "temp": _number,
}


def _corners(key, value):
    # a corner above the kit's shipped supplies or outside temperature_range is allowed, and marked (Config.marks)
    if not isinstance(value, list) or not all(isinstance(c, dict) for c in value):
        raise _Bad(key, f"must be tables written as [[{key}]], not {_show(value)}")
    if not value:
        raise _Bad(key, "holds no corners")
    names = []
    conditions = {}
    for number, corner in enumerate(value, 1):
        _table(f"{key}[{number}]", corner, CORNER)
        if corner["name"] in names:
            raise _Bad(f"{key}[{number}].name", f"repeats the corner name {corner['name']!r}")
        names.append(corner["name"])
        condition = (float(corner["vdd"]), float(corner["temp"]))
        if condition in conditions:
            other = conditions[condition]
            raise _Bad(f"{key}[{number}]", f"names {corner['name']!r} at {condition[0]:g} V and {condition[1]:g} C, "
                                           f"the supply and temperature of {other!r}, so one corner would be "
                                           f"characterised twice")
        conditions[condition] = corner["name"]
    return value


TOP = {
    "kit": _text,
    "library": _text,
    "model_section": _text,
    "reference_liberty": _text,
    "limits": _text,
    "pending": _text,
    "temperature_range": _rising_pair,
    "specification_cells": _names,
    "cells": _names,
    "prerequisites": lambda key, value: _names(key, value, allow_empty=True),
    "corner": _corners,
    "grid": lambda key, value: _table(key, value, GRID),
    "evaluation": lambda key, value: _table(key, value, EVALUATION),
    "liberty": lambda key, value: _table(key, value, LIBERTY),
    "verification": lambda key, value: _table(key, value, VERIFICATION),
    "budget": lambda key, value: _table(key, value, BUDGET),
}


def check(data, path, root):
    # every refusal names the file and the dotted key; corners are counted from 1 as they stand in the file
    try:
        _table("", data, TOP)
        for cell in data["cells"]:
            if cell not in data["specification_cells"]:
                raise _Bad("cells", f"names {cell!r}, which is not in specification_cells")
        for cell in data["prerequisites"]:
            if cell not in data["cells"]:
                raise _Bad("prerequisites", f"names {cell!r}, which is not in cells")
        for key in ("limits", "verification.cases"):
            table, _, name = key.rpartition(".")
            relative = (data[table] if table else data)[name]
            if not (root / relative).is_file():
                raise _Bad(key, f"names {relative}, which is missing under {root}")
        if data["budget"]["corner"] not in [c["name"] for c in data["corner"]]:
            raise _Bad("budget.corner", f"names {data['budget']['corner']!r}, which is no corner")
    except _Bad as bad:
        raise ConfigError(f"{path}: key '{bad.key}' {bad.message}") from None


def load(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"configuration {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"configuration {path} cannot be read: {error}") from None
    check(data, path, root)

    config = Config(
        path=path,
        root=root,
        kit=data["kit"],
        library=data["library"],
        model_section=data["model_section"],
        reference_liberty=data["reference_liberty"],
        limits_path=root / data["limits"],
        pending_path=root / data["pending"],
        temperature_range=tuple(data["temperature_range"]),
        specification_cells=list(data["specification_cells"]),
        cells=list(data["cells"]),
        prerequisites=list(data["prerequisites"]),
        corners=[Corner(c["name"], float(c["vdd"]), float(c["temp"])) for c in data["corner"]],
        grid=data["grid"],
        evaluation=data["evaluation"],
        liberty=data["liberty"],
        verification=data["verification"],
        budget=data["budget"],
    )
    config.limits = read_limits(config.limits_path)
    if config.limits["kit"] != config.kit:
        raise ConfigError(f"{path}: key 'kit' is {config.kit}, but the specification {config.limits_path} "
                          f"is for {config.limits['kit']}")
    return config
