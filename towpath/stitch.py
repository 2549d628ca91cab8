import json
import subprocess
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from towpath.cell import read_gds
from towpath.checks.spirals import SpiralCheckError, trace_spirals
from towpath.netlist import circuit_from_spice
from towpath.spice.numbers import spice_number
from towpath.spiral_model import ROOT, Spiral, filament_mutual, lib_factors, load_stack, model, mutual
from towpath.spiral_model.inductance import GMD_FACTOR
from towpath.tech import load_tech

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2")
METALS = STACK[0::2]
TRACE_METALS = ("TopMetal1", "TopMetal2")  # whose traces enter lext, joined by TopVia2
PINS = ("LA", "LB")
TWIN = "{cell}_twin"
SIGNOFF_TIMEOUT = 900
TOLERANCE = 0.01  # relative, on w, s and d of a spiral against its schematic instance
NM = 1e-3  # um


class StitchError(RuntimeError):
    pass


@dataclass
class Terminal:
    name: str  # the twin's net name for it, tied to its spiral
    pin: str
    point: tuple  # um, where the lead crosses the IND outline
    box: tuple  # um, the lead just outside the IND outline, which carries the label


@dataclass
class Drawn:
    index: int
    outline: db.Polygon
    spiral: Spiral = None
    terminals: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"L{self.index}"

    def where(self, dbu):
        centre = self.outline.bbox().center()
        return f"spiral {self.name} at ({centre.x * dbu:g}, {centre.y * dbu:g}) um"


@dataclass
class Stitched:
    path: Path
    text: str
    twin_gds: Path
    twin_netlist: Path
    lext: dict  # schematic instance name: H
    wiring_ff: float  # every capacitor of the stitched netlist


# LAYOUT READING
def _read(gds_path, top):
    path = Path(gds_path)
    layout = read_gds(path, StitchError)
    cell = layout.cell(top)
    if cell is None:
        raise StitchError(f"{path} has no cell {top}")
    return layout, cell


def _layer(layout, tech, name, purpose="drawing"):
    return layout.layer(*tech.layer(name, purpose))


def _texts(layout, cell, index):
    """(string, x, y) in um of every text on one layer of the flattened cell."""
    found = []
    for item in cell.begin_shapes_rec(index).each():
        if item.shape().is_text():
            text = item.shape().text.transformed(item.trans())
            found.append((text.string, text.x * layout.dbu, text.y * layout.dbu))
    return found


def _dot(x, y, dbu):
    return db.Region(db.Box(round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1))


# SPIRALS OF THE LAYOUT
def _edge_point(outside, inside):
    """The middle of the edge between the lead's part outside the IND outline and its part inside."""
    if outside.top <= inside.bottom + NM:
        return outside.center().x, outside.top
    if outside.bottom >= inside.top - NM:
        return outside.center().x, outside.bottom
    if outside.right <= inside.left + NM:
        return outside.right, outside.center().y
    return outside.left, outside.center().y


