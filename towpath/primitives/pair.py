from dataclasses import dataclass

from towpath.cell import Cell, Pin, new_layout
from towpath.netlist import Circuit, check_name, check_net, length_text
from towpath.primitives.mos import DEVICES, bus_y, check_finger, column_span, finger_limits, finger_row, strap
from towpath.primitives.ring import check_ring, guard_ring
from towpath.primitives.via import cut_array, label, rect, via_stack
from towpath.tech import Limit, describe, load_tech, to_count

ROLES = ("DA", "GA", "DB", "GB", "S", "B")
RING_FOR = {"n": "p+", "p": "n+"}
RING_GAP = 0.60  # from the drawn devices to the ring's inner edge
STRAP_GAP = 0.30
STRAP_LEAST = 0.40  # height of one strap, for a Via1 row at its margins
JOIN = 0.50  # Metal3 joining top and bottom gate buses
LANDING = 1.35  # length of bus under a lone net's join
WIDE_GAP = 0.30  # Mn.e asks 0.24 beside metal wider than 0.39
PLATE_LEAST = 1.00  # narrowest piece of the source plate
PLATE_ROWS = 3  # V1.b1 asks a wider space in arrays of more than three rows and columns


@dataclass(frozen=True)
class PairSpec:
    dev: str
    w: float
    l: float
    nf: int
    dummies: int
    ring: str


def check_pair(tech, dev, w, l, nf, dummies, ring):
    finger = check_finger(tech, dev, w, l)
    _, _, gates = finger_limits(tech, dev)

    # GATE COUNTS
    # A and B are netlisted as one device of nf gates each, and each dummy group as one of `dummies`
    # gates, so both counts take the kit's gate limit of one device.
    nf = Limit("nf", 1, gates, "gates", f"the kit's range for one {dev}").check(to_count(nf, "nf"), nf)
    dummies = Limit("dummies", 0, gates, "gates", f"the kit's range for one {dev}").check(
        to_count(dummies, "dummies"), dummies)
    if nf % 4:
        raise ValueError(f"nf {nf} is not a multiple of 4, so A and B can't share one centroid in ABBA order")

    check_ring(ring)
    if ring != RING_FOR[DEVICES[dev]]:
        raise ValueError(f"{dev} takes a {RING_FOR[DEVICES[dev]]} ring, not {ring}")
    return finger, PairSpec(dev, finger.width, finger.length, nf, dummies, ring)


def strap_height(tech, finger, count):
    """The height of each of `count` source and drain straps over the fingers."""
    low, high = column_span(tech, finger.width)
    return tech.snap((high - low - STRAP_GAP * (count - 1)) / count)


def pair_name(spec):
    def short(value):
        return f"{value:g}".replace(".", "p")

    ring = {"p+": "pp", "n+": "np"}[spec.ring]
    return f"pair_{spec.dev}_w{short(spec.w)}_l{short(spec.l)}_nf{spec.nf}_d{spec.dummies}_{ring}"


