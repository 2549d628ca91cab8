import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from towpath.cells import GAIN_CELL
from towpath.netlist import Device, length_text
from towpath.primitives.mos import finger_limits
from towpath.sizing.corners import CornerError, load_corners, simulation_root, worst
from towpath.sizing.survey import (DRAIN_FEED_CELLS, RD_WIDTH_UM, RPPD_CONTACT, RPPD_SHEET, RPPD_WIDEN_UM, STAGES,
                                   Z0, SurveyError, ratio_check, rppd_length_um, spiceinit)
from towpath.spice.numbers import spice_number
from towpath.spice.runner import SimulationError, run_ngspice
from towpath.spice.figures import FigureError, parse_figures
from towpath.tech import Limit, load_tech

ROOT = Path(__file__).resolve().parents[2]
CELL = ROOT / "build/cells/gain_cell.spice"
FOLDER = ROOT / "build/bias"
COMMAND = "python -m towpath.sizing.bias"
TIMEOUT = 300  # s for one corner's deck
WORKERS = 2

# THE GAIN CELL
FINGER_UM = spice_number(GAIN_CELL["w"], "m", -6)
CELL_LENGTH_UM = spice_number(GAIN_CELL["l"], "m", -6)
CELL_GM_ID = 10.57  # /V, the extracted cell at gm·Rd = 1.75 at tt in doc/da4_survey.md
# A cell's current at the drain line's level over its fingers' share of the replica's current at the same gate,
# read from this bench at tt with the default sizes: the line sits about 0.1 V above the replica's drain, which
# is at its gate, and the higher drain draws more current.
CELL_REPLICA_RATIO = 1.058

# THE CORE
# M1 and M2 are 1.5 um long. At the cell's 0.13 um, gm·R of the core follows the drain of M2, and with it VDD,
# and the cells' gm·Rd spread by more than 20% over the corners.
CORE_FINGER_UM = 4.5
CORE_LENGTH_UM = 1.5
CORE_UA_PER_UM = 9.1  # M1's current density, where CORE_GM_ID was read
# Both read from the bench at tt for the default sizes. The body effect on M2 lowers gm·R and moderate
# inversion raises it, and here they leave it 3% below the square law's 2(1 - 1/sqrt(K)).
CORE_GM_ID = 6.74  # /V
CORE_GM_R_RATIO = 0.972

# THE MIRRORS
PMOS_FINGER_UM = 10.0
PMOS_LENGTH_UM = 1.0  # output resistance, so the mirror ratio holds as VDD moves
PMOS_UA_PER_UM = 0.7  # weak inversion, so VSG stays under 0.5 V and M2 keeps its saturation at slow_hot
RESISTOR_WIDTH_UM = 2.0

# THE DRAIN FEED
# F3 sources about DRAIN_FEED_CELLS cells' current into the drain line's reverse end beside Rd, so that Rd
# carries the rest. The drop across Rd, n·gm·Rd/(gm/ID), grows as gm/ID falls when hot, and without the feed the
# drain line sinks to 0.25 to 0.30 V at 125 C and 1.08 V, where the cells leave saturation. F1 is a replica of a
# few of the cell's own fingers with its gate at OUT, so the feed follows the cells' current over process, supply
# and temperature, and F2 mirrors it into F3. F3's source-drain voltage is the drop across Rd.
DRAIN_FEED_RATIO = 8  # F3 over F2, whole fingers
DRAIN_FEED_FINGER_UM = 5.0
DRAIN_FEED_LENGTH_UM = 0.5  # for F3's output resistance, about 2 kohm beside Rd's 50 ohm
DRAIN_FEED_UA_PER_UM = 9.0  # F2 at the sizing's current: its VSG then leaves F1 in saturation at 1.08 V and 125 C
# F3 meets the drain line through an rsil body of about 1 ohm, nothing beside F3's kilohms. Where F3's drain and
# Rd's rppd share a node with no linear element, ngspice's transient takes about 12 Newton iterations a step
# (benches/kick.sp at tt cut to 3 ns: 100,254 iterations, 64 s), and with this body it takes 2 (12,052, 9 s).
DRAIN_FEED_STRIP = {"w": 4.0, "l": 0.5}

# THE START-UP GROUP
# S3 holds the start node high while the core is off, so S1 pulls pgate down and ngate up. Once the core
# runs, S2 pulls the start node low and S1 is cut off. S3 is as weak as the kit allows, and about 1 uA
# stays in S2 at fast_cold.
INJECTOR = {"w": 0.5, "l": 0.13}
SENSE = {"w": 4.0, "l": 0.13}
PULL_UP = {"w": 0.15, "l": 10.0}

