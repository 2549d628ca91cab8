import math
from dataclasses import dataclass

import klayout.db as db

from towpath.cell import Cell, Pin, new_layout
from towpath.netlist import check_name, length_text
from towpath.primitives.mos import BUS, BUS_GAP, DEVICES, check_finger, column_span, finger_limits, finger_row, strap
from towpath.primitives.mos import pitch as gate_pitch
from towpath.primitives.resistor import check_resistor, resistor
from towpath.primitives.ring import IMPLANT_MARGIN, WIDTH as TAP_WIDTH, guard_ring
from towpath.primitives.via import cut_boxes, label, rect, via_stack
from towpath.sizing.decoupling import DAMPED_NET, DecapSizes, decap_circuit
from towpath.tech import Cut, Limit, cut_rule, load_tech, to_count

GATE = "G"  # the gate buses of one device cell
RING_GAP = 0.60  # from the rows to a tap or to the ring, as around the pair
COLUMN_GAP = 1.20
CHANNEL_GAP = 0.60  # from the rows and the ring to the damping group
STRIPE = 3.00  # Metal3 down a column, VSS and gate in turn
STRIPE_GAP = 2.00
RAIL = 2.00  # Metal4 across the array, VSS and gate in turn
RAIL_GAP = 0.50
SPLIT_GAP = 0.50  # between the VDD and the damped part of a Metal4 rail
WIDE_GAP = 0.30  # Mn.e asks 0.24 beside metal wider than 0.39
PLATE_OVERHANG = 0.80  # Metal2 and Metal3 beyond the outer edge of a damping bar
BAR_WIDEN = 0.50  # Metal1 added on the outer edge of a damping bar
PLATE_GAP = 0.60
LATCHUP_MARGIN = 1.00  # kept under LU.b from the farthest gate to a tap
# Magic's extraction merges vias closer than 0.23 um into one contact and feeds it at a single point, which
# leaves a long bus or bar to carry the current along its length. Vias of the decoupling stand 0.30 um apart,
# so that the extracted network feeds each of them, and 0.30 um also meets the wider space that V1.b1 to
# V3.b1 ask in large arrays.
SPREAD = 0.30


@dataclass(frozen=True)
class Band:
    column: int
    net: str
    rows: int
    y: float  # active bottom of the first row

    def extent(self, pitch, width):
        """The lowest and highest y of the band's outer gate buses."""
        bottom = self.y - BUS_GAP - BUS
        return bottom, self.y + (self.rows - 1) * pitch + width + BUS_GAP + BUS


def _length(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} {value!r} is not a finite length in um")
    return length_text(value)


def _count(value, what, least):
    count = to_count(value, what)
    if count < least:
        raise ValueError(f"{what} {count} is under {least}")
    return count


def check_decap(tech, sizes):
    """The finger and the rsil group of the sizing's decoupling, or a ValueError before anything is drawn."""
    if not isinstance(sizes, DecapSizes):
        raise ValueError(f"{sizes!r} is not the sizing's DecapSizes")
    if not isinstance(sizes.dev, str) or DEVICES.get(sizes.dev) != "n":
        raise ValueError(f"device {sizes.dev!r}: the drawn decoupling holds nmos capacitors, "
                         f"{', '.join(dev for dev, kind in DEVICES.items() if kind == 'n')}")
    finger = check_finger(tech, sizes.dev, _length(sizes.finger_um, "finger width"),
                          _length(sizes.length_um, "gate length"))
    _, _, gates = finger_limits(tech, sizes.dev)
    Limit("ng", 1, gates, "gates", f"the kit's range for one {sizes.dev}").check(to_count(sizes.fingers, "ng"))
    _count(sizes.undamped, "undamped devices", 1)
    _count(sizes.damped, "damped devices", 1)
    rsil = check_resistor(tech, "rsil", _length(sizes.rsil_width_um, "rsil width"),
                          _length(sizes.rsil_length_um, "rsil length"), sizes.rsil_bodies)
    return finger, rsil


def band_rows(tech, finger):
    """The most rows in one band between two taps, so that every gate stays inside LU.b of a tap."""
    pitch = row_pitch(finger)
    reach = 2 * (tech.rule("LU_b") - LATCHUP_MARGIN - RING_GAP - BUS_GAP - BUS) - finger.width
    return max(1, math.floor(reach / pitch + 1e-9) + 1)


