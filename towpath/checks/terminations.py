import argparse
import json
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from towpath.cell import read_top
from towpath.checks.spirals import TOLERANCE, SpiralCheckError, trace_spirals
from towpath.sizing.record import RECORD
from towpath.spiral_model import Spiral, closed_inductance, lib_factors, load_stack
from towpath.tech import TechError, load_tech

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/cells"
DIGITS = 3  # um, the 5 nm grid read back
INDUCTANCE_TOLERANCE = 1e-3  # relative, between the drawn spiral's and the sizing's by the same model
TAP_MARGIN = 0.1  # um, the tap cut reaches this far past the port's pin box
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2")
PORT_METALS = {"LINE": "TopMetal2", "OUTER": "TopMetal2", "VSS": "Metal1"}


class TerminationCheckError(RuntimeError):
    pass


# READING THE GDS
def read_layout(path):
    return read_top(path, TerminationCheckError, "make cells draws it")


def _flat(layout, top, tech, name, purpose="drawing"):
    index = layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _um(layout, value):
    return round(value * layout.dbu, DIGITS)


def _top_labels(layout, top, tech, metal):
    """{text: [(point, pin box or None)]} of the top cell's own labels on a metal."""
    found = {}
    texts, pins = (layout.find_layer(*tech.layer(metal, purpose)) for purpose in ("text", "pin"))
    boxes = [shape.box for shape in top.shapes(pins).each() if shape.is_box()] if pins is not None else []
    if texts is None:
        return found
    for shape in top.shapes(texts).each():
        if shape.is_text():
            disp = shape.text.trans.disp
            point = db.Point(disp.x, disp.y)
            box = next((box for box in boxes if box.contains(point)), None)
            found.setdefault(shape.text.string, []).append((point, box))
    return found


class Conductors:
    """The nets of the metal stack through its vias, with every IND outline cut out as the kit's deck cuts
    out the inductor core, and with an optional region cut out of every layer."""

    def __init__(self, layout, top, tech, cut=None):
        core = _flat(layout, top, tech, "IND").merged()
        removed = core + (cut or db.Region())
        self.layers = [(_flat(layout, top, tech, name) - removed).merged() for name in STACK]
        self.pieces = [list(region.each()) for region in self.layers[::2]]
        self.offsets, total = [], 0
        for pieces in self.pieces:
            self.offsets.append(total)
            total += len(pieces)
        self.parent = list(range(total))
        for level in range(len(self.pieces) - 1):
            vias = self.layers[2 * level + 1]
            if vias.is_empty():
                continue
            for i, low in enumerate(self.pieces[level]):
                touching = vias.interacting(db.Region(low))
                if touching.is_empty():
                    continue
                for j, high in enumerate(self.pieces[level + 1]):
                    if not (touching & db.Region(high)).is_empty():
                        self._join(self.offsets[level] + i, self.offsets[level + 1] + j)

    def _root(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def _join(self, a, b):
        self.parent[self._root(a)] = self._root(b)

    def net(self, metal, shape):
        """The net of the first piece of `metal` that touches a point or region, or None."""
        level = STACK.index(metal) // 2
        probe = db.Region(db.Box(shape, shape).enlarged(1) if isinstance(shape, db.Point) else shape)
        for i, piece in enumerate(self.pieces[level]):
            if not db.Region(piece).interacting(probe).is_empty():
                return self._root(self.offsets[level] + i)
        return None


# THE SECTION AS DRAWN
def _spiral(layout, top, tech, path, kit):
    traces = trace_spirals(path, kit=kit)
    if len(traces) != 1:
        raise TerminationCheckError(f"{path} holds {len(traces)} IND outlines, not the one spiral of a section")
    trace = traces[0]
    if trace.problems:
        raise TerminationCheckError(f"{path}: the spiral is not in the inductor2 form: {'; '.join(trace.problems)}")
    widths = [outer - inner for inner, outer in trace.rings]
    pitches = [b[0] - a[0] for a, b in zip(trace.rings, trace.rings[1:])]
    leads = _leads(layout, top, tech, path)
    gap = _gap(layout, leads["LA"][1], leads["LB"][1])
    w = round(sum(widths) / len(widths), DIGITS)
    s = round(sum(pitches) / len(pitches) - w, DIGITS) if pitches else gap
    return {"w": w, "s": s, "d": round(trace.d, DIGITS), "nr_r": len(trace.rings), "lead_gap": gap,
            "widths": widths}, leads


def _leads(layout, top, tech, path):
    """{LA, LB: (IND pin box, TopMetal2 of the lead just inside the outline)} from the spiral's IND pins."""
    pins = _flat(layout, top, tech, "IND", "pin").merged()
    texts = layout.find_layer(*tech.layer("IND", "text"))
    metal = _flat(layout, top, tech, "TopMetal2").merged()
    inside = _flat(layout, top, tech, "IND").merged()
    found = {}
    if texts is not None:
        for item in top.begin_shapes_rec(texts).each():
            if not item.shape().is_text():
                continue
            disp = item.shape().text.trans.disp
            point = item.trans() * db.Point(disp.x, disp.y)
            for polygon in pins.each():
                if polygon.inside(point):
                    found[item.shape().text.string] = (polygon.bbox(), (metal & inside & db.Region(polygon)).bbox())
    if set(found) != {"LA", "LB"}:
        raise TerminationCheckError(f"{path}: the spiral's IND pins are labelled {', '.join(sorted(found)) or 'nothing'}, "
                                    "not LA and LB")
    return found


def _gap(layout, a, b):
    gap = max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)
    return _um(layout, gap)


