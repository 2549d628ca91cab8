import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from towpath.netlist import Circuit, length_text, to_spice
from towpath.primitives.mos import DEVICES, finger_limits, least_finger
from towpath.sizing.corners import CornerError, load_corners, simulation_root, worst
from towpath.sizing.survey import RD_WIDTH_UM, Z0, SurveyError, ratio_check, rppd_length_um, spiceinit
from towpath.spice.numbers import spice_text
from towpath.spice.runner import SimulationError, run_ngspice
from towpath.spice.figures import FigureError, parse_figures
from towpath.tech import Limit, load_tech

COMMAND = "python -m towpath.sizing.decoupling"
NAME = "da4_decap"
SHORTED_NAME = "da4_decap_shorted"
DAMPED_NET = "damped"
TIMEOUT = 300  # s for one corner's deck
WORKERS = 2  # corners run at once

# THE SUPPLY LEAD AND THE LOAD ON VDD
LEAD_INDUCTANCE = 1e-9  # H
LEAD_RESISTANCE = 0.1  # ohm
LINE_DROP_V = 0.65  # the drop across Rd at tt, so that the load's rppd carries about the DA current
Z_LIMIT = 5.0  # ohm, |Z| of the VDD node from 0.1 to 10 GHz
SWEEP_HZ = (0.1e9, 10e9)
POINTS_PER_DECADE = 200

# THE DESIGN
TOTAL_CAPACITANCE = 150e-12  # F
DAMPED_FRACTION = 0.9
# 2.9 ohm is a little above sqrt(L/C) = 2.58 ohm. rsil moves from 0.70 to 1.45 times its typical value over the
# corners, and 2.9 ohm leaves the largest |Z| of slow_hot and fast_cold about level.
DAMPING_RESISTANCE = 2.9  # ohm at tt
DEVICE = "sg13_lv_nmos"
FINGER_UM = 5.0
LENGTH_UM = 1.0
FINGERS = 50
RSIL_WIDTH_UM = 4.0
RSIL_BODIES = 4

# INPUT RANGES
CAPACITANCE_RANGE = (10.0, 1000.0)  # pF
FRACTION_RANGE = (0.05, 0.95)
RESISTANCE_RANGE = (0.5, 20.0)  # ohm
BODIES_RANGE = (1, 64)

# THE KIT'S CARDS
# MOS capacitance of an inverted channel per gate area at tt, L = 1 um, read from the kit's models and used to
# count devices. The corner runs report the simulated value.
DENSITY_FF_UM2 = {"sg13_lv_nmos": 12.6, "sg13_lv_pmos": 12.3}
TOXO_NM = {"sg13_lv_nmos": 2.2404, "sg13_lv_pmos": 1.9704}  # sg13g2_moslv_parm.lib
TOXO_FACTOR = {  # cornerMOSlv.lib, nmos and pmos
    "tt": (1.00, 1.00), "ss": (1.04, 1.04), "ff": (0.96, 0.96), "sf": (1.02, 0.98), "fs": (0.98, 1.02)}
EPSILON_OX = 3.9 * 8.854e-12  # F/m
RSIL_SHEET = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}  # ohm/sq, cornerRES.lib
RSIL_HEAD = 4.5e-6  # ohm·m, rzspec of one head
# The kit's rsil subcircuit widens the body by 10 nm and its r3_cmc card by another 10 nm (xw).
RSIL_WIDEN_UM = 0.02
RSIL_TC = (3100e-6, 0.3e-6)  # tc1, tc2 of body and heads, from 27 C

# AGREEMENT OF THE SECOND READINGS
# Poly depletion and the depth of the inversion layer keep the inverted channel near 0.82 of Cox.
DENSITY_TOLERANCE = 0.25
CHANNEL_TOLERANCE = 0.2
DAMPING_TOLERANCE = 0.02
RESONANCE_TOLERANCE = 0.05
NETWORK_TOLERANCE = 0.05