def row_pitch(finger):
    """Rows stand so that the top bus of one lies on the bottom bus of the next."""
    return round(finger.width + 2 * BUS_GAP + BUS, 6)


def split(count, most):
    """count rows in the fewest bands of at most `most`, the larger bands first."""
    bands = math.ceil(count / most)
    return [count // bands + (1 if k < count % bands else 0) for k in range(bands)]


def stack(column, nets, pitch, width, most):
    """The bands of one column from y = 0 up, a new band at each change of gate net."""
    runs = []
    for net in nets:
        if runs and runs[-1][0] == net:
            runs[-1][1] += 1
        else:
            runs.append([net, 1])
    bands, bottom = [], 0.0
    for net, count in runs:
        for rows in split(count, most):
            band = Band(column, net, rows, round(bottom + BUS_GAP + BUS, 6))
            bands.append(band)
            bottom = round(band.extent(pitch, width)[1] + 2 * RING_GAP + TAP_WIDTH, 6)
    return bands


def column_left(columns, row_width, channel):
    """The x of each column's rows. The channel of the damping group follows the first column."""
    return [0.0] + [row_width + channel + k * (row_width + COLUMN_GAP) for k in range(columns - 1)]


def ring_inside(left, tops, row_width, channel):
    """The inner edge of the ring around the columns and the channel."""
    right = max(left[-1] + row_width + RING_GAP, row_width + channel)
    return (-RING_GAP, -RING_GAP, right, max(tops) + RING_GAP)


def squarest(footprints):
    """The key of the (width, height) nearest to a square, then the smaller area, then the smaller key."""
    if not footprints:
        raise ValueError("no footprint to choose from")
    return min(footprints, key=lambda key: (max(footprints[key]) / min(footprints[key]),
                                            footprints[key][0] * footprints[key][1], key))


def arrange(sizes, pitch, width, most, row_width, channel):
    """Bands of every column for the count of columns whose footprint is nearest to a square. The undamped
    devices fill the bottom of the first column, beside the damping group."""
    nets = ["VDD"] * sizes.undamped + [DAMPED_NET] * sizes.damped
    layouts, footprints = {}, {}
    for columns in range(1, len(nets) + 1):
        per = math.ceil(len(nets) / columns)
        if per < sizes.undamped:
            break
        bands = [band for c in range(columns) for band in stack(c, nets[c * per:(c + 1) * per], pitch, width, most)]
        if len({band.column for band in bands}) < columns:
            continue
        tops = [max(band.extent(pitch, width)[1] for band in bands if band.column == c) for c in range(columns)]
        inner = ring_inside(column_left(columns, row_width, channel), tops, row_width, channel)
        layouts[columns] = bands
        footprints[columns] = (inner[2] - inner[0] + 2 * TAP_WIDTH, inner[3] - inner[1] + 2 * TAP_WIDTH)
    columns = squarest(footprints)
    return columns, layouts[columns]


def stripes(low, high, width, gap):
    """The x ranges of as many stripes as fit from low to high, centred."""
    count = math.floor((high - low + gap) / (width + gap) + 1e-9)
    start = (low + high - count * width - (count - 1) * gap) / 2
    return [(start + k * (width + gap), start + k * (width + gap) + width) for k in range(count)]


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[2] > box[0] and box[3] > box[1] else None


def join(cell, tech, cut, a, b):
    """Cuts where boxes a and b overlap; the count placed."""
    box = overlap(a, b)
    if box is None:
        return 0
    rule = cut_rule(tech, cut)
    if min(box[2] - box[0], box[3] - box[1]) < rule.size + 2 * rule.margin:
        return 0
    return spread(cell, tech, cut, box)


def spread(cell, tech, cut, box, margin_x=None, margin_y=None):
    """The cuts that fill box, SPREAD apart; the count placed."""
    rule = cut_rule(tech, cut)
    boxes = cut_boxes(box, Cut(rule.size, SPREAD, rule.margin), tech.snap, margin_x, margin_y)
    if not boxes:
        raise ValueError(f"{cut} does not fit in {box}")
    for cut_box in boxes:
        rect(cell, tech, cut, cut_box)
    return len(boxes)


def tap(cell, tech, box, contacts=True):
    """A strip of substrate tap, its Metal1 and its pSD."""
    rect(cell, tech, "Activ", box)
    rect(cell, tech, "Metal1", box)
    margin = IMPLANT_MARGIN
    rect(cell, tech, "pSD", (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin))
    if contacts:
        for cut in cut_boxes(box, cut_rule(tech, "Cont"), tech.snap, rows=1, margin_y=0):
            rect(cell, tech, "Cont", cut)


# CELLS BELOW THE TOP
def device_cell(layout, tech, name, finger, fingers):
    """One MOS capacitor: a row of gates contacted at both ends, a VSS strap over its diffusions and a Metal2
    strap over each gate bus."""
    cell = layout.create_cell(name)
    diffusions = ["VSS"] * (fingers + 1)
    row = finger_row(cell, tech, finger, [{"top": (GATE, 0), "bottom": (GATE, 0)}] * fingers, diffusions)
    low, high = column_span(tech, finger.width)
    vss = strap(cell, tech, row, "VSS", diffusions, low, high)
    buses = [row.bus(side, 0, GATE) for side in ("bottom", "top")]
    for bus in buses:
        rect(cell, tech, "Metal2", bus)
        spread(cell, tech, "Via1", bus)
    return cell, vss, buses


def damping_cell(layout, tech, name, group):
    """The rsil group as the resistor generator draws it, with a Metal2 and Metal3 plate over each bar."""
    inner = layout.create_cell(group.name)
    inner.copy_tree(group.top)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))

    plus, minus = group.pin("PLUS").box, group.pin("MINUS").box
    middle = (plus.top + minus.bottom) / 2
    plates = {
        "VDD": (plus.left, plus.bottom - PLATE_OVERHANG, plus.right, middle - PLATE_GAP / 2),
        DAMPED_NET: (minus.left, middle + PLATE_GAP / 2, minus.right, minus.top + PLATE_OVERHANG),
    }
    bars = ((plus.left, plus.bottom - BAR_WIDEN, plus.right, plus.top),
            (minus.left, minus.bottom, minus.right, minus.top + BAR_WIDEN))
    for bar, plate in zip(bars, plates.values()):
        rect(cell, tech, "Metal1", bar)
        rect(cell, tech, "Metal2", plate)
        rect(cell, tech, "Metal3", plate)
        spread(cell, tech, "Via1", bar, margin_x=tech.rule("V1_c1"), margin_y=tech.rule("V1_c"))
        spread(cell, tech, "Via2", plate)
    ring = inner.dbbox_per_layer(layout.find_layer(*tech.layer("Activ")))
    return cell, plates, (ring.left, ring.bottom, ring.right, ring.top)


