import math
from dataclasses import dataclass

from towpath.netlist import Circuit, check_name, length_text
from towpath.sizing.passives import Mim, PassiveError, Resistor, mim, resistor
from towpath.spice.numbers import spice_number
from towpath.theory import BisectedT

LINES = ("pi",)
TERMINATIONS = ("bisected-t",)
TERMINATION_MODELS = ("rppd", "rsil")
# The sizing's op and kick benches read da4's four cells and its second drain node by name, so the sizing
# takes four stages until they read any count.
STAGES = (4, 4)
M_PAPER = (1.0, 4.0)  # the paper's m, from the constant-k section (m = 1) to usual m = 0.25
Z0_OHM = (10.0, 200.0)
FC_HZ = (1e9, 60e9)  # the sparam bench reaches 60 GHz
PORTS = ["RFIN", "RFOUT", "VDD", "VSS"]


class SizingError(ValueError):
    pass


# NODE LOADS
@dataclass(frozen=True)
class Loads:
    """Capacitance at a line node other than the padding, in F, at the corner the sizing reads."""

    gate_cell: float  # one cell's gate load at the top of the band, all cells driving
    gate_least: float  # one cell's gate load with its drain grounded, the least it can be
    drain_cell: float  # one cell's Cdd
    spiral: float  # half of each of the two spirals at a node
    tap: float  # the tap from the line to the cell
    fingers: int = 40  # of the surveyed cell


# ONE LINE
ENDS = ("absorbed", "padded")


@dataclass(frozen=True)
class Node:
    """A line node's capacitance against what the line needs there, in F."""

    name: str
    load: float  # the cell, half of each spiral and the tap
    target: float  # C inside the line, C/2 + mC/2 at its ends
    padding: object = None  # Mim
    c2: object = None  # Mim of the bisected-T at an end node

    @property
    def drawn(self):
        return self.load + sum(part.farad for part in (self.padding, self.c2) if part)

    @property
    def excess(self):
        """What the node holds above its target, negative where it holds less."""
        return self.drawn - self.target


@dataclass(frozen=True)
class Line:
    fc: float  # Hz
    z0: float  # ohm
    inductance: float  # H a section, Z0²·C
    capacitance: float  # F a section, 1/(pi·fc·Z0)
    termination: BisectedT
    spiral: object  # the section's spiral
    term_spiral: object  # the bisected-T's spiral
    c1: object  # Mim across the bisected-T's inductor, or None
    nodes: tuple  # Node at each node, the first and last at the line's ends
    m: float  # usual m of the bisected-T sections as sized

    @property
    def padding(self):
        """Mim or None at each node."""
        return tuple(node.padding for node in self.nodes)

    @property
    def c2(self):
        """The first end node's C2; each end's is its Node's."""
        return self.nodes[0].c2


SPIRAL_SPACE_UM = 2.5


def _spiral(inductance, width_um):
    """The spiral that reaches the inductance among those that our spiral generator can draw, whose
    crossover needs a least inner diameter at two turns and more."""
    from towpath.primitives.spiral import least_d
    from towpath.spiral_model.synthesis import synthesise
    from towpath.tech import load_tech

    grid = load_tech().grid
    return synthesise(inductance, w=width_um, s=SPIRAL_SPACE_UM,
                      least=lambda turns: least_d(width_um, SPIRAL_SPACE_UM, turns, grid))


def end_section(capacitance, m_usual, load):
    """The usual m of the bisected-T for an end node that already holds `load` (F). The end node must hold
    C/2 + mC/2 in all. A load above C/2 takes the place of part of C2, and a load above C/2 + mC/2 raises m
    until C2 is 0, up to m = 1, a whole C at the end node."""
    if load <= capacitance / 2 * (1 + m_usual):
        return m_usual
    if load > capacitance:
        raise SizingError(f"an end node holds {load * 1e15:.1f} fF, more than a whole section's "
                          f"{capacitance * 1e15:.1f} fF, which no bisected-T can take")
    return 2 * load / capacitance - 1