DEVICE_KEYS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
BENCHES = {"damped": NAME, "shorted": SHORTED_NAME, "deleted": None}
DEVICE_FIGURES = ("c_pf", "gds_ms", "share", "rg_ohm", "re_1g_ohm", "re_10g_ohm")
FIGURES = (("damping_ohm",) + tuple(f"{key}_{name}" for key in DEVICE_KEYS.values() for name in DEVICE_FIGURES)
           + tuple(f"{name}_{tag}_{unit}" for tag in BENCHES for name, unit in
                   (("zmax", "ohm"), ("fpeak", "ghz"), ("load", "ohm"))))


class DecouplingError(RuntimeError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} {value!r} is not a finite number")
    return float(value)


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{what} {value!r} is not a whole number")
    return value


# SIZING
@dataclass(frozen=True)
class DecapSizes:
    dev: str
    finger_um: float
    length_um: float
    fingers: int  # ng of one device
    undamped: int  # devices straight across VDD and VSS
    damped: int  # devices behind the damping resistor
    rsil_width_um: float
    rsil_length_um: float
    rsil_bodies: int  # in parallel

    @property
    def devices(self):
        return self.undamped + self.damped

    @property
    def device_area_um2(self):
        return self.finger_um * self.length_um * self.fingers

    @property
    def gate_area_um2(self):
        return self.devices * self.device_area_um2

    @property
    def capacitance(self):
        """The total C that the sizing counts on, in F."""
        return self.gate_area_um2 * DENSITY_FF_UM2[self.dev] * 1e-15

    @property
    def resistance(self):
        """The damping resistor at tt, 27 C, in ohm."""
        return rsil_resistance(self.rsil_width_um, self.rsil_length_um, self.rsil_bodies)


def rsil_resistance(width_um, length_um, bodies, sheet=RSIL_SHEET["typ"], temp=27.0):
    """Bodies of rsil in parallel on the kit's model: R = sheet·l/(w + 20 nm) + 2·rzspec/w a body, both parts
    with the same temperature coefficients."""
    body = sheet * length_um / (width_um + RSIL_WIDEN_UM) + 2 * RSIL_HEAD / (width_um * 1e-6)
    delta = temp - 27.0
    return body * (1 + RSIL_TC[0] * delta + RSIL_TC[1] * delta ** 2) / bodies


def rsil_length_um(resistance, width_um, bodies, least_um=0.5, grid_um=0.005):
    """Length of each of `bodies` rsil bodies of width_um in parallel that give `resistance` at tt, on the
    grid, or a ValueError when the heads alone reach it or the body falls under the kit's least length."""
    target = resistance * bodies
    heads = 2 * RSIL_HEAD / (width_um * 1e-6)
    if not target > heads:
        raise ValueError(f"{bodies} rsil bodies {width_um:g} um wide have {heads / bodies:.3g} ohm in their heads "
                         f"alone, at or above {resistance:g} ohm")
    length = round(round((target - heads) * (width_um + RSIL_WIDEN_UM) / RSIL_SHEET["typ"] / grid_um) * grid_um, 6)
    if length < least_um:
        raise ValueError(f"rsil bodies of {length:g} um are shorter than the kit's {least_um:g} um: "
                         f"use fewer or narrower bodies for {resistance:g} ohm")
    return length


