import klayout.db as db

from towpath.cell import Cell, Pin, new_layout
from towpath.netlist import Circuit, length_text
from towpath.primitives.spiral import spiral_cell
from towpath.primitives.via import label, rect
from towpath.spiral_model import Spiral
from towpath.tech import load_tech

FIRST = Spiral(8.0, 2.5, 101.56, 2)  # lg's spiral
SECOND = Spiral(8.0, 2.5, 80.0, 2)
GAP = 20.0  # um between the two guard rings
DROP = 10.0  # um from the lowest lead end down to the trace
TRACE = 8.0  # um, TopMetal2


def stitch_pair(name="stitch_pair", first=FIRST, second=SECOND, trace=True, kit="ihp-sg13g2"):
    """Two spirals placed as subcells, P1 on the first one's LA, a TopMetal2 trace from its LB to the second
    one's LA, P2 on the second one's LB, and both guard rings strapped to VSS on Metal1."""
    tech = load_tech(kit)
    parts = [spiral_cell(first), spiral_cell(second)]
    layout = new_layout(name)
    top = layout.cell(name)
    # The ring tops are aligned, so that one Metal1 strap along them joins both rings.
    boxes, offsets, x = [], [], 0.0
    ring_top = parts[0].top.dbbox().top
    for part in parts:
        child = layout.create_cell(part.name)
        child.copy_tree(part.top)
        box = part.top.dbbox()
        shift = (tech.snap(x - box.left), tech.snap(ring_top - box.top))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*shift)))
        offsets.append(shift)
        boxes.append(box.moved(*shift))
        x = boxes[-1].right + GAP

    def pin(k, lead):
        x1, y1, x2, y2 = parts[k].info["geometry"].pins[lead]
        dx, dy = offsets[k]
        return x1 + dx, y1 + dy, x2 + dx, y2 + dy

    low = min(pin(k, lead)[1] for k in range(2) for lead in ("LA", "LB")) - DROP
    ports = []

    # TRACE AND PORT LEADS
    for k, lead, port in ((0, "LA", "P1"), (1, "LB", "P2")):
        x1, y1, x2, _ = pin(k, lead)
        rect(top, tech, "TopMetal2", (x1, low, x2, y1))
        label(top, tech, "TopMetal2", (x1, low, x2, low + TRACE), port)
        ports.append(Pin(port, "TopMetal2", tech.box(x1, low, x2, low + TRACE)))
    if trace:
        a, b = pin(0, "LB"), pin(1, "LA")
        rect(top, tech, "TopMetal2", (a[0], low, a[2], a[1]))
        rect(top, tech, "TopMetal2", (b[0], low, b[2], b[1]))
        rect(top, tech, "TopMetal2", (a[0], low, b[2], low + TRACE))

    # VSS STRAP BETWEEN THE RINGS
    strap = (boxes[0].left, ring_top - 1.0, boxes[1].right, ring_top)
    rect(top, tech, "Metal1", strap)
    label(top, tech, "Metal1", strap, "VSS")
    ports.append(Pin("VSS", "Metal1", tech.box(*strap)))

    circuit = Circuit(name, ["P1", "P2", "VSS"])
    for spiral, nodes in ((first, ("P1", "MID", "VSS")), (second, ("MID", "P2", "VSS"))):
        circuit.add_device("inductor2", nodes, w=length_text(spiral.w), s=length_text(spiral.s),
                           d=length_text(spiral.d), nr_r=spiral.turns)
    return Cell(name, layout, circuit, ports, {"trace_low": low, "trace_width": TRACE})