def _moved(trans, box):
    moved = trans * db.DBox(*box)
    return (moved.left, moved.bottom, moved.right, moved.top)


# THE DECOUPLING
def decap(sizes=None, name="decoupling", kit="ihp-sg13g2"):
    """da4's VDD decoupling as the sizing has it: the undamped MOS capacitors across VDD and VSS, the damped
    ones behind the rsil group, all in a p+ ring on VSS, with VDD and VSS labelled on Metal4."""
    if sizes is None:
        from towpath.sizing.amplifier import decap_sizes

        sizes = decap_sizes(kit)
    tech = load_tech(kit)
    finger, rsil = check_decap(tech, sizes)
    name = check_name(name)
    circuit = decap_circuit(sizes, name)

    # FLOORPLAN
    # The damping group stands turned by 270 degrees in a channel right of the first column, its VDD plate
    # toward the undamped devices and its damped plate toward the next column.
    group = resistor("rsil", length_text(rsil.w), length_text(rsil.l), rsil.count, name=f"{name}_rsil", kit=kit)
    turned = db.DTrans(db.DTrans.R270) * group.top.dbbox()
    channel = turned.width() + 2 * CHANNEL_GAP
    contact = cut_rule(tech, "Cont")
    row_width = tech.snap(2 * contact.margin + contact.size + sizes.fingers * gate_pitch(tech, finger.length))
    pitch = row_pitch(finger)
    columns, bands = arrange(sizes, pitch, finger.width, band_rows(tech, finger), row_width, channel)
    left = column_left(columns, row_width, channel)
    tops = [max(band.extent(pitch, finger.width)[1] for band in bands if band.column == c) for c in range(columns)]
    inner = ring_inside(left, tops, row_width, channel)
    if turned.height() > inner[3] - inner[1] - CHANNEL_GAP:
        raise ValueError(f"the rsil group is {turned.height():g} um long, more than the {inner[3] - inner[1]:g} um "
                         "of the rows beside it")

    layout = new_layout(name)
    top = layout.cell(name)
    device, vss_strap, buses = device_cell(layout, tech, f"{name}_device", finger, sizes.fingers)
    damping, plates, damping_ring = damping_cell(layout, tech, f"{name}_damping", group)

    # DEVICES
    for band in bands:
        for k in range(band.rows):
            y = band.y + k * pitch
            top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(left[band.column], y)))

    # RING AND TAPS
    outer = guard_ring(top, tech, inner, "p+")
    taps = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3])]
    for c in range(columns):
        x1 = inner[0] if c == 0 else left[c]
        x2 = inner[2] if 0 < c == columns - 1 else left[c] + row_width
        ours = sorted((band for band in bands if band.column == c), key=lambda band: band.y)
        for band in ours[:-1]:
            y = band.extent(pitch, finger.width)[1] + RING_GAP
            taps.append((x1, y, x2, y + TAP_WIDTH))
            tap(top, tech, taps[-1])
        # A shorter column ends in a tap of its own, which meets the ring when too little room is left for a
        # pSD space between them.
        y = tops[c] + RING_GAP
        if y < inner[3]:
            if inner[3] - y < TAP_WIDTH + RING_GAP:
                tap(top, tech, (x1, y, x2, inner[3]), contacts=False)
            else:
                taps.append((x1, y, x2, y + TAP_WIDTH))
                tap(top, tech, taps[-1])

    # DAMPING GROUP
    place = db.DTrans(db.DTrans.R270, db.DVector(row_width + CHANNEL_GAP - turned.left,
                                                 inner[1] + CHANNEL_GAP - turned.bottom))
    top.insert(db.DCellInstArray(damping.cell_index(), place))
    plates = {net: _moved(place, plate) for net, plate in plates.items()}
    ring = _moved(place, damping_ring)
    rect(top, tech, "Metal1", (ring[0], inner[1] - TAP_WIDTH / 2, ring[2], ring[1] + TAP_WIDTH / 2))
    # The damped plate rises to the top of the ring in Metal3 across the channel, so that every damped rail
    # above the group meets it.
    neck = (plates[DAMPED_NET][0], plates[DAMPED_NET][3], plates[DAMPED_NET][2], plates[DAMPED_NET][3] + PLATE_GAP)
    riser = (row_width + CHANNEL_GAP, neck[3], left[1] - CHANNEL_GAP if columns > 1 else inner[2] - CHANNEL_GAP,
             inner[3])
    rect(top, tech, "Metal3", neck)
    rect(top, tech, "Metal3", riser)

    # METAL3 DOWN THE COLUMNS
    # Gate stripes are cut where the column's gate net changes, VSS stripes run from ring to ring and drop
    # onto every tap they cross.
    bus_left, bus_right = buses[0][0], buses[0][2]
    metal3 = [("VDD", plates["VDD"]), (DAMPED_NET, plates[DAMPED_NET]), (DAMPED_NET, riser)]
    for c in range(columns):
        ours = sorted((band for band in bands if band.column == c), key=lambda band: band.y)
        for k, (x1, x2) in enumerate(stripes(left[c] + bus_left, left[c] + bus_right, STRIPE, STRIPE_GAP)):
            if k % 2 == 0:
                box = rect(top, tech, "Metal3", (x1, outer[1], x2, outer[3]))
                metal3.append(("VSS", box))
                for strip in taps:
                    if overlap(box, strip):
                        via_stack(top, tech, (x1, strip[1], x2, strip[3]), "Metal1", "Metal3")
                for band in ours:
                    for n in range(band.rows):
                        y = band.y + n * pitch
                        join(top, tech, "Via2", box, (left[c] + vss_strap[0], y + vss_strap[1],
                                                      left[c] + vss_strap[2], y + vss_strap[3]))
                continue
            runs = []
            for band in ours:
                low, high = band.extent(pitch, finger.width)
                if runs and runs[-1][0] == band.net:
                    runs[-1][2] = high
                else:
                    runs.append([band.net, low, high, []])
                runs[-1][3].append(band)
            for net, low, high, members in runs:
                box = rect(top, tech, "Metal3", (x1, low, x2, high))
                metal3.append((net, box))
                for band in members:
                    for n in range(band.rows + 1):
                        y = band.y + n * pitch
                        bus = buses[0] if n < band.rows else buses[1]
                        shift = 0 if n < band.rows else -pitch
                        join(top, tech, "Via2", box, (left[c] + bus[0], y + shift + bus[1],
                                                      left[c] + bus[2], y + shift + bus[3]))

    # METAL4 ACROSS THE ARRAY
    # A gate rail carries VDD left of the split, where it lies over the undamped band, and the damped net
    # everywhere else. Beside the damping group the rails give way to a Metal4 plate over each Metal3 plate,
    # which the rails of the same net meet edge to edge.
    vdd_runs = [band.extent(pitch, finger.width) for band in bands if band.net == "VDD"]
    plus, minus = plates["VDD"], plates[DAMPED_NET]
    split_x = (plus[2] + minus[0]) / 2
    rails, y, turn_vss = [("VDD", plus), (DAMPED_NET, minus)], outer[1], True
    while y + RAIL <= outer[3] + 1e-9:
        y1, y2 = y, y + RAIL
        beside = y2 > plus[1] - WIDE_GAP and y1 < plus[3] + WIDE_GAP
        touch = y2 > plus[1] and y1 < plus[3]
        west = "VDD" if any(low <= y + RAIL / 2 <= high for low, high in vdd_runs) else DAMPED_NET
        if turn_vss and beside:
            rails.append(("VSS", (outer[0], y1, plus[0] - RAIL_GAP, y2)))
            rails.append(("VSS", (minus[2] + RAIL_GAP, y1, outer[2], y2)))
        elif turn_vss:
            rails.append(("VSS", (outer[0], y1, outer[2], y2)))
        elif beside:
            rails.append((west, (outer[0], y1, plus[0] - (0 if touch and west == "VDD" else RAIL_GAP), y2)))
            rails.append((DAMPED_NET, (minus[2] + (0 if touch else RAIL_GAP), y1, outer[2], y2)))
        elif west == "VDD":
            rails.append(("VDD", (outer[0], y1, split_x - SPLIT_GAP / 2, y2)))
            rails.append((DAMPED_NET, (split_x + SPLIT_GAP / 2, y1, outer[2], y2)))
        else:
            rails.append((DAMPED_NET, (outer[0], y1, outer[2], y2)))
        turn_vss = not turn_vss
        y += RAIL + RAIL_GAP
    joined = {}
    for net, box in rails:
        rect(top, tech, "Metal4", box)
        for other, below in metal3:
            if other == net:
                joined[below] = joined.get(below, 0) + join(top, tech, "Via3", box, below)
    for net, box in metal3:
        if not joined.get(box):
            raise ValueError(f"a Metal3 piece of {net} at {box} meets no Metal4 of its net")

    # PINS
    # Both pins stand at the damping group, VDD on its Metal4 plate and VSS where the lowest VSS rail that
    # crosses the channel passes it.
    across = [overlap(box, (plus[0], box[1], minus[2], box[3])) for net, box in rails if net == "VSS"]
    vss = next((box for box in across if box), None)
    if vss is None:
        raise ValueError("no VSS rail crosses the channel of the damping group")
    pins = []
    for net, box in (("VDD", plus), ("VSS", vss)):
        label(top, tech, "Metal4", box, net)
        pins.append(Pin(net, "Metal4", tech.box(*box)))

    drawn = top.dbbox()
    info = {"sizes": sizes, "columns": columns, "bands": bands, "size_um": (drawn.width(), drawn.height()),
            "area_um2": drawn.width() * drawn.height()}
    return Cell(name, layout, circuit, pins, info)
