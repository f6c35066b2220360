import math
import os
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path


class KitError(Exception):
    pass


SUPPORTED = {"ihp-sg13g2"}


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    line: str

    @property
    def polarity(self):
        if "nmos" in self.model:
            return "n"
        if "pmos" in self.model:
            return "p"
        raise KitError(f"device {self.name} has model {self.model}, which is neither nmos nor pmos")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    lines: list

    power = "VDD"
    ground = "VSS"

    @property
    def rails(self):
        return {self.power, self.ground}

    @property
    def inputs(self):
        channel = {n for d in self.devices for n in (d.drain, d.source)}
        return [p for p in self.ports if p not in self.rails and p not in channel]

    @property
    def outputs(self):
        channel = {n for d in self.devices for n in (d.drain, d.source)}
        return [p for p in self.ports if p not in self.rails and p in channel]


def parse_subckt(text, cell):
    lines = []
    inside = False
    for raw in text.splitlines():
        words = raw.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            lines.append(raw)
            if words and words[0].lower() == ".ends":
                break
    if not lines:
        raise KitError(f"subcircuit {cell} is not in the kit's netlist")
    if lines[-1].split()[0].lower() != ".ends":
        raise KitError(f"subcircuit {cell} has no .ends")
    ports = lines[0].split()[2:]
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() != "X" or len(words) < 6:
            raise KitError(f"subcircuit {cell}: cannot read device line '{line}'")
        devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5], line))
    return Subckt(cell, ports, devices, lines)


class Kit:
    def __init__(self, name, library="sg13g2_stdcell", root=None):
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
        if name not in SUPPORTED:
            raise KitError(f"kit {name} is not supported (supported: {', '.join(sorted(SUPPORTED))})")
        self.name = name
        self.root = Path(root)
        self.path = self.root / name
        if not self.path.is_dir():
            raise KitError(f"kit {name} is not installed under PDK_ROOT ({self.root})")
        self.library = library
        self.reference = self.path / "libs.ref" / library

    def file(self, *parts):
        path = self.path.joinpath(*parts)
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
        return path

    @property
    def netlist(self):
        return self.file("libs.ref", self.library, "spice", f"{self.library}.spice")

    @property
    def lef(self):
        return self.file("libs.ref", self.library, "lef", f"{self.library}.lef")

    def liberty(self, name):
        return self.file("libs.ref", self.library, "lib", f"{name}.lib")

    @cached_property
    def highest_shipped_supply(self):
        # the largest nom_voltage over every shipped Liberty of the library, which marks a supply beyond them
        folder = self.reference / "lib"
        if not folder.is_dir():
            raise KitError(f"the kit's Liberty folder {folder} is missing, so the highest shipped supply is unknown")
        files = sorted(folder.glob(f"{self.library}_*.lib"))
        if not files:
            raise KitError(f"the kit's Liberty folder {folder} holds no {self.library} library, so the highest "
                           f"shipped supply is unknown")
        return max(nominal_voltage(path) for path in files)

    @cached_property
    def device_models(self):
        # the model files that the decks load, so that a changed kit invalidates stored tables
        folder = self.path / "libs.tech" / "ngspice"
        files = sorted(folder.glob("models/cornerMOSlv.lib")) + sorted(folder.glob("models/sg13g2_moslv_*.lib"))
        files += sorted(folder.glob("osdi/psp103*.osdi"))
        if len(files) < 3:
            raise KitError(f"kit {self.name} lacks its MOS device models under {folder}")
        return b"".join(f.name.encode() + f.read_bytes() for f in files) + self.spiceinit.encode()

    @cached_property
    def spiceinit(self):
        return self.file("libs.tech", "ngspice", ".spiceinit").read_text()

    def environment(self):
        env = dict(os.environ)
        env["PDK"] = self.name
        env["PDK_ROOT"] = str(self.root)
        env["OMP_NUM_THREADS"] = "1"
        return env

    @cached_property
    def _netlist_text(self):
        return self.netlist.read_text()

    def subckt(self, cell):
        return parse_subckt(self._netlist_text, cell)

    @cached_property
    def _lef_sizes(self):
        sizes = {}
        macro = None
        for line in self.lef.read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                sizes[macro] = (float(words[1]), float(words[3].rstrip(";")))
        return sizes

    def area(self, cell):
        if cell not in self._lef_sizes:
            raise KitError(f"cell {cell} has no SIZE in {self.lef}")
        width, height = self._lef_sizes[cell]
        return round(width * height, 6)


def nominal_voltage(path):
    # nom_voltage of the library header, which ends where the first cell group starts
    found = []
    try:
        with open(path, encoding="utf-8") as text:
            for line in text:
                if re.match(r"\s*cell\s*\(", line):
                    break
                match = re.match(r"\s*nom_voltage\s*:(.*)", line)
                if match:
                    found.append(match.group(1).strip())
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"shipped Liberty {path} cannot be read: {error}") from None
    if len(found) != 1:
        raise KitError(f"shipped Liberty {path} has {len(found)} nom_voltage attributes in its header, where one "
                       f"is expected")
    value = found[0].rstrip(";").strip()
    try:
        volts = float(value)
    except ValueError:
        volts = math.nan
    if not math.isfinite(volts) or volts <= 0:
        raise KitError(f"shipped Liberty {path} gives nom_voltage '{value}', which is no supply")
    return volts


def spiceinit_text(kit):
    text = kit.spiceinit
    if not text.endswith("\n"):
        text += "\n"
    return text + "set num_threads=1\n"