def find_spirals(gds_path, top, kit="ihp-sg13g2"):
    """Every IND outline of the flattened cell, left to right, with w, s, d and nr_r traced from its rings, and
    its LA and LB terminals where the IND pins cross the outline."""
    tech = load_tech(kit)
    layout, cell = _read(gds_path, top)
    dbu = layout.dbu
    outlines = db.Region(cell.begin_shapes_rec(_layer(layout, tech, "IND"))).merged()
    if outlines.is_empty():
        raise StitchError(f"{top} holds no IND outline, so it has no spiral to stitch")
    try:
        traces = trace_spirals(gds_path, top, kit)
    except SpiralCheckError as error:
        raise StitchError(str(error)) from error
    pin_boxes = db.Region(cell.begin_shapes_rec(_layer(layout, tech, "IND", "pin"))).merged()
    pin_texts = _texts(layout, cell, _layer(layout, tech, "IND", "text"))
    tm2 = db.Region(cell.begin_shapes_rec(_layer(layout, tech, "TopMetal2"))).merged()

    spirals = []
    ordered = sorted(outlines.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    for number, outline in enumerate(ordered, start=1):
        drawn = Drawn(number, outline)
        inside = db.Region(outline)
        near = inside.sized(round(2.0 / dbu))
        named = {pin: [text for text in pin_texts if text[0] == pin and not (near & _dot(*text[1:], dbu)).is_empty()]
                 for pin in PINS}
        missing = [pin for pin in PINS if not named[pin]]
        if missing:
            raise StitchError(f"{drawn.where(dbu)} has no {' and no '.join(missing)} pin, so its terminal pair "
                              f"is incomplete")
        for pin in PINS:
            if len(named[pin]) > 1:
                raise StitchError(f"{drawn.where(dbu)} has its {pin} terminal labelled {len(named[pin])} times")
            pin_box = pin_boxes.interacting(_dot(*named[pin][0][1:], dbu))
            outside = ((pin_box - inside) & tm2).merged()
            if pin_box.is_empty() or outside.is_empty():
                raise StitchError(f"{drawn.where(dbu)} has no lead metal outside its IND outline at its {pin} "
                                  f"pin, so it has no twin terminal there")
            box = outside.bbox().to_dtype(dbu)
            point = _edge_point(box, (pin_box & inside).bbox().to_dtype(dbu))
            drawn.terminals[pin] = Terminal(f"{drawn.name}_{pin}", pin, point,
                                            (box.left, box.bottom, box.right, box.top))
        drawn.spiral = _traced(drawn, traces, tech, dbu)
        spirals.append(drawn)
    return spirals


def _traced(drawn, traces, tech, dbu):
    box = drawn.outline.bbox().to_dtype(dbu)
    for trace in traces:
        if max(abs(a - b) for a, b in zip(trace.bbox, (box.left, box.bottom, box.right, box.top))) > NM:
            continue
        if trace.problems or not trace.rings:
            raise StitchError(f"{drawn.where(dbu)} can't be traced: {'; '.join(trace.problems) or 'no rings'}")
        rings = trace.rings
        w = rings[0][1] - rings[0][0]
        if len(rings) > 1:
            s = rings[1][0] - rings[0][1]
        else:
            # the kit's deck reads a single turn's s as the gap between its leads
            a, b = (drawn.terminals[pin].box for pin in PINS)
            s = max(a[0], b[0]) - min(a[2], b[2])
        return Spiral(tech.snap(w), tech.snap(s), tech.snap(2 * rings[0][0]), len(rings))
    raise StitchError(f"{drawn.where(dbu)} has no traced rings")


# TWIN LAYOUT
def _remove_inductor(layout, cell, tech, outline):
    """Clears from the cell's own shapes the markers and all that lies inside one IND outline."""
    markers = {_layer(layout, tech, "IND", purpose) for purpose in ("drawing", "pin", "text")}
    inside = db.Region(outline)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        if shapes.is_empty():
            continue
        if index in markers:
            shapes.clear()
            continue
        texts = [shape.text.dup() for shape in shapes.each() if shape.is_text()]
        region = db.Region(shapes) - inside
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            disp = text.trans.disp
            if (inside & _dot(disp.x * layout.dbu, disp.y * layout.dbu, layout.dbu)).is_empty():
                shapes.insert(text)


def twin_layout(gds_path, top, twin, spirals, kit="ihp-sg13g2"):
    """The cell with every spiral subcell flattened into it without its labels, every shape inside an IND
    outline and every IND marker removed, and each terminal labelled on its lead with its own net name."""
    tech = load_tech(kit)
    layout, cell = _read(gds_path, top)
    labels = {text[0] for index in layout.layer_indexes() for text in _texts(layout, cell, index)}
    for drawn in spirals:
        for terminal in drawn.terminals.values():
            if terminal.name in labels:
                raise StitchError(f"{top} already holds a label {terminal.name}, so that terminal would be "
                                  f"labelled twice")

    # SPIRAL SUBCELLS
    ind = _layer(layout, tech, "IND")
    own = {index: {(t.string, t.trans.disp.x, t.trans.disp.y) for t in
                   (shape.text for shape in cell.shapes(index).each() if shape.is_text())}
           for index in layout.layer_indexes()}
    for instance in list(cell.each_inst()):
        if not instance.cell.begin_shapes_rec(ind).at_end():
            instance.flatten()
    for index in layout.layer_indexes():
        for shape in [shape for shape in cell.shapes(index).each() if shape.is_text()]:
            if (shape.text.string, shape.text.trans.disp.x, shape.text.trans.disp.y) not in own[index]:
                cell.shapes(index).erase(shape)

    for drawn in spirals:
        _remove_inductor(layout, cell, tech, drawn.outline)
        for terminal in drawn.terminals.values():
            x1, y1, x2, y2 = terminal.box
            cell.shapes(_layer(layout, tech, "TopMetal2", "pin")).insert(db.DBox(x1, y1, x2, y2))
            x, y = tech.snap((x1 + x2) / 2), tech.snap((y1 + y2) / 2)
            for purpose in ("pin", "text"):
                cell.shapes(_layer(layout, tech, "TopMetal2", purpose)).insert(db.DText(terminal.name, db.DTrans(x, y)))
    cell.name = twin
    layout.cleanup()
    return layout


# NETS OF THE TWIN
class Nets:
    """The metal connectivity of a flattened layout, with its labels."""

    def __init__(self, layout, cell, tech):
        self.dbu = layout.dbu
        flat_layout = layout.dup()
        flat = flat_layout.cell(cell.name)
        flat.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat_layout, flat, []))
        self.layers = {name: self.l2n.make_layer(_layer(flat_layout, tech, name), name) for name in STACK}
        for name in STACK:
            self.l2n.connect(self.layers[name])
        for lower, via, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            self.l2n.connect(self.layers[lower], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[upper])
        self.l2n.extract_netlist()
        self.labels = []  # (string, metal, x, y)
        for metal in METALS:
            for purpose in ("pin", "text"):
                for string, x, y in _texts(flat_layout, flat, _layer(flat_layout, tech, metal, purpose)):
                    if (string, metal, x, y) not in self.labels:
                        self.labels.append((string, metal, x, y))

    def at(self, metal, x, y):
        net = self.l2n.probe_net(self.layers[metal], db.DPoint(x, y))
        return None if net is None else net.cluster_id

    def net(self, metal, x, y):
        return self.l2n.probe_net(self.layers[metal], db.DPoint(x, y))

    def region(self, net, metal):
        return self.l2n.shapes_of_net(net, self.layers[metal], True)


