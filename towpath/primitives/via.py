import klayout.db as db

from towpath.tech import cut_line, cut_rule

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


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


# CUT FILLING
def cut_boxes(box, cut, snap, margin_x=None, margin_y=None, columns=None, rows=None):
    """The cuts that fill box, centred in it, or none where not one fits."""
    x1, y1, x2, y2 = box
    count_x, offset_x = cut_line(x2 - x1, cut, margin_x, columns)
    count_y, offset_y = cut_line(y2 - y1, cut, margin_y, rows)
    if count_x < 1 or count_y < 1:
        return []
    left, bottom = snap(x1 + offset_x), snap(y1 + offset_y)
    step = cut.size + cut.space
    boxes = []
    for i in range(count_x):
        for j in range(count_y):
            x, y = left + i * step, bottom + j * step
            boxes.append((x, y, x + cut.size, y + cut.size))
    return boxes


def cut_array(cell, tech, cut, box, margin_x=None, margin_y=None, columns=None, rows=None):
    """As many cuts as fit in box, keeping the cut's margin on every side."""
    boxes = cut_boxes(box, cut_rule(tech, cut), tech.snap, margin_x, margin_y, columns, rows)
    if not boxes:
        raise ValueError(f"{cut} does not fit in {box}")
    for cut_box in boxes:
        rect(cell, tech, cut, cut_box)
    return len(boxes)


def via_stack(cell, tech, box, bottom, top):
    """Metal on every level from bottom to top over box, joined by cut arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise ValueError(f"a via stack goes up, not from {bottom} to {top}")
    for level in range(low, high + 1):
        rect(cell, tech, METALS[level], box)
    for level in range(low, high):
        cut_array(cell, tech, CUTS[level], box)
