from dataclasses import dataclass, field

from towpath.primitives.via import cut_array, cut_boxes, rect
from towpath.tech import Limit, cut_line, cut_rule, describe

DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

GATE_TO_CONTACT = 0.12  # Cnt.f is 0.11, kept 5 nm clear
COLUMN = 0.21  # Metal1 over a contact row, wide enough for Via1
COLUMN_ENDCAP = 0.05
BUS = 0.30  # Metal1 gate bus and poly head height
BUS_GAP = 0.25  # from the active edge to the first bus, and between buses
HEAD = 0.32  # poly head width around a gate contact


@dataclass(frozen=True)
class Finger:
    width: float
    length: float
    dev: str


@dataclass(frozen=True)
class Bus:
    side: str
    level: int
    net: str
    box: tuple


@dataclass
class Row:
    finger: Finger
    pitch: float
    activ: tuple
    columns: list  # Metal1 box of each diffusion
    gates: list  # poly box of each gate inside the active strip
    buses: list = field(default_factory=list)

    def bus_extent(self):
        """The lowest and highest y that the gate buses reach."""
        bottoms = [bus.box[1] for bus in self.buses] or [self.activ[1]]
        tops = [bus.box[3] for bus in self.buses] or [self.activ[3]]
        return min(bottoms), max(tops)

    def bus(self, side, level, net):
        """The one Metal1 bus of a net at a level."""
        found = [bus.box for bus in self.buses if (bus.side, bus.level, bus.net) == (side, level, net)]
        if len(found) != 1:
            raise ValueError(f"gate net {net} has {len(found)} buses on the {side} at level {level}")
        return found[0]


def pitch(tech, length):
    return round(length + 2 * GATE_TO_CONTACT + cut_rule(tech, "Cont").size, 6)


def least_finger(tech):
    """The narrowest finger that holds a source or drain contact."""
    contact = cut_rule(tech, "Cont")
    return 2 * contact.margin + contact.size


def finger_limits(tech, dev):
    """The kit's range of finger w and l and of gates in one device, read from its MOS PCell values
    (nmos_minW, nmos_maxW, nmos_minL, nmos_maxL and nmos_maxNG in sg13g2_tech.json, pmos_ for pmos).
    The kit's PCell draws each finger at w/ng, so its w range holds for one finger."""
    kind = "nmos" if DEVICES[dev] == "n" else "pmos"
    source = f"the kit's range for {dev}"
    width = Limit("w", tech.length(tech.rule(f"{kind}_minW")), tech.length(tech.rule(f"{kind}_maxW")), "um",
                  f"{source} fingers")
    length = Limit("l", tech.length(tech.rule(f"{kind}_minL")), tech.length(tech.rule(f"{kind}_maxL")), "um", source)
    gates = int(tech.rule(f"{kind}_maxNG"))
    return width, length, gates


def check_device(dev):
    if dev not in DEVICES:
        raise ValueError(f"unknown device {dev!r}, towpath draws {', '.join(DEVICES)}")
    return dev


def check_finger(tech, dev, w, l):
    """The finger (w, l in kit units such as '2u') or a ValueError, before anything is drawn."""
    check_device(dev)
    width_limit, length_limit, _ = finger_limits(tech, dev)
    width = tech.length(w, "w", width_limit)
    length = tech.length(l, "l", length_limit)
    least = least_finger(tech)
    if width < least:
        raise ValueError(f"w {describe(w)} leaves no room for a source or drain contact, which needs {least:g} um")
    return Finger(width, length, dev)


def contact_rows(tech, width):
    """The count of diffusion contacts across a finger and the y of the lowest."""
    count, offset = cut_line(width, cut_rule(tech, "Cont"))
    return count, tech.snap(offset)


def column_span(tech, width):
    """The lowest and highest y of the Metal1 column over a diffusion."""
    contact = cut_rule(tech, "Cont")
    count, first = contact_rows(tech, width)
    return (tech.snap(first - COLUMN_ENDCAP),
            tech.snap(first + count * contact.size + (count - 1) * contact.space + COLUMN_ENDCAP))