# TRACE INDUCTANCE
def bar_inductance(length_um, width_um, thickness_um):
    """Self partial inductance of a straight rectangular bar, in H, at the bar's geometric mean distance."""
    return filament_mutual(length_um, GMD_FACTOR * (width_um + thickness_um))


def legs_inductance(legs, thickness_um):
    """Partial inductance of a path of straight legs ((x1, y1), (x2, y2), width), each leg's own term at its
    geometric mean distance and Neumann's integral between every two legs."""
    lines = [np.array([[x1 * 1e-6, y1 * 1e-6, 0.0], [x2 * 1e-6, y2 * 1e-6, 0.0]]) for (x1, y1), (x2, y2), _ in legs]
    total = 0.0
    for i, ((a, b, width), line) in enumerate(zip(legs, lines)):
        total += bar_inductance(float(np.hypot(b[0] - a[0], b[1] - a[1])), width, thickness_um)
        for other in lines[i + 1:]:
            total += 2 * mutual(line, other)
    return total


def _touch(a, b):
    """The middle of the segment or area that two boxes share, or None."""
    left, right = max(a.left, b.left), min(a.right, b.right)
    bottom, top = max(a.bottom, b.bottom), min(a.top, b.top)
    if right < left - NM or top < bottom - NM or (right - left < NM and top - bottom < NM):
        return None
    return ((left + right) / 2, (bottom + top) / 2)