def size_decap(capacitance=TOTAL_CAPACITANCE, damped_fraction=DAMPED_FRACTION, resistance=DAMPING_RESISTANCE,
               dev=DEVICE, finger_um=FINGER_UM, length_um=LENGTH_UM, fingers=FINGERS, rsil_width_um=RSIL_WIDTH_UM,
               rsil_bodies=RSIL_BODIES, kit="ihp-sg13g2"):
    """The decoupling's devices and damping resistor, from the total C (F), the part of it behind the damping
    resistor and that resistor at tt (ohm). Every input is checked before anything is sized."""
    if dev not in DEVICES:
        raise ValueError(f"device {dev!r} is not one of {', '.join(DEVICES)}")
    tech = load_tech(kit)
    width_limit, length_limit, gates = finger_limits(tech, dev)
    source = "the decoupling's sizing range"
    picofarad = Limit("total C", *CAPACITANCE_RANGE, "pF", source).check(_number(capacitance, "total C") * 1e12)
    damped_fraction = Limit("damped fraction", *FRACTION_RANGE, "of the total", source).check(
        _number(damped_fraction, "damped fraction"))
    resistance = Limit("damping resistance", *RESISTANCE_RANGE, "ohm", source).check(
        _number(resistance, "damping resistance"))
    finger_um = width_limit.check(_number(finger_um, "finger width"))
    length_um = length_limit.check(_number(length_um, "gate length"))
    fingers = Limit("ng", 1, gates, "gates", f"the kit's range for one {dev}").check(_whole(fingers, "ng"))
    rsil_width = Limit("rsil width", tech.length(tech.rule("rsil_minW")), tech.length(tech.rule("rsil_maxW")), "um",
                       "the kit's range for rsil")
    rsil_width_um = rsil_width.check(_number(rsil_width_um, "rsil width"))
    rsil_bodies = Limit("rsil count", *BODIES_RANGE, "bodies", source).check(_whole(rsil_bodies, "rsil count"))
    if finger_um < least_finger(tech):
        raise ValueError(f"finger width {finger_um:g} um leaves no room for a source or drain contact, which needs "
                         f"{least_finger(tech):g} um")
    for what, value in (("finger width", finger_um), ("gate length", length_um), ("rsil width", rsil_width_um)):
        if not tech.on_grid(value):
            raise ValueError(f"{what} {value:g} um is off the {tech.grid * 1000:g} nm grid")

    device = finger_um * length_um * fingers * DENSITY_FF_UM2[dev] * 1e-3
    total = round(picofarad / device)
    damped = round(total * damped_fraction)
    undamped = total - damped
    if damped < 1 or undamped < 1:
        raise ValueError(f"{total} devices of {device:.3g} pF can't be split {damped_fraction:g} to "
                         f"{1 - damped_fraction:g}: use smaller devices")
    length = rsil_length_um(resistance, rsil_width_um, rsil_bodies, tech.length(tech.rule("rsil_minL")), tech.grid)
    return DecapSizes(dev, finger_um, length_um, fingers, undamped, damped, rsil_width_um, length, rsil_bodies)


# THE SUBCIRCUIT
def _mos_nodes(dev, top, bottom):
    """d, g, s, b of a MOS capacitor between top (toward VDD) and bottom (VSS)."""
    if DEVICES[dev] == "n":
        return (bottom, top, bottom, bottom)
    return (top, bottom, top, top)


def _damped_nodes(dev):
    """The damped devices' upper and lower node, and the damping resistor's two ends, on the gate side."""
    if DEVICES[dev] == "n":
        return (DAMPED_NET, "VSS"), ("VDD", DAMPED_NET)
    return ("VDD", DAMPED_NET), (DAMPED_NET, "VSS")


def decap_circuit(sizes, name=NAME):
    """The decoupling as a Circuit of kit devices: the undamped devices across VDD and VSS, and the damped ones
    behind the rsil bodies. An nmos has its gate on the upper node, a pmos its well and diffusions."""
    circuit = Circuit(name, ["VDD", "VSS"])
    mos = {"w": length_text(sizes.finger_um * sizes.fingers), "l": length_text(sizes.length_um), "ng": sizes.fingers}
    for _ in range(sizes.undamped):
        circuit.add_device(sizes.dev, _mos_nodes(sizes.dev, "VDD", "VSS"), **mos)
    damped, resistor = _damped_nodes(sizes.dev)
    for _ in range(sizes.damped):
        circuit.add_device(sizes.dev, _mos_nodes(sizes.dev, *damped), **mos)
    for _ in range(sizes.rsil_bodies):
        circuit.add_device("rsil", (*resistor, "VSS"), w=length_text(sizes.rsil_width_um),
                           l=length_text(sizes.rsil_length_um), b=0)
    return circuit


def decap_spice(sizes, name=NAME):
    return to_spice(decap_circuit(sizes, name))


# THE DECK
def _shorted(sizes):
    """The decoupling with its damping resistor shorted by a 0 V source, for the undamped case only."""
    lines = decap_circuit(sizes, SHORTED_NAME).body().splitlines()
    ends = " ".join(_damped_nodes(sizes.dev)[1])
    return "\n".join([*lines[:-1], f"Vshort {ends} 0", lines[-1]])


