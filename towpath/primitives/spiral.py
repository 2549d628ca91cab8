import math
from dataclasses import dataclass

import klayout.db as db

from towpath.cell import Cell, Pin, new_layout
from towpath.netlist import Circuit, check_name, length_text
from towpath.primitives.ring import guard_ring
from towpath.primitives.via import cut_boxes, label, rect
from towpath.spice.numbers import spice_number as read_number
from towpath.spiral_model import (D_UM, S_UM, TURNS, W_UM, Spiral, SpiralError, check_spiral, closed_inductance,
                                  extracted_spice, lib_factors, load_stack, synthesise)
from towpath.tech import Limit, cut_rule, describe, load_tech

TAN = math.sqrt(2) - 1  # corner offset of a regular octagon over its half width
IND_MARGIN = 10.0  # from the outer turn to the IND outline
LEAD_OUT = 12.0  # lead length beyond the IND outline, past the guard ring to the labelled pin
RING_GAP = 5.0  # from the IND outline to the guard ring
PIN_DEPTH = 1.0  # IND pin shape on each side of the IND outline
METALS = ("TopMetal2",)  # of the kit's inductor2 turns
NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


@dataclass(frozen=True)
class Geometry:
    """Everything drawn, in um, from which both the GDS and the netlist are made."""

    spiral: Spiral
    tm2: db.Region
    tm1: db.Region
    vias: db.Region
    ind: db.DPolygon
    pins: dict  # LA and LB: (x1, y1, x2, y2) of the lead end outside the IND outline
    ind_pins: dict  # LA and LB: the IND pin box across the IND outline


def _up(value, grid):
    return math.ceil(value / grid - 1e-9) * grid


def _round(value, grid):
    return round(value / grid) * grid


def octagon_points(half, corner):
    return [(corner, half), (half, corner), (half, -corner), (corner, -half),
            (-corner, -half), (-half, -corner), (-half, corner), (-corner, half)]


def _polygon(points, dbu):
    return db.Polygon([db.Point(round(x / dbu), round(y / dbu)) for x, y in points])


def _box(x1, y1, x2, y2, dbu):
    return db.Box(round(min(x1, x2) / dbu), round(min(y1, y2) / dbu), round(max(x1, x2) / dbu), round(max(y1, y2) / dbu))


def crossover_gap(spiral, grid):
    """Half the gap cut in both turns at a crossover, and the vertical thickness of its 45 degree jog.

    The jog keeps the track width w across its slope, and both cut ends stay s clear of it.
    """
    thickness = _up(spiral.w * math.sqrt(2), 2 * grid)
    half = _up((thickness - spiral.s) / 2 + math.sqrt(2) * spiral.s, grid)
    return half, thickness


def least_d(w, s, turns, grid=0.005):
    """The smallest inner diameter whose inner turn holds the cut and a via square on its flat side."""
    if turns < 2:
        return 2 * w
    half, _ = crossover_gap(Spiral(w, s, 2 * w, turns), grid)
    return _up(2 * (half + w) / TAN, 2 * grid)


def _jog(top, pitch, w, thickness, reach):
    """The 45 degree jog at a top crossover, from the outer turn's left end down to the inner turn's
    right end. `top` is the outer edge of the outer turn; the arms reach to x = -reach and +reach."""
    centre = top - (pitch + w) / 2
    high, low = centre + thickness / 2, centre - thickness / 2
    return [(-reach, top), (high - top, top), (high - top + pitch, top - pitch), (reach, top - pitch),
            (reach, top - pitch - w), (low - top + pitch + w, top - pitch - w), (low - top + w, top - w),
            (-reach, top - w)]


def _mirror(points):
    return [(-x, y) for x, y in points]


def _rotate(points):
    return [(-x, -y) for x, y in points]


def _via_square(x1, y1, side, topvia2, grid, dbu):
    """TopVia2 cuts filling a square of the track width."""
    cuts = db.Region()
    for box in cut_boxes((x1, y1, x1 + side, y1 + side), topvia2, lambda value: _round(value, grid)):
        cuts.insert(_box(*box, dbu))
    return cuts