def bus_y(finger, side, level):
    """The y range of gate bus `level` above ("top") or below ("bottom") the active strip."""
    start = BUS_GAP + level * (BUS + BUS_GAP)
    if side == "top":
        return finger.width + start, finger.width + start + BUS
    return -start - BUS, -start


def finger_row(cell, tech, finger, gates, diffusions, x0=0.0):
    """One active strip with a gate per entry of `gates`.

    `gates` holds, for each gate, {side: (net, level)} for the sides on which it is
    contacted. `diffusions` holds the net of each diffusion, one more than the gates.
    """
    if len(diffusions) != len(gates) + 1:
        raise ValueError("a row has one diffusion more than it has gates")
    contact = cut_rule(tech, "Cont")
    step = pitch(tech, finger.length)
    w, l = finger.width, finger.length
    right = x0 + 2 * contact.margin + contact.size + len(gates) * step
    activ = rect(cell, tech, "Activ", (x0, 0, right, w))
    if finger.dev == "sg13_lv_pmos":
        margin = tech.rule("pSD_c")
        rect(cell, tech, "pSD", (x0 - margin, -margin, right + margin, w + margin))

    # DIFFUSION CONTACTS
    bottom, top = column_span(tech, w)
    columns = []
    for k in range(len(diffusions)):
        left = x0 + contact.margin + k * step
        for box in cut_boxes((left, 0, left + contact.size, w), contact, tech.snap, margin_x=0):
            rect(cell, tech, "Cont", box)
        middle = left + contact.size / 2
        columns.append(rect(cell, tech, "Metal1", (middle - COLUMN / 2, bottom, middle + COLUMN / 2, top)))

    # GATES AND HEADS
    heads = {}
    poly = []
    for k, sides in enumerate(gates):
        left = x0 + contact.margin + contact.size + GATE_TO_CONTACT + k * step
        middle = left + l / 2
        low, high = -tech.rule("Gat_c"), w + tech.rule("Gat_c")
        for side, (net, level) in sides.items():
            y1, y2 = bus_y(finger, side, level)
            half = max(HEAD, l) / 2
            rect(cell, tech, "GatPoly", (middle - half, y1, middle + half, y2))
            y = (y1 + y2 - contact.size) / 2
            rect(cell, tech, "Cont", (middle - contact.size / 2, y, middle + contact.size / 2, y + contact.size))
            heads.setdefault((side, level), []).append((middle - half, middle + half, net))
            low, high = (y1, high) if side == "bottom" else (low, y2)
        poly.append(rect(cell, tech, "GatPoly", (left, low, left + l, high)))

    # GATE BUSES
    buses = []
    for (side, level), spans in heads.items():
        spans.sort()
        runs = []
        for span in spans:
            if runs and runs[-1][2] == span[2]:
                runs[-1] = (runs[-1][0], span[1], span[2])
            else:
                runs.append(span)
        y1, y2 = bus_y(finger, side, level)
        for x1, x2, net in runs:
            buses.append(Bus(side, level, net, rect(cell, tech, "Metal1", (x1, y1, x2, y2))))
    return Row(finger, step, activ, columns, poly, buses)


def strap(cell, tech, row, net, diffusions, y1, y2, metal="Metal2"):
    """A horizontal strap over the active strip, joined by Via1 to each column of `net`."""
    x1 = row.columns[0][0]
    x2 = row.columns[-1][2]
    box = rect(cell, tech, metal, (x1, y1, x2, y2))
    for column, name in zip(row.columns, diffusions):
        if name == net:
            inside = (column[0], max(y1, column[1]), column[2], min(y2, column[3]))
            cut_array(cell, tech, "Via1", inside, margin_x=tech.rule("V1_c"), margin_y=tech.rule("V1_c1"))
    return box
