import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from towpath.tech import TechError, load_tech

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
OCTAGON = 8 * math.tan(math.pi / 8)  # perimeter of a regular octagon over its flat-to-flat width
GMD_FACTOR = 0.2235  # geometric mean distance of a rectangle to itself, over its width plus thickness

# LAYER STACK
# Heights, dielectric constants and substrate from "IHP SG13G2 2 nH octagon inductor: measured and
# simulated S-parameters", section "The structure". Sheet resistance, thickness and via resistance are
# read from the kit's own stack file at run time.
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

# SKIN LADDER
# The half thickness of the track is cut into layers that grow by LAYER_RATIO from the surface inwards.
LADDER_LAYERS = 7
LADDER_RATIO = 1.6

# RANGE OF DRAWN SPIRALS
TURNS = (1, 6)
W_UM = (2.0, 30.0)
S_UM = (2.0, 10.0)
D_UM = (20.0, 400.0)


class SpiralError(ValueError):
    pass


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


# GEOMETRY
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


# PARTIAL INDUCTANCE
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
    """L of the turns as closed octagons in series: each turn's self term at the track's geometric
    mean distance, and the mutual terms between the centre lines of every two turns."""
    gmd = GMD_FACTOR * (spiral.w + thickness_um)
    rings = [octagon(spiral.ring_diameter(k)) for k in range(spiral.turns)]
    total = 0.0
    for i, ring in enumerate(rings):
        total += mutual(ring, octagon(spiral.ring_diameter(i), z=gmd), points)
        for j in range(i + 1, spiral.turns):
            total += 2 * mutual(ring, rings[j], points)
    return total


# CLOSED FORM FOR THE NETLIST
# A sum over segments can't be written as .param expressions, so the netlist uses each turn as a circle
# of the same perimeter: the loop formula mu0 r (ln(8 r / g) - 2) for its own term and Maxwell's formula
# for coaxial circles, with K and E by a fixed number of AGM steps, for every two turns. The two factors
# (kself and kmutual in the library) are fitted by least squares to filament_inductance over fit_grid(),
# and a test holds the closed form to the sum on every ninth geometry of that grid.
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


# SKIN LADDER
def ladder_fractions(layers=LADDER_LAYERS, ratio=LADDER_RATIO):
    """Thickness of each layer from the surface inwards, as fractions of the half thickness."""
    weights = np.array([ratio**k for k in range(layers)])
    return weights / weights.sum()


def ladder_elements(r_dc, length_um, width_um, thickness_um, layers=LADDER_LAYERS, ratio=LADDER_RATIO):
    """R and L of each rung of the ladder of a flat track that carries its current on both faces.

    Layer k has resistance r_dc h / dk (both faces in parallel), and the flux between the centres of
    layers k and k+1, a distance g apart, gives mu0 l g / (2 W).
    """
    fractions = ladder_fractions(layers, ratio)
    resistors = [r_dc / f for f in fractions]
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
    """The DC internal inductance of the ladder, which the partial inductance already holds: each rung
    carries the share of the current that flows in the layers below it."""
    conductance = [1 / r for r in resistors]
    total = sum(conductance)
    return sum(inductor * (sum(conductance[k + 1:]) / total) ** 2 for k, inductor in enumerate(inductors))


# CAPACITANCE AND SUBSTRATE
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


def ring_spreading(mean_diameter_um, band_um, outer_diameter_um):
    """Geometric capacitance of the substrate path below an octagonal band, in F.

    A thin ring electrode on a half space has C = 2 pi^2 eps b / ln(32 b / W), which for a wide band
    is capped by the disc of the same outer area, C = 4 a eps. The resistance follows from R C = eps / sigma.
    """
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


# LUMPED MODEL
TV2_SIZE, TV2_SPACE, TV2_INSIDE = 0.9, 1.06, 0.5  # um, TopVia2 cut, space and metal enclosure


def topvia2_per_side(width_um):
    """TopVia2 cuts along one side of a square of the track width."""
    return max(1, math.floor((width_um - 2 * TV2_INSIDE + TV2_SPACE) / (TV2_SIZE + TV2_SPACE) + 1e-9))