def _plates(layout, top, tech, path, nets):
    """Each MIM plate as (w, l) in um with the nets of its top and bottom plates."""
    found = []
    for polygon in _flat(layout, top, tech, "MIM").merged().each():
        if not polygon.is_box():
            raise TerminationCheckError(f"{path}: a MIM plate is not a rectangle at {polygon.bbox()}")
        box = polygon.bbox()
        size = tuple(sorted((_um(layout, box.width()), _um(layout, box.height()))))
        found.append((size, nets.net("TopMetal1", box), nets.net("Metal5", box), box))
    return found


def drawn(path, kit="ihp-sg13g2"):
    """The section as drawn: its spiral, its plates by the part they play and every fault of its form."""
    tech = load_tech(kit)
    layout, top = read_layout(path)
    try:
        spiral, leads = _spiral(layout, top, tech, path, kit)
    except SpiralCheckError as error:
        raise TerminationCheckError(str(error)) from None
    problems = []

    # PORTS
    ports = {}
    for port, metal in PORT_METALS.items():
        labels = _top_labels(layout, top, tech, metal).get(port, [])
        if len(labels) != 1 or labels[0][1] is None:
            raise TerminationCheckError(f"{path} has {len(labels)} {port} labels with a {metal} pin in its top "
                                        "cell, not one")
        ports[port] = labels[0]
    nets = Conductors(layout, top, tech)
    net = {port: nets.net(PORT_METALS[port], point) for port, (point, _) in ports.items()}
    if None in net.values() or len(set(net.values())) != 3:
        raise TerminationCheckError(f"{path}: LINE, OUTER and VSS are not three separate nets on their metal")
    names = {value: port for port, value in net.items()}
    lead_nets = {lead: names.get(nets.net("TopMetal2", box)) for lead, (box, _) in leads.items()}
    if sorted(lead_nets.values(), key=str) != ["LINE", "OUTER"]:
        problems.append(f"the spiral's leads are on {lead_nets['LA']} and {lead_nets['LB']}, not LINE and OUTER")

    # IND CONTENTS
    inside = _flat(layout, top, tech, "IND").merged()
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM"):
        if not (_flat(layout, top, tech, name) & inside).is_empty():
            problems.append(f"{name} lies inside the IND outline, where only the spiral's own metal may be")

    # PLATES
    across, shunt = Counter(), Counter()
    for size, plus, minus, box in _plates(layout, top, tech, path, nets):
        ends = {names.get(plus), names.get(minus)}
        if ends == {"LINE", "OUTER"}:
            across[size] += 1
            sides = {"LINE": plus if names.get(plus) == "LINE" else minus,
                     "OUTER": plus if names.get(plus) == "OUTER" else minus}
        elif ends == {"LINE", "VSS"}:
            shunt[size] += 1
            sides = {"LINE": plus if names.get(plus) == "LINE" else minus}
        else:
            where = f"({_um(layout, box.left):g}, {_um(layout, box.bottom):g}) um"
            problems.append(f"the {_size(size)} plate at {where} joins {ends_text(plus, minus, names)}, neither "
                            "across the spiral nor from LINE to VSS")
            continue
        role = "C1" if ends == {"LINE", "OUTER"} else "C2"
        problems += _tap_problems(layout, top, tech, ports, leads, lead_nets, box, sides, role)
    return {"spiral": spiral, "across": across, "shunt": shunt, "problems": problems}


