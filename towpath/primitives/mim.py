import math
from dataclasses import dataclass

import klayout.db as db

from towpath.cell import Cell, Pin, new_layout
from towpath.netlist import Circuit, check_name, length_text
from towpath.primitives.via import cut_boxes, label, rect
from towpath.sizing.passives import MIM_SIDE_UM
from towpath.tech import Cut, Limit, load_tech, to_count

DEVICE = "cap_rfcmim"
PORTS = ("PLUS", "MINUS", "VSS")  # the order of the kit's cap_rfcmim terminals

FEED_MOST = 5.0  # widest feed that the schematic writer gives
FEED_MARGIN = 1.2  # the model card keeps the feed this much narrower than w

# KIT FORM
# The kit's rfcmim PCell draws these in fixed microns.
BLOCK = 3.0  # PWell block beyond the MIM
RING_INNER = 3.6  # MIM to the ring's inner edge
RING_OUTER = 5.6  # MIM to the ring's outer edge
CONTACT_MARGIN = 0.36  # Activ kept around the ring's contact arrays
MARK = "rfcmim"  # TEXT inside the PWell block, which the kit's DRC deck reads as an RF MIM

BUS = 4.0  # array join, from one ring's inner edge across two abutting sides to the other's


@dataclass(frozen=True)
class Plate:
    w: float  # um, across the feeds (y)
    l: float  # um, along the feeds (x)

    @property
    def feed(self):
        return round(min(FEED_MOST, self.w - FEED_MARGIN), 6)

    def params(self):
        return {"w": length_text(self.w), "l": length_text(self.l), "wfeed": length_text(self.feed)}


def side_limit(what):
    low, high = MIM_SIDE_UM
    return Limit(what, low, high, "um", f"the range of {DEVICE} in the kit's model card")


def check_plate(tech, w, l):
    """The plate (w, l as lengths such as '10u') or a ValueError, before anything is drawn."""
    width = tech.length(w, "w", side_limit("w"))
    length = tech.length(l, "l", side_limit("l"))
    return Plate(width, length)


def check_count(count):
    count = to_count(count, "count")
    if count < 1:
        raise ValueError(f"count {count} is not a count of plates, which starts at 1")
    return count


def _short(value):
    return f"{value:g}".replace(".", "p")


def plate_name(plate):
    return f"mim_w{_short(plate.w)}_l{_short(plate.l)}"


def grid(count):
    """Columns and rows of an array of count plates, as near square as whole rows allow."""
    columns = math.ceil(math.sqrt(count))
    return columns, math.ceil(count / columns)


