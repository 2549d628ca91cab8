import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/da4.limits.toml"
MODELS = "libs.tech/ngspice/models"
OSDI = ("libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/psp103_nqs.osdi",
        "libs.tech/ngspice/osdi/r3_cmc.osdi")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def header(self, kit_root):
        """The corner's model libraries, temperature and supply, as the lines at the top of a deck."""
        models = Path(kit_root) / MODELS
        return "\n".join([
            f"* {self.name}: {self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}",
            f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}",
            f".lib {models / 'cornerRES.lib'} res_{self.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{self.cap}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ])


def simulation_root(kit="ihp-sg13g2"):
    """The kit's root, once its ngspice models and the OSDI models that the decks load are there."""
    from towpath.tech import load_tech

    root = load_tech(kit).root
    for path in (root / MODELS, *(root / osdi for osdi in OSDI)):
        if not path.exists():
            raise CornerError(f"{path} is missing")
    return root


def corner(entry):
    """One [[corner]] table of a limits file as a Corner, or a CornerError naming what is wrong."""
    if not isinstance(entry, dict):
        raise CornerError(f"a corner {entry!r} is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"a corner has no name: {entry!r}")
    if entry.get("process") not in PROCESSES:
        raise CornerError(f"corner {name}: process {entry.get('process')!r} is not one of {', '.join(PROCESSES)}")
    for key in ("res", "cap"):
        if entry.get(key, "typ") not in PASSIVES:
            raise CornerError(f"corner {name}: {key} {entry.get(key)!r} is not one of {', '.join(PASSIVES)}")
    values = {}
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"corner {name}: {key} {value!r} is not a number")
        values[key] = float(value)
    if not values["vdd"] > 0:
        raise CornerError(f"corner {name}: vdd {values['vdd']:g} V is not positive")
    return Corner(name, entry["process"], values["vdd"], values["temp"], entry.get("res", "typ"),
                  entry.get("cap", "typ"))


def load_corners(path=LIMITS):
    """The corners of the specification, in the order of its limits file."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} can't be read: {error}") from None
    if not entries:
        raise CornerError(f"{path} holds no [[corner]]")
    corners = [corner(entry) for entry in entries]
    names = [c.name for c in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path} names a corner twice: {', '.join(names)}")
    return corners


def misses(value, sense, limit):
    """Whether a figure misses a row with a lower limit (sense "min") or an upper one ("max")."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is not min or max")
    return value < limit if sense == "min" else value > limit


def worst(values, sense):
    """The corner name whose value is worst, with the value: sense "min" for a row with a lower limit (the
    least value is worst), "max" for one with an upper limit. A tie goes to the corner named first."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is not min or max")
    if not values:
        raise ValueError("no values to pick a worst corner from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"corner {name}: {value!r} is not a finite number")
    pick = min if sense == "min" else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