def line(fc, z0, m_paper, stages, load, spiral_w=8.0, prefix="n", ends="absorbed"):
    """L and C a section from fc and Z0 (eq. 2 and 3), the bisected-T ends from m (eq. 5), and every node's
    capacitance against its target: C inside the line, C/2 + mC/2 at the ends. `load` is the capacitance
    that each node holds before padding, one value for every node or one a node. A node inside the line that
    holds more than C is refused. With ends "absorbed" an end node's load above C/2 takes the place of C2, and
    where the heavier end takes all of it, m of both ends rises until that end's target is what it holds
    (end_section). With ends "padded" each end node is padded to C/2 beside the whole C2, and an excess stays
    in Node.excess."""
    if ends not in ENDS:
        raise SizingError(f"ends {ends!r} is not one of {', '.join(ENDS)}")
    loads = [float(load)] * stages if isinstance(load, (int, float)) else [float(value) for value in load]
    if len(loads) != stages:
        raise SizingError(f"{len(loads)} node loads for a line of {stages} nodes")
    capacitance = 1 / (math.pi * fc * z0)
    inductance = z0**2 * capacitance
    m_usual = 1 / m_paper
    for k, value in enumerate(loads):
        if value > capacitance:
            raise SizingError(f"node {prefix}{k + 1} holds {value * 1e15:.1f} fF of cell, spiral and tap, more than "
                              f"the section's C of {capacitance * 1e15:.1f} fF at fc {fc / 1e9:g} GHz and {z0:g} ohm")
    m_end = end_section(capacitance, m_usual, max(loads[0], loads[-1])) if ends == "absorbed" else m_usual
    termination = BisectedT.from_line(inductance, capacitance, 1 / m_end)
    target_end = capacitance / 2 * (1 + m_end)
    nodes = []
    for k, value in enumerate(loads):
        if k in (0, stages - 1):
            pad = mim(max(0.0, capacitance / 2 - value))
            c2_value = target_end - max(value, capacitance / 2) if ends == "absorbed" else termination.c2
            nodes.append(Node(f"{prefix}{k + 1}", value, target_end, pad, mim(c2_value) if c2_value > 0 else None))
        else:
            nodes.append(Node(f"{prefix}{k + 1}", value, capacitance, mim(capacitance - value)))
    c1 = mim(termination.c1) if termination.c1 > 0 else None
    return Line(fc, z0, inductance, capacitance, termination, _spiral(inductance, spiral_w),
                _spiral(termination.l, spiral_w), c1, tuple(nodes), m_end)


# THE AMPLIFIER
@dataclass(frozen=True)
class Design:
    name: str
    stages: int
    z0: float
    m_paper: float
    gate: Line
    drain: Line
    cell_fingers: tuple  # fingers of 4.5 um in each stage's cell
    stabiliser: object  # Resistor in series with each cell's gate, or None
    rg: Resistor
    rd: Resistor
    cg: Mim
    feed: Resistor  # from the bias output to the Rg-Cg junction
    line_loss: object = None  # Resistor across each gate-line spiral, or None
    gm_rd: float = 1.75  # what the bias generator is sized to hold

    @property
    def mim_area_um2(self):
        """Every MIM plate's area: Cg, C1 and C2 at both ends of both lines, and the padding."""
        c1 = [line.c1 for line in (self.gate, self.drain) if line.c1]
        nodes = [part for line in (self.gate, self.drain) for node in line.nodes for part in (node.padding, node.c2)
                 if part]
        return self.cg.area_um2 + 2 * sum(part.area_um2 for part in c1) + sum(part.area_um2 for part in nodes)


def check_inputs(stages, line_kind, term, m, z0, fc, kit, fc_limit=None):
    """Every bad input of `towpath da`, each with its value and the allowed range, before anything is sized."""
    from towpath.tech import KITS

    if kit not in KITS:
        raise SizingError(f"unknown kit {kit!r}: towpath sizes for {', '.join(KITS)}")
    if isinstance(stages, bool) or not isinstance(stages, int) or not STAGES[0] <= stages <= STAGES[1]:
        raise SizingError(f"stages {stages!r}: towpath sizes {STAGES[0]} to {STAGES[1]} stages, because its op and "
                          "kick benches read the cells and drain nodes of da4 by name")
    if line_kind not in LINES:
        raise SizingError(f"line {line_kind!r}: towpath sizes {', '.join(LINES)} lines")
    if term not in TERMINATIONS:
        raise SizingError(f"termination {term!r}: towpath sizes {', '.join(TERMINATIONS)} terminations")
    values = {}
    for what, value, unit in (("m", m, ""), ("z0", z0, "ohm"), ("fc", fc, "Hz")):
        try:
            values[what] = spice_number(value, unit) if isinstance(value, str) else float(value)
        except (TypeError, ValueError):
            raise SizingError(f"{what} {value!r} is not a number") from None
        if not math.isfinite(values[what]):
            raise SizingError(f"{what} {value!r} is not a finite number")
    if not M_PAPER[0] <= values["m"] <= M_PAPER[1]:
        raise SizingError(f"m {values['m']:g}: the bisected-T section exists for m from {M_PAPER[0]:g} to "
                          f"{M_PAPER[1]:g} in the paper's convention (usual m from 1 to {1 / M_PAPER[1]:g})")
    if not Z0_OHM[0] <= values["z0"] <= Z0_OHM[1]:
        raise SizingError(f"z0 {values['z0']:g} ohm: towpath sizes lines of {Z0_OHM[0]:g} to {Z0_OHM[1]:g} ohm")
    if not FC_HZ[0] <= values["fc"] <= FC_HZ[1]:
        hint = ""
        if isinstance(fc, str) and fc.strip().replace(".", "", 1).isdigit() and 0 < values["fc"] < FC_HZ[0] / 1e3:
            hint = f", and a bare number is read in Hz: write {fc.strip()}G for {fc.strip()} GHz"
        raise SizingError(f"fc {values['fc']:g} Hz: towpath sizes lines with a cutoff from {FC_HZ[0] / 1e9:g} GHz to "
                          f"{FC_HZ[1] / 1e9:g} GHz{hint}")
    if fc_limit is not None and values["fc"] > fc_limit:
        raise SizingError(f"fc {values['fc'] / 1e9:g} GHz: the gain cell's least gate load with the spiral and the "
                          f"tap reaches only {fc_limit / 1e9:.3g} GHz at {values['z0']:g} ohm, so fc must lie above 0 "
                          f"and at most that")
    return values["m"], values["z0"], values["fc"]