def order(nf, dummies):
    """Finger owners left to right: dummies, A and B pairs in ABBA order, dummies."""
    units = "ABBA" * (nf // 4)
    return ["dummy"] * dummies + [owner for unit in units for owner in (unit, unit)] + ["dummy"] * dummies


def pair(dev="sg13_lv_nmos", w="2u", l="0.13u", nf=8, dummies=2, ring="p+", name=None, nets=None, kit="ihp-sg13g2"):
    """A common-centroid MOS pair: A and B of nf fingers of width w, dummies at both ends, a guard ring.
    Without a name, the cell is named from its parameters."""
    tech = load_tech(kit)
    finger, spec = check_pair(tech, dev, w, l, nf, dummies, ring)
    nf, dummies = spec.nf, spec.dummies
    name = check_name(pair_name(spec) if name is None else name)
    nets = {**{role: role for role in ROLES}, **(nets or {})}
    if set(nets) != set(ROLES):
        raise ValueError(f"pair nets are {', '.join(ROLES)}")
    for role, net in nets.items():
        check_net(net, f"net of {role}")
    strap_nets = list(dict.fromkeys([nets["DA"], nets["S"], nets["DB"]]))
    height = strap_height(tech, finger, len(strap_nets))
    if height < STRAP_LEAST:
        raise ValueError(f"w {describe(w)} is too narrow for {len(strap_nets)} straps over the fingers")

    layout = new_layout(name)
    cell = layout.cell(name)
    owners = order(nf, dummies)

    # FINGERS
    gate_nets = list(dict.fromkeys([nets["GA"], nets["GB"]]))
    level = {net: index for index, net in enumerate(gate_nets)}
    source = nets["S"]
    gates, diffusions = [], [source]
    active = 0
    for owner in owners:
        if owner == "dummy":
            gates.append({"top": (source, 0), "bottom": (source, 0)})
            diffusions.append(source)
            continue
        net = nets[f"G{owner}"]
        gates.append({"top": (net, level[net]), "bottom": (net, level[net])})
        diffusions.append(nets[f"D{owner}"] if active % 2 == 0 else source)
        active += 1
    row = finger_row(cell, tech, finger, gates, diffusions)

    # SOURCE AND DRAIN STRAPS
    low, high = row.columns[0][1], row.columns[0][3]
    straps = {}
    for index, net in enumerate(reversed(strap_nets)):
        y1 = low + index * (height + STRAP_GAP)
        y2 = high if index == len(strap_nets) - 1 else y1 + height
        straps[net] = strap(cell, tech, row, net, diffusions, y1, y2)

    # DUMMY GATES TO THE SOURCE
    if dummies:
        for side in ("top", "bottom"):
            y1, y2 = bus_y(finger, side, 0)
            for column in (row.columns[0], row.columns[-1]):
                rect(cell, tech, "Metal1", (column[0], min(y1, column[1]), column[2], max(y2, column[3])))
        for bus in row.buses:
            if bus.net == source:
                left, right = row.columns[0], row.columns[-1]
                if bus.box[2] < (left[0] + right[2]) / 2:
                    rect(cell, tech, "Metal1", (left[0], bus.box[1], bus.box[2], bus.box[3]))
                else:
                    rect(cell, tech, "Metal1", (bus.box[0], bus.box[1], right[2], bus.box[3]))

    # GATE BUS JOINS
    # A lone gate net lands its joins along LANDING of bus, three cuts a level in place of one. Two nets
    # keep JOIN, because the other net's join stands about a micron along.
    joins, pads = {}, []
    landing = JOIN if len(gate_nets) > 1 else LANDING
    for net in gate_nets:
        top, bottom = row.bus("top", level[net], net), row.bus("bottom", level[net], net)
        for end in ("left", "right"):
            x1 = top[0] if end == "left" else top[2] - JOIN
            pad = (top[0], top[0] + landing) if end == "left" else (top[2] - landing, top[2])
            for bus in (top, bottom):
                via_stack(cell, tech, (pad[0], bus[1], pad[1], bus[3]), "Metal1", "Metal3")
            pads.append(pad)
            joins.setdefault(net, []).append(rect(cell, tech, "Metal3", (x1, bottom[1], x1 + JOIN, top[3])))

    # GUARD RING
    drawn = cell.dbbox()
    inner = (drawn.left - RING_GAP, drawn.bottom - RING_GAP, drawn.right + RING_GAP, drawn.top + RING_GAP)
    outer = guard_ring(cell, tech, inner, ring)
    bulk = nets["B"]
    if source == bulk:
        middle = (low + high) / 2
        rect(cell, tech, "Metal1", (inner[0], middle - 0.25, row.columns[0][2], middle + 0.25))
        rect(cell, tech, "Metal1", (row.columns[-1][0], middle - 0.25, inner[2], middle + 0.25))

    # SOURCE PLATE DOWN TO THE RING
    # The ring's bottom side holds the bulk pin, so the source strap drops onto it over the bottom
    # gate buses, in pieces that keep clear of the Metal2 pads of the gate joins. A source strap
    # between two drain straps has no way down.
    if source == bulk and min(straps.values(), key=lambda box: box[1]) == straps[source]:
        spans = sorted(set(pads))
        edges = [outer[0]] + [x for span in spans for x in (span[0] - WIDE_GAP, span[1] + WIDE_GAP)] + [outer[2]]
        top = straps[source][3]
        shelf = row.bus_extent()[0] - WIDE_GAP
        for x1, x2 in zip(edges[::2], edges[1::2]):
            if x2 - x1 < PLATE_LEAST:
                continue
            rect(cell, tech, "Metal2", (x1, outer[1], x2, top))
            rect(cell, tech, "Metal1", (x1, outer[1], x2, shelf))
            cut_array(cell, tech, "Via1", (x1, outer[1], x2, shelf), rows=PLATE_ROWS)

    # PINS
    pins = []
    ring_box = (outer[0], outer[1], outer[2], inner[1])
    label(cell, tech, "Metal1", ring_box, bulk)
    pins.append(Pin(bulk, "Metal1", tech.box(*ring_box)))
    for net, box in straps.items():
        if net != bulk:
            label(cell, tech, "Metal2", box, net)
            pins.append(Pin(net, "Metal2", tech.box(*box)))
    for net in gate_nets:
        box = joins[net][0]
        label(cell, tech, "Metal3", box, net)
        pins.append(Pin(net, "Metal3", tech.box(*box), "input"))

    # NETLIST
    ports = list(dict.fromkeys(nets[role] for role in ROLES))
    circuit = Circuit(name, ports)
    for owner in ("A", "B"):
        nodes = (nets[f"D{owner}"], nets[f"G{owner}"], source, bulk)
        circuit.add_device(dev, nodes, w=length_text(finger.width * nf), l=length_text(finger.length), ng=nf)
    for _ in range(2 if dummies else 0):
        nodes = (source, source, source, bulk)
        circuit.add_device(dev, nodes, w=length_text(finger.width * dummies), l=length_text(finger.length), ng=dummies)

    info = {"owners": owners, "diffusions": diffusions, "pitch": row.pitch, "spec": spec}
    return Cell(name, layout, circuit, pins, info)
