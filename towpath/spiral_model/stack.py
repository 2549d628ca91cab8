import math
import re
from dataclasses import dataclass

from towpath.tech import TechError, load_tech

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# LAYER STACK
# Heights, dielectric constants and the substrate are those of the measured 2 nH octagon's own stack
# ("IHP SG13G2 2 nH octagon inductor: measured and simulated S-parameters"). Sheet resistance, thickness
# and via resistance are read from the kit's stack file.
STACK = {
    "oxide_er": 4.1,
    "silicon_er": 11.9,
    "height_um": {"TopMetal2": 11.23, "TopMetal1": 6.43},
    "epi_um": 3.75,
    "epi_s_per_m": 5.0,
    "bulk_s_per_m": 2.0,
}
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
METALS = ("TopMetal2", "TopMetal1")


@dataclass(frozen=True)
class Stack:
    thickness_um: dict
    sheet_ohm: dict
    topvia2_ohm: float

    def conductivity(self, metal):
        return 1.0 / (self.sheet_ohm[metal] * self.thickness_um[metal] * 1e-6)


def _itf_numbers(body, what, keys):
    fields = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
    numbers = {}
    for key in keys:
        if key not in fields:
            raise TechError(f"{what} lacks {key} in the stack file")
        try:
            numbers[key] = float(fields[key])
        except ValueError as error:
            raise TechError(f"{what} has {key}={fields[key]}, which is not a number") from error
    return numbers


def read_itf(text):
    """Thickness and sheet resistance of the top metals and the TopVia2 resistance from an ITF file."""
    thickness, sheet = {}, {}
    for metal in METALS:
        match = re.search(rf"^\s*CONDUCTOR\s+{metal}\s*\{{([^}}]*)\}}", text, re.MULTILINE)
        if not match:
            raise TechError(f"the stack file has no CONDUCTOR {metal}")
        fields = _itf_numbers(match.group(1), f"CONDUCTOR {metal}", ("THICKNESS", "RPSQ"))
        thickness[metal], sheet[metal] = fields["THICKNESS"], fields["RPSQ"]
    match = re.search(r"^\s*VIA\s+TopVia2\s*\{([^}]*)\}", text, re.MULTILINE)
    if not match:
        raise TechError("the stack file has no VIA TopVia2")
    return Stack(thickness, sheet, _itf_numbers(match.group(1), "VIA TopVia2", ("RPV",))["RPV"])


def load_stack(kit="ihp-sg13g2"):
    tech = load_tech(kit)
    path = tech.root / ITF
    if not path.is_file():
        raise TechError(f"the {kit} stack file is missing under PDK_ROOT ({path})")
    return read_itf(path.read_text())
