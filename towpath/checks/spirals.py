import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from towpath.cell import read_gds
from towpath.spice.numbers import spice_number
from towpath.tech import TechError, load_tech

EXTRACTED = "_extracted"  # suffix of the netlist that sign-off simulates beside the cell's own
TOLERANCE = 0.01  # um, on every traced distance held to the netlist or to another flat
SLIVER = 0.02  # um, thinner differences from the ideal rings are taken as rounding

# A slanted flat of ring k may sit up to about 7k nm further out than the straight flats, because
# towpath rounds every corner offset up to the 5 nm grid and the rounding adds up ring by ring.
DRIFT = 0.1  # um
TAN = math.tan(math.pi / 8)
SIDES = ("right", "top right", "top", "top left", "left", "bottom left", "bottom", "bottom right")
LINES = 8  # sample lines on each side of the middle of a flat


class SpiralCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Trace:
    """The conductor inside one IND outline, in um: each ring as the distances of its inner and outer
    flats from the centre, innermost first, and whatever keeps it from being the inductor2 form."""

    bbox: tuple
    rings: tuple = ()  # on the straight flats
    slants: tuple = ()  # on the 45 degree flats
    problems: tuple = ()

    @property
    def d(self):
        return 2 * self.rings[0][0]

    def summary(self):
        if self.problems or not self.rings:
            return "no rings traced"
        widths = [outer - inner for inner, outer in self.rings]
        text = f"{len(self.rings)} concentric ring{'s' if len(self.rings) > 1 else ''}, w {_span(widths)}"
        if len(self.rings) > 1:
            text += f", pitch {_span(_pitches(self.rings))}"
        return text + f", opening {self.d:g} um"


@dataclass(frozen=True)
class Instance:
    name: str
    nr_r: int
    w: float
    s: float
    d: float

    def summary(self):
        return f"nr_r {self.nr_r} w {self.w:g} s {self.s:g} d {self.d:g}"


@dataclass(frozen=True)
class Result:
    cell: str
    instance: str
    trace: Trace | None
    expected: Instance | None
    problems: tuple = ()

    @property
    def passed(self):
        return not self.problems

    def line(self):
        where = ""
        if self.trace is not None:
            x1, y1, x2, y2 = self.trace.bbox
            where = f" in the IND outline ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) um"
        if self.passed:
            return f"{self.cell} {self.instance}: {self.trace.summary()}{where}, as {self.expected.summary()}, pass"
        return f"{self.cell} {self.instance}{where}: {'; '.join(self.problems)}, fail"


def _span(values):
    low, high = min(values), max(values)
    return f"{low:g}" if high - low <= TOLERANCE else f"{low:g} to {high:g}"


def _pitches(rings):
    return [outer[0] - inner[0] for inner, outer in zip(rings, rings[1:])]


# LAYOUT
def _read_layout(gds_path):
    return read_gds(gds_path, SpiralCheckError)


