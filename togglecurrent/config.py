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
    cells: list
    prerequisites: list
    corners: list
    grid: dict
    evaluation: dict
    liberty: dict
    verification: dict
    limits: dict = field(default_factory=dict)

    @property
    def build(self):
        return self.root / "build"

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"{self.path}: no corner named {name}")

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


def load(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"configuration {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"configuration {path} cannot be read: {error}") from None

    corners = []
    try:
        for entry in _require(data, "corner", path, list):
            corners.append(Corner(str(entry["name"]), float(entry["vdd"]), float(entry["temp"])))
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{path}: a corner lacks name, vdd or temp, or holds no number "
                          f"({type(error).__name__}: {error})") from None
    if not corners:
        raise ConfigError(f"{path}: no corners")

    config = Config(
        path=path,
        root=root,
        kit=_require(data, "kit", path, str),
        library=_require(data, "library", path, str),
        model_section=_require(data, "model_section", path, str),
        reference_liberty=_require(data, "reference_liberty", path, str),
        limits_path=root / _require(data, "limits", path, str),
        pending_path=root / _require(data, "pending", path, str),
        temperature_range=tuple(_require(data, "temperature_range", path, list)),
        cells=list(_require(data, "cells", path, list)),
        prerequisites=list(_require(data, "prerequisites", path, list)),
        corners=corners,
        grid=_require(data, "grid", path, dict),
        evaluation=_require(data, "evaluation", path, dict),
        liberty=_require(data, "liberty", path, dict),
        verification=_require(data, "verification", path, dict),
    )
    config.limits = read_limits(config.limits_path)
    if config.limits["kit"] != config.kit:
        raise ConfigError(f"{path}: kit {config.kit} differs from the specification's {config.limits['kit']}")
    return config