# CG
# Cg sets S11 at the bottom of the band, where the gate line is short and RFIN sees Rg in series with Cg. It
# is sized at the corner with the lowest rppd and the least MIM (bcs: 234 of 260 ohm/sq, 0.9 of the MIM).
CG_HZ = 0.1e9
CG_S11_DB = -15.0  # 5 dB inside the row, for the lines and the port's DC block
CG_LOW_R = 234.0 / 260.0
CG_LOW_C = 0.9
CG_LEAST = 100e-12  # the plan's least Cg


def s11_of_termination(rg, cg, z0, frequency=CG_HZ):
    """S11 in dB of Rg in series with Cg against z0."""
    z = rg + 1 / (2j * math.pi * frequency * cg)
    return 20 * math.log10(abs((z - z0) / (z + z0)))


def cg_for_s11(z0, s11_db=CG_S11_DB, frequency=CG_HZ):
    """The least Cg (F, at typical) that holds S11 of Rg and Cg to s11_db at the bcs corner, and at least the
    plan's 100 pF."""
    rg = z0 * CG_LOW_R
    if s11_of_termination(rg, 1.0, z0, frequency) > s11_db:
        raise SizingError(f"Rg of {rg:.3g} ohm alone leaves S11 above {s11_db:g} dB against {z0:g} ohm")
    low, high = 1e-12, 1e-6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if s11_of_termination(rg, middle, z0, frequency) > s11_db else (low, middle)
    return max(high / CG_LOW_C, CG_LEAST)


def fc_limit(z0, loads):
    """The highest cutoff whose section C still holds the gate node's least capacitance."""
    return 1 / (math.pi * z0 * (loads.gate_least + loads.spiral + loads.tap))


def size(stages, m_paper, z0, fc, loads, name="da4", fc_drain=None, stabiliser_ohm=0.0, cell_fingers=40,
         termination_model="rppd", cg_farad=None, feed_ohm=1000.0, line_loss_ohm=0.0, gm_rd=1.75, gate_spiral_w=8.0,
         drain_spiral_w=8.0, ends="absorbed"):
    """The passives of da4 for given line cutoffs and node loads."""
    check_name(name)
    if termination_model not in TERMINATION_MODELS:
        raise SizingError(f"termination model {termination_model!r} is not one of {', '.join(TERMINATION_MODELS)}")
    fingers = (cell_fingers,) * stages if isinstance(cell_fingers, int) else tuple(cell_fingers)
    if len(fingers) != stages or any(f < 2 or f % 2 for f in fingers):
        raise SizingError(f"cell fingers {fingers}: an even count from 2 for each of the {stages} stages")

    # The survey reads the drawn cell, and a cell of other width loads its nodes in proportion.
    wiring = loads.spiral + loads.tap
    gate = line(fc, z0, m_paper, stages, [loads.gate_cell * f / loads.fingers + wiring for f in fingers],
                gate_spiral_w, "g", ends)
    drain = line(fc_drain or fc, z0, m_paper, stages, [loads.drain_cell * f / loads.fingers + wiring for f in fingers],
                 drain_spiral_w, "d", ends)

    # TERMINATIONS AND BIAS FEED
    try:
        if termination_model == "rppd":
            rg = resistor("rppd", z0, 3.0, count=4)
            rd = resistor("rppd", z0, 3.0, count=4)
        else:
            rg = resistor("rsil", z0, 0.8)
            rd = resistor("rsil", z0, 0.8)
        feed = resistor("rppd", feed_ohm, 1.0)
        stabiliser = resistor("rsil", stabiliser_ohm, 8.0) if stabiliser_ohm > 0 else None
        line_loss = resistor("rppd", line_loss_ohm, 2.0) if line_loss_ohm > 0 else None
    except PassiveError as error:
        raise SizingError(str(error)) from None
    cg = mim(cg_farad or cg_for_s11(z0))
    return Design(name, stages, z0, m_paper, gate, drain, fingers, stabiliser, rg, rd, cg, feed, line_loss, gm_rd)


