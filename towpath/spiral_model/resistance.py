import math

import numpy as np

from towpath.tech import CUT_RULES, cut_line
from towpath.spiral_model.stack import MU0

# SKIN LADDER
# The half thickness of the track is cut into layers that grow by LADDER_RATIO from the surface inwards.
LADDER_LAYERS = 7
LADDER_RATIO = 1.6


def ladder_fractions(layers=LADDER_LAYERS, ratio=LADDER_RATIO):
    """Thickness of each layer from the surface inwards, as fractions of the half thickness."""
    weights = np.array([ratio**k for k in range(layers)])
    return weights / weights.sum()


def ladder_elements(r_dc, length_um, width_um, thickness_um, layers=LADDER_LAYERS, ratio=LADDER_RATIO):
    """R and L of each rung of the ladder of a flat track that carries its current on both faces.
    Layer k has r_dc h / dk, and the flux between the centres of layers k and k+1, g apart, gives
    mu0 l g / (2 W)."""
    fractions = ladder_fractions(layers, ratio)
    resistors = [r_dc / fraction for fraction in fractions]
    half = thickness_um / 2
    centres = np.cumsum(fractions) - fractions / 2
    inductors = [MU0 * length_um * (centres[k + 1] - centres[k]) * half / (2 * width_um) * 1e-6
                 for k in range(layers - 1)]
    return resistors, inductors


def ladder_impedance(resistors, inductors, frequency):
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    z = resistors[-1] + 0j * omega
    for k in range(len(inductors) - 1, -1, -1):
        z = 1 / (1 / resistors[k] + 1 / (1j * omega * inductors[k] + z))
    return z


def slab_impedance(r_dc, thickness_um, conductivity, frequency):
    """The exact internal impedance of a flat track fed on both faces: r_dc k coth(k), k = (1 + j) t / (2 delta)."""
    frequency = np.asarray(frequency, dtype=float)
    delta = 1 / np.sqrt(math.pi * frequency * MU0 * conductivity)
    k = (1 + 1j) * thickness_um * 1e-6 / (2 * delta)
    return r_dc * k / np.tanh(k)


def ladder_internal_inductance(resistors, inductors):
    """The DC internal inductance of the ladder, which the partial inductance already holds."""
    conductance = [1 / r for r in resistors]
    total = sum(conductance)
    return sum(inductor * (sum(conductance[k + 1:]) / total) ** 2 for k, inductor in enumerate(inductors))


# CROSSOVER VIAS
TOPVIA2 = CUT_RULES["TopVia2"]
TV2_SIZE, TV2_SPACE, TV2_INSIDE = TOPVIA2.size, TOPVIA2.space, TOPVIA2.margin


def topvia2_per_side(width_um):
    """TopVia2 cuts along one side of a square of the track width, as the drawing places them."""
    return max(1, cut_line(width_um, TOPVIA2)[0])


def topvia2_count(width_um):
    return topvia2_per_side(width_um) ** 2