def _boxes(region, dbu):
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            found.append(piece.bbox().to_dtype(dbu))
    return found


def _along(box, entry, leave):
    """The two ends of the leg through a box, on its centre line along its longer side."""
    horizontal = box.width() > box.height() or (box.width() == box.height() and
                                                 abs(leave[0] - entry[0]) >= abs(leave[1] - entry[1]))
    if horizontal:
        y = box.center().y
        return (entry[0], y), (leave[0], y), box.height()
    x = box.center().x
    return (x, entry[1]), (x, leave[1]), box.width()


def trace_legs(pieces, vias, start, end):
    """The legs of the shortest chain of boxes from start to end. pieces are (layer, DBox), and boxes on
    different layers join where a via lies in both."""
    def holds(box, point):
        return box.left - NM <= point[0] <= box.right + NM and box.bottom - NM <= point[1] <= box.top + NM

    first = [k for k, (_, box) in enumerate(pieces) if holds(box, start)]
    last = {k for k, (_, box) in enumerate(pieces) if holds(box, end)}
    if not first or not last:
        return None
    joins = {}
    for i, (layer_a, a) in enumerate(pieces):
        for j in range(i + 1, len(pieces)):
            layer_b, b = pieces[j]
            point = _touch(a, b)
            if point is None:
                continue
            if layer_a != layer_b:
                shared = db.DBox(max(a.left, b.left), max(a.bottom, b.bottom), min(a.right, b.right), min(a.top, b.top))
                if not any(_touch(shared, via) for via in vias):
                    continue
            joins.setdefault(i, []).append((j, point))
            joins.setdefault(j, []).append((i, point))
    previous = {k: None for k in first}
    queue = deque(first)
    while queue:
        k = queue.popleft()
        if k in last:
            break
        for j, point in joins.get(k, []):
            if j not in previous:
                previous[j] = (k, point)
                queue.append(j)
    else:
        return None
    chain = [(k, end)]
    while previous[chain[-1][0]] is not None:
        k, point = previous[chain[-1][0]]
        chain.append((k, point))
    chain.reverse()
    legs, entry = [], start
    for k, leave in chain:
        a, b, width = _along(pieces[k][1], entry, leave)
        legs.append((a, b, width))
        entry = leave
    return _joined(legs)


def _joined(legs):
    """Legs with zero length dropped and collinear neighbours joined into one, because Neumann's integral
    between two collinear legs that touch does not converge."""
    found = []
    for a, b, width in legs:
        if abs(a[0] - b[0]) < NM and abs(a[1] - b[1]) < NM:
            continue
        if found:
            pa, pb, pw = found[-1]
            if abs(pb[0] - a[0]) > NM or abs(pb[1] - a[1]) > NM:
                found.append((pb, a, min(pw, width)))  # the short jog between two centre lines
                pa, pb, pw = found[-1]
            same_line = (abs(pa[0] - b[0]) < NM and abs(pb[0] - b[0]) < NM) or (abs(pa[1] - b[1]) < NM and abs(pb[1] - b[1]) < NM)
            if same_line and abs(pw - width) < NM:
                found[-1] = (pa, b, width)
                continue
        found.append((a, b, width))
    return [leg for leg in found if abs(leg[0][0] - leg[1][0]) >= NM or abs(leg[0][1] - leg[1][1]) >= NM]


def trace_inductance(nets, net, start, end, stack):
    """The partial inductance in H of the TopMetal1 and TopMetal2 trace of one net from start to end."""
    pieces = [(metal, box) for metal in TRACE_METALS for box in _boxes(nets.region(net, metal), nets.dbu)]
    vias = _boxes(nets.region(net, "TopVia2"), nets.dbu)
    legs = trace_legs(pieces, vias, start, end)
    if legs is None:
        return None
    return legs_inductance(legs, stack.thickness_um["TopMetal2"])


