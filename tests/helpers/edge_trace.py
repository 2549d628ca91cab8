import klayout.db as db

from towpath.primitives.spiral import spiral_cell
from towpath.tech import load_tech

ROUTES = ("bottom", "side")


def edge_trace(spiral, route="bottom", name=None, kit="ihp-sg13g2"):
    """A towpath spiral with a TopMetal2 trace of the track width from LB whose centre line runs on the IND
    outline, so that half its width lies inside. On the bottom route the trace leaves the lead at the outline
    and runs east along the bottom flat before it turns out, so that the strip inside joins the lead and the
    deck must misread the spiral. On the side route it leaves the lead end below the outline, turns east and
    runs north up the east flat, so that the strip inside is apart from the spiral's own metal."""
    if route not in ROUTES:
        raise ValueError(f"route must be one of {', '.join(ROUTES)}, not {route}")
    tech = load_tech(kit)
    name = name or f"edge_trace_{route}"
    cell = spiral_cell(spiral, name=name, kit=kit)
    shape = cell.info["geometry"]
    w, half = spiral.w, spiral.w / 2
    box = shape.ind.bbox()
    ind_half = box.top
    corner = max(point.x for point in shape.ind.each_point_hull() if abs(point.y + ind_half) < 1e-6)
    x1, bottom = shape.pins["LB"][0], shape.pins["LB"][1]

    # TRACE
    if route == "bottom":
        turn = tech.snap(corner - w)
        boxes = [db.DBox(x1, -ind_half - half, turn, -ind_half + half),
                 db.DBox(turn - w, bottom, turn, -ind_half + half)]
    else:
        boxes = [db.DBox(x1, bottom - w, box.right + half, bottom),
                 db.DBox(box.right - half, bottom - w, box.right + half, corner)]
    layer = cell.layout.layer(*tech.layer("TopMetal2"))
    for piece in boxes:
        cell.top.shapes(layer).insert(piece)

    cell.info["drawn"] = {"w": spiral.w, "s": spiral.s, "d": spiral.d, "nr_r": spiral.turns}
    cell.info["trace"] = boxes
    cell.info["misread"] = route == "bottom"
    return cell
