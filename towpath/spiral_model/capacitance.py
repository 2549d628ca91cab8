import math
from dataclasses import dataclass

import numpy as np

from towpath.spiral_model.geometry import OCTAGON
from towpath.spiral_model.stack import EPS0, STACK


# OXIDE
def fringe_per_um(thickness_um, height_um):
    """Fringe capacitance of one edge of a track over the substrate, F per um (Sakurai and Tamaru)."""
    return 1.40 * (thickness_um / height_um) ** 0.222 * EPS0 * STACK["oxide_er"] * 1e-6


def coupling_per_um(width_um, thickness_um, height_um, space_um):
    """Capacitance between two tracks side by side, F per um (Sakurai and Tamaru)."""
    ratio_w, ratio_t, ratio_s = width_um / height_um, thickness_um / height_um, space_um / height_um
    shape = 0.03 * ratio_w + 0.83 * ratio_t - 0.07 * ratio_t**0.222
    return shape * ratio_s**-1.34 * EPS0 * STACK["oxide_er"] * 1e-6


def area_per_um2(height_um):
    return EPS0 * STACK["oxide_er"] / (height_um * 1e-6) * 1e-12


def oxide_capacitance(spiral, thickness_um):
    """Area and fringe parts of the track's capacitance to the substrate, in F. Only the band's inner
    and outer edges have a fringe, because the edges between turns face their neighbour."""
    height = STACK["height_um"]["TopMetal2"]
    area = area_per_um2(height) * spiral.track_um * spiral.w
    fringe = fringe_per_um(thickness_um, height) * OCTAGON * (spiral.d + spiral.outer)
    return area, fringe


# SUBSTRATE
def ring_spreading(mean_diameter_um, band_um, outer_diameter_um):
    """Geometric capacitance of the substrate path below an octagonal band, in F: a thin ring electrode
    on a half space, capped for a wide band by the disc of the same outer area."""
    eps = EPS0 * STACK["silicon_er"]
    radius = OCTAGON * mean_diameter_um / (2 * math.pi) * 1e-6
    ring = 2 * math.pi**2 * eps * radius / math.log(32 * radius / (band_um * 1e-6))
    disc = 4 * math.sqrt(2 * (math.sqrt(2) - 1) * (outer_diameter_um * 1e-6) ** 2 / math.pi) * eps
    return min(ring, disc)


def strip_spreading(length_um, width_um):
    """Geometric capacitance of the substrate path below a straight lead on a half space, in F."""
    eps = EPS0 * STACK["silicon_er"]
    return math.pi * eps * length_um * 1e-6 / math.log(4 * length_um / width_um)


@dataclass(frozen=True)
class Substrate:
    """Oxide capacitance in series with the EPI layer (R || C) and the bulk (R || C), at one node."""

    c_ox: float
    r_epi: float
    c_epi: float
    r_bulk: float
    c_bulk: float

    def admittance(self, frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        z = 1 / (1j * omega * self.c_ox)
        z = z + 1 / (1 / self.r_epi + 1j * omega * self.c_epi)
        z = z + 1 / (1 / self.r_bulk + 1j * omega * self.c_bulk)
        return 1 / z


def substrate(c_ox, footprint_um2, c_geometric):
    """The substrate network under a footprint. The bulk resistance follows from R C = eps / sigma."""
    eps = EPS0 * STACK["silicon_er"]
    epi = STACK["epi_um"] * 1e-6
    area = footprint_um2 * 1e-12
    return Substrate(
        c_ox=c_ox,
        r_epi=epi / (STACK["epi_s_per_m"] * area),
        c_epi=eps * area / epi,
        r_bulk=eps / (STACK["bulk_s_per_m"] * c_geometric),
        c_bulk=c_geometric,
    )
