import math
from dataclasses import dataclass

from towpath.tech import load_tech

OCTAGON = 8 * math.tan(math.pi / 8)  # perimeter of a regular octagon over its flat-to-flat width

# RANGE OF DRAWN SPIRALS
TURNS = (1, 6)
W_UM = (2.0, 30.0)
S_UM = (2.0, 10.0)
D_UM = (20.0, 400.0)


class SpiralError(ValueError):
    pass


@dataclass(frozen=True)
class Spiral:
    """A symmetric octagon in the kit's inductor2 form, in um: track w, spacing s, inner diameter d."""

    w: float
    s: float
    d: float
    turns: int

    @property
    def outer(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    def ring_diameter(self, k):
        """Flat-to-flat diameter of the centre line of turn k, counted from the inside."""
        return self.d + self.w + 2 * k * (self.w + self.s)

    @property
    def track_um(self):
        return OCTAGON * sum(self.ring_diameter(k) for k in range(self.turns))


def check_spiral(w, s, d, turns, metal="TopMetal2", kit="ihp-sg13g2"):
    """The spiral, or a SpiralError before anything is computed or drawn."""
    tech = load_tech(kit)
    if metal != "TopMetal2":
        raise SpiralError(f"spirals are drawn on TopMetal2, not {metal}")
    if isinstance(turns, bool) or not float(turns).is_integer():
        raise SpiralError(f"turns must be whole, not {turns}: the kit's deck counts one ring per turn")
    turns = int(turns)
    least_w, least_s = tech.rule("TM2_a"), tech.rule("TM2_b")
    if w < least_w - 1e-9:
        raise SpiralError(f"w {w:g} um is below the kit's TopMetal2 width of {least_w:g} um (TM2.a)")
    if s < least_s - 1e-9:
        raise SpiralError(f"s {s:g} um is below the kit's TopMetal2 spacing of {least_s:g} um (TM2.b)")
    for name, value, (low, high) in (("turns", turns, TURNS), ("w", w, W_UM), ("s", s, S_UM), ("d", d, D_UM)):
        if not low - 1e-9 <= value <= high + 1e-9:
            raise SpiralError(f"{name} {value:g} is outside the range that towpath draws ({low:g} to {high:g})")
    if d < 2 * w - 1e-9:
        raise SpiralError(f"d {d:g} um is below twice the track width, which leaves no room for the crossover")
    return Spiral(float(w), float(s), float(d), turns)


def crossover_length(spiral):
    """TopMetal1 length of one crossover, from one via square to the other across a 45 degree jog."""
    return (2 + math.sqrt(2)) * spiral.w + 2 * spiral.s