# THE BENCH
GATE_FEED_OHM = 1000.0  # the rppd from OUT to the Rg-Cg junction
GATE_FEED_WIDTH_UM = 1.0
CG = 150e-12  # the larger end of Cg, the slower start
INPUT_BLOCK = 1e-9  # the user's DC block on RFIN, charged through the gate line
PORT_BLOCK = 1e-9
RAMP = 1e-6  # s, VDD from 0 V
TRAN_STOP = 100e-6  # s, five times the 20 us allowed for start-up
TRAN_STEP = 50e-9  # s, also the largest step
PROBE_HZ = 1e6
SETTLE_BAND = 0.01  # of each node's final value

# LIMITS OF THE CHECKS
HAND_CORNER = "tt"  # typical passives at 27 C, where the rppd equation holds
GM_RD_TOLERANCE = 0.03  # every corner against the target
MODEL_TOLERANCE = 0.03
RD_TOLERANCE = 0.02
CORE_HAND_TOLERANCE = 0.2  # room for the body effect and moderate inversion, not for a factor of 2
MIRROR_TOLERANCE = 0.1  # M5 at VDD against M4 as a diode, and F3 at the drop across Rd against F2
DRAIN_FEED_TOLERANCE = 0.1  # F1 against the replica: the same gate, but F1's drain sits at VDD less F2's VSG
SIZING_TOLERANCE = 0.05  # currents against the sizing equations
SETTLE_TOLERANCE = 0.35  # against the hand budget, which leaves out the line's own settling
LEAST_OUTPUT_UA = 150.0  # with OUT held at 0 V, so that 1.1 nF slews 0.6 V within 4.4 us
RUNNING_FRACTION = 0.5  # the line current at the end of the ramp against the sizing's


class BiasError(RuntimeError):
    pass


# OUT drives the cells' gates, and DFEED sources the drain feed's current into the drain line's reverse end.
PORTS = ("VDD", "VSS", "OUT", "DFEED")


# PARAMETERS
# name: (limit, whole number)
PARAMETERS = {
    "cell_width_um": (Limit("cell_width_um", FINGER_UM, 1000.0, "um", "one gain cell of whole fingers"), False),
    "gm_rd": (Limit("gm_rd", 0.1, 5.0, "", "the cell's gm·Rd"), False),
    "rd_ohm": (Limit("rd_ohm", 10.0, 200.0, "ohm", "the drain termination"), False),
    "k": (Limit("k", 2, 16, "", "M2's width over M1's, whole fingers"), True),
    "replica_fingers": (Limit("replica_fingers", 1, 40, "", "fingers of the output replica"), True),
    "mirror_ratio": (Limit("mirror_ratio", 1, 16, "", "M5 over M4, whole fingers"), True),
    "drain_feed_cells": (Limit("drain_feed_cells", 0.25, 2.0, "", "the drain feed's current in cells' currents"),
                         False),
    "drain_feed_ratio": (Limit("drain_feed_ratio", 1, 16, "", "F3 over F2, whole fingers"), True),
    "cell_gm_id": (Limit("cell_gm_id", 1.0, 30.0, "/V", "the cell's gm/ID"), False),
    "cell_replica_ratio": (Limit("cell_replica_ratio", 0.5, 1.5, "",
                                 "the cell's current over its share of the replica's"), False),
    "core_gm_id": (Limit("core_gm_id", 1.0, 30.0, "/V", "M1's gm/ID"), False),
    "gm_r_ratio": (Limit("gm_r_ratio", 0.5, 1.5, "", "the core's gm·R over the square law's"), False),
}
RESISTOR_WIDEST_UM = 20.0


def kit_parameters(tech):
    """The limits that come from the kit: the core's channel length and the width of the rppd body."""
    _, length, _ = finger_limits(tech, "sg13_lv_nmos")
    narrowest = tech.length(tech.rule("rppd_minW"))
    return {"core_length_um": (Limit("core_length_um", length.low, length.high, "um", length.source), False),
            "resistor_width_um": (Limit("resistor_width_um", narrowest, RESISTOR_WIDEST_UM, "um",
                                        "from the kit's rppd_minW"), False)}


def check_parameter(name, value, limits=PARAMETERS):
    """The value as a float, or a ValueError that gives the value and the allowed range."""
    limit, whole = limits[name]
    span = f"{limit.low:g} to {limit.high:g}{' ' + limit.unit if limit.unit else ''}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a number from {span}")
    if whole and value != int(value):
        raise ValueError(f"{name} {value:g} is not a whole number from {span}")
    if not limit.low <= value <= limit.high:
        raise ValueError(f"{name} {value:g} is outside {span}, {limit.source}")
    return float(value)


