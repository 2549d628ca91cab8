import math

import numpy as np

from towpath.spiral_model.geometry import OCTAGON, TURNS, Spiral
from towpath.spiral_model.stack import MU0

GMD_FACTOR = 0.2235  # geometric mean distance of a rectangle to itself, over its width plus thickness


# FILAMENT SUM
def octagon(diameter, z=0.0):
    """Corners of a regular octagon of flat-to-flat diameter, counter-clockwise, in metres."""
    radius = diameter / (2 * math.cos(math.pi / 8)) * 1e-6
    angles = math.pi / 8 + np.arange(9) * math.pi / 4
    return np.stack([radius * np.cos(angles), radius * np.sin(angles), np.full(9, z * 1e-6)], axis=1)


def _line_integral(points, start, end):
    """The integral of 1/r along the straight filament from start to end, seen from each point."""
    span = end - start
    length = np.linalg.norm(span)
    unit = span / length
    relative = points - start
    along = relative @ unit
    across = np.sqrt(np.maximum(np.einsum("ij,ij->i", relative, relative) - along**2, 0.0))
    across = np.maximum(across, 1e-12)
    return np.arcsinh((length - along) / across) + np.arcsinh(along / across)


def mutual(path_a, path_b, points=400):
    """Neumann's integral between two polylines of straight filaments, in henry."""
    total = 0.0
    nodes = (np.arange(points) + 0.5) / points
    for a0, a1 in zip(path_a[:-1], path_a[1:]):
        span_a = a1 - a0
        length_a = np.linalg.norm(span_a)
        samples = a0 + nodes[:, None] * span_a
        for b0, b1 in zip(path_b[:-1], path_b[1:]):
            span_b = b1 - b0
            cosine = span_a @ span_b / (length_a * np.linalg.norm(span_b))
            if abs(cosine) < 1e-12:
                continue
            total += cosine * _line_integral(samples, b0, b1).mean() * length_a
    return MU0 / (4 * math.pi) * total


def filament_inductance(spiral, thickness_um, points=400):
    """L of the turns as closed octagons in series: each turn's own term at the track's geometric
    mean distance, and the mutual terms between the centre lines of every two turns."""
    gmd = GMD_FACTOR * (spiral.w + thickness_um)
    rings = [octagon(spiral.ring_diameter(k)) for k in range(spiral.turns)]
    total = 0.0
    for i, ring in enumerate(rings):
        total += mutual(ring, octagon(spiral.ring_diameter(i), z=gmd), points)
        for j in range(i + 1, spiral.turns):
            total += 2 * mutual(ring, rings[j], points)
    return total


def filament_mutual(length_um, distance_um):
    """Mutual inductance of two equal parallel filaments side by side, in henry."""
    ratio = length_um / distance_um
    return 2e-7 * length_um * 1e-6 * (math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


# CLOSED FORM
# The netlist takes each turn as a circle of the same perimeter, because a sum over segments can't be
# written as .param expressions. The own and mutual factors are fitted to the filament sum.
AGM_STEPS = 6
MAX_TURNS = TURNS[1]


def ring_radius(spiral, k):
    """Radius in metres of the circle with the perimeter of turn k."""
    return OCTAGON * spiral.ring_diameter(k) * 1e-6 / (2 * math.pi)


def elliptic_ke(k):
    """Complete elliptic integrals K(k) and E(k) by the arithmetic-geometric mean."""
    a, b, total, power = 1.0, math.sqrt(1 - k * k), 0.5 * k * k, 1.0
    for _ in range(AGM_STEPS):
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        power *= 2
        total += 0.5 * power * c * c
    big_k = math.pi / (2 * a)
    return big_k, big_k * (1 - total)


def loop_self(radius, gmd):
    return MU0 * radius * (math.log(8 * radius / gmd) - 2)


def loop_mutual(a, b):
    k = math.sqrt(4 * a * b) / (a + b)
    big_k, big_e = elliptic_ke(k)
    return MU0 * math.sqrt(a * b) * ((2 / k - k) * big_k - 2 / k * big_e)


def circle_terms(spiral, thickness_um):
    """The own and the mutual terms of the turns as circles, before the fitted factors."""
    gmd = GMD_FACTOR * (spiral.w + thickness_um) * 1e-6
    radii = [ring_radius(spiral, k) for k in range(spiral.turns)]
    own = sum(loop_self(r, gmd) for r in radii)
    shared = sum(2 * loop_mutual(radii[i], radii[j]) for i in range(spiral.turns) for j in range(i + 1, spiral.turns))
    return own, shared


def fit_grid():
    """Geometries that span the drawn range, for the fit and its test."""
    grid = []
    for turns in range(TURNS[0], TURNS[1] + 1):
        for w in (2.0, 4.0, 8.0, 12.0, 20.0, 30.0):
            for s in (2.0, 3.0, 6.0, 10.0):
                if turns == 1 and s != 2.0:
                    continue
                for d in (20.0, 40.0, 60.0, 100.0, 160.0, 240.0, 400.0):
                    if d >= 2 * w:
                        grid.append(Spiral(w, s, d, turns))
    return grid


def fit_factors(thickness_um, grid=None, points=120):
    grid = grid or fit_grid()
    rows = []
    for spiral in grid:
        target = filament_inductance(spiral, thickness_um, points)
        rows.append(np.array(circle_terms(spiral, thickness_um)) / target)
    factors, *_ = np.linalg.lstsq(np.array(rows), np.ones(len(grid)), rcond=None)
    return float(factors[0]), float(factors[1])


def closed_inductance(spiral, thickness_um, factors):
    own, shared = circle_terms(spiral, thickness_um)
    return factors[0] * own + factors[1] * shared