# SCHEMATIC AND TWIN SCHEMATIC
def _read_schematic(schematic):
    path = Path(schematic)
    if not path.is_file():
        raise StitchError(f"{path} is missing")
    try:
        return circuit_from_spice(path.read_text())
    except ValueError as error:
        raise StitchError(f"{path} can't be read: {error}") from error


def _length_um(text, where):
    try:
        return spice_number(text, unit="m", exponent=-6)
    except ValueError as error:
        raise StitchError(f"{where} has {text!r}, which is not a length") from error


def _agrees(device, spiral):
    where = f"inductor2 {device.name}"
    try:
        turns = int(float(device.params["nr_r"]))
        values = [_length_um(device.params[key], where) for key in ("w", "s", "d")]
    except KeyError as error:
        raise StitchError(f"{where} has no {error.args[0]}") from error
    drawn = (spiral.w, spiral.s, spiral.d)
    return turns == spiral.turns and all(abs(a - b) <= TOLERANCE * b for a, b in zip(values, drawn))


def _pair(devices, spirals, net_of, port_of, ports):
    """Each schematic inductor2 with one drawn spiral, LA to node 1 and LB to node 2, so that every schematic
    net falls on one twin net and every port on its own label."""
    best = []

    def bind(mapping, name, key):
        if name in ports:
            return port_of.get(key) == name
        if port_of.get(key) is not None:
            return False
        if name in mapping:
            return mapping[name] == key
        if key in mapping.values():
            return False
        mapping[name] = key
        return True

    def search(k, used, mapping, chosen):
        if k == len(devices):
            best.append((dict(mapping), list(chosen)))
            return True
        device = devices[k]
        for j, drawn in enumerate(spirals):
            if j in used or not _agrees(device, drawn.spiral):
                continue
            trial = dict(mapping)
            if all(bind(trial, device.nodes[n], net_of[(drawn.index, pin)]) for n, pin in enumerate(PINS)):
                if search(k + 1, used | {j}, trial, chosen + [drawn]):
                    return True
        return False

    if not search(0, frozenset(), {}, []):
        raise StitchError("the drawn spirals and the schematic's inductor2 instances don't pair up with their nets "
                          "(w, s, d and nr_r within 1%, LA on node 1, LB on node 2)")
    return best[0]


def _twin_schematic(circuit, twin, names, internal):
    lines = [f"* {twin}, the twin of {circuit.name} without its spirals, written by towpath",
             f".subckt {twin} {' '.join(circuit.ports + sorted(internal))}"]
    for device in circuit.devices:
        if device.model == "inductor2":
            continue
        nodes = [names.get(node, node) for node in device.nodes]
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"X{device.name} {' '.join(nodes)} {device.model} {params}".rstrip())
    lines.append(f".ends {twin}")
    return "\n".join(lines) + "\n"


# EXTRACTION
def _extract(config, twin, folder):
    command = ["signoff", "extract", str(config), twin, "-j", "1", "--out", str(folder / "logs"),
               "--to", str(folder / "extracted")]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StitchError(f"signoff extract of {twin} did not finish: {error}") from error
    netlist = folder / "extracted" / f"{twin}.spice"
    if run.returncode != 0 or not netlist.is_file():
        said = (run.stdout + run.stderr).strip().splitlines()
        reason = next((line for line in said if "FAIL" in line), said[-1] if said else f"exit {run.returncode}")
        raise StitchError(f"signoff extract of {twin} failed: {reason}")
    return netlist


def _body(text, twin):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or not lines[0].lower().startswith(f".subckt {twin.lower()} ") or not lines[-1].lower().startswith(".ends"):
        raise StitchError(f"the extracted netlist of {twin} is not one .subckt {twin} ... .ends")
    return lines[0].split()[2:], lines[1:-1]


def _capacitance(lines):
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0][0].upper() == "C" and len(words) >= 4:
            total += spice_number(words[3], unit="F")
    return total