# THE SCHEMATIC
def _add_resistor(circuit, part, a, b):
    for _ in range(part.count):
        circuit.add_device(part.model, (a, b, "VSS"), w=length_text(part.w), l=length_text(part.l), b=0)


def _add_mim(circuit, part, a, b):
    if part is None:
        return
    for _ in range(part.count):
        circuit.add_device("cap_rfcmim", (a, b, "VSS"), w=length_text(part.w), l=length_text(part.l),
                           wfeed=length_text(min(5.0, part.w - 1.2)))


def _add_spiral(circuit, spiral, a, b, rscale=1.0):
    extra = {} if rscale == 1.0 else {"rscale": f"{rscale:g}"}
    circuit.add_device("inductor2", (a, b, "VSS"), w=length_text(spiral.w), s=length_text(spiral.s),
                       d=length_text(spiral.d), nr_r=spiral.turns, **extra)


def _bisected_t(circuit, line_values, node, outer, rscale=1.0):
    """The end section: C2 at the line's end node, the inductor with C1 across it to the outside."""
    _add_mim(circuit, node.c2, node.name, "VSS")
    _add_spiral(circuit, line_values.term_spiral, node.name, outer, rscale)
    _add_mim(circuit, line_values.c1, node.name, outer)


def gain_cell_circuit(fingers):
    """The schematic of a gain cell of `fingers` fingers of 4.5 um, two joined halves and two dummies, as
    the drawn gain_cell (40 fingers) has."""
    from towpath.cells import GAIN_CELL

    name = "gain_cell" if fingers == 2 * GAIN_CELL["nf"] else f"gain_cell_nf{fingers}"
    circuit = Circuit(name, ["D", "G", "VSS"])
    finger = spice_number(GAIN_CELL["w"], "m", -6)
    half = fingers // 2
    for _ in range(2):
        circuit.add_device("sg13_lv_nmos", ("D", "G", "VSS", "VSS"), w=length_text(finger * half), l=GAIN_CELL["l"],
                           ng=half)
    for _ in range(2):
        circuit.add_device("sg13_lv_nmos", ("VSS", "VSS", "VSS", "VSS"),
                           w=length_text(finger * GAIN_CELL["dummies"]), l=GAIN_CELL["l"], ng=GAIN_CELL["dummies"])
    return circuit


def schematic(design, bias, decap, rscale=1.0):
    """da4 from kit devices and our spiral model, with the bias generator and decoupling circuits given.
    rscale raises the series resistance of every spiral at every frequency, for the run with the model's Q
    error."""
    top = Circuit(design.name, list(PORTS))
    n = design.stages
    cells = {}
    for f in design.cell_fingers:
        cells.setdefault(f, gain_cell_circuit(f))

    # GATE LINE
    _bisected_t(top, design.gate, design.gate.nodes[0], "RFIN", rscale)
    for k in range(1, n):
        _add_spiral(top, design.gate.spiral, f"g{k}", f"g{k + 1}", rscale)
        if design.line_loss:
            _add_resistor(top, design.line_loss, f"g{k}", f"g{k + 1}")
    _bisected_t(top, design.gate, design.gate.nodes[-1], "gt", rscale)
    for k in range(1, n + 1):
        _add_mim(top, design.gate.padding[k - 1], f"g{k}", "VSS")

    # GATE TERMINATION AND BIAS FEED
    _add_resistor(top, design.rg, "gt", "gc")
    _add_mim(top, design.cg, "gc", "VSS")
    _add_resistor(top, design.feed, "bias", "gc")
    top.add_instance(bias, ("VDD", "VSS", "bias", "dt"), name="bias")

    # DRAIN LINE, FED FROM VDD THROUGH RD AND BY THE BIAS GENERATOR'S FEED AT DT
    _add_resistor(top, design.rd, "VDD", "dt")
    _bisected_t(top, design.drain, design.drain.nodes[0], "dt", rscale)
    for k in range(1, n):
        _add_spiral(top, design.drain.spiral, f"d{k}", f"d{k + 1}", rscale)
    _bisected_t(top, design.drain, design.drain.nodes[-1], "RFOUT", rscale)
    for k in range(1, n + 1):
        _add_mim(top, design.drain.padding[k - 1], f"d{k}", "VSS")

    # GAIN CELLS
    for k in range(1, n + 1):
        gate = f"g{k}"
        if design.stabiliser:
            gate = f"gs{k}"
            _add_resistor(top, design.stabiliser, f"g{k}", gate)
        top.add_instance(cells[design.cell_fingers[k - 1]], (f"d{k}", gate, "VSS"), name=f"cell{k}")

    # SUPPLY
    top.add_instance(decap, ("VDD", "VSS"), name="decap")
    return top