def _bench(tag, circuit):
    """|Z| at a VDD pin fed through the lead from an ideal source, loaded by Rd's rppd to an AC ground."""
    rppd_length = rppd_length_um(Z0, RD_WIDTH_UM)
    lines = [
        f"Vsupply_{tag} supply_{tag} 0 dc {{vdd}}",
        f"Rlead_{tag} supply_{tag} lead_{tag} {LEAD_RESISTANCE:g}",
        f"Llead_{tag} lead_{tag} pin_{tag} {spice_text(LEAD_INDUCTANCE)}",
        f"XRload_{tag} pin_{tag} line_{tag} 0 rppd w={RD_WIDTH_UM:g}u l={rppd_length:g}u b=0",
        f"Vline_{tag} line_{tag} 0 dc {{vdd - {LINE_DROP_V:g}}}",
        f"Iprobe_{tag} 0 pin_{tag} dc 0 ac 1",
    ]
    if circuit:
        lines.append(f"Xdecap_{tag} pin_{tag} 0 {circuit}")
    return lines


def _echo(names):
    return [f"echo \"{name} = $&{name}\"" for name in names]


def _bench_load(tag):
    name = f"load_{tag}_ohm"
    return [f"let {name} = (v(pin_{tag}) - v(line_{tag})) / i(vline_{tag})", *_echo((name,))]


def _bench_peak(tag):
    zmax, fpeak = f"zmax_{tag}_ohm", f"fpeak_{tag}_ghz"
    return [
        f"let zmag = mag(v(pin_{tag}))",
        f"let {zmax} = vecmax(zmag)",
        f"let {fpeak} = vecmax(real(frequency) * (zmag ge {zmax})) / 1e9",
        *_echo((zmax, fpeak)),
    ]


def _sweep():
    low, high = SWEEP_HZ
    return f"ac dec {POINTS_PER_DECADE} {spice_text(low)} {spice_text(high)}"


def impedance_deck(corner, kit_root, subcircuits, benches):
    """A deck of |Z| benches alone: subcircuits is SPICE text, benches maps a tag to a circuit name or None."""
    lines = [f"da4 VDD node at {corner.name}", corner.header(kit_root), "", subcircuits, "", "* |Z| AT THE VDD PIN"]
    for tag, circuit in benches.items():
        lines += _bench(tag, circuit)
    lines += [".control", "set num_threads=1", "op"]
    for tag in benches:
        lines += _bench_load(tag)
    lines.append(_sweep())
    for tag in benches:
        lines += _bench_peak(tag)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _device_lines(sizes, dev):
    key = DEVICE_KEYS[dev]
    size = (f"w={length_text(sizes.finger_um * sizes.fingers)} l={length_text(sizes.length_um)} "
            f"ng={sizes.fingers}")
    quasi = " ".join(_mos_nodes(dev, f"q_{key}", "0"))
    charge = " ".join(_mos_nodes(dev, f"r_{key}", "0"))
    return [
        f"Vq_{key} q_{key} 0 dc {{vdd}} ac 1",
        f"XQ_{key} {quasi} {dev} {size}",
        f"Vr_{key} r_{key} 0 dc {{vdd}} ac 1",
        f"XR_{key} {charge} {dev} {size} rfmode=1",
    ]