# ONE PLATE
def draw_plate(cell, tech, plate, x0=0.0, y0=0.0, mirrored=False):
    """One cap_rfcmim with its MIM corner at (x0, y0): the top plate fed on TopMetal1 from the left, the
    bottom plate fed on Metal5 to the right, and a p+ ring opened under the Metal5 feed. A mirrored plate
    has its feeds the other way round. Returns the placed feed ends and ring sides."""
    w, l, feed = plate.w, plate.l, plate.feed

    def place(box):
        x1, y1, x2, y2 = box
        if mirrored:
            x1, x2 = l - x2, l - x1
        return (x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    def draw(name, box, purpose="drawing"):
        return rect(cell, tech, name, place(box), purpose)

    # PLATES AND VIAS
    over, enclosed = tech.rule("Mim_c"), tech.rule("Mim_d")
    mim = draw("MIM", (0, 0, l, w))
    via = Cut(tech.rule("TV1_a"), tech.rule("TV1_b"), enclosed + tech.rule("TV1_d"))
    for box in cut_boxes(mim, via, tech.snap):
        rect(cell, tech, "Vmim", box)
    draw("TopMetal1", (enclosed, enclosed, l - enclosed, w - enclosed))
    draw("Metal5", (-over, -over, l + over, w + over))
    draw("PWell", (-BLOCK, -BLOCK, l + BLOCK, w + BLOCK), "block")

    # FEEDS
    bottom = tech.snap((w - feed) / 2)
    top = bottom + feed
    draw("TopMetal1", (-RING_OUTER, bottom, enclosed, top))
    draw("Metal5", (l + over, bottom, l + RING_OUTER, top))
    ends = {"PLUS": place((-RING_OUTER, bottom, -RING_INNER, top)),
            "MINUS": place((l + RING_INNER, bottom, l + RING_OUTER, top))}

    # RING
    # The ring's Activ and Metal1 stop under the Metal5 feed, as in the kit's form, and its pSD is closed.
    inner, outer = RING_INNER, RING_OUTER
    sides = {
        "bottom": (-outer, -outer, l + outer, -inner),
        "top": (-outer, w + inner, l + outer, w + outer),
        "left": (-outer, -inner, -inner, w + inner),
        "right below": (l + inner, -inner, l + outer, bottom),
        "right above": (l + inner, top, l + outer, w + inner),
    }
    contact = Cut(tech.rule("Cnt_a"), tech.rule("Cnt_b"), CONTACT_MARGIN)
    placed = {}
    for side, box in sides.items():
        placed[side] = draw("Activ", box)
        draw("Metal1", box)
        for cut in cut_boxes(placed[side], contact, tech.snap):
            rect(cell, tech, "Cont", cut)
    margin = tech.rule("pSD_c1")
    inner, outer = inner - margin, outer + margin
    for box in ((-outer, -outer, l + outer, -inner), (-outer, w + inner, l + outer, w + outer),
                (-outer, -inner, -inner, w + inner), (l + inner, -inner, l + outer, w + inner)):
        draw("pSD", box)

    mark = place((l / 2, w + BLOCK / 2, l / 2, w + BLOCK / 2))
    index = cell.layout().layer(*tech.layer("TEXT"))
    cell.shapes(index).insert(db.DText(MARK, db.DTrans(tech.snap(mark[0]), tech.snap(mark[1]))))
    return {"ends": ends, "ring": placed}


def mim_plate(w, l, name=None, kit="ihp-sg13g2"):
    """One cap_rfcmim of plate w by l (lengths such as '10u') in the kit's form, with PLUS on TopMetal1,
    MINUS on Metal5 and VSS on the ring's Metal1. Without a name, the cell is named from w and l."""
    tech = load_tech(kit)
    plate = check_plate(tech, w, l)
    name = check_name(plate_name(plate) if name is None else name)

    layout = new_layout(name)
    cell = layout.cell(name)
    drawn = draw_plate(cell, tech, plate)

    # PINS
    pins = []
    for net, metal, box in (("PLUS", "TopMetal1", drawn["ends"]["PLUS"]), ("MINUS", "Metal5", drawn["ends"]["MINUS"]),
                            ("VSS", "Metal1", drawn["ring"]["bottom"])):
        label(cell, tech, metal, box, net)
        pins.append(Pin(net, metal, tech.box(*box)))

    circuit = Circuit(name, list(PORTS))
    circuit.add_device(DEVICE, PORTS, **plate.params())
    return Cell(name, layout, circuit, pins, {"plate": plate, "count": 1})


# ARRAY
def array_name(plate, count):
    return f"{plate_name(plate)}_x{count}"


def mim_array(w, l, count, name=None, kit="ihp-sg13g2"):
    """count plates of w by l in parallel, in rows and columns, with one PLUS, one MINUS and VSS.

    Every other column is mirrored, so that neighbouring plates face each other with feeds of one net
    and their rings abut. A bus of that net runs up each channel between columns, TopMetal1 for PLUS and
    Metal5 for MINUS. The PLUS buses meet in a TopMetal1 trunk along the top and the MINUS buses in a
    Metal5 trunk along the bottom, and Metal5 straps between the rows make the MINUS buses a mesh.
    Without a name, the cell is named from w, l and count."""
    tech = load_tech(kit)
    plate = check_plate(tech, w, l)
    count = check_count(count)
    name = check_name(array_name(plate, count) if name is None else name)

    layout = new_layout(name)
    cell = layout.cell(name)
    columns, rows = grid(count)
    pitch_x = tech.snap(plate.l + 2 * RING_OUTER)
    pitch_y = tech.snap(plate.w + 2 * RING_OUTER)

    # PLATES
    places = [(k % columns, k // columns) for k in range(count)]
    for column, row in places:
        draw_plate(cell, tech, plate, column * pitch_x, row * pitch_y, mirrored=column % 2 == 1)

    # CHANNELS
    # Channel c runs where column c - 1 meets column c, over both ring sides. An end channel covers one
    # ring side and as much again beyond it. Even channels carry PLUS.
    half = BUS / 2
    left = -RING_OUTER - half
    right = columns * pitch_x - RING_OUTER + half
    bottom = -RING_OUTER - half
    top = rows * pitch_y - RING_OUTER + half
    for c in range(columns + 1):
        middle = c * pitch_x - RING_OUTER
        if c % 2 == 0:
            rect(cell, tech, "TopMetal1", (middle - half, bottom + BUS, middle + half, top))
        else:
            rect(cell, tech, "Metal5", (middle - half, bottom, middle + half, top - BUS))

    # TRUNKS AND STRAPS
    plus = rect(cell, tech, "TopMetal1", (left, top - BUS, right, top))
    minus = rect(cell, tech, "Metal5", (left, bottom, right, bottom + BUS))
    for r in range(1, rows):
        middle = r * pitch_y - RING_OUTER
        rect(cell, tech, "Metal5", (left, middle - half, right, middle + half))

    # PINS
    ring = (-RING_OUTER, -RING_OUTER, plate.l + RING_OUTER, -RING_INNER)
    pins = []
    for net, metal, box in (("PLUS", "TopMetal1", plus), ("MINUS", "Metal5", minus), ("VSS", "Metal1", ring)):
        label(cell, tech, metal, box, net)
        pins.append(Pin(net, metal, tech.box(*box)))

    circuit = Circuit(name, list(PORTS))
    for _ in range(count):
        circuit.add_device(DEVICE, PORTS, **plate.params())
    info = {"plate": plate, "count": count, "columns": columns, "rows": rows, "pitch": (pitch_x, pitch_y)}
    return Cell(name, layout, circuit, pins, info)