# SIZING
@dataclass(frozen=True)
class BiasDesign:
    cell_width_um: float
    gm_rd: float
    rd_ohm: float
    k: int
    replica_fingers: int
    mirror_ratio: int
    cell_gm_id: float
    cell_replica_ratio: float
    core_gm_id: float
    gm_r_ratio: float
    core_length_um: float
    resistor_width_um: float
    cell_gm: float  # S
    cell_current: float  # A, one cell
    replica_current: float  # A
    core_current: float  # A, each core branch
    core_gm: float  # S, M1
    r_ohm: float  # the core resistor at typical
    resistor_length_um: float
    core_fingers: int
    pmos_fingers: int  # in M3 and in M4
    drain_feed_cells: float
    drain_feed_ratio: int
    drain_feed_replica_fingers: int  # F1, of the cell's own finger
    drain_feed_diode_fingers: int  # F2
    drain_feed_replica_current: float  # A, F1 and F2
    drain_feed_current: float  # A, F3

    @property
    def own_current(self):
        """A, what the generator draws by the sizing for itself: both core branches, the replica, and F1 with F2.
        F3's current is not counted, because it flows into the cells."""
        return 2 * self.core_current + self.replica_current + self.drain_feed_replica_current

    def devices(self):
        """Every kit device of da4_bias in netlist order, grouped as core, output, drain feed and start-up."""
        def nmos(name, nodes, finger, length, fingers):
            return Device(name, "sg13_lv_nmos", nodes, {"w": length_text(finger * fingers), "l": length_text(length),
                                                        "ng": fingers})

        def pmos(name, nodes, fingers):
            return Device(name, "sg13_lv_pmos", nodes, {"w": length_text(PMOS_FINGER_UM * fingers),
                                                        "l": length_text(PMOS_LENGTH_UM), "ng": fingers})

        core = [
            nmos("M1", ("ngate", "ngate", "VSS", "VSS"), CORE_FINGER_UM, self.core_length_um, self.core_fingers),
            nmos("M2", ("pgate", "ngate", "rtop", "VSS"), CORE_FINGER_UM, self.core_length_um,
                 self.k * self.core_fingers),
            Device("R1", "rppd", ("rtop", "VSS", "VSS"), {"w": length_text(self.resistor_width_um),
                                                         "l": length_text(self.resistor_length_um), "b": 0}),
            pmos("M3", ("ngate", "pgate", "VDD", "VDD"), self.pmos_fingers),
            pmos("M4", ("pgate", "pgate", "VDD", "VDD"), self.pmos_fingers),
        ]
        output = [
            pmos("M5", ("OUT", "pgate", "VDD", "VDD"), self.mirror_ratio * self.pmos_fingers),
            nmos("M6", ("OUT", "OUT", "VSS", "VSS"), FINGER_UM, CELL_LENGTH_UM, self.replica_fingers),
        ]

        def feed_pmos(name, nodes, fingers):
            return Device(name, "sg13_lv_pmos", nodes, {"w": length_text(DRAIN_FEED_FINGER_UM * fingers),
                                                        "l": length_text(DRAIN_FEED_LENGTH_UM), "ng": fingers})

        feed = [
            nmos("F1", ("fgate", "OUT", "VSS", "VSS"), FINGER_UM, CELL_LENGTH_UM, self.drain_feed_replica_fingers),
            feed_pmos("F2", ("fgate", "fgate", "VDD", "VDD"), self.drain_feed_diode_fingers),
            feed_pmos("F3", ("fdrain", "fgate", "VDD", "VDD"), self.drain_feed_ratio * self.drain_feed_diode_fingers),
            Device("F4", "rsil", ("fdrain", "DFEED", "VSS"), {"w": length_text(DRAIN_FEED_STRIP["w"]),
                                                             "l": length_text(DRAIN_FEED_STRIP["l"]), "b": 0}),
        ]
        startup = [
            nmos("S1", ("pgate", "start", "ngate", "VSS"), INJECTOR["w"], INJECTOR["l"], 1),
            nmos("S2", ("start", "ngate", "VSS", "VSS"), SENSE["w"], SENSE["l"], 1),
            Device("S3", "sg13_lv_pmos", ("start", "VSS", "VDD", "VDD"),
                   {"w": length_text(PULL_UP["w"]), "l": length_text(PULL_UP["l"]), "ng": 1}),
        ]
        return {"CORE": core, "OUTPUT REPLICA": output, "DRAIN FEED": feed, "START-UP": startup}

    def subckt_text(self):
        lines = [f".subckt da4_bias {' '.join(PORTS)}"]
        for section, devices in self.devices().items():
            lines.append(f"* {section}")
            lines += [device.line() for device in devices]
        lines.append(".ends da4_bias")
        return "\n".join(lines) + "\n"


def core_gm_r_hand(k):
    """gm·R of M1 in a beta multiplier of ratio K in strong inversion, body effect left out."""
    if not k > 1:
        raise ValueError(f"K {k!r} must be above 1")
    return 2 * (1 - 1 / math.sqrt(k))


