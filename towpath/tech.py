import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from towpath.spice.numbers import spice_number

KITS = {
    "ihp-sg13g2": {
        "rules": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
    },
}

DBU = 0.001  # um per database unit
SI_UNITS = {"um": "m", "H": "H"}  # of a number given without a scale


class TechError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    """The closed range low to high that a parameter must lie in, and where the range comes from."""

    what: str
    low: float
    high: float
    unit: str
    source: str

    def check(self, value, text=None):
        if not self.low - 1e-9 <= value <= self.high + 1e-9:
            given = f"{value:g} {self.unit}" if text is None else describe(text, self.unit)
            raise ValueError(f"{self.what} {given} is outside {self.low:g} to {self.high:g} {self.unit}, {self.source}")
        return value


@dataclass(frozen=True)
class Tech:
    kit: str
    root: Path
    grid: float
    layers: dict = field(repr=False)
    rules: dict = field(repr=False)

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise TechError(f"layer {key} is not in the {self.kit} layer map")
        return self.layers[key]

    def rule(self, name):
        value = self.rules.get(name)
        if value is None:
            raise TechError(f"rule {name} is not in the {self.kit} rule values")
        return value

    def snap(self, value):
        steps = round(value / self.grid)
        return round(steps * self.grid, 6)

    def on_grid(self, value):
        return abs(value - self.snap(value)) < 1e-9

    def length(self, text, what="length", limit=None):
        """A length in um on the grid, checked against limit before the grid."""
        value = to_um(text, what)
        if limit:
            limit.check(value, text)
        if not self.on_grid(value):
            raise ValueError(f"{what} {describe(text)} is off the {self.grid * 1000:g} nm grid")
        return self.snap(value)

    def box(self, x1, y1, x2, y2):
        """A DBox with every edge on the grid."""
        return db.DBox(self.snap(x1), self.snap(y1), self.snap(x2), self.snap(y2))


def describe(text, unit="um"):
    """A value as it was given, with the SI unit after a bare number (m for lengths in um)."""
    base = SI_UNITS.get(unit)
    if isinstance(text, str):
        bare = re.search(r"[0-9.]$", text.strip())
        return f"{text.strip()} {base}" if base and bare else text.strip() or repr(text)
    if base and isinstance(text, (int, float)) and not isinstance(text, bool):
        return f"{text:g} {base}"
    return repr(text)


def to_um(text, what="length"):
    """A length such as '2u', '130n', '0.13u' or 2e-6 (metres) in um."""
    if isinstance(text, bool):
        raise ValueError(f"{what} {text!r} is not a length such as 2u or 130n")
    if isinstance(text, (int, float)):
        value = float(text) * 1e6
    else:
        # lengths take the scales m, u, n and p alone, and no unit letters
        match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([munp]?)\s*", str(text))
        if not match:
            raise ValueError(f"{what} {text!r} is not a length such as 2u or 130n")
        try:
            value = spice_number(match.group(1) + match.group(2), exponent=-6)
        except ValueError:
            value = math.inf
    if not math.isfinite(value):
        raise ValueError(f"{what} {text!r} is not a finite length")
    return value


def to_count(text, what="count"):
    """A whole number given as an int or as its decimal digits."""
    if isinstance(text, int) and not isinstance(text, bool):
        return text
    if isinstance(text, str) and re.fullmatch(r"\s*[-+]?[0-9]+\s*", text):
        return int(text)
    raise ValueError(f"{what} {text!r} is not a whole number")


def _read_layers(path):
    layers = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "." not in name:
            continue
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return layers


_CACHE = {}


def load_tech(kit="ihp-sg13g2"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set, so the kit's layers and rules can't be read")
    if kit not in KITS:
        raise TechError(f"unknown kit {kit!r}, towpath draws for {', '.join(KITS)}")
    key = (root, kit)
    if key in _CACHE:
        return _CACHE[key]

    base = Path(root) / kit
    files = {name: base / relative for name, relative in KITS[kit].items()}
    for name, path in files.items():
        if not path.is_file():
            raise TechError(f"the {kit} {name} file is missing under PDK_ROOT ({path})")

    try:
        rules = json.loads(files["rules"].read_text())["techParams"]
        layers = _read_layers(files["layers"])
    except (ValueError, KeyError, ElementTree.ParseError) as error:
        raise TechError(f"the {kit} kit files can't be read: {error}") from error
    if not layers:
        raise TechError(f"the {kit} layer map holds no layers")

    tech = Tech(kit=kit, root=base, grid=float(rules["grid"]), layers=layers, rules=rules)
    _CACHE[key] = tech
    return tech


class Cut(NamedTuple):
    size: float
    space: float
    margin: float  # metal kept on every side


# CUT RULES
# The drawing reads size, space and margin from the kit's rule file (KIT_RULES). That file holds no
# Via2 to Via4 rules, so CUT_RULES keeps their values (V2.a, V2.b and V2.c1 of the kit's DRC deck, and
# Vn for Via3 and Via4). The spiral model reads CUT_RULES too, because it is written without a kit at
# hand, and a test holds the table to the kit's values.
KIT_RULES = {
    "Cont": ("Cnt_a", "Cnt_b", "Cnt_c"),
    "Via1": ("V1_a", "V1_b", "V1_c1"),
    "TopVia1": ("TV1_a", "TV1_b", "TV1_d"),
    "TopVia2": ("TV2_a", "TV2_b", "TV2_c"),
}
CUT_RULES = {
    "Cont": Cut(0.16, 0.18, 0.07),
    "Via1": Cut(0.19, 0.22, 0.05),
    "Via2": Cut(0.19, 0.22, 0.05),
    "Via3": Cut(0.19, 0.22, 0.05),
    "Via4": Cut(0.19, 0.22, 0.05),
    "TopVia1": Cut(0.42, 0.42, 0.42),
    "TopVia2": Cut(0.9, 1.06, 0.5),
}


def cut_rule(tech, cut):
    if cut not in CUT_RULES:
        raise ValueError(f"unknown cut {cut!r}, towpath places {', '.join(CUT_RULES)}")
    if cut not in KIT_RULES:
        return CUT_RULES[cut]
    return Cut(*(tech.rule(name) for name in KIT_RULES[cut]))


def cut_line(length, cut, margin=None, most=None):
    """How many cuts fit along a length with the margin kept at both ends, at most `most`, and the
    offset of the first that centres them."""
    margin = cut.margin if margin is None else margin
    count = math.floor((length - 2 * margin + cut.space) / (cut.size + cut.space) + 1e-9)
    if most is not None:
        count = min(count, most)
    return count, (length - count * cut.size - (count - 1) * cut.space) / 2
