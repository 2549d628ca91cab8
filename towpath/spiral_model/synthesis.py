from towpath.spiral_model.geometry import D_UM, TURNS, Spiral, SpiralError, check_spiral
from towpath.spiral_model.inductance import closed_inductance
from towpath.spiral_model.library import lib_factors
from towpath.spiral_model.lumped import model, single_ended_q
from towpath.spiral_model.stack import load_stack

D_STEP = 0.01  # d is drawn as twice a 5 nm grid step
Q_FREQUENCY = 10e9


def candidates(inductance, metal="TopMetal2", w=8.0, s=2.5, stack=None, factors=None, kit="ihp-sg13g2",
               least=None):
    """Every spiral of whole turns whose closed-form L is `inductance` (H), one per turn count that reaches
    it. `least(turns)` gives the smallest d that the drawing can hold."""
    if not inductance > 0:
        raise SpiralError(f"inductance {inductance} is not positive")
    check_spiral(w, s, max(D_UM[0], 2 * w), TURNS[0], metal, kit)
    stack = stack or load_stack(kit)
    factors = factors or lib_factors()
    thickness = stack.thickness_um["TopMetal2"]

    def inductance_at(d, turns):
        return closed_inductance(Spiral(w, s, d, turns), thickness, factors)

    found = []
    low_d = max(D_UM[0], 2 * w)
    for turns in range(TURNS[0], TURNS[1] + 1):
        low, high = max(low_d, least(turns) if least else low_d), D_UM[1]
        if low > high:
            continue
        if not inductance_at(low, turns) <= inductance <= inductance_at(high, turns):
            continue
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if inductance_at(middle, turns) < inductance else (low, middle)
        d = round(round((low + high) / 2 / D_STEP) * D_STEP, 6)
        found.append(check_spiral(w, s, d, turns, metal, kit))
    if not found:
        raise SpiralError(f"no spiral of w {w:g} um and s {s:g} um with whole turns reaches {inductance * 1e9:g} nH "
                          f"within d {low_d:g} to {D_UM[1]:g} um")
    return found


def synthesise(inductance, metal="TopMetal2", w=8.0, s=2.5, stack=None, factors=None, kit="ihp-sg13g2",
               least=None):
    """Of candidates(), the spiral with the highest single-ended Q at 10 GHz in model(), the smaller outer
    diameter on a tie."""
    stack = stack or load_stack(kit)
    factors = factors or lib_factors()
    found = candidates(inductance, metal, w, s, stack, factors, kit, least)
    return max(found, key=lambda spiral: (single_ended_q(model(spiral, stack, factors), Q_FREQUENCY), -spiral.outer))