# STITCHING
def stitched(cell_gds, top, schematic, folder, parasitics=None, kit="ihp-sg13g2"):
    """The extracted netlist of a cell that holds spirals: Magic's extraction of its twin without the spirals,
    renamed to the cell, with an inductor2 put back between each pair of terminals. Its lext holds the partial
    inductance of the leads and traces outside the IND outlines, from this spiral's pins to the cell's ports or
    to the next spiral's pins. Writes folder/TOP_stitched.spice."""
    tech = load_tech(kit)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    circuit = _read_schematic(schematic)
    if circuit.name != top:
        raise StitchError(f"{schematic} holds {circuit.name}, not {top}")
    spirals = find_spirals(cell_gds, top, kit)
    devices = [device for device in circuit.devices if device.model == "inductor2"]
    if len(devices) != len(spirals):
        raise StitchError(f"{top} draws {len(spirals)} spirals against {len(devices)} inductor2 instances in "
                          f"{schematic}")

    # TWIN LAYOUT AND ITS NETS
    twin = TWIN.format(cell=top)
    layout = twin_layout(cell_gds, top, twin, spirals, kit)
    twin_gds = folder / f"{twin}.gds"
    layout.write(str(twin_gds))
    nets = Nets(layout, layout.cell(twin), tech)
    net_of, terminals_on, ports_on = {}, {}, {}
    for drawn in spirals:
        for pin, terminal in drawn.terminals.items():
            key = nets.at("TopMetal2", *[(a + b) / 2 for a, b in zip(terminal.box[:2], terminal.box[2:])])
            if key is None:
                raise StitchError(f"{drawn.where(layout.dbu)} has no twin net under its {pin} terminal")
            net_of[(drawn.index, pin)] = key
            terminals_on.setdefault(key, []).append((drawn, terminal))
    terminal_names = {terminal.name for drawn in spirals for terminal in drawn.terminals.values()}
    for string, metal, x, y in nets.labels:
        if string in terminal_names:
            continue
        key = nets.at(metal, x, y)
        if key is not None and string in circuit.ports:
            ports_on.setdefault(key, set()).add(string)
    port_of = {}
    for key, names in ports_on.items():
        if len(names) > 1:
            raise StitchError(f"the twin of {top} joins the ports {' and '.join(sorted(names))}")
        port_of[key] = next(iter(names))

    # PAIRING WITH THE SCHEMATIC
    mapping, chosen = _pair(devices, spirals, net_of, port_of, circuit.ports)
    representative = {key: sorted(terminal.name for _, terminal in terminals_on[key])[0]
                      for key in terminals_on if key not in port_of}
    names = {name: representative[key] for name, key in mapping.items()}
    schematic_name = {representative[key]: name for name, key in mapping.items()}
    for device in devices:
        if device.nodes[2] not in circuit.ports:
            raise StitchError(f"inductor2 {device.name} has its substrate on {device.nodes[2]}, which is not a port")

    # SCRATCH CONFIGURATION AND EXTRACTION
    twin_netlist = folder / f"{twin}.spice"
    twin_netlist.write_text(_twin_schematic(circuit, twin, names, set(representative.values())))
    transistors = any("mos" in device.model for device in circuit.devices)
    parasitics = parasitics or ("rc" if transistors else "c")
    config = folder / f"{twin}.toml"
    config.write_text("\n".join([
        'include = "signoff/da4.limits.toml"', f"name = {json.dumps(twin)}", "", "[library]",
        f"cells = [{json.dumps(twin)}]", f"layout = {json.dumps(str(twin_gds))}",
        f"schematic = {json.dumps(str(twin_netlist))}", "", "[[cell]]", f"name = {json.dumps(twin)}",
        f"parasitics = {json.dumps(parasitics)}", ""]))
    extracted = _extract(config, twin, folder)
    twin_ports, body = _body(extracted.read_text(), twin)
    missing = [name for name in sorted(representative.values()) if name not in twin_ports]
    if missing:
        raise StitchError(f"the extraction of {twin} has no net {', '.join(missing)}")

    # LEAD AND TRACE INDUCTANCE
    stack = load_stack(kit)
    lext = {drawn.index: 0.0 for drawn in spirals}
    for key, held in terminals_on.items():
        if len(held) > 2:
            raise StitchError(f"{len(held)} spiral terminals share one net in {twin}, and the trace inductance "
                              f"of such a net is not computed")
        net = nets.net("TopMetal2", *held[0][1].point)
        if len(held) == 2:
            owner = next((drawn for drawn, terminal in held if terminal.pin == "LB"), held[0][0])
            ends = [held[0][1].point, held[1][1].point]
        else:
            owner = held[0][0]
            marks = [(x, y) for string, metal, x, y in nets.labels
                     if metal in TRACE_METALS and string == port_of.get(key)]
            if not marks:
                continue
            ends = [held[0][1].point, marks[0]]
        value = trace_inductance(nets, net, ends[0], ends[1], stack)
        if value is None:
            raise StitchError(f"no TopMetal1 or TopMetal2 path joins {held[0][1].name} to its other end in {twin}")
        lext[owner.index] += value

    # STITCHED NETLIST
    rename = dict(zip(twin_ports, twin_ports))
    rename.update(schematic_name)
    lines = [f"* {top} stitched, written by towpath from Magic's extraction of {twin} and models/inductor2.lib",
             "* Coupling between the spirals and their neighbours is not in this netlist.",
             f".subckt {top} {' '.join(circuit.ports)}"]
    for line in body:
        words = line.split()
        lines.append(" ".join([words[0]] + [rename.get(word, word) for word in words[1:]]))
    factors = lib_factors()
    by_device = {}
    for device, drawn in zip(devices, chosen):
        a, b, ground = device.nodes
        half = model(drawn.spiral, stack, factors).half
        params = " ".join(f"{key}={value}" for key, value in device.params.items() if key not in ("csub", "lext"))
        lines.append(f"X{device.name} {a} {b} {ground} inductor2 {params} csub=0 lext={lext[drawn.index]:.6g}")
        by_device[device.name] = lext[drawn.index]
        for pin, node in zip(PINS, (a, b)):
            tag = f"{device.name}_{pin}"
            lines += [f"Cox_{tag} {node} ox_{tag} {half.c_ox:.6g}",
                      f"Repi_{tag} ox_{tag} epi_{tag} {half.r_epi:.6g}",
                      f"Cepi_{tag} ox_{tag} epi_{tag} {half.c_epi:.6g}",
                      f"Rbulk_{tag} epi_{tag} {ground} {half.r_bulk:.6g}",
                      f"Cbulk_{tag} epi_{tag} {ground} {half.c_bulk:.6g}"]
    lines.append(f".ends {top}")
    text = "\n".join(lines) + "\n"
    path = folder / f"{top}_stitched.spice"
    path.write_text(text)
    return Stitched(path, text, twin_gds, twin_netlist, by_device, _capacitance(lines[3:-1]) * 1e15)


# THE COMMAND
def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m towpath.stitch",
                                     description="the stitched extraction of cells that hold spirals")
    parser.add_argument("--folder", default="build/cells", help="the cells' GDS and netlists (default build/cells)")
    parser.add_argument("--runs", default="build/stitch", help="the twins and their extraction (default build/stitch)")
    parser.add_argument("cells", nargs="+", help="cells to stitch; each is written as RUNS/CELL/CELL_stitched.spice")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    for cell in args.cells:
        try:
            result = stitched(folder / f"{cell}.gds", cell, folder / f"{cell}.spice", Path(args.runs) / cell)
        except (StitchError, OSError) as error:
            print(f"stitch: {cell}: {error}", file=sys.stderr)
            return 2
        print(f"{cell}: " + ", ".join(f"{name} lext {value * 1e9:.4f} nH" for name, value in result.lext.items())
              + f", {result.wiring_ff:.1f} fF in all; wrote {result.path}")
    return 0


__all__ = ["StitchError", "Stitched", "bar_inductance", "find_spirals", "legs_inductance", "stitched",
           "trace_inductance", "trace_legs", "twin_layout"]


if __name__ == "__main__":
    raise SystemExit(main())