def deck(corner, kit_root, sizes):
    """The deck of one corner: the three |Z| benches, one device of the decoupling and one of the other type
    alone, and a copy of the damping resistor."""
    resistor = f"w={length_text(sizes.rsil_width_um)} l={length_text(sizes.rsil_length_um)} b=0"
    lines = [
        f"da4 VDD decoupling at {corner.name}",
        corner.header(kit_root),
        "",
        "* THE DECOUPLING AND ITS UNDAMPED TWIN",
        decap_spice(sizes).rstrip(),
        _shorted(sizes),
        "",
        "* |Z| AT THE VDD PIN",
    ]
    for tag, circuit in BENCHES.items():
        lines += _bench(tag, circuit)
    lines += ["", "* ONE DEVICE, QUASI-STATIC AND AT RFMODE=1 (NON-QUASI-STATIC)"]
    for dev in DEVICE_KEYS:
        lines += _device_lines(sizes, dev)
    lines += ["", "* THE DAMPING RESISTOR ALONE", "Vdamp rfeed 0 dc 10m"]
    lines += [f"XRdamp{k} rfeed 0 0 rsil {resistor}" for k in range(1, sizes.rsil_bodies + 1)]

    lines += ["", ".control", "set num_threads=1", "op", "let damping_ohm = 0.01 / (-i(vdamp))",
              *_echo(("damping_ohm",))]
    for dev, name in DEVICE_KEYS.items():
        quasi, charge = f"@n.xq_{name}.n{dev}", f"@n.xr_{name}.n{dev}"
        channel = f"({quasi}[cgs] + {quasi}[cgd])"
        whole = f"({channel} + {quasi}[cgb] + {quasi}[cgsol] + {quasi}[cgdol])"
        lines += [f"let {name}_gds_ms = {quasi}[gds] * 1e3", f"let {name}_share = {channel} / {whole}",
                  f"let {name}_rg_ohm = {charge}[rg]", *_echo((f"{name}_gds_ms", f"{name}_share", f"{name}_rg_ohm"))]
    for tag in BENCHES:
        lines += _bench_load(tag)

    lines += ["", "* |Z| OVER THE BAND", _sweep()]
    for tag in BENCHES:
        lines += _bench_peak(tag)

    lines += ["", "* C OF ONE DEVICE", "ac lin 1 10meg 10meg"]
    for name in DEVICE_KEYS.values():
        lines += [f"let {name}_c_pf = imag(-i(vq_{name})) / (2 * pi * 10e6) * 1e12", *_echo((f"{name}_c_pf",))]

    lines += ["", "* RE(Z) OF ONE DEVICE AT RFMODE=1"]
    for frequency, tag in ((1e9, "1g"), (10e9, "10g")):
        lines.append(f"ac lin 1 {spice_text(frequency)} {spice_text(frequency)}")
        for name in DEVICE_KEYS.values():
            lines += [f"let {name}_re_{tag}_ohm = real(1 / (-i(vr_{name})))", *_echo((f"{name}_re_{tag}_ohm",))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(text, names=FIGURES):
    """The figures of one corner's run. A missing, truncated or garbled output fails with a FigureError."""
    if not text or not text.strip():
        raise FigureError("the decoupling deck printed nothing")
    return parse_figures(text, names)


# HAND CALCULATIONS
def oxide_capacitance(dev, process):
    """Cox = eps_ox/toxo of the kit's card at a process corner, in fF/um2."""
    if dev not in TOXO_NM:
        raise ValueError(f"device {dev!r} is not one of {', '.join(TOXO_NM)}")
    if process not in TOXO_FACTOR:
        raise ValueError(f"process {process!r} is not one of {', '.join(TOXO_FACTOR)}")
    factor = TOXO_FACTOR[process][0 if DEVICES[dev] == "n" else 1]
    return EPSILON_OX / (TOXO_NM[dev] * factor * 1e-9) * 1e3


def resonance(inductance, capacitance):
    """1/(2·pi·sqrt(L·C)) in Hz."""
    for what, value in (("L", inductance), ("C", capacitance)):
        if not _number(value, what) > 0:
            raise ValueError(f"{what} {value!r} is not positive")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def channel_resistance(gds, share=1.0):
    """Series resistance of a channel contacted at source and drain, R/12 with R = 1/gds at VDS = 0, in ohm.
    The overlap capacitance bypasses the channel, so R/12 is weighted by the square of the channel's share of
    the gate's C."""
    if not _number(gds, "gds") > 0:
        raise ValueError(f"gds {gds!r} is not positive")
    if not 0 < _number(share, "channel share") <= 1:
        raise ValueError(f"channel share {share!r} is not above 0 and at most 1")
    return share ** 2 / (12 * gds)


def network_peak(undamped, damped, resistance, load, inductance=LEAD_INDUCTANCE, lead=LEAD_RESISTANCE,
                 band=SWEEP_HZ, points=4001):
    """The largest |Z| of the ideal network (lead, undamped C, damped C behind its resistor, load) and its
    frequency in Hz."""
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    omega = 2j * math.pi * frequency
    admittance = 1 / (lead + omega * inductance) + 1 / load
    if undamped > 0:
        admittance = admittance + omega * undamped
    if damped > 0:
        admittance = admittance + 1 / (resistance + 1 / (omega * damped))
    magnitude = np.abs(1 / admittance)
    k = int(np.argmax(magnitude))
    return float(magnitude[k]), float(frequency[k])


# ONE CORNER
@dataclass
class CornerResult:
    corner: object
    figures: dict
    derived: dict
    checks: dict  # name: (reading, second reading, ratio)


def analyse(corner, sizes, figures):
    """Derived figures of one corner and their second readings. A reading off its hand value fails."""
    key = DEVICE_KEYS[sizes.dev]
    area = sizes.device_area_um2
    device = figures[f"{key}_c_pf"] * 1e-12
    derived = {
        "density_ff_um2": device / area * 1e15,
        "cox_ff_um2": oxide_capacitance(sizes.dev, corner.process),
        "capacitance_pf": device * sizes.devices * 1e12,
        "damping_hand_ohm": rsil_resistance(sizes.rsil_width_um, sizes.rsil_length_um, sizes.rsil_bodies,
                                            RSIL_SHEET[corner.res], corner.temp),
        "resonance_ghz": resonance(LEAD_INDUCTANCE, device * sizes.devices) / 1e9,
    }
    for dev, name in DEVICE_KEYS.items():
        channel = {tag: figures[f"{name}_re_{tag}_ohm"] - figures[f"{name}_rg_ohm"] for tag in ("1g", "10g")}
        derived[f"{name}_channel_1g_ohm"] = channel["1g"]
        derived[f"{name}_channel_10g_ohm"] = channel["10g"]
        derived[f"{name}_channel_hand_ohm"] = channel_resistance(figures[f"{name}_gds_ms"] * 1e-3,
                                                                figures[f"{name}_share"])
        derived[f"{name}_density_ff_um2"] = figures[f"{name}_c_pf"] * 1e3 / area
    zmax, fpeak = network_peak(device * sizes.undamped, device * sizes.damped, figures["damping_ohm"],
                               figures["load_damped_ohm"])
    derived["network_zmax_ohm"] = zmax
    derived["network_fpeak_ghz"] = fpeak / 1e9

    checks = {}
    for label, reading, second, tolerance in (
            ("MOS C per area against Cox", derived["density_ff_um2"], derived["cox_ff_um2"], DENSITY_TOLERANCE),
            ("channel resistance at 10 GHz against R/12 from gds and the channel's share of C",
             derived[f"{key}_channel_10g_ohm"], derived[f"{key}_channel_hand_ohm"], CHANNEL_TOLERANCE),
            ("damping resistor against the kit's rsil expression", figures["damping_ohm"],
             derived["damping_hand_ohm"], DAMPING_TOLERANCE),
            ("undamped peak against 1/(2 pi sqrt(L C))", figures["fpeak_shorted_ghz"], derived["resonance_ghz"],
             RESONANCE_TOLERANCE),
            ("largest |Z| against the ideal network", figures["zmax_damped_ohm"], zmax, NETWORK_TOLERANCE)):
        try:
            checks[label] = ratio_check(label, reading, second, tolerance)
        except SurveyError as error:
            raise DecouplingError(f"{corner.name}: {error}") from None
    return CornerResult(corner, figures, derived, checks)


def run_corner(corner, folder, kit_root, sizes, timeout=TIMEOUT):
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    return analyse(corner, sizes, read_output(run_ngspice(deck(corner, kit_root, sizes), folder, timeout)))


def run(folder="build/decoupling", sizes=None, corners=None, kit="ihp-sg13g2"):
    """Every corner, at most WORKERS at once, one ngspice thread each."""
    sizes = sizes or size_decap(kit=kit)
    try:
        kit_root = simulation_root(kit)
    except CornerError as error:
        raise DecouplingError(str(error)) from None
    corners = corners or load_corners()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_corner, c, folder, kit_root, sizes) for c in corners]
        return [job.result() for job in jobs]