def _top_cell(layout, gds_path, topcell):
    if topcell is not None:
        cell = layout.cell(topcell)
        if cell is None:
            raise SpiralCheckError(f"{gds_path} has no cell {topcell}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise SpiralCheckError(f"{gds_path} has {len(tops)} top cells ({names}), so name the one to check")
    return tops[0]


def _flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# RING GEOMETRY
def _normal(k):
    angle = k * math.pi / 4
    return math.cos(angle), math.sin(angle)


def _point(centre, k, t, o):
    """The point t out from the centre along the normal of side k and o along its flat."""
    (ux, uy), (cx, cy) = _normal(k), centre
    return cx + t * ux - o * uy, cy + t * uy + o * ux


def _along(point, centre, k):
    """The distances of a point in um out from the centre along the normal of side k and along its flat."""
    (ux, uy), x, y = _normal(k), point[0] - centre[0], point[1] - centre[1]
    return x * ux + y * uy, -x * uy + y * ux


def _octagon(centre, straight, slant, dbu):
    """The octagon whose straight flats lie `straight` and whose 45 degree flats lie `slant` from the centre."""
    points = []
    for k in range(8):
        (a, b), (c, e) = _normal(k), _normal(k + 1)
        r1, r2 = (straight, slant) if k % 2 == 0 else (slant, straight)
        determinant = a * e - b * c
        points.append(db.DPoint(centre[0] + (r1 * e - r2 * b) / determinant,
                                centre[1] + (a * r2 - c * r1) / determinant))
    return db.Region(db.DPolygon(points).to_itype(dbu))


def _ring(centre, ring, slant, dbu):
    return _octagon(centre, ring[1], slant[1], dbu) - _octagon(centre, ring[0], slant[0], dbu)


def _patch(centre, k, t1, t2, o1, o2, dbu):
    """The part of side k from t1 to t2 out from the centre and from o1 to o2 along the flat."""
    corners = [_point(centre, k, t, o) for t, o in ((t1, o1), (t2, o1), (t2, o2), (t1, o2))]
    return db.Region(db.DPolygon([db.DPoint(x, y) for x, y in corners]).to_itype(dbu))


def _opened(region, dbu):
    step = max(1, round(SLIVER / 2 / dbu))
    return region.sized(-step).sized(step).merged()


def _where(region, dbu):
    middle = region.bbox().to_dtype(dbu).center()
    return f"({middle.x:.3f}, {middle.y:.3f}) um"


# CENTRE AND FLATS
def _centre(metal_box, outline_box):
    """The centre of the turns and the side on which TopMetal2 leads reach the IND outline, or a problem.
    The outer ring's flats bound the metal on the other three sides."""
    reached = [k for k, room in ((0, outline_box.right - metal_box.right), (2, outline_box.top - metal_box.top),
                                 (4, metal_box.left - outline_box.left), (6, metal_box.bottom - outline_box.bottom))
               if room <= TOLERANCE]
    if len(reached) != 1:
        sides = ", ".join(SIDES[k] for k in reached) or "no side"
        return None, None, f"TopMetal2 reaches the IND outline on {sides}, not on the one side of the leads"
    lead = reached[0]
    middle = metal_box.center()
    if lead in (2, 6):
        half = metal_box.width() / 2
        return (middle.x, metal_box.bottom + half if lead == 2 else metal_box.top - half), lead, ""
    half = metal_box.height() / 2
    return (metal_box.left + half if lead == 0 else metal_box.right - half, middle.y), lead, ""


def _edges(metal, dbu):
    return [(edge.p1.x * dbu, edge.p1.y * dbu, edge.p2.x * dbu, edge.p2.y * dbu)
            for polygon in metal.each() for edge in polygon.each_edge()]


def _profile(edges, centre, k, offset):
    """The stretches of metal along the normal of side k, `offset` along its flat from the middle."""
    origin = _point(centre, k, 0.0, offset)
    hits = []
    for x1, y1, x2, y2 in edges:
        t1, q1 = _along((x1, y1), origin, k)
        t2, q2 = _along((x2, y2), origin, k)
        if (q1 > 0) != (q2 > 0):
            hits.append(t1 + (t2 - t1) * q1 / (q1 - q2))
    hits.sort()
    return [(start, end) for start, end in zip(hits[0::2], hits[1::2]) if end > 0]


def _same(first, second, tolerance=TOLERANCE):
    return len(first) == len(second) and all(
        abs(a - c) <= tolerance and abs(b - e) <= tolerance for (a, b), (c, e) in zip(first, second))


def _flats(metal, centre, lead, dbu):
    """The rings on the straight and on the 45 degree flats, or a problem.

    They are read on the four flats that neither crossovers nor leads touch: the two straight flats
    across the axis of the leads and the two 45 degree flats away from the leads. Each of these is read
    on 2 LINES + 1 lines square to it, which must all see the same tracks."""
    edges = _edges(metal, dbu)
    middles = [_profile(edges, centre, k, 0.0) for k in range(8)]
    if any(profile and profile[0][0] <= 0 for profile in middles):
        return None, None, "TopMetal2 covers the centre of the turns"
    starts = [profile[0][0] for profile in middles if profile]
    if not starts:
        return None, None, "no TopMetal2 on the flats around the centre"
    reach = 0.9 * min(starts) * TAN

    sides = [(lead + k) % 8 for k in (2, 6, 3, 5)]
    profiles, seen = [], []
    for k in sides:
        lines = [_profile(edges, centre, k, reach * j / LINES) for j in range(-LINES, LINES + 1)]
        steady = all(_same(lines[LINES], line) for line in lines)
        profiles.append(lines[LINES] if steady else None)
        if not steady:
            seen.append(f"{SIDES[k]} uneven")
        elif lines[LINES]:
            seen.append(f"{SIDES[k]} {len(lines[LINES])} from {lines[LINES][0][0]:g} um")
        else:
            seen.append(f"{SIDES[k]} none")
    straight, slanted = profiles[:2], profiles[2:]
    if (None in profiles or not straight[0] or not _same(*straight) or not _same(*slanted)
            or not _same(straight[0], slanted[0], DRIFT)):
        return None, None, f"the flats are not concentric rings (tracks out from the centre: {', '.join(seen)})"
    return tuple(straight[0]), tuple(slanted[0]), ""


# CROSSOVERS AND LEADS
def _gaps(metal, centre, lead, rings, slants, dbu):
    """Every gap of every ring as (ring, side, start, end along the flat), or a problem. A gap must
    cross the axis of the leads."""
    found = []
    for i, (ring, slant) in enumerate(zip(rings, slants)):
        for polygon in _opened(_ring(centre, ring, slant, dbu) - metal, dbu).each():
            places = [_along((point.x * dbu, point.y * dbu), centre, lead) for point in polygon.each_point_hull()]
            start, end = min(o for _, o in places), max(o for _, o in places)
            if start > TOLERANCE or end < -TOLERANCE:
                return None, f"ring {i + 1} is cut near {_where(db.Region(polygon), dbu)}, off the axis of the leads"
            side = lead if sum(t for t, _ in places) > 0 else (lead + 4) % 8
            if side != lead:
                start, end = -end, -start
            found.append((i, side, start, end))
    return found, ""


def _pair(gaps, rings, lead):
    """The crossovers as (ring, side, start, end), each joining a ring to the next one out, or a problem.
    The outer ring's one other gap must face the leads."""
    last = len(rings) - 1
    crossovers, leads = [], []
    for k in sorted({side for _, side, _, _ in gaps}):
        cuts = {}
        for i, side, start, end in gaps:
            if side != k:
                continue
            if i in cuts:
                return None, f"ring {i + 1} is cut twice on the {SIDES[k]} flat"
            cuts[i] = (start, end)
        waiting = sorted(cuts)
        while waiting:
            i = waiting.pop(0)
            (start, end), following = cuts[i], cuts.get(i + 1)
            if following and following[0] <= end and start <= following[1]:
                waiting.remove(i + 1)
                crossovers.append((i, k, min(start, following[0]), max(end, following[1])))
            elif i == last:
                leads.append(k)
            else:
                return None, f"ring {i + 1} is open on the {SIDES[k]} flat, with no crossover to ring {i + 2}"

    for i in range(last):
        count = sum(ring == i for ring, _, _, _ in crossovers)
        if count != 1:
            return None, f"rings {i + 1} and {i + 2} cross {count} times, not once"
    if not leads:
        return None, f"the outer ring has no gap for its leads on the {SIDES[lead]} flat"
    if leads != [lead]:
        sides = " and ".join(SIDES[k] for k in leads)
        return None, f"the outer ring is open for leads on the {sides} side, not on the {SIDES[lead]} side alone"
    return crossovers, ""


def _bridges(metal, underpass, inside, centre, lead, rings, slants, crossovers, dbu):
    """Where TopMetal2 may leave the rings, or a problem. Every crossover must join its two rings on
    TopMetal2 and on TopMetal1 across the space between them, and every piece of TopMetal2 outside the
    outer ring on the side of the leads must run out of the IND outline."""
    allowed = db.Region()
    for i, k, start, end in crossovers:
        space = _patch(centre, k, rings[i][1], rings[i + 1][0], start - TOLERANCE, end + TOLERANCE, dbu)
        for layer, name in ((metal, "TopMetal2"), (underpass, "TopMetal1")):
            if _opened(layer & space, dbu).is_empty():
                return None, f"the crossover of rings {i + 1} and {i + 2} on the {SIDES[k]} flat has no {name} across"
        allowed += space

    box = inside.bbox().to_dtype(dbu)
    size = box.width() + box.height()
    half = _patch(centre, lead, 0.0, size, -size, size, dbu) & inside
    leads = half - _octagon(centre, rings[-1][1], slants[-1][1], dbu)
    rim = inside - inside.sized(-max(1, round(TOLERANCE / dbu)))
    for polygon in _opened(metal & leads, dbu).each():
        if (db.Region(polygon) & rim).is_empty():
            return None, f"TopMetal2 outside the outer ring near {_where(db.Region(polygon), dbu)} is no lead"
    return allowed + leads, ""


def _nets(metal, underpass, vias):
    """The number of separate conductors that the TopMetal2 shapes form through TopVia2 and TopMetal1."""
    pieces = [db.Region(polygon) for polygon in metal.each()]
    lower = [db.Region(polygon) for polygon in underpass.each()]
    parent = list(range(len(pieces) + len(lower)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, piece in enumerate(pieces):
        cuts = vias & piece
        if cuts.is_empty():
            continue
        for j, other in enumerate(lower):
            if not (cuts & other).is_empty():
                parent[root(len(pieces) + j)] = root(i)
    return len({root(i) for i in range(len(pieces))})


def _trace(outline, tm2, tm1, vias, dbu):
    box = outline.bbox().to_dtype(dbu)
    bbox = (box.left, box.bottom, box.right, box.top)
    inside = db.Region(outline)
    metal = (tm2 & inside).merged()
    underpass = (tm1 & inside).merged()
    if metal.is_empty():
        return Trace(bbox, problems=("no TopMetal2 inside",))

    centre, lead, problem = _centre(metal.bbox().to_dtype(dbu), box)
    if problem:
        return Trace(bbox, problems=(problem,))
    rings, slants, problem = _flats(metal, centre, lead, dbu)
    if problem:
        return Trace(bbox, problems=(problem,))

    gaps, problem = _gaps(metal, centre, lead, rings, slants, dbu)
    if not problem:
        crossovers, problem = _pair(gaps, rings, lead)
    if not problem:
        allowed, problem = _bridges(metal, underpass, inside, centre, lead, rings, slants, crossovers, dbu)
    if not problem:
        band = db.Region()
        for ring, slant in zip(rings, slants):
            band += _ring(centre, ring, slant, dbu)
        stray = _opened(metal - band - allowed, dbu)
        if not stray.is_empty():
            problem = f"TopMetal2 off the rings, crossovers and leads near {_where(stray, dbu)}"
    if not problem:
        count = _nets(metal, underpass, vias & inside)
        if count != 1:
            problem = f"the rings form {count} separate conductors through TopVia2, not one"
    return Trace(bbox, rings, slants, (problem,) if problem else ())


def trace_spirals(gds_path, topcell=None, kit="ihp-sg13g2"):
    """Every IND outline of the flattened layout with the rings traced in it, left to right."""
    tech = load_tech(kit)
    layout = _read_layout(gds_path)
    cell = _top_cell(layout, gds_path, topcell)
    tm2, tm1, vias = (_flat(layout, cell, tech.layer(name)).merged() for name in ("TopMetal2", "TopMetal1", "TopVia2"))
    outlines = _flat(layout, cell, tech.layer("IND")).merged()
    traces = [_trace(outline, tm2, tm1, vias, layout.dbu) for outline in outlines.each()]
    return sorted(traces, key=lambda trace: (trace.bbox[0], trace.bbox[1]))


# NETLIST
def _logical_lines(text):
    """SPICE lines with their first line number, continuations joined and comments dropped."""
    lines, control = [], False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        if control:
            control = not lowered.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def _turns(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or not value.is_integer() or value < 1:
        raise SpiralCheckError(f"{where} has nr_r={text}, which is not a whole number of turns from 1 up")
    return int(value)


def _length(text, key, where):
    try:
        value = spice_number(text, unit="m", exponent=-6)
    except ValueError:
        value = math.nan
    if not value > 0:
        raise SpiralCheckError(f"{where} has {key}={text}, which is not a length such as 8u")
    return value


def netlist_spirals(spice_path):
    """Every inductor2 instance of a netlist, with its nr_r and its w, s and d in um."""
    path = Path(spice_path)
    if not path.is_file():
        raise SpiralCheckError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiralCheckError(f"{path} can't be read: {error}") from error

    found = []
    for number, line in _logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words if "=" not in word]
        if nodes[-1].lower() != "inductor2":
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        where = f"{path.name} line {number} ({words[0]})"
        for key in ("nr_r", "w", "s", "d"):
            if key not in params:
                raise SpiralCheckError(f"{where} is an inductor2 without {key}")
        lengths = {key: _length(params[key], key, where) for key in ("w", "s", "d")}
        found.append(Instance(words[0], _turns(params["nr_r"], where), **lengths))
    return found


# COMPARISON
def differences(trace, instance):
    """How the traced rings depart from an inductor2 instance, beyond TOLERANCE."""
    found = list(trace.problems)
    if not trace.rings:
        return found
    if len(trace.rings) != instance.nr_r:
        found.append(f"{len(trace.rings)} rings traced against nr_r {instance.nr_r}")
    if abs(trace.d - instance.d) > TOLERANCE:
        found.append(f"opening {trace.d:g} um against d {instance.d:g} um")
    widths = [outer - inner for inner, outer in trace.rings]
    if any(abs(width - instance.w) > TOLERANCE for width in widths):
        found.append(f"rings {_span(widths)} um wide against w {instance.w:g} um")
    pitches = _pitches(trace.rings)
    if any(abs(pitch - instance.w - instance.s) > TOLERANCE for pitch in pitches):
        found.append(f"pitch {_span(pitches)} um against w + s {instance.w + instance.s:g} um")
    return found


def _matching(agree, size):
    """A pairing of drawn spirals to instances in which as many pairs as possible agree."""
    owner = [None] * size

    def claim(i, seen):
        for j in range(size):
            if agree[i][j] and j not in seen:
                seen.add(j)
                if owner[j] is None or claim(owner[j], seen):
                    owner[j] = i
                    return True
        return False

    for i in range(size):
        claim(i, set())
    return owner


def check(gds_path, spice_path, topcell=None, kit="ihp-sg13g2"):
    """Each traced spiral of the layout against its inductor2 instance in the netlist."""
    traces = trace_spirals(gds_path, topcell, kit)
    instances = netlist_spirals(spice_path)
    cell = Path(spice_path).stem
    if len(traces) != len(instances):
        problem = f"{len(traces)} IND outlines in {Path(gds_path).name} against {len(instances)} inductor2 instances"
        return [Result(cell, "*", None, None, (problem,))]

    # The netlist holds no positions, so every spiral is paired with an instance that it agrees with
    # wherever such a pairing exists, whatever the order on either side.
    size = len(traces)
    agree = [[not differences(trace, instance) for instance in instances] for trace in traces]
    owner = _matching(agree, size)
    results = [Result(cell, instance.name, traces[owner[j]], instance)
               for j, instance in enumerate(instances) if owner[j] is not None]
    left = [i for i in range(size) if i not in owner]
    unpaired = [j for j in range(size) if owner[j] is None]
    if len(left) == 1:
        trace, instance = traces[left[0]], instances[unpaired[0]]
        return results + [Result(cell, instance.name, trace, instance, tuple(differences(trace, instance)))]
    for i in left:
        problems = traces[i].problems or (f"{traces[i].summary()} match no inductor2 instance",)
        results.append(Result(cell, "*", traces[i], None, problems))
    for j in unpaired:
        results.append(Result(cell, instances[j].name, None, instances[j],
                              (f"{instances[j].summary()} matches no drawn spiral",)))
    return results


# FOLDER OF CELLS
def _cells(folder):
    """Cell names with their GDS, their netlist and the extracted netlist beside it, each None if absent."""
    layouts = {path.stem: path for path in folder.glob("*.gds")}
    netlists = {path.stem: path for path in folder.glob("*.spice")}
    extracted = {}
    for stem in list(netlists):
        base = stem[:-len(EXTRACTED)]
        if stem.endswith(EXTRACTED) and (base in layouts or base in netlists):
            extracted[base] = netlists.pop(stem)
    return {name: (layouts.get(name), netlists.get(name), extracted.get(name))
            for name in sorted(set(layouts) | set(netlists) | set(extracted))}


def _failed(name, problem):
    return Result(name, "*", None, None, (problem,))


def _holds_spiral(layout_path, netlist_path, kit):
    """Whether a cell netlists an inductor2 or draws an IND outline, as far as its files can be read."""
    try:
        if netlist_spirals(netlist_path):
            return True
        layout = _read_layout(layout_path)
        cell = _top_cell(layout, layout_path, None)
        return not _flat(layout, cell, load_tech(kit).layer("IND")).is_empty()
    except SpiralCheckError:
        return False


def _check_cell(name, layout, netlist, extracted, kit):
    if layout is None:
        return [_failed(name, f"{(netlist or extracted).name} has no layout {name}.gds")]
    if netlist is None:
        return [_failed(name, f"{layout.name} has no netlist {name}.spice")]
    results = []
    for path in (netlist, extracted):
        if path is None:
            continue
        try:
            results += check(layout, path, kit=kit)
        except SpiralCheckError as error:
            results.append(_failed(path.stem, str(error)))
    if extracted is None and _holds_spiral(layout, netlist, kit):
        results.append(_failed(name, f"{layout.name} holds a spiral, but the netlist that sign-off simulates, "
                                     f"{name}{EXTRACTED}.spice, is missing"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towpath.checks.spirals",
                                     description="trace the TopMetal2 rings of every spiral and hold them to "
                                                 "nr_r, w, s and d of its netlists")
    parser.add_argument("folder", nargs="?", default="build/cells", help="folder of cell GDS and netlists")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--schematic-only", action="append", default=[], metavar="CELL",
                        help="a cell that has a netlist and, by design, no layout yet; it is named and not checked")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        load_tech(args.kit)
        if not folder.is_dir():
            raise SpiralCheckError(f"{folder} is not a folder")
    except (TechError, SpiralCheckError) as error:
        print(f"check-spirals: can't run, {error}", file=sys.stderr)
        return 2

    failed, spirals = [], 0
    cells = _cells(folder)
    for name in args.schematic_only:
        layout, netlist, _ = cells.get(name, (None, None, None))
        if netlist is None or layout is not None:
            print(f"check-spirals: {name} is given as schematic only, but {folder} holds "
                  f"{'no netlist of it' if netlist is None else 'its layout'}", file=sys.stderr)
            return 2
    for name, (layout, netlist, extracted) in cells.items():
        if name in args.schematic_only:
            print(f"{name} *: schematic only, so its spirals are not checked until it is drawn")
            continue
        results = _check_cell(name, layout, netlist, extracted, args.kit)
        for result in results:
            print(result.line())
        spirals += sum(result.trace is not None for result in results)
        if not all(result.passed for result in results):
            failed.append(name)

    if failed:
        print(f"check-spirals: fail {' '.join(failed)}")
        return 1
    if not spirals:
        print(f"{folder} holds no spiral")
        print("check-spirals: fail")
        return 1
    print("check-spirals: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