def topvia2_count(width_um):
    return topvia2_per_side(width_um) ** 2


def crossover_length(spiral):
    """TopMetal1 length of one crossover, from one via square to the other across a 45 degree jog."""
    return (2 + math.sqrt(2)) * spiral.w + 2 * spiral.s


@dataclass(frozen=True)
class Model:
    spiral: Spiral
    l_series: float  # partial inductance less the ladder's own internal inductance
    ladder_r: tuple
    ladder_l: tuple
    r_extra: float  # crossovers and their vias
    c_turns: float  # between LA and LB
    half: Substrate  # at each of LA and LB

    @property
    def r_dc(self):
        return 1 / sum(1 / r for r in self.ladder_r) + self.r_extra

    def series_impedance(self, frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return ladder_impedance(self.ladder_r, self.ladder_l, frequency) + self.r_extra + 1j * omega * self.l_series

    def y_matrix(self, frequency):
        """The two-port admittance between LA and LB with the substrate node grounded."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        omega = 2 * math.pi * frequency
        through = 1 / self.series_impedance(frequency) + 1j * omega * self.c_turns
        shunt = self.half.admittance(frequency)
        y = np.empty((len(frequency), 2, 2), complex)
        y[:, 0, 0] = y[:, 1, 1] = through + shunt
        y[:, 0, 1] = y[:, 1, 0] = -through
        return y


def oxide_capacitance(spiral, thickness_um):
    """Area and fringe parts of the track's capacitance to the substrate, in F. The fringe is counted
    on the band's inner and outer edges only, because the edges between turns face their neighbour."""
    height = STACK["height_um"]["TopMetal2"]
    area = area_per_um2(height) * spiral.track_um * spiral.w
    fringe = fringe_per_um(thickness_um, height) * OCTAGON * (spiral.d + spiral.outer)
    return area, fringe


def model(spiral, stack, factors):
    thickness = stack.thickness_um["TopMetal2"]
    height = STACK["height_um"]["TopMetal2"]
    length = spiral.track_um
    r_tm2 = stack.sheet_ohm["TopMetal2"] * length / spiral.w
    ladder_r, ladder_l = ladder_elements(r_tm2, length, spiral.w, thickness)
    l_series = closed_inductance(spiral, thickness, factors) - ladder_internal_inductance(ladder_r, ladder_l)

    crossings = spiral.turns - 1
    bridge = crossover_length(spiral)
    r_extra = crossings * ((stack.sheet_ohm["TopMetal1"] - stack.sheet_ohm["TopMetal2"]) * bridge / spiral.w
                           + 2 * stack.topvia2_ohm / topvia2_count(spiral.w))

    # TURN TO TURN AND CROSSOVER
    # Neighbouring turns and the tracks at a crossover differ by about one turn's share of the voltage.
    share = 1 / spiral.turns
    gaps = sum(OCTAGON * (spiral.d + 2 * (k + 1) * spiral.w + (2 * k + 1) * spiral.s) for k in range(crossings))
    c_side = coupling_per_um(spiral.w, thickness, height, spiral.s) * gaps
    gap_tm1 = height - STACK["height_um"]["TopMetal1"] - stack.thickness_um["TopMetal1"]
    c_cross = crossings * area_per_um2(gap_tm1) * math.sqrt(2) * spiral.w**2
    c_turns = (c_side + c_cross) * share**2

    # OXIDE AND SUBSTRATE, HALF AT EACH LEAD
    c_ox = sum(oxide_capacitance(spiral, thickness))
    band = (spiral.outer - spiral.d) / 2
    geometric = ring_spreading((spiral.outer + spiral.d) / 2, band, spiral.outer)
    half = substrate(c_ox / 2, length * spiral.w / 2, geometric / 2)
    return Model(spiral, l_series, tuple(ladder_r), tuple(ladder_l), r_extra, c_turns, half)


# LEADS
@dataclass(frozen=True)
class Lead:
    """A straight TopMetal1 lead beside its partner, which carries the return current."""

    length_um: float
    width_um: float
    pitch_um: float

    def elements(self, stack):
        thickness = stack.thickness_um["TopMetal1"]
        height = STACK["height_um"]["TopMetal1"]
        r = stack.sheet_ohm["TopMetal1"] * self.length_um / self.width_um
        l_self = filament_mutual(self.length_um, GMD_FACTOR * (self.width_um + thickness))
        l_loop = l_self - filament_mutual(self.length_um, self.pitch_um)
        c_ox = (area_per_um2(height) * self.length_um * self.width_um
                + 2 * fringe_per_um(thickness, height) * self.length_um)
        sub = substrate(c_ox, self.length_um * self.width_um, strip_spreading(self.length_um, self.width_um))
        return r, l_loop, sub


def filament_mutual(length_um, distance_um):
    """Mutual inductance of two equal parallel filaments side by side, in henry."""
    ratio = length_um / distance_um
    return 2e-7 * length_um * 1e-6 * (math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


# NGSPICE SUBCIRCUIT
LIB = Path("models/inductor2.lib")
ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "python -m towpath.spiral_model (make models)"


def _number(value):
    return f"{value:.10g}"


def lib_text(stack, factors):
    """models/inductor2.lib: the same formulas as model() and Lead.elements(), as .param expressions."""
    thickness2 = stack.thickness_um["TopMetal2"]
    thickness1 = stack.thickness_um["TopMetal1"]
    height2 = STACK["height_um"]["TopMetal2"]
    height1 = STACK["height_um"]["TopMetal1"]
    gap_tm1 = height2 - height1 - thickness1
    fractions = ladder_fractions()
    centres = np.cumsum(fractions) - fractions / 2
    constants = {
        "mu0": MU0, "eps_ox": EPS0 * STACK["oxide_er"], "eps_si": EPS0 * STACK["silicon_er"], "oct": OCTAGON,
        "pi_": math.pi, "gmd_k": GMD_FACTOR, "t2": thickness2, "t1": thickness1, "h2": height2, "h1": height1,
        "hx": gap_tm1, "rsh2": stack.sheet_ohm["TopMetal2"], "rsh1": stack.sheet_ohm["TopMetal1"],
        "rvia": stack.topvia2_ohm, "epi": STACK["epi_um"] * 1e-6, "sig_epi": STACK["epi_s_per_m"],
        "sig_bulk": STACK["bulk_s_per_m"],
    }
    lines = [
        f"* models/inductor2.lib, written by {GENERATOR}; edit the generator, not this file",
        "* Lumped model of a symmetric octagonal spiral in the kit's inductor2 form (TopMetal2 rings,",
        "* TopMetal1 crossovers). w, s, d in metres as the kit's LVS deck reads them; nr_r whole turns.",
        "* csub=0 leaves out the oxide and substrate network, for a netlist that carries its own.",
        "* kself and kmutual are fitted to the filament sum of towpath.spiral_model, not to measurements.",
        "",
        ".subckt inductor2 la lb sub w=8u s=2.5u d=100u nr_r=2 csub=1",
        ".param " + " ".join(f"{name}={_number(value)}" for name, value in constants.items()),
        f".param kself={_number(factors[0])} kmutual={_number(factors[1])}",
        ".param wu={w*1e6} su={s*1e6} du={d*1e6} n={nr_r}",
        ".param outer={du+2*n*wu+2*(n-1)*su}",
        ".param track={oct*(n*(du+wu)+n*(n-1)*(wu+su))}",
        "",
        "* INDUCTANCE",
        ".param gmd={gmd_k*(wu+t2)*1e-6}",
    ]
    for k in range(MAX_TURNS):
        lines.append(f".param r{k}={{oct*(du+wu+{2 * k}*(wu+su))*1e-6/(2*pi_)}} f{k}={{min(max(n-{k},0),1)}}")
    own = "+".join(f"f{k}*r{k}*(ln(8*r{k}/gmd)-2)" for k in range(MAX_TURNS))
    lines.append(f".param lown={{mu0*({own})}}")
    pairs = []
    for i in range(MAX_TURNS):
        for j in range(i + 1, MAX_TURNS):
            tag = f"{i}{j}"
            lines.append(f".param k{tag}={{sqrt(4*r{i}*r{j})/(r{i}+r{j})}}")
            lines.append(f".param a{tag}_0=1 b{tag}_0={{sqrt(1-k{tag}*k{tag})}} s{tag}_0={{0.5*k{tag}*k{tag}}}")
            for step in range(1, AGM_STEPS + 1):
                previous = f"{tag}_{step - 1}"
                lines.append(
                    f".param a{tag}_{step}={{(a{previous}+b{previous})/2}} b{tag}_{step}={{sqrt(a{previous}*b{previous})}}"
                    f" s{tag}_{step}={{s{previous}+{2 ** (step - 1)}*(a{previous}-b{previous})*(a{previous}-b{previous})/4}}")
            last = f"{tag}_{AGM_STEPS}"
            lines.append(f".param kk{tag}={{pi_/(2*a{last})}} ee{tag}={{kk{tag}*(1-s{last})}}")
            lines.append(f".param m{tag}={{mu0*sqrt(r{i}*r{j})*((2/k{tag}-k{tag})*kk{tag}-2/k{tag}*ee{tag})}}")
            pairs.append(f"f{j}*m{tag}")
    lines.append(f".param lshared={{2*({'+'.join(pairs)})}}")
    lines += ["", "* SKIN LADDER", ".param rdc={rsh2*track/wu}"]
    for k, fraction in enumerate(fractions):
        lines.append(f".param rl{k + 1}={{rdc/{_number(fraction)}}}")
    deeper = [float(fractions[k + 1:].sum()) for k in range(len(fractions))]
    internal = []
    for k in range(len(fractions) - 1):
        gap = float(centres[k + 1] - centres[k])
        lines.append(f".param ll{k + 1}={{mu0*track*{_number(gap)}*t2/2/(2*wu)*1e-6}}")
        internal.append(f"ll{k + 1}*{_number(deeper[k] ** 2)}")
    lines.append(f".param lint={{{'+'.join(internal)}}}")
    lines += [
        ".param lser={kself*lown+kmutual*lshared-lint}",
        ".param nvia={pow(max(floor((wu-1+1.06)/1.96),1),2)}",
        ".param rx={max((n-1)*((rsh1-rsh2)*((2+sqrt(2))*wu+2*su)/wu+2*rvia/nvia),1e-6)}",
        "",
        "* TURN TO TURN AND CROSSOVER",
        ".param cpl={(0.03*wu/h2+0.83*t2/h2-0.07*pow(t2/h2,0.222))*pow(su/h2,-1.34)*eps_ox*1e-6}",
        ".param gaps={oct*((n-1)*(du+2*wu+su)+(n-1)*(n-2)*(wu+su))}",
        ".param cturns={(cpl*gaps+(n-1)*eps_ox/(hx*1e-6)*1e-12*sqrt(2)*wu*wu)/(n*n)}",
        "",
        "* OXIDE AND SUBSTRATE, HALF AT EACH LEAD",
        ".param cox={eps_ox/(h2*1e-6)*1e-12*track*wu+1.4*pow(t2/h2,0.222)*eps_ox*1e-6*oct*(du+outer)}",
        ".param foot={track*wu/2*1e-12}",
        ".param rad={oct*(outer+du)/2*1e-6/(2*pi_)} band={(outer-du)/2*1e-6}",
        ".param cgeo={min(2*pi_*pi_*eps_si*rad/ln(32*rad/band),4*sqrt(2*(sqrt(2)-1)*outer*outer*1e-12/pi_)*eps_si)/2}",
        ".param repi={epi/(sig_epi*foot)} cepi={eps_si*foot/epi}",
        ".param rbulk={eps_si/(sig_bulk*cgeo)}",
        "",
        "* SERIES BRANCH",
        "Rl1 la x1 {rl1}",
    ]
    for k in range(1, len(fractions)):
        top = "la" if k == 1 else f"m{k - 1}"
        lines.append(f"Ll{k} {top} m{k} {{ll{k}}}")
        lines.append(f"Rl{k + 1} m{k} x1 {{rl{k + 1}}}")
    lines += [
        "Lser x1 x2 {lser}",
        "Rx x2 lb {rx}",
        "Cturns la lb {cturns}",
        "",
        "* SHUNT TO THE SUBSTRATE",
    ]
    for node in ("la", "lb"):
        lines += [
            f"Cox_{node} {node} ox_{node} {{csub*cox/2}}",
            f"Repi_{node} ox_{node} epi_{node} {{repi}}",
            f"Cepi_{node} ox_{node} epi_{node} {{cepi}}",
            f"Rbulk_{node} epi_{node} sub {{rbulk}}",
            f"Cbulk_{node} epi_{node} sub {{cgeo}}",
        ]
    lines += [
        ".ends inductor2",
        "",
        "* A straight TopMetal1 lead of length l beside its partner at the centre distance pitch, which",
        "* carries the return current. Its oxide and substrate network sits at node a.",
        ".subckt spiral_lead a b sub w=12u l=57u pitch=15u csub=1",
        ".param " + " ".join(f"{name}={_number(constants[name])}" for name in
                             ("mu0", "eps_ox", "eps_si", "pi_", "gmd_k", "t1", "h1", "rsh1", "epi", "sig_epi", "sig_bulk")),
        ".param wu={w*1e6} lu={l*1e6} pu={pitch*1e6}",
        ".param g1={gmd_k*(wu+t1)} q1={lu/g1} q2={lu/pu}",
        ".param lself={2e-7*lu*1e-6*(ln(q1+sqrt(1+q1*q1))-sqrt(1+1/(q1*q1))+1/q1)}",
        ".param lpair={2e-7*lu*1e-6*(ln(q2+sqrt(1+q2*q2))-sqrt(1+1/(q2*q2))+1/q2)}",
        ".param cox={eps_ox/(h1*1e-6)*1e-12*lu*wu+2*1.4*pow(t1/h1,0.222)*eps_ox*1e-6*lu}",
        ".param foot={lu*wu*1e-12} cgeo={pi_*eps_si*lu*1e-6/ln(4*lu/wu)}",
        "R1 a x {rsh1*lu/wu}",
        "L1 x b {lself-lpair}",
        "Cox a ox {csub*cox}",
        "Repi ox epi {epi/(sig_epi*foot)}",
        "Cepi ox epi {eps_si*foot/epi}",
        "Rbulk epi sub {eps_si/(sig_bulk*cgeo)}",
        "Cbulk epi sub {cgeo}",
        ".ends spiral_lead",
    ]
    return "\n".join(lines) + "\n"


def lib_factors(path=None):
    """kself and kmutual as the committed library holds them."""
    path = Path(path) if path else ROOT / LIB
    if not path.is_file():
        raise SpiralError(f"{path} is missing: run make models")
    text = path.read_text()
    match = re.search(r"^\.param kself=(\S+) kmutual=(\S+)$", text, re.MULTILINE)
    if not match:
        raise SpiralError(f"{path} holds no kself and kmutual")
    return float(match.group(1)), float(match.group(2))


def write_lib(path=LIB, kit="ihp-sg13g2", factors=None):
    from towpath.cell import _atomic

    stack = load_stack(kit)
    factors = factors or fit_factors(stack.thickness_um["TopMetal2"])
    path = Path(path)
    _atomic(path, lambda temporary: Path(temporary).write_text(lib_text(stack, factors)))
    return path, factors


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m towpath.spiral_model")
    parser.add_argument("--out", default=str(LIB))
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    path, factors = write_lib(args.out, args.kit)
    print(f"{path}: kself = {factors[0]:.6f}, kmutual = {factors[1]:.6f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


# SYNTHESIS
D_STEP = 0.01  # d is drawn as twice a 5 nm grid step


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
    return max(found, key=lambda spiral: (single_ended_q(model(spiral, stack, factors), 10e9), -spiral.outer))


def single_ended_q(lumped, frequency):
    z11 = 1 / lumped.y_matrix(frequency)[0, 0, 0]
    return float(z11.imag / z11.real)
