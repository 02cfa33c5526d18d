# PDK data

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
TECH_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    params: dict = field(default_factory=dict)

    @property
    def mos_lib(self):
        return f"mos_{self.process}"

    @property
    def cap_lib(self):
        return f"cap_{self.cap}"

    def param(self, name):
        if name not in self.params:
            raise KitError(f"corner {self.name} has no parameter {name}")
        return self.params[name]


def kit_root(kit=KIT):
    """The kit's folder under PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not (root / MODELS).is_dir():
        raise KitError(f"kit {kit} is not installed under PDK_ROOT ({pdk_root})")
    return root


def number(text, where):
    """A SPICE or PCell number such as 0.30u, 1.5E-15 or 0.9*1.5E-15."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    value = 1.0
    for factor in str(text).strip().lower().split("*"):
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", factor.strip())
        if not match:
            raise KitError(f"{where}: {text!r} is not a number")
        value *= float(match.group(1)) * scale.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise KitError(f"{where}: {text!r} is not a finite number")
    return value


def tech_params(root, keys):
    """Values of the technology parameters in um (PCell sizes) or um2 (areas)."""
    return read_tech_file(root / TECH_FILE, keys)


def read_tech_file(path, keys):
    """Values of the technology parameters in a sg13g2_tech.json file."""
    try:
        params = json.loads(Path(path).read_text())["techParams"]
    except OSError as error:
        raise KitError(f"cannot read the kit's technology parameters {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise KitError(f"the kit's technology parameters {path} have no readable techParams") from None
    if not isinstance(params, dict):
        raise KitError(f"the kit's technology parameters {path} have no readable techParams")
    values = {}
    for key in keys:
        if key not in params:
            raise KitError(f"the kit's technology parameters {path} have no {key}")
        # the PCell sizes carry a unit suffix in um
        text = str(params[key]).strip()
        values[key] = number(text[:-1] if text.endswith("u") else text,
                             f"the kit's technology parameters {path}: {key}")
    return values


def read_corners(path):
    """The corners of a specification file, in its order."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise KitError(f"cannot read the specification {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"the specification {path} is not TOML: {error}") from None
    corners = []
    for entry in spec.get("corner", []):
        try:
            corner = Corner(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                            temp=float(entry["temp"]), res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
                            params={key: float(value) for key, value in entry.get("params", {}).items()})
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"a corner of {path} is incomplete or garbled ({error})") from None
        corners.append(corner)
    if not corners:
        raise KitError(f"the specification {path} has no corner")
    return corners


def spec_row(path, name):
    """One [[spec]] row of a specification file."""
    spec = tomllib.loads(Path(path).read_text())
    for row in spec.get("spec", []):
        if row.get("name") == name:
            if not isinstance(row.get("max"), (int, float)):
                raise KitError(f"the row {name} of {path} has no numeric max")
            return row
    raise KitError(f"the specification {path} has no row {name}")


@dataclass(frozen=True)
class CapacitorModel:
    area: float         # F/m2
    edge: float         # F/m
    tc1: float
    tc2: float
    tnom: float

    def factor(self, temp):
        delta = temp - self.tnom
        return 1 + self.tc1 * delta + self.tc2 * delta * delta

    def capacitance(self, width, length, temp):
        """One cap_cmim of width by length in metres at temp in C."""
        return (self.area * width * length + self.edge * 2 * (width + length)) * self.factor(temp)


def cmim_model(root, corner="typ"):
    """The cap_cmim model of one capacitor corner (typ, bcs or wcs), read from the kit's model files."""
    models = root / MODELS
    try:
        capacitors = (models / "capacitors_mod.lib").read_text()
        corners = (models / "cornerCAP.lib").read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's capacitor models ({error})") from None

    # find the model card and the corner's parameters
    core = re.search(r"^\s*\.model\s+cmim_core\s+c\s*\((.*?)\)", capacitors, re.IGNORECASE | re.MULTILINE)
    section = re.search(rf"^\s*\.lib\s+cap_{re.escape(corner)}\s*$(.*?)^\s*\.endl", corners,
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not core:
        raise KitError("the kit's capacitor models have no cmim_core")
    if not section:
        raise KitError(f"the kit has no capacitor corner cap_{corner}")
    card = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", core.group(1))}
    params = {key.lower(): value for key, value in
              re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", section.group(1), re.MULTILINE)}
    for key in ("cj", "cjsw", "tc1", "tc2", "tnom"):
        if key not in card:
            raise KitError(f"cmim_core has no {key.upper()}")

    def value(key):
        text = card[key]
        return number(params.get(text.lower(), text), f"cmim_core {key.upper()}")

    # the subcircuit passes w and l in units of sf, which is one micrometre
    scale = re.search(r"^\s*\.subckt\s+cap_cmim\b.*?^\s*\.param\s+sf\s*=\s*(\S+)", capacitors,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not scale:
        raise KitError("the kit's cap_cmim has no scale sf")
    unit = number(scale.group(1), "cap_cmim sf")
    return CapacitorModel(area=value("cj") / unit ** 2, edge=value("cjsw") / unit, tc1=value("tc1"),
                          tc2=value("tc2"), tnom=value("tnom"))


def thermal_energy(temp):
    return BOLTZMANN * (temp + KELVIN)