def geometry(spiral, topvia2, grid=0.005, dbu=0.001):
    """The turns, crossovers, leads and markers of a spiral in the kit's inductor2 form, centred on (0, 0)."""
    w, s, turns = spiral.w, spiral.s, spiral.turns
    pitch = w + s
    corner_w, corner_s = _up(w * TAN, grid), _up(s * TAN, grid)

    # TURNS, INNERMOST FIRST
    halves = [spiral.d / 2 + k * pitch for k in range(turns)]
    corner = _round(halves[0] * TAN, grid)
    corners = []
    for k in range(turns):
        corners.append((corner, corner + corner_w))
        corner += corner_w + corner_s
    tm2 = db.Region()
    for k in reversed(range(turns)):
        inside = _polygon(octagon_points(halves[k], corners[k][0]), dbu)
        outside = _polygon(octagon_points(halves[k] + w, corners[k][1]), dbu)
        tm2 += db.Region(outside) - db.Region(inside)
    outer_half = halves[-1] + w

    # CROSSOVERS
    # Turn j counts from the outside. The pair (j, j + 1) crosses at the top for even j and at the
    # bottom for odd j, so every turn but the innermost is cut on both sides.
    half_gap, thickness = crossover_gap(spiral, grid)
    tm1, vias = db.Region(), db.Region()
    order = [turns - 1 - k for k in range(turns)]  # index into halves, outermost first
    for j in range(turns - 1):
        top = halves[order[j]] + w
        cut = _box(-half_gap, top - pitch - w, half_gap, top, dbu)
        jog = _jog(top, pitch, w, thickness, half_gap)
        under = _mirror(_jog(top, pitch, w, thickness, half_gap + w))
        pads = [(-half_gap - w, top - pitch - w), (half_gap, top - w)]
        if j % 2:
            cut = _box(-half_gap, -top, half_gap, -top + pitch + w, dbu)
            jog, under = _rotate(jog), _rotate(under)
            pads = [(-x - w, -y - w) for x, y in pads]
        tm2 -= db.Region(cut)
        tm2 += db.Region(_polygon(jog, dbu))
        tm1 += db.Region(_polygon(under, dbu))
        for x, y in pads:
            tm1 += db.Region(_box(x, y, x + w, y + w, dbu))
            vias += _via_square(x, y, w, topvia2, grid, dbu)

    # IND OUTLINE AND LEADS
    ind_half = outer_half + IND_MARGIN
    ind = db.DPolygon([db.DPoint(x, y) for x, y in octagon_points(ind_half, _round(ind_half * TAN, grid))])
    lead_gap = s / 2
    bottom = -ind_half - LEAD_OUT
    tm2 -= db.Region(_box(-lead_gap, -outer_half, lead_gap, -outer_half + w, dbu))
    pins, ind_pins = {}, {}
    for name, x1 in (("LA", -lead_gap - w), ("LB", lead_gap)):
        tm2 += db.Region(_box(x1, bottom, x1 + w, -outer_half + w, dbu))
        pins[name] = (x1, bottom, x1 + w, bottom + LEAD_OUT / 2)
        ind_pins[name] = (x1, -ind_half - PIN_DEPTH, x1 + w, -ind_half + PIN_DEPTH)
    return Geometry(spiral, tm2.merged(), tm1.merged(), vias, ind, pins, ind_pins)


def draw(cell, tech, shape):
    layout = cell.layout()
    for name, region in (("TopMetal2", shape.tm2), ("TopMetal1", shape.tm1), ("TopVia2", shape.vias)):
        cell.shapes(layout.layer(*tech.layer(name))).insert(region)
    for name in ("IND",) + tuple(f"{metal}:nofill" for metal in NOFILL):
        layer, purpose = (name.split(":") + ["drawing"])[:2]
        cell.shapes(layout.layer(*tech.layer(layer, purpose))).insert(shape.ind)
    for name, box in shape.ind_pins.items():
        rect(cell, tech, "IND", box, "pin")
        x, y = tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2)
        cell.shapes(layout.layer(*tech.layer("IND", "text"))).insert(db.DText(name, db.DTrans(x, y)))
    top = shape.ind.bbox().top
    cell.shapes(layout.layer(*tech.layer("TEXT"))).insert(db.DText("inductor2", db.DTrans(0, tech.snap(top - IND_MARGIN / 2))))
    for name, box in shape.pins.items():
        label(cell, tech, "TopMetal2", box, name)


