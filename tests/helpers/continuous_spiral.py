import math

import klayout.db as db

from towpath.cell import Cell, Pin, new_layout
from towpath.netlist import Circuit, length_text
from towpath.primitives.ring import guard_ring
from towpath.primitives.spiral import (IND_MARGIN, LEAD_OUT, PIN_DEPTH, RING_GAP, TAN, Geometry, draw,
                                       octagon_points)
from towpath.primitives.via import label
from towpath.tech import CUT_RULES
from towpath.tech import DBU, load_tech

LEADS = ("TopMetal1", "TopMetal2")


def side_line(k, offset, h0, pitch):
    """Normal and distance of side k of the track edge `offset` from the centre line, clockwise from the
    bottom, each side a pitch/8 further in than the one before."""
    angle = math.radians(-90 - 45 * k)
    return (math.cos(angle), math.sin(angle)), h0 - k * pitch / 8 + offset


def corner(k, offset, h0, pitch):
    """Where side k meets side k + 1."""
    (a1, b1), c1 = side_line(k, offset, h0, pitch)
    (a2, b2), c2 = side_line(k + 1, offset, h0, pitch)
    determinant = a1 * b2 - a2 * b1
    return (c1 * b2 - c2 * b1) / determinant, (a1 * c2 - a2 * c1) / determinant


def edge(offset, sides, h0, pitch, x_start, x_end):
    """One edge of the track from the bottom start to the top end."""
    first = (x_start, -(h0 + offset))
    last = (x_end, h0 - (sides - 1) * pitch / 8 + offset)
    return [first] + [corner(k, offset, h0, pitch) for k in range(sides - 1)] + [last]


def cuts(x1, y1, side, dbu):
    size, space, inside = CUT_RULES["TopVia2"]
    count = max(1, math.floor((side - 2 * inside + space) / (size + space) + 1e-9))
    offset = (side - count * size - (count - 1) * space) / 2
    region = db.Region()
    for i in range(count):
        for j in range(count):
            x, y = x1 + offset + i * (size + space), y1 + offset + j * (size + space)
            region.insert(db.DBox(x, y, x + size, y + size).to_itype(dbu))
    return region


def continuous_spiral(w=8.0, s=2.5, d=100.0, turns=2.5, lead="TopMetal1", name=None, kit="ihp-sg13g2"):
    """The spiral and the markers of a towpath cell. d is the opening between the innermost left and right
    flats, so the outer width across those flats is d + 2 turns w + 2 (turns - 1) s, as for inductor2.
    `lead` is the metal of LB inside the IND outline: on TopMetal1 the underpass runs on out of the
    outline, on TopMetal2 it rises just outside the turns."""
    if lead not in LEADS:
        raise ValueError(f"lead must be one of {', '.join(LEADS)}, not {lead}")
    if not float(turns * 8).is_integer() or int(turns * 8) % 8 != 4:
        raise ValueError(f"turns {turns} must be a whole number and a half, so that the track ends on the top flat")
    tech = load_tech(kit)
    dbu = DBU
    pitch = w + s
    sides = int(turns * 8) + 1
    h0 = (d + 4 * w + 3 * s + pitch) / 2  # centre line of the outermost bottom flat
    h_end = h0 - (sides - 1) * pitch / 8

    # TRACK
    x_start, x_end = -s / 2, s / 2 + w
    outside = edge(w / 2, sides, h0, pitch, x_start, x_end)
    inside = edge(-w / 2, sides, h0, pitch, x_start, x_end)
    track = db.DPolygon([db.DPoint(x, y) for x, y in outside + inside[::-1]])
    tm2 = db.Region(track.to_itype(dbu))

    # IND OUTLINE AND LEADS
    outer_half = h0 + w / 2
    ind_half = outer_half + IND_MARGIN
    ind = db.DPolygon([db.DPoint(x, y) for x, y in octagon_points(ind_half, tech.snap(ind_half * TAN))])
    bottom = -ind_half - LEAD_OUT
    la, lb = -s / 2 - w, s / 2
    tm2.insert(db.DBox(la, bottom, la + w, -h0 + w / 2).to_itype(dbu))

    # UNDERPASS
    tm1, vias = db.Region(), db.Region()
    vias += cuts(lb, h_end - w / 2, w, dbu)
    if lead == "TopMetal2":
        rise = -h0 - w / 2
        tm2.insert(db.DBox(lb, bottom, lb + w, -h0 + w / 2).to_itype(dbu))
    else:
        rise = -ind_half - PIN_DEPTH - w
        tm2.insert(db.DBox(lb, bottom, lb + w, -ind_half).to_itype(dbu))
    tm1.insert(db.DBox(lb, rise, lb + w, h_end + w / 2).to_itype(dbu))
    vias += cuts(lb, rise, w, dbu)

    pins = {"LA": (la, bottom, la + w, bottom + LEAD_OUT / 2), "LB": (lb, bottom, lb + w, bottom + LEAD_OUT / 2)}
    ind_pins = {key: (x, -ind_half - PIN_DEPTH, x + w, -ind_half + PIN_DEPTH) for key, x in (("LA", la), ("LB", lb))}
    shape = Geometry(spiral=None, tm2=tm2.merged(), tm1=tm1.merged(), vias=vias, ind=ind, pins=pins,
                     ind_pins=ind_pins)

    # CELL
    name = name or f"continuous_{lead.lower()}"
    layout = new_layout(name)
    cell = layout.cell(name)
    draw(cell, tech, shape)
    box = ind.bbox()
    inner = (box.left - RING_GAP, box.bottom - RING_GAP, box.right + RING_GAP, box.top + RING_GAP)
    outer = guard_ring(cell, tech, inner, "p+", width=1.0)
    ring_box = (outer[0], inner[3], outer[2], outer[3])
    label(cell, tech, "Metal1", ring_box, "VSS")

    circuit = Circuit(name, ["LA", "LB", "VSS"])
    circuit.add_device("inductor2", ("LA", "LB", "VSS"), w=length_text(w), s=length_text(s), d=length_text(d),
                       nr_r=f"{turns:g}")
    pins = [Pin(key, "TopMetal2", db.DBox(*value)) for key, value in pins.items()]
    pins.append(Pin("VSS", "Metal1", db.DBox(*ring_box)))
    drawn = {"w": w, "s": s, "d": d, "nr_r": turns}
    return Cell(name, layout, circuit, pins, {"drawn": drawn, "outer_um": d + 2 * turns * w + 2 * (turns - 1) * s})
