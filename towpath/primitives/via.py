import math

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
CUT_RULES = {  # size, space, metal margin kept on every side
    "Cont": (0.16, 0.18, 0.07),
    "Via1": (0.19, 0.22, 0.05),
    "Via2": (0.19, 0.22, 0.05),
    "Via3": (0.19, 0.22, 0.05),
    "Via4": (0.19, 0.22, 0.05),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.9, 1.06, 0.5),
}


def rect(cell, tech, name, box, purpose="drawing"):
    layout = cell.layout()
    index = layout.layer(*tech.layer(name, purpose))
    x1, y1, x2, y2 = (tech.snap(value) for value in box)
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"empty {name} box {box}")
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def label(cell, tech, metal, box, text):
    """A port: the metal's pin shape and its text, at the box centre."""
    rect(cell, tech, metal, box, "pin")
    x = tech.snap((box[0] + box[2]) / 2)
    y = tech.snap((box[1] + box[3]) / 2)
    for purpose in ("pin", "text"):
        index = cell.layout().layer(*tech.layer(metal, purpose))
        cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)))


def cut_array(cell, tech, cut, box, margin_x=None, margin_y=None):
    """As many cuts as fit in box, keeping the cut's margin on every side."""
    size, space, margin = CUT_RULES[cut]
    margin_x = margin if margin_x is None else margin_x
    margin_y = margin if margin_y is None else margin_y
    x1, y1, x2, y2 = box
    columns = math.floor((x2 - x1 - 2 * margin_x + space) / (size + space) + 1e-9)
    rows = math.floor((y2 - y1 - 2 * margin_y + space) / (size + space) + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"{cut} does not fit in {box}")
    left = x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2
    bottom = y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2
    left, bottom = tech.snap(left), tech.snap(bottom)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cell, tech, cut, (x, y, x + size, y + size))
    return columns * rows


def via_stack(cell, tech, box, bottom, top):
    """Metal on every level from bottom to top over box, joined by cut arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise ValueError(f"a via stack goes up, not from {bottom} to {top}")
    for level in range(low, high + 1):
        rect(cell, tech, METALS[level], box)
    for level in range(low, high):
        cut_array(cell, tech, CUTS[level], box)