def spiral_cell(spiral, name=None, kit="ihp-sg13g2"):
    """A drawn spiral with its netlist: inductor2 between LA and LB, its substrate on VSS."""
    tech = load_tech(kit)
    check_spiral(spiral.w, spiral.s, spiral.d, spiral.turns, kit=kit)
    if spiral.d < least_d(spiral.w, spiral.s, spiral.turns, tech.grid) - 1e-9:
        raise SpiralError(f"d {spiral.d:g} um leaves no room for the crossover on the inner turn, "
                          f"which needs {least_d(spiral.w, spiral.s, spiral.turns, tech.grid):g} um")
    for value, what in ((spiral.w, "w"), (spiral.s, "s"), (spiral.d / 2, "d/2")):
        if not tech.on_grid(value):
            raise SpiralError(f"{what} {value:g} um is off the {tech.grid * 1000:g} nm grid")
    name = check_name(spiral_name(spiral) if name is None else name)
    shape = geometry(spiral, cut_rule(tech, "TopVia2"), tech.grid)

    layout = new_layout(name)
    cell = layout.cell(name)
    draw(cell, tech, shape)

    pins = [Pin(pin, "TopMetal2", tech.box(*box)) for pin, box in shape.pins.items()]
    box = shape.ind.bbox()
    inner = (box.left - RING_GAP, box.bottom - RING_GAP, box.right + RING_GAP, box.top + RING_GAP)
    outer = guard_ring(cell, tech, inner, "p+", width=1.0)
    ring_box = (outer[0], inner[3], outer[2], outer[3])
    label(cell, tech, "Metal1", ring_box, "VSS")
    pins.append(Pin("VSS", "Metal1", tech.box(*ring_box)))

    circuit = Circuit(name, ["LA", "LB", "VSS"])
    circuit.add_device("inductor2", ("LA", "LB", "VSS"), w=length_text(spiral.w), s=length_text(spiral.s),
                       d=length_text(spiral.d), nr_r=spiral.turns)
    return Cell(name, layout, circuit, pins,
                {"spiral": spiral, "geometry": shape, "extracted": lambda drawn: extracted_spice(drawn, kit)})


def _inductance(text):
    """An inductance such as '0.8n', '800p', '0.8nH' or 8e-10 (henry) in H."""
    try:
        return read_number(text, unit="H")
    except ValueError as error:
        # overflow such as 1e400 or a garbled value
        kind = "finite value" if "finite" in str(error) else "value"
        raise SpiralError(f"inductance {text!r} is not a {kind} such as 0.8n") from error


def spiral_name(spiral):
    def short(value):
        return f"{value:g}".replace(".", "p")

    return f"spiral_w{short(spiral.w)}_s{short(spiral.s)}_d{short(spiral.d)}_n{spiral.turns}"


# PARAMETER LIMITS
# The least w and s are the kit's TopMetal2 width and space rules (TM2_a and TM2_b in sg13g2_tech.json).
# The kit's inductor2 PCell declares only least values (its Smin of 2.1 um is above TM2_b), so the largest
# w and s are those of the range over which towpath's model is fitted (W_UM and S_UM in towpath.spiral_model).
def track_limits(tech):
    width = Limit("w", tech.rule("TM2_a"), W_UM[1], "um",
                  "from the kit's TopMetal2 width (TM2.a) to the widest track of towpath's model")
    space = Limit("s", tech.rule("TM2_b"), S_UM[1], "um",
                  "from the kit's TopMetal2 spacing (TM2.b) to the widest spacing of towpath's model")
    return width, space


def reach(w, s, kit="ihp-sg13g2"):
    """The inductance spans, in H, that whole turns of track w and spacing s (um) reach in the model, with d
    from the least that the drawing holds to the largest of the model's range, joined where they overlap.
    The kit sets no range on L, so this is the range of L."""
    stack, factors, grid = load_stack(kit), lib_factors(), load_tech(kit).grid
    thickness = stack.thickness_um["TopMetal2"]
    spans = []
    for turns in range(TURNS[0], TURNS[1] + 1):
        least = max(D_UM[0], 2 * w, least_d(w, s, turns, grid))
        spans.append([closed_inductance(Spiral(w, s, d, turns), thickness, factors) for d in (least, D_UM[1])])
    joined = []
    for low, high in sorted(spans):
        if joined and low <= joined[-1][1]:
            joined[-1][1] = max(joined[-1][1], high)
        else:
            joined.append([low, high])
    return [tuple(span) for span in joined]


def spiral(L="0.8n", metal="TopMetal2", w="8u", s="2.5u", name=None, kit="ihp-sg13g2"):
    """The spiral that reaches inductance L (such as '0.8n') in whole turns, drawn and netlisted.
    Without a name, the cell is named from the w, s, d and turns found."""
    tech = load_tech(kit)
    inductance = _inductance(L)
    if metal not in METALS:
        raise SpiralError(f"spirals are drawn on {' or '.join(METALS)}, not {metal}")
    width_limit, space_limit = track_limits(tech)
    width, space = tech.length(w, "w", width_limit), tech.length(s, "s", space_limit)
    if name is not None:
        check_name(name)

    spans = reach(width, space, kit)
    if not any(low <= inductance <= high for low, high in spans):
        ranges = ", ".join(f"{low * 1e9:.4g} to {high * 1e9:.4g}" for low, high in spans)
        raise SpiralError(f"L {describe(L, 'H')} is outside {ranges} nH, which is what whole turns of w {width:g} um "
                          f"and s {space:g} um reach in towpath's model")

    found = synthesise(inductance, metal, width, space, stack=load_stack(kit), kit=kit,
                       least=lambda turns: least_d(width, space, turns, tech.grid))
    return spiral_cell(found, name=name, kit=kit)