def ends_text(plus, minus, names):
    return " and ".join(names.get(net) or "an unnamed net" for net in (plus, minus))


def _tap_problems(layout, top, tech, ports, leads, lead_nets, box, sides, role):
    """Where a plate joins a side of the section other than at that side's tap. With the tap cut out of
    every layer, the plate's terminal must no longer reach the spiral's lead on that side."""
    problems = []
    margin = round(TAP_MARGIN / layout.dbu)
    for port in sides:
        lead = next((lead for lead, name in lead_nets.items() if name == port), None)
        if lead is None:
            continue
        nets = Conductors(layout, top, tech, db.Region(ports[port][1].enlarged(margin, margin)))
        terminals = {nets.net("TopMetal1", box), nets.net("Metal5", box)} - {None}
        if nets.net("TopMetal2", leads[lead][0]) in terminals:
            problems.append(f"{role} joins the {port} side between the spiral's {lead} lead and the {port} tap, "
                            f"so the trace from {lead} to the tap is outside it")
    return problems


def _size(size):
    return " x ".join(f"{value:g}" for value in size) + " um"


# WHAT THE SIZING HOLDS
def read_record(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise TerminationCheckError(f"{path} is missing: make sizing writes it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TerminationCheckError(f"{path} can't be read as the sizing's record: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("terminations"), dict) \
            or not isinstance(record.get("spirals"), dict):
        raise TerminationCheckError(f"{path} has no terminations and spirals tables")
    return record


def _plate_counter(group, what):
    try:
        return Counter({tuple(sorted((float(w), float(l)))): int(count) for w, l, count in group})
    except (TypeError, ValueError):
        raise TerminationCheckError(f"the sizing's record has {what} {group!r}, not [w, l, count] lists") from None


def expected(record, outer_nodes):
    """The sizing's spiral, C1 and C2 of a section that stands for every outer node given."""
    wanted = []
    for outer in outer_nodes:
        termination = record["terminations"].get(outer)
        if not isinstance(termination, dict) or "c1" not in termination or "c2" not in termination:
            raise TerminationCheckError(f"the sizing's record has no termination at {outer}")
        keys = [key for key in record["spirals"] if outer in key.split()[:2] and " in " not in key]
        if len(keys) != 1:
            raise TerminationCheckError(f"the sizing's record has {len(keys)} spirals on {outer}, not one")
        sizes = record["spirals"][keys[0]]
        try:
            (size,) = sizes
            spiral = {key: float(size[key]) for key in ("w", "s", "d")}
            spiral["nr_r"] = int(size["nr_r"])
        except (TypeError, ValueError, KeyError):
            raise TerminationCheckError(f"the sizing's record has the spiral {keys[0]!r} as {sizes!r}, not one "
                                        "spiral with w, s, d and nr_r") from None
        wanted.append({"spiral": spiral, "c1": _plate_counter(termination["c1"], f"C1 at {outer}"),
                       "c2": _plate_counter(termination["c2"], f"C2 at {outer}")})
    for outer, each in zip(outer_nodes, wanted):
        if each != wanted[0]:
            raise TerminationCheckError(f"the sizing's terminations at {outer_nodes[0]} and {outer} differ, so one "
                                        "section can't stand for both")
    return wanted[0]


def inductance(spiral, kit="ihp-sg13g2"):
    thickness = load_stack(kit).thickness_um["TopMetal2"]
    size = Spiral(spiral["w"], spiral["s"], spiral["d"], spiral["nr_r"])
    return closed_inductance(size, thickness, lib_factors())


# COMPARISON
def _plates_text(counter):
    if not counter:
        return "none"
    return ", ".join(f"{count} x {_size(size)}" for size, count in sorted(counter.items()))


def differences(found, wanted, kit="ihp-sg13g2"):
    problems = list(found["problems"])
    spiral, want = found["spiral"], wanted["spiral"]
    if spiral["nr_r"] != want["nr_r"]:
        problems.append(f"the spiral has {spiral['nr_r']} turns, where the sizing has {want['nr_r']}")
    for key in ("w", "s", "d"):
        if abs(spiral[key] - want[key]) > TOLERANCE:
            problems.append(f"the spiral's {key} is {spiral[key]:g} um, where the sizing has {want[key]:g} um")
    if any(abs(width - want["w"]) > TOLERANCE for width in spiral["widths"]):
        problems.append(f"the spiral's rings are not all {want['w']:g} um wide")
    if abs(spiral["lead_gap"] - want["s"]) > TOLERANCE:
        problems.append(f"the leads are {spiral['lead_gap']:g} um apart inside IND, not s {want['s']:g} um")
    drawn_l, want_l = inductance(spiral, kit), inductance(want, kit)
    if abs(drawn_l / want_l - 1) > INDUCTANCE_TOLERANCE:
        problems.append(f"the spiral is {drawn_l * 1e9:.4f} nH, where the sizing's is {want_l * 1e9:.4f} nH")

    across, shunt = found["across"], found["shunt"]
    if (across, shunt) != (wanted["c1"], wanted["c2"]) and (across, shunt) == (wanted["c2"], wanted["c1"]):
        problems.append(f"C1 and C2 are exchanged: {_plates_text(across)} across the spiral and {_plates_text(shunt)} "
                        f"from LINE to VSS, where the sizing has C1 {_plates_text(wanted['c1'])} and C2 "
                        f"{_plates_text(wanted['c2'])}")
    else:
        for role, have, want_plates in (("C1 across the spiral", across, wanted["c1"]),
                                        ("C2 from LINE to VSS", shunt, wanted["c2"])):
            if have != want_plates:
                problems.append(f"{role} is {_plates_text(have)}, where the sizing has {_plates_text(want_plates)}")
    return problems, drawn_l


def check(name, path, record, outer_nodes, kit="ihp-sg13g2"):
    """(passed, line) for one section cell."""
    try:
        wanted = expected(record, outer_nodes)
        found = drawn(path, kit)
    except TerminationCheckError as error:
        return False, f"{name}: {error}, fail"
    problems, value = differences(found, wanted, kit)
    spiral = found["spiral"]
    summary = (f"spiral w {spiral['w']:g} s {spiral['s']:g} d {spiral['d']:g} nr_r {spiral['nr_r']} "
               f"({value * 1e9:.3f} nH), C1 {_plates_text(found['across'])}, C2 {_plates_text(found['shunt'])}")
    if problems:
        return False, f"{name}: {'; '.join(problems)}, fail"
    return True, f"{name}: {summary}, as the sizing's {' and '.join(outer_nodes)}, pass"


def main(argv=None):
    from towpath.cells import SECTIONS

    parser = argparse.ArgumentParser(prog="python -m towpath.checks.terminations",
                                     description="hold each drawn bisected-T section to the sizing's record")
    parser.add_argument("--folder", default=str(FOLDER.relative_to(ROOT)), help="the cells' GDS (default build/cells)")
    parser.add_argument("--record", default=str(RECORD.relative_to(ROOT)),
                        help="the sizing's record (default views/da4_sizing.json)")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        load_tech(args.kit)
        record = read_record(args.record)
    except (TechError, TerminationCheckError) as error:
        print(f"check-terminations: can't run, {error}", file=sys.stderr)
        return 2

    failed = []
    for name, outer_nodes in SECTIONS.items():
        passed, line = check(name, Path(args.folder) / f"{name}.gds", record, outer_nodes, args.kit)
        print(line)
        if not passed:
            failed.append(name)
    if failed:
        print(f"check-terminations: fail {' '.join(failed)}")
        return 1
    print("check-terminations: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