def size_bias(cell_width_um=180.0, gm_rd=1.75, rd_ohm=50.0, *, k=4, replica_fingers=4, mirror_ratio=4,
              cell_gm_id=CELL_GM_ID, cell_replica_ratio=CELL_REPLICA_RATIO, core_gm_id=CORE_GM_ID,
              gm_r_ratio=CORE_GM_R_RATIO, core_length_um=CORE_LENGTH_UM, resistor_width_um=RESISTOR_WIDTH_UM,
              drain_feed_cells=DRAIN_FEED_CELLS, drain_feed_ratio=DRAIN_FEED_RATIO, kit="ihp-sg13g2"):
    """The sizes of da4_bias that give each gain cell gm·Rd = gm_rd with its gate at OUT, and source about
    drain_feed_cells cells' current at DFEED."""
    given = dict(cell_width_um=cell_width_um, gm_rd=gm_rd, rd_ohm=rd_ohm, k=k, replica_fingers=replica_fingers,
                 mirror_ratio=mirror_ratio, cell_gm_id=cell_gm_id, cell_replica_ratio=cell_replica_ratio,
                 core_gm_id=core_gm_id, gm_r_ratio=gm_r_ratio, core_length_um=core_length_um,
                 resistor_width_um=resistor_width_um, drain_feed_cells=drain_feed_cells,
                 drain_feed_ratio=drain_feed_ratio)
    limits = {**PARAMETERS, **kit_parameters(load_tech(kit))}
    values = {name: check_parameter(name, value, limits) for name, value in given.items()}
    cell_fingers = values["cell_width_um"] / FINGER_UM
    if abs(cell_fingers - round(cell_fingers)) > 1e-6:
        raise ValueError(f"cell_width_um {cell_width_um:g} is not a whole number of {FINGER_UM:g} um fingers")
    cell_fingers = round(cell_fingers)
    if values["replica_fingers"] > cell_fingers:
        raise ValueError(f"replica_fingers {replica_fingers} is above the cell's {cell_fingers} fingers")

    # cell, replica and core currents
    cell_gm = values["gm_rd"] / values["rd_ohm"]
    cell_current = cell_gm / values["cell_gm_id"]
    finger_current = cell_current / values["cell_replica_ratio"] / cell_fingers  # of a replica finger at OUT
    replica_current = finger_current * values["replica_fingers"]
    core_current = replica_current / values["mirror_ratio"]

    # core resistor from gm·R of M1
    core_gm = values["core_gm_id"] * core_current
    r_ohm = values["gm_r_ratio"] * core_gm_r_hand(values["k"]) / core_gm
    resistor_length_um = rppd_length_um(r_ohm, values["resistor_width_um"])

    # unit counts at the densities where the ratios above were read
    core_fingers = max(1, round(core_current * 1e6 / (CORE_UA_PER_UM * CORE_FINGER_UM)))
    pmos_fingers = max(1, round(core_current * 1e6 / (PMOS_UA_PER_UM * PMOS_FINGER_UM)))

    # drain feed: F1 of the cell's fingers at OUT, F2 its diode, F3 = drain_feed_ratio·F2
    feed_ratio = int(values["drain_feed_ratio"])
    feed_fingers = max(1, round(values["drain_feed_cells"] * cell_fingers / feed_ratio))
    feed_replica_current = finger_current * feed_fingers
    diode_fingers = max(1, round(feed_replica_current * 1e6 / (DRAIN_FEED_UA_PER_UM * DRAIN_FEED_FINGER_UM)))
    return BiasDesign(values["cell_width_um"], values["gm_rd"], values["rd_ohm"], int(values["k"]),
                      int(values["replica_fingers"]), int(values["mirror_ratio"]), values["cell_gm_id"],
                      values["cell_replica_ratio"],
                      values["core_gm_id"], values["gm_r_ratio"], values["core_length_um"],
                      values["resistor_width_um"], cell_gm, cell_current, replica_current, core_current, core_gm,
                      r_ohm, resistor_length_um, core_fingers, pmos_fingers, values["drain_feed_cells"], feed_ratio,
                      feed_fingers, diode_fingers, feed_replica_current, feed_replica_current * feed_ratio)


# THE BENCH
def rppd_typical_ohm(width_um, length_um):
    """The kit's rppd at typical and 27 C: sheet·l/(w + 6 nm) + 2·rzspec/w."""
    return RPPD_SHEET * length_um / (width_um + RPPD_WIDEN_UM) + 2 * RPPD_CONTACT / (width_um * 1e-6)


# FIGURES
# The start-up group is read through the currents around it, so that the bench also runs without it.
OP_FIGURES = ("line_v", "rd_ohm", "line_ma", "out_v", "gate_v", "bias_ua", "held_ua", "held_core_ua", "core_ua",
              "core_m2_ua", "core_gm_ms", "core_r_ohm", "replica_ua", "replica_gm_ms", "mirror_ua", "m3_ua", "m4_ua",
              "m5_ua", "f1_ua", "f2_ua", "f3_ua")