def worst_corner(results, tag="damped"):
    """The corner with the largest |Z| of one bench, and that |Z|."""
    return worst({r.corner.name: r.figures[f"zmax_{tag}_ohm"] for r in results}, "max")


def meets(zmax, limit=Z_LIMIT):
    _number(zmax, "largest |Z|")
    return zmax < limit


# REPORT
def _row(cells):
    return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"


def _table(header, rows):
    return [_row(header), "|" + "---|" * len(header), *(_row(row) for row in rows)]


def report(sizes, results):
    key = DEVICE_KEYS[sizes.dev]
    other = next(name for name in DEVICE_KEYS.values() if name != key)
    lines = [
        f"<!-- generated by {COMMAND} -->",
        "",
        "# da4 VDD decoupling",
        "",
        f"The decoupling is {sizes.devices} {sizes.dev} capacitors between VDD and VSS, of which {sizes.damped} "
        f"sit behind the damping resistor. Each bench feeds the VDD pin from an ideal source through "
        f"{LEAD_INDUCTANCE * 1e9:g} nH and {LEAD_RESISTANCE:g} ohm, and loads it with a {Z0:g} ohm rppd to an AC "
        "ground in place of Rd and the drain line.",
        "",
    ]
    lines += _table(("part", "size"), [
        ("each device", f"w = {sizes.finger_um * sizes.fingers:g} um in {sizes.fingers} fingers of "
                        f"{sizes.finger_um:g} um, l = {sizes.length_um:g} um"),
        ("undamped", f"{sizes.undamped} devices"),
        ("damped", f"{sizes.damped} devices"),
        ("damping resistor", f"{sizes.rsil_bodies} rsil bodies in parallel, w = {sizes.rsil_width_um:g} um, "
                             f"l = {sizes.rsil_length_um:g} um, {sizes.resistance:.3f} ohm at tt"),
        ("gate area", f"{sizes.gate_area_um2:.0f} um2"),
        ("sized C", f"{sizes.capacitance * 1e12:.1f} pF at {DENSITY_FF_UM2[sizes.dev]:g} fF/um2"),
    ])

    # IMPEDANCE
    lines += ["", "## |Z| at the VDD pin", "",
              f"The band runs from {SWEEP_HZ[0] / 1e9:g} to {SWEEP_HZ[1] / 1e9:g} GHz. The undamped case has the "
              "damping resistor shorted, and its hand resonance uses the simulated C.", ""]
    lines += _table(("corner", "largest |Z| ohm", "at GHz", f"under {Z_LIMIT:g} ohm", "undamped ohm", "at GHz",
                     "hand resonance GHz", "deleted ohm", "at GHz"),
                    [(r.corner.name, f"{r.figures['zmax_damped_ohm']:.3f}", f"{r.figures['fpeak_damped_ghz']:.3f}",
                      "yes" if meets(r.figures["zmax_damped_ohm"]) else "NO",
                      f"{r.figures['zmax_shorted_ohm']:.2f}", f"{r.figures['fpeak_shorted_ghz']:.3f}",
                      f"{r.derived['resonance_ghz']:.3f}", f"{r.figures['zmax_deleted_ohm']:.2f}",
                      f"{r.figures['fpeak_deleted_ghz']:.3f}")
                     for r in results])
    name, value = worst_corner(results)
    lines += ["", f"The largest |Z| with the decoupling is {value:.3f} ohm at {name}. With the decoupling deleted, "
              "|Z| climbs to the top of the band, where the lead's reactance meets the load.", ""]

    # CAPACITANCE AND THE DAMPING RESISTOR
    lines += ["## Capacitance and damping resistor", "",
              "C is read from one device at 10 MHz. Cox is eps_ox/toxo with the toxo of the kit's card at the "
              "corner.", ""]
    lines += _table(("corner", "C pF", "C/area fF/um2", "Cox fF/um2", f"{other} C/area fF/um2", "damping ohm",
                     "hand ohm", "load ohm"),
                    [(r.corner.name, f"{r.derived['capacitance_pf']:.1f}", f"{r.derived['density_ff_um2']:.2f}",
                      f"{r.derived['cox_ff_um2']:.2f}", f"{r.derived[f'{other}_density_ff_um2']:.2f}",
                      f"{r.figures['damping_ohm']:.3f}", f"{r.derived['damping_hand_ohm']:.3f}",
                      f"{r.figures['load_damped_ohm']:.2f}")
                     for r in results])

    # CHANNEL RESISTANCE
    lines += ["", "## Channel resistance", "",
              "The |Z| benches run the devices at rfmode=0, as signoff does, and PSP then holds no resistance of "
              "the channel. It is read instead as Re(Z) of one device at rfmode=1, where PSP runs "
              "non-quasi-static, less the model's own rg. The hand value is R/12 from gds at VDS = 0, weighted by "
              f"the square of the channel's share of C. The decoupling's own is the device's over all "
              f"{sizes.devices} devices, and the {other} of the same size is given for comparison.", ""]
    lines += _table(("corner", f"{key} 1 GHz ohm", "10 GHz ohm", "hand ohm", "decoupling 10 GHz mohm",
                     f"{other} 1 GHz ohm", "10 GHz ohm", "hand ohm"),
                    [(r.corner.name, f"{r.derived[f'{key}_channel_1g_ohm']:.3f}",
                      f"{r.derived[f'{key}_channel_10g_ohm']:.3f}", f"{r.derived[f'{key}_channel_hand_ohm']:.3f}",
                      f"{r.derived[f'{key}_channel_10g_ohm'] / sizes.devices * 1e3:.1f}",
                      f"{r.derived[f'{other}_channel_1g_ohm']:.3f}", f"{r.derived[f'{other}_channel_10g_ohm']:.3f}",
                      f"{r.derived[f'{other}_channel_hand_ohm']:.3f}")
                     for r in results])
    first = results[0]
    resistance = first.derived[f"{other}_channel_10g_ohm"] / first.derived[f"{key}_channel_10g_ohm"]
    density = 1 - first.derived[f"{other}_density_ff_um2"] / first.derived[f"{key}_density_ff_um2"]
    lines += ["", f"At {first.corner.name} the {other}'s channel resistance at 10 GHz is {resistance:.1f} times the "
              f"{key}'s, and its C per area is {density:.1%} lower.", ""]

    lines += ["## Second readings", ""]
    lines += _table(("corner", "reading against", "reading", "second", "ratio"),
                    [(r.corner.name, label, f"{a:.4g}", f"{b:.4g}", f"{ratio:.3f}")
                     for r in results for label, (a, b, ratio) in r.checks.items()])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="size and simulate da4's VDD decoupling")
    parser.add_argument("--folder", default="build/decoupling", help="run folders, one a corner")
    args = parser.parse_args(argv)
    try:
        sizes = size_decap()
        results = run(args.folder, sizes)
    except (DecouplingError, FigureError, SimulationError, ValueError) as error:
        print(f"decoupling: {error}", file=sys.stderr)
        return 1
    out = Path(args.folder) / "decoupling.md"
    out.write_text(report(sizes, results))
    for r in results:
        f = r.figures
        print(f"{r.corner.name}: largest |Z| {f['zmax_damped_ohm']:.3f} ohm at {f['fpeak_damped_ghz']:.3f} GHz, "
              f"damping shorted {f['zmax_shorted_ohm']:.2f} ohm at {f['fpeak_shorted_ghz']:.3f} GHz, deleted "
              f"{f['zmax_deleted_ohm']:.2f} ohm at {f['fpeak_deleted_ghz']:.3f} GHz")
    name, value = worst_corner(results)
    print(f"worst corner {name}, {value:.3f} ohm")
    print(f"wrote {out}")
    misses = [r.corner.name for r in results if not meets(r.figures["zmax_damped_ohm"])]
    if misses:
        print(f"decoupling: |Z| reaches {Z_LIMIT:g} ohm at {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
