from dataclasses import dataclass

from towpath.cell import Cell, Pin, new_layout
from towpath.netlist import Circuit, check_name, length_text
from towpath.primitives.ring import guard_ring
from towpath.primitives.via import cut_boxes, label, rect
from towpath.tech import Limit, cut_rule, load_tech, to_count

MODELS = ("rppd", "rsil")
PORTS = ("PLUS", "MINUS", "VSS")  # the kit device's 1, 2 and bn
BODY_GAP = 0.50  # between the bodies of a group
RING_GAP = 0.60  # from the drawn bodies to the ring's inner edge


@dataclass(frozen=True)
class ResistorSpec:
    model: str
    w: float
    l: float
    count: int


@dataclass(frozen=True)
class Head:
    gap: float  # from the body's end to the contact row
    length: float  # GatPoly beyond the body's end
    metal: float  # Metal1 beyond the contact row
    block: float  # EXTBlock beyond the heads


def body_limits(tech, model):
    """The kit's range of w and l of one body, from its PCell values (rppd_minW, rppd_maxW, rppd_minL and
    rppd_maxL in sg13g2_tech.json, rsil_ for rsil)."""
    source = f"the kit's range for {model}"
    width = Limit("w", tech.length(tech.rule(f"{model}_minW")), tech.length(tech.rule(f"{model}_maxW")), "um", source)
    length = Limit("l", tech.length(tech.rule(f"{model}_minL")), tech.length(tech.rule(f"{model}_maxL")), "um", source)
    return width, length


def check_resistor(tech, model, w, l, count):
    """The group (w, l in kit units such as '3u') or a ValueError, before anything is drawn."""
    if model not in MODELS:
        raise ValueError(f"unknown resistor {model!r}, towpath draws {' or '.join(MODELS)}")
    width_limit, length_limit = body_limits(tech, model)
    width = tech.length(w, "w", width_limit)
    length = tech.length(l, "l", length_limit)
    bodies = to_count(count, "count")
    if bodies < 1:
        raise ValueError(f"count {bodies} is not a body count, which starts at 1")
    return ResistorSpec(model, width, length, bodies)


def head(tech, model):
    """The contact head of a body. The rppd contact row stands exactly Sal_e from the SalBlock edge (Rppd.c
    sets a least and a most), and the rsil row Rsil_b from the end of RES."""
    contact = cut_rule(tech, "Cont")
    gap = tech.rule("Sal_e") if model == "rppd" else tech.rule("Rsil_b")
    metal = max(tech.rule(f"{model}_met_over_cont"), tech.rule("M1_c1"))
    block = tech.rule("Rppd_d") if model == "rppd" else tech.rule("Rsil_e")
    return Head(gap, tech.snap(gap + contact.size + tech.rule("Cnt_d")), metal, block)


def resistor_name(spec):
    def short(value):
        return f"{value:g}".replace(".", "p")

    return f"res_{spec.model}_w{short(spec.w)}_l{short(spec.l)}_n{spec.count}"


def resistor(model="rppd", w="3u", l="2.045u", count=1, name=None, kit="ihp-sg13g2"):
    """count bodies of w x l side by side, joined in parallel between PLUS (bottom heads) and MINUS (top
    heads), in a p+ ring on VSS. Without a name, the cell is named from its parameters."""
    tech = load_tech(kit)
    spec = check_resistor(tech, model, w, l, count)
    name = check_name(resistor_name(spec) if name is None else name)
    layout = new_layout(name)
    cell = layout.cell(name)
    contact = cut_rule(tech, "Cont")
    ends = head(tech, spec.model)
    w, l = spec.w, spec.l

    # BODIES AND HEADS
    bodies = []
    for k in range(spec.count):
        x1 = tech.snap(k * (w + BODY_GAP))
        x2 = tech.snap(x1 + w)
        bodies.append(rect(cell, tech, "PolyRes", (x1, 0, x2, l)))
        if spec.model == "rsil":
            rect(cell, tech, "RES", (x1, 0, x2, l))
        rect(cell, tech, "GatPoly", (x1, -ends.length, x2, 0))
        rect(cell, tech, "GatPoly", (x1, l, x2, l + ends.length))
        for y1 in (-ends.gap - contact.size, l + ends.gap):
            row = (x1, y1, x2, y1 + contact.size)
            for box in cut_boxes(row, contact, tech.snap, margin_x=tech.rule("Cnt_d"), margin_y=0, rows=1):
                rect(cell, tech, "Cont", box)
    left, right = bodies[0][0], bodies[-1][2]

    # MARKERS
    # The markers span the whole group, so no notch or gap between bodies comes near their space rules.
    if spec.model == "rppd":
        side = tech.rule("Sal_c")
        rect(cell, tech, "SalBlock", (left - side, 0, right + side, l))
        implant = tech.rule("Rppd_b")
        rect(cell, tech, "pSD", (left - implant, -ends.length - implant, right + implant, l + ends.length + implant))
        side = max(side, implant)
    else:
        side = ends.block
    rect(cell, tech, "EXTBlock", (left - side, -ends.length - ends.block, right + side, l + ends.length + ends.block))

    # PARALLEL BARS
    reach = contact.size + ends.metal
    plus = rect(cell, tech, "Metal1", (left, -ends.gap - reach, right, -ends.gap + ends.metal))
    minus = rect(cell, tech, "Metal1", (left, l + ends.gap - ends.metal, right, l + ends.gap + reach))

    # GUARD RING
    drawn = cell.dbbox()
    inner = (drawn.left - RING_GAP, drawn.bottom - RING_GAP, drawn.right + RING_GAP, drawn.top + RING_GAP)
    outer = guard_ring(cell, tech, inner, "p+")

    # PINS
    ring_box = (outer[0], outer[1], outer[2], inner[1])
    pins = []
    for net, box in (("PLUS", plus), ("MINUS", minus), ("VSS", ring_box)):
        label(cell, tech, "Metal1", box, net)
        pins.append(Pin(net, "Metal1", tech.box(*box)))

    # NETLIST
    circuit = Circuit(name, list(PORTS))
    for _ in range(spec.count):
        circuit.add_device(spec.model, PORTS, w=length_text(w), l=length_text(l), b=0)

    return Cell(name, layout, circuit, pins, {"spec": spec, "bodies": bodies})