MARGIN_DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6", "f1", "f2", "f3")
MARGIN_FIGURES = tuple(f"margin_{name}_v" for name in MARGIN_DEVICES)
PROBE_FIGURES = ("probe_gm_ms", "probe_ma")
AC_FIGURES = ("gm_ms",)
TRAN_FIGURES = ("out_end_v", "gate_end_v", "line_end_v", "line_end_ma", "gate_settle_us", "line_settle_us")
FIGURES = OP_FIGURES + MARGIN_FIGURES + PROBE_FIGURES + AC_FIGURES + TRAN_FIGURES


def _echo(names):
    """Each figure is echoed at once, because a vector of one analysis is out of reach after the next."""
    return [f"echo \"{name} = $&{name}\"" for name in names]


def _device(instance, name, model):
    return f"@n.{instance}.x{name}.n{model}"


MODELS = {"m1": "sg13_lv_nmos", "m2": "sg13_lv_nmos", "m3": "sg13_lv_pmos", "m4": "sg13_lv_pmos",
          "m5": "sg13_lv_pmos", "m6": "sg13_lv_nmos", "f1": "sg13_lv_nmos", "f2": "sg13_lv_pmos",
          "f3": "sg13_lv_pmos"}


def deck(corner, kit_root, bias_text, cell=CELL, rd_ohm=Z0):
    """The bench of one corner: da4_bias on a lumped drain line, its DFEED at the line's end beside Rd, with a
    second generator whose OUT is held at 0 V, and a VDD ramp from 0 V."""
    rd_length = rppd_length_um(rd_ohm, RD_WIDTH_UM)
    feed_length = rppd_length_um(GATE_FEED_OHM, GATE_FEED_WIDTH_UM)
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    margins = [f"let margin_{name}_v = {_device('xbias', name, MODELS[name])}[vds] - "
               f"{_device('xbias', name, MODELS[name])}[vdss]" for name in MARGIN_DEVICES]
    settle = []
    for node, net in (("gate", "gate"), ("line", "dline")):
        settle += [f"let {node}_late = (abs(v({net}) - {node}_end_v) gt {SETTLE_BAND:g} * abs({node}_end_v)) * time",
                   f"let {node}_settle_us = (vecmax({node}_late) - {RAMP:g}) * 1e6"]
    lines = [
        f"da4_bias on a lumped drain line at {corner.name}",
        corner.header(kit_root),
        f".include {Path(cell).resolve()}",
        bias_text.rstrip(),
        "",
        "* SUPPLY AND BIAS",
        f"Vdd vdd 0 dc {{vdd}} pwl(0 0 {RAMP:g} {{vdd}})",
        "Vbias vdd vbias dc 0",
        "Xbias vbias 0 out dline da4_bias",
        "",
        "* GATE TERMINATION AND INPUT BLOCK",
        f"XRfeed out gbias 0 rppd w={GATE_FEED_WIDTH_UM:g}u l={feed_length:g}u b=0",
        f"Cg gbias 0 {CG:g}",
        f"XRg gbias gate 0 rppd w={RD_WIDTH_UM:g}u l={rd_length:g}u b=0",
        f"Cin gate rfin {INPUT_BLOCK:g}",
        "Rsource rfin 0 50",
        "",
        "* DRAIN LINE",
        "Vline vdd rdtop dc 0",
        f"XRd rdtop dline 0 rppd w={RD_WIDTH_UM:g}u l={rd_length:g}u b=0",
        f"Cout dline port {PORT_BLOCK:g}",
        "Rload port 0 50",
        *(f"X{k} dline gate 0 gain_cell" for k in range(1, STAGES + 1)),
        "",
        "* PROBE CELL, ITS DRAIN HELD AT THE LINE'S LEVEL",
        "Vgp pg gate dc 0 ac 1",
        "Vdp pd 0 dc 0.5",
        "Xp pd pg 0 gain_cell",
        "",
        "* SECOND GENERATOR, OUT HELD AT 0 V",
        "Vheld_supply vheld 0 dc {vdd}",
        "* its DFEED on its own supply, so that F3 carries nothing",
        "Xheld vheld 0 held vheld da4_bias",
        "Vheld held 0 dc 0",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* OPERATING POINT",
        "op",
        "let line_v = v(dline)",
        "let rd_ohm = (v(rdtop) - v(dline)) / i(vline)",
        "let line_ma = i(vline) * 1e3",
        "let out_v = v(out)",
        "let gate_v = v(gate)",
        "let bias_ua = i(vbias) * 1e6",
        "let held_ua = i(vheld) * 1e6",
        f"let held_core_ua = {_device('xheld', 'm1', nmos)}[ids] * 1e6",
        f"let core_ua = {_device('xbias', 'm1', nmos)}[ids] * 1e6",
        f"let core_m2_ua = {_device('xbias', 'm2', nmos)}[ids] * 1e6",
        f"let core_gm_ms = {_device('xbias', 'm1', nmos)}[gm] * 1e3",
        f"let core_r_ohm = v(xbias.rtop) / {_device('xbias', 'm2', nmos)}[ids]",
        f"let replica_ua = {_device('xbias', 'm6', nmos)}[ids] * 1e6",
        f"let replica_gm_ms = {_device('xbias', 'm6', nmos)}[gm] * 1e3",
        f"let mirror_ua = {_device('xheld', 'm4', pmos)}[ids] * 1e6",
        *(f"let {name}_ua = {_device('xbias', name, MODELS[name])}[ids] * 1e6"
          for name in ("m3", "m4", "m5", "f1", "f2", "f3")),
        *_echo(OP_FIGURES),
        *margins,
        *_echo(MARGIN_FIGURES),
        "",
        "* PROBE AT THE LINE'S LEVEL",
        "alter vdp dc = $&line_v",
        "op",
        f"let probe_gm_ms = ({_device('xp', 'm1', nmos)}[gm] + {_device('xp', 'm2', nmos)}[gm]) * 1e3",
        "let probe_ma = -i(vdp) * 1e3",
        *_echo(PROBE_FIGURES),
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        "let gm_ms = real(-i(vdp) / v(pg)) * 1e3",
        *_echo(AC_FIGURES),
        "",
        "* VDD RAMP",
        f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
        "let last = length(time) - 1",
        "let gate_end_v = v(gate)[last]",
        "let line_end_v = v(dline)[last]",
        "let out_end_v = v(out)[last]",
        "let line_end_ma = i(vline)[last] * 1e3",
        *settle,
        *_echo(TRAN_FIGURES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_output(text):
    """Every figure of one corner's run. A missing, truncated or garbled output fails with a FigureError."""
    if not text or not text.strip():
        raise FigureError("the bias bench printed nothing")
    return parse_figures(text, FIGURES)


# ONE CORNER
@dataclass
class CornerResult:
    corner: object
    figures: dict
    derived: dict = field(default_factory=dict)


def started(figures, expected_line_ma, band=SETTLE_BAND, fraction=RUNNING_FRACTION):
    """True where OUT, the gate and the line end the ramp within the band of their operating point and the
    cells draw at least `fraction` of the sizing's current, so that a bias that never starts fails even if its
    operating point is dead as well."""
    for name in ("out", "gate", "line"):
        op, end = figures[f"{name}_v"], figures[f"{name}_end_v"]
        if not abs(end - op) <= band * abs(op):
            return False
    return figures["line_end_ma"] >= fraction * expected_line_ma


def settle_hand_us(capacitance, gate_v, line_v, output_a, feed_ohm, gm_out, gain, band=SETTLE_BAND):
    """The start-up budget C·Vg/Iout + (Rfeed + 1/gm_out)·C·ln(Av·Vg/(band·Vd)) in us."""
    for name, value in (("capacitance", capacitance), ("gate", gate_v), ("line", line_v), ("output current", output_a),
                        ("feed", feed_ohm), ("gm_out", gm_out), ("gain", gain)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} is not a positive number")
    slew = capacitance * gate_v / output_a
    tail = (feed_ohm + 1 / gm_out) * capacitance * math.log(gain * gate_v / (band * line_v))
    return (slew + tail) * 1e6


def analyse(corner, figures, design):
    result = CornerResult(corner, dict(figures))
    derived = result.derived
    derived["gm_rd"] = figures["gm_ms"] * 1e-3 * figures["rd_ohm"]
    derived["core_gm_r"] = figures["core_gm_ms"] * 1e-3 * figures["core_r_ohm"]
    derived["settle_us"] = max(0.0, figures["gate_settle_us"], figures["line_settle_us"])
    derived["started"] = started(figures, (STAGES * design.cell_current - design.drain_feed_current) * 1e3)
    margins = {name: figures[f"margin_{name}_v"] for name in MARGIN_DEVICES}
    derived["least_margin"] = worst(margins, "min")
    derived["core_shift"] = figures["held_core_ua"] / figures["core_ua"] - 1
    derived["startup_ua"] = (figures["bias_ua"] - figures["m3_ua"] - figures["m4_ua"] - figures["m5_ua"]
                             - figures["f2_ua"] - figures["f3_ua"])
    return result


def second_readings(result, design):
    """Each kind of figure against a hand calculation or a second reading on one corner (tt), as
    {name: (reading, second, ratio, failure)} with failure None where the ratio is inside its tolerance."""
    f, d = result.figures, result.derived
    hand_rd = rppd_typical_ohm(RD_WIDTH_UM, rppd_length_um(design.rd_ohm, RD_WIDTH_UM))
    hand_line = result.corner.vdd - (STAGES * f["probe_ma"] * 1e-3 - f["f3_ua"] * 1e-6) * hand_rd
    branches = f["core_ua"] + f["core_m2_ua"] + f["replica_ua"] + f["f1_ua"] + f["f3_ua"]
    hand_settle = settle_hand_us(CG + INPUT_BLOCK, f["gate_v"], f["line_v"], f["held_ua"] * 1e-6, GATE_FEED_OHM,
                                 f["replica_gm_ms"] * 1e-3, STAGES * d["gm_rd"])
    readings = {
        "gm of the probe from its AC current against the model's gm": (
            "gm", f["gm_ms"], f["probe_gm_ms"], MODEL_TOLERANCE),
        "Rd against the kit's rppd equation at typical": ("Rd", f["rd_ohm"], hand_rd, RD_TOLERANCE),
        "the line's level against VDD less n times the probe's current, less the drain feed's, through Rd": (
            "line", f["line_v"], hand_line, MODEL_TOLERANCE),
        "gm·R of M1 against 2(1 - 1/sqrt(K))": (
            "core gm·R", d["core_gm_r"], core_gm_r_hand(design.k), CORE_HAND_TOLERANCE),
        "M1's current against the sizing": ("core current", f["core_ua"], design.core_current * 1e6,
                                            SIZING_TOLERANCE),
        "the replica's current against the sizing": ("replica current", f["replica_ua"],
                                                      design.replica_current * 1e6, SIZING_TOLERANCE),
        "output current with OUT at 0 V against the mirror ratio times M4": (
            "held output", f["held_ua"], design.mirror_ratio * f["mirror_ua"], MIRROR_TOLERANCE),
        "the bias's own current against M1, M2, M6, F1 and F3": (
            "bias current", f["bias_ua"], branches, MODEL_TOLERANCE),
        "F1's current against the replica's, scaled by their fingers": (
            "feed replica", f["f1_ua"], f["replica_ua"] * design.drain_feed_replica_fingers / design.replica_fingers,
            DRAIN_FEED_TOLERANCE),
        "the drain feed's current against the feed ratio times F2's": (
            "feed", f["f3_ua"], design.drain_feed_ratio * f["f2_ua"], MIRROR_TOLERANCE),
        "settling after the ramp against the hand budget": (
            "settling", d["settle_us"], hand_settle, SETTLE_TOLERANCE),
    }
    checked = {}
    for name, (what, reading, second, tolerance) in readings.items():
        try:
            checked[name] = (*ratio_check(what, reading, second, tolerance), None)
        except SurveyError as error:
            ratio = reading / second if second else math.nan
            checked[name] = (reading, second, ratio, str(error))
    return checked


def spread(results):
    """The least and greatest gm·Rd over the corners, as (corner, value) each, and their difference."""
    values = {r.corner.name: r.derived["gm_rd"] for r in results}
    least, greatest = worst(values, "min"), worst(values, "max")
    return least, greatest, greatest[1] - least[1]


def corner_checks(results, design):
    """Every failure over the corners as a sentence, none where the generator meets its targets."""
    failures = []
    for r in results:
        name, f, d = r.corner.name, r.figures, r.derived
        if not abs(d["gm_rd"] / design.gm_rd - 1) <= GM_RD_TOLERANCE:
            failures.append(f"{name}: gm·Rd {d['gm_rd']:.3f} is outside {design.gm_rd:g} ± {GM_RD_TOLERANCE:.0%}")
        if not d["started"]:
            failures.append(f"{name}: the VDD ramp leaves the gate at {f['gate_end_v']:.3f} V and the line at "
                            f"{f['line_end_v']:.3f} V with {f['line_end_ma']:.2f} mA, not at its operating point")
        device, margin = d["least_margin"]
        if not margin > 0:
            failures.append(f"{name}: {device.upper()} is {-margin:.3f} V short of saturation")
    least = worst({r.corner.name: r.figures["held_ua"] for r in results}, "min")
    if not least[1] >= LEAST_OUTPUT_UA:
        failures.append(f"the least output current with OUT at 0 V is {least[1]:.0f} uA at {least[0]}, "
                        f"below {LEAST_OUTPUT_UA:g} uA")
    return failures


# EVERY CORNER
def run_corner(corner, folder, kit_root, bias_text, cell=CELL, rd_ohm=Z0, timeout=TIMEOUT):
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    return read_output(run_ngspice(deck(corner, kit_root, bias_text, cell, rd_ohm), folder, timeout))


def bench(design=None, folder=FOLDER, cell=CELL, corners=None, kit="ihp-sg13g2", bias_text=None, workers=WORKERS):
    """Every corner's bench, at most `workers` ngspice runs at once, one thread each."""
    design = design or size_bias(kit=kit)
    cell = Path(cell)
    if not cell.is_file():
        raise BiasError(f"{cell} is missing: draw the gain cell first (make cells)")
    try:
        kit_root = simulation_root(kit)
    except CornerError as error:
        raise BiasError(str(error)) from None
    corners = corners or load_corners()
    text = bias_text or design.subckt_text()
    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        jobs = {c.name: pool.submit(run_corner, c, folder, kit_root, text, cell, design.rd_ohm) for c in corners}
        figures = {name: job.result() for name, job in jobs.items()}
    return [analyse(c, figures[c.name], design) for c in corners]


# REPORT
def report_lines(design, results, readings):
    lines = [f"da4_bias for gm·Rd = {design.gm_rd:g} with Rd = {design.rd_ohm:g} ohm: K = {design.k}, "
             f"R = {design.r_ohm:.0f} ohm (rppd {design.resistor_width_um:g} x {design.resistor_length_um:g} um), "
             f"core {design.core_current * 1e6:.1f} uA a branch, replica {design.replica_fingers} fingers at "
             f"{design.replica_current * 1e6:.0f} uA, drain feed {design.drain_feed_replica_fingers} cell fingers into "
             f"{design.drain_feed_ratio} x {design.drain_feed_diode_fingers} PMOS fingers, "
             f"{design.drain_feed_current * 1e3:.2f} mA",
             "",
             f"{'corner':<10} {'gm mS':>6} {'Rd ohm':>6} {'gm·Rd':>6} {'line V':>6} {'OUT V':>6} {'bias uA':>7} "
             f"{'held uA':>7} {'feed uA':>7} {'core uA':>7} {'core gm·R':>9} {'held shift':>10} {'start-up uA':>11} "
             f"{'started':>7} "
             f"{'settle us':>9} {'least margin':>12}"]
    for r in results:
        f, d = r.figures, r.derived
        device, margin = d["least_margin"]
        lines.append(f"{r.corner.name:<10} {f['gm_ms']:6.2f} {f['rd_ohm']:6.2f} {d['gm_rd']:6.3f} {f['line_v']:6.3f} "
                     f"{f['out_v']:6.3f} {f['bias_ua']:7.0f} {f['held_ua']:7.0f} {f['f3_ua']:7.0f} {f['core_ua']:7.1f} "
                     f"{d['core_gm_r']:9.3f} {d['core_shift']:10.2%} {d['startup_ua']:11.2f} "
                     f"{'yes' if d['started'] else 'no':>7} "
                     f"{d['settle_us']:9.2f} {device.upper() + f' {margin:.3f} V':>12}")
    (low_name, low), (high_name, high), width = spread(results)
    held = {r.corner.name: r.figures["held_ua"] for r in results}
    least = worst(held, "min")
    lines += ["",
              f"gm·Rd runs from {low:.3f} at {low_name} to {high:.3f} at {high_name}, a spread of {width:.3f} "
              f"({width / design.gm_rd:.1%} of {design.gm_rd:g})",
              "output current with OUT at 0 V: "
              + ", ".join(f"{value:.0f} uA at {name}" for name, value in held.items())
              + f", the least {least[1]:.0f} uA at {least[0]}",
              ""]
    for name, (reading, second, ratio, failure) in readings.items():
        lines.append(f"{'FAIL' if failure else 'PASS'}  {name}: {reading:.4g} against {second:.4g}, ratio {ratio:.3f}")
    for r in results:
        if r.corner.name == HAND_CORNER:
            f = r.figures
            lines += ["", f"M1 at {HAND_CORNER}: gm/ID {f['core_gm_ms'] / f['core_ua'] * 1e3:.2f} /V and gm·R "
                          f"{r.derived['core_gm_r'] / core_gm_r_hand(design.k):.3f} of the square law's, where the "
                          f"sizing takes {design.core_gm_id:g} /V and {design.gm_r_ratio:g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="da4_bias on a lumped drain line at every corner")
    parser.add_argument("--folder", default=str(FOLDER.relative_to(ROOT)),
                        help="run folders, one a corner (default build/bias)")
    parser.add_argument("--cell", default=str(CELL.relative_to(ROOT)),
                        help="schematic gain_cell netlist (default build/cells/gain_cell.spice)")
    args = parser.parse_args(argv)

    try:
        design = size_bias()
        results = bench(design, args.folder, args.cell)
        typical = [r for r in results if r.corner.name == HAND_CORNER]
        if not typical:
            raise BiasError(f"no corner is named {HAND_CORNER}, where the hand calculations hold")
        readings = second_readings(typical[0], design)
    except (BiasError, SurveyError, FigureError, SimulationError, ValueError) as error:
        print(f"bias: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print("\n".join(report_lines(design, results, readings)))
    failures = corner_checks(results, design)
    failures += [failure for *_, failure in readings.values() if failure]
    for failure in failures:
        print(f"bias: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
