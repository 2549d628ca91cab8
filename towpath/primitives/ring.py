from towpath.primitives.via import cut_boxes, rect
from towpath.tech import cut_rule

RINGS = ("p+", "n+")
WIDTH = 0.50  # Activ and Metal1 of the ring
IMPLANT_MARGIN = 0.10  # pSD around the p+ ring


def check_ring(ring):
    if ring not in RINGS:
        raise ValueError(f"unknown ring {ring!r}, towpath draws {' or '.join(RINGS)} rings")
    return ring


def _contacts_along(cell, tech, x1, y1, x2, y2):
    """One line of contacts down the middle of a ring side, none where not one fits."""
    horizontal = (x2 - x1) >= (y2 - y1)
    contact = cut_rule(tech, "Cont")
    line = {"rows": 1, "margin_y": 0} if horizontal else {"columns": 1, "margin_x": 0}
    for box in cut_boxes((x1, y1, x2, y2), contact, tech.snap, **line):
        rect(cell, tech, "Cont", box)


def guard_ring(cell, tech, inner, ring="p+", width=WIDTH):
    """A closed ring of tap diffusion, contacts and Metal1 around the box `inner`.

    A p+ ring taps the substrate. An n+ ring taps an n-well that covers the ring
    and everything inside it. Returns the outer box.
    """
    check_ring(ring)
    x1, y1, x2, y2 = inner
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),  # bottom, full length
        (outer[0], y2, outer[2], outer[3]),  # top, full length
        (outer[0], y1, x1, y2),  # left, between them
        (x2, y1, outer[2], y2),  # right, between them
    ]
    for side in sides:
        rect(cell, tech, "Activ", side)
        rect(cell, tech, "Metal1", side)
        _contacts_along(cell, tech, *side)

    if ring == "p+":
        margin = IMPLANT_MARGIN
        for side in sides:
            rect(cell, tech, "pSD", (side[0] - margin, side[1] - margin, side[2] + margin, side[3] + margin))
    else:
        margin = tech.rule("NW_e")
        rect(cell, tech, "NWell", (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin))
    return outer
