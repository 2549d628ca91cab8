import klayout.db as db

from towpath.cell import Cell, Pin, new_layout
from towpath.netlist import Circuit, check_name, length_text
from towpath.primitives.mim import RING_OUTER, mim_plate
from towpath.primitives.spiral import spiral_cell
from towpath.primitives.via import CUTS, METALS, cut_array, label, rect, via_stack
from towpath.spiral_model import extracted_spice
from towpath.tech import load_tech

PORTS = ("OUTER", "LINE", "VSS")
PLATE_GAP = 6.0  # from a plate's ring to a trace, a strap or the next plate's ring
STRAP = 3.0  # Metal1 width of the VSS strap


def _shifted(box, dx, dy):
    return (box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def _placed(layout, part, name, dx, dy):
    """A copy of a drawn part's cell under `name`, as a subcell instance at (dx, dy)."""
    cell = layout.create_cell(name)
    cell.copy_tree(part.top)
    return cell, db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy))


def _plate(part, what):
    if part is None:
        return None
    if part.count != 1:
        raise ValueError(f"{what} of {part.count} plates: a termination draws one plate for {what}")
    return part


def narrow_stack(cell, tech, box, bottom, top):
    """A via stack whose cut arrays keep to two columns, clear of the wider spacing that Via1 to Via4 ask
    in arrays of more than three rows and columns (Vn.b1)."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        rect(cell, tech, METALS[level], box)
    for level in range(low, high):
        cut_array(cell, tech, CUTS[level], box, columns=2)


def termination(spiral, c1, c2, name, kit="ihp-sg13g2"):
    """One bisected-T section: the spiral between LINE and OUTER, C1 from the LINE tap to the OUTER tap
    across the spiral and both traces, and C2 from the LINE tap to VSS. c1 and c2 are Mim or None."""
    tech = load_tech(kit)
    name = check_name(name)
    c1, c2 = _plate(c1, "C1"), _plate(c2, "C2")
    coil = spiral_cell(spiral, kit=kit)
    plates = {role: mim_plate(length_text(part.w), length_text(part.l), name=f"{name}_{role}", kit=kit)
              for role, part in (("c1", c1), ("c2", c2)) if part is not None}

    layout = new_layout(name)
    top = layout.cell(name)
    inner, instance = _placed(layout, coil, coil.name, 0.0, 0.0)
    top.insert(instance)

    # SPIRAL OUTLINE
    shape = coil.info["geometry"]
    w = spiral.w
    half = coil.top.dbbox().right
    lead = {pin: shape.pins[pin] for pin in ("LA", "LB")}
    lead_end = lead["LA"][1]
    ring_top = coil.pin("VSS").box
    ring = (-ring_top.top, -ring_top.bottom)  # bottom side of the spiral's guard ring

    # TAP SPACING
    widest = max((part.l + 2 * RING_OUTER for part in (c1, c2) if part is not None), default=0.0)
    reach = tech.snap(max(half, (3 * PLATE_GAP + widest + STRAP) / 2))

    # TRACES AND TAPS
    # Each trace runs on from its lead for its own width, square to the IND edge, before it turns.
    bar_top = lead_end - w
    bar_bottom = bar_top - w
    line_lead, outer_lead = lead["LA"], lead["LB"]
    rect(top, tech, "TopMetal2", (line_lead[0], bar_bottom, line_lead[2], line_lead[3]))
    rect(top, tech, "TopMetal2", (outer_lead[0], bar_bottom, outer_lead[2], outer_lead[3]))
    rect(top, tech, "TopMetal2", (-reach, bar_bottom, line_lead[2], bar_top))
    rect(top, tech, "TopMetal2", (outer_lead[0], bar_bottom, reach, bar_top))
    taps = {"LINE": (-reach - w, bar_bottom, -reach, bar_top), "OUTER": (reach, bar_bottom, reach + w, bar_top)}
    for port, box in taps.items():
        rect(top, tech, "TopMetal2", box)

    # PLATES
    strap_left = tech.snap(-reach + PLATE_GAP + widest + PLATE_GAP)
    y = bar_bottom - PLATE_GAP
    lowest = y
    feeds = {}
    for role, part in plates.items():
        plate = part.info["plate"]
        x0, y0 = tech.snap(-reach + PLATE_GAP + RING_OUTER), tech.snap(y - RING_OUTER - plate.w)
        _, instance = _placed(layout, part, part.name, x0, y0)
        top.insert(instance)
        feeds[role] = {pin: _shifted(part.pin(pin).box, x0, y0) for pin in ("PLUS", "MINUS", "VSS")}
        lowest = y0 - RING_OUTER
        y = lowest - PLATE_GAP

    # C1 AND C2 FEEDS
    # Both plates branch off the LINE tap and C1 also off the OUTER tap, never off the traces, so that
    # the whole section lies between C1's terminals as the netlist has it.
    if feeds:
        line_strip_bottom = min(feed["PLUS"][1] for feed in feeds.values())
        rect(top, tech, "TopMetal2", (taps["LINE"][0], line_strip_bottom, taps["LINE"][2], bar_bottom))
    for role, feed in feeds.items():
        plus, minus = feed["PLUS"], feed["MINUS"]
        via_stack(top, tech, (taps["LINE"][0], plus[1], taps["LINE"][2], plus[3]), "TopMetal1", "TopMetal2")
        rect(top, tech, "TopMetal1", (taps["LINE"][2] - 1.0, plus[1], plus[2], plus[3]))
        if role == "c1":
            rect(top, tech, "TopMetal2", (taps["OUTER"][0], minus[1], taps["OUTER"][2], bar_bottom))
            via_stack(top, tech, (taps["OUTER"][0], minus[1], taps["OUTER"][2], minus[3]), "Metal5", "TopMetal2")
            rect(top, tech, "Metal5", (minus[0], minus[1], taps["OUTER"][0] + 1.0, minus[3]))
        else:
            narrow_stack(top, tech, (strap_left, minus[1], strap_left + STRAP, minus[3]), "Metal1", "Metal5")
            rect(top, tech, "Metal5", (minus[0], minus[1], strap_left + 1.0, minus[3]))

    # VSS STRAP
    # The plates' rings and the spiral's guard ring are joined on Metal1 rather than through the substrate.
    pad = (min(strap_left, half - STRAP), ring[0], strap_left + STRAP, ring[1])
    rect(top, tech, "Metal1", pad)
    if feeds:
        rect(top, tech, "Metal1", (strap_left, lowest, strap_left + STRAP, ring[1]))
        for feed in feeds.values():
            vss = feed["VSS"]
            rect(top, tech, "Metal1", (vss[2] - 1.0, vss[1], strap_left + STRAP, vss[3]))

    # PORTS
    pins = []
    for port, box in taps.items():
        label(top, tech, "TopMetal2", box, port)
        pins.append(Pin(port, "TopMetal2", tech.box(*box)))
    vss_box = (strap_left, ring[0], strap_left + STRAP, ring[1])
    label(top, tech, "Metal1", vss_box, "VSS")
    pins.append(Pin("VSS", "Metal1", tech.box(*vss_box)))

    # NETLIST
    circuit = Circuit(name, list(PORTS))
    circuit.add_device("inductor2", ("LINE", "OUTER", "VSS"), w=length_text(spiral.w), s=length_text(spiral.s),
                       d=length_text(spiral.d), nr_r=spiral.turns)
    for role, nodes in (("c1", ("LINE", "OUTER", "VSS")), ("c2", ("LINE", "VSS", "VSS"))):
        if role in plates:
            circuit.add_device("cap_rfcmim", nodes, **plates[role].info["plate"].params())

    info = {"spiral": spiral, "geometry": shape, "spiral_cell": inner.name, "c1": c1, "c2": c2,
            "taps": taps, "extracted": lambda drawn: extracted_section(drawn, kit)}
    return Cell(name, layout, circuit, pins, info)


def extracted_section(cell, kit="ihp-sg13g2"):
    """The spiral's own extracted form with the section's plates as drawn. The traces are not in it."""
    lines = extracted_spice(cell, kit).splitlines()
    plates = [device.line() for device in cell.circuit.devices if device.model == "cap_rfcmim"]
    notes = ["* The traces between the leads and the taps are not in this netlist."]
    return "\n".join(lines[:2] + notes + lines[2:-1] + plates + lines[-1:]) + "\n"
