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

# TEMPERATURE
# The stack file holds no temperature coefficient. These are TC1RSTM2 and TC1RSTM1 of the SG13G2 Process
# Specification (Rev. 1.2, section 2.13), measured at T0 = 27 °C (section 1.2). The specification gives
# none for TopVia2, so the crossover's vias take TopMetal1's.
TEMPERATURE_COEFFICIENT = {"TopMetal2": 3800e-6, "TopMetal1": 3700e-6}  # per K
T0_C = 27.0
METALS = ("TopMetal2", "TopMetal1")


@dataclass(frozen=True)
class Stack:
    thickness_um: dict
    sheet_ohm: dict
    topvia2_ohm: float

    def conductivity(self, metal):
        return 1.0 / (self.sheet_ohm[metal] * self.thickness_um[metal] * 1e-6)

    def sheet_at(self, metal, temperature_c=T0_C):
        """Sheet resistance at a temperature, from the process specification's linear coefficient."""
        return self.sheet_ohm[metal] * temperature_factor(metal, temperature_c)


def temperature_factor(metal, temperature_c):
    return 1.0 + TEMPERATURE_COEFFICIENT[metal] * (temperature_c - T0_C)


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
