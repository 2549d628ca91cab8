import math
from dataclasses import dataclass

# KIT VALUES AT THE TYPICAL CORNER
# The subcircuit widens the body by lwd and the r3_cmc card by its xw = lwd again, so widen_um is twice lwd.
RPPD = {"sheet": 260.0, "heads": 35e-6, "widen_um": 0.012}  # ohm/sq, ohm·m (rzspec), um
RSIL = {"sheet": 7.0, "heads": 4.5e-6, "widen_um": 0.02}
MIM_AREA = 1.5e-15  # F/um2, cmim_core's CJ at typical
MIM_EDGE = 0.04e-15  # F/um, its CJSW
MIM_SIDE_UM = (7.0, 75.0)  # the range of w and l of cap_rfcmim
GRID_UM = 0.005


class PassiveError(ValueError):
    pass


def _grid(value):
    return round(value / GRID_UM) * GRID_UM


@dataclass(frozen=True)
class Resistor:
    model: str  # rppd or rsil
    w: float  # um
    l: float  # um
    count: int  # bodies in parallel

    @property
    def ohm(self):
        kit = RPPD if self.model == "rppd" else RSIL
        body = kit["sheet"] * self.l / (self.w + kit["widen_um"]) + 2 * kit["heads"] / (self.w * 1e-6)
        return body / self.count


def resistor(model, resistance, width_um, count=1):
    """Bodies of one width, count of them in parallel, that give `resistance` at typical on the kit's model:
    R = sheet·l/(w + widen) + 2·heads/w a body."""
    if model not in ("rppd", "rsil"):
        raise PassiveError(f"resistor model {model!r} is not rppd or rsil")
    if not resistance > 0 or not width_um > 0 or not (isinstance(count, int) and count >= 1):
        raise PassiveError(f"{model} of {resistance} ohm, width {width_um} um and {count} bodies: "
                           "resistance and width must be positive and count a whole number from 1")
    kit = RPPD if model == "rppd" else RSIL
    body = resistance * count
    heads = 2 * kit["heads"] / (width_um * 1e-6)
    if not body > heads:
        raise PassiveError(f"an {model} body {width_um:g} um wide has {heads:.3g} ohm in its heads alone, above "
                           f"{body:.3g} ohm")
    length = _grid((body - heads) * (width_um + kit["widen_um"]) / kit["sheet"])
    if length < 0.5:
        raise PassiveError(f"an {model} body of {body:.3g} ohm and width {width_um:g} um would be {length:g} um long, "
                           "under 0.5 um")
    return Resistor(model, width_um, length, count)


@dataclass(frozen=True)
class Mim:
    w: float  # um
    l: float  # um
    count: int

    @property
    def farad(self):
        return self.count * (MIM_AREA * self.w * self.l + MIM_EDGE * 2 * (self.w + self.l))

    @property
    def area_um2(self):
        return self.count * self.w * self.l


def mim_value(w, l):
    return MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)


def mim(capacitance):
    """cap_rfcmim plates for `capacitance` (F) at typical: one square plate where it fits, else equal square
    plates of the largest side repeated. None below the smallest plate's value less half of it."""
    if not capacitance >= 0 or not math.isfinite(capacitance):
        raise PassiveError(f"capacitance {capacitance} F is not a positive number")
    low, high = MIM_SIDE_UM
    smallest = mim_value(low, low)
    if capacitance < smallest / 2:
        return None
    count = max(1, math.ceil(capacitance / mim_value(high, high)))
    each = capacitance / count
    if each <= smallest:
        return Mim(low, low, count)

    # the square side that gives `each`, from 1.5f·s² + 0.16f·s = each
    side = (-4 * MIM_EDGE + math.sqrt((4 * MIM_EDGE) ** 2 + 4 * MIM_AREA * each)) / (2 * MIM_AREA)
    side = min(max(_grid(side), low), high)
    return Mim(side, side, count)
