import math
import os
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from towpath.cells import GAIN_CELL
from towpath.spice.numbers import spice_number, spice_text
from towpath.sizing.corners import OSDI, CornerError, load_corners, simulation_root
from towpath.spice.runner import run_ngspice
from towpath.spice.figures import FigureError, parse_figures

ROOT = Path(__file__).resolve().parents[2]
CELL = ROOT / "build/extracted/gain_cell.spice"
TIMEOUT = 600  # s for one corner's deck

# THE LINE
STAGES = 4
Z0 = 50.0  # ohm, the ports and the terminations
FC = 20e9  # Hz, the line's cutoff in the architecture's budget
GM_RD = 1.75  # gm·Rd that the constant-gm bias holds: n·gm·Rd = 7 in the architecture's budget
DRAIN_FEED_CELLS = 1.0  # the bias generator's drain feed sources about one cell's current beside Rd
RD_WIDTH_UM = 10.0  # the survey's Rd: one rppd body of this width, its length set for Z0 at typical
RPPD_SHEET = 260.0  # ohm/sq, the kit's typical rppd
RPPD_CONTACT = 35e-6  # ohm·m, the kit's rppd head resistance times the body's width (rzspec)
RPPD_WIDEN_UM = 0.006  # the kit's weff - w
PORT_BLOCK = "1n"  # the bench's DC block on RFOUT

# THE SWEEP
VGS_MV = tuple(range(400, 801, 25))
SLOPE_MV = 5  # half the step of ID's slope about each VGS
LOW_HZ = 100e6  # where the cell's capacitances and gm are read
LOAD_HZ = (1e9, 10e9)  # where the gate loads are read

# THE GATE'S RESISTANCE
# At rfmode=0 (the kit's default, and what signoff simulates) the PSP 103 card of sg13_lv_nmos sets RINT, the
# gate-to-channel interface resistance, and no RSHG, so the gate's resistance in the simulation is
# RINT/(W·L) a finger, all fingers in parallel. The card of the RF mode adds RSHG = 3 ohm/sq for the
# silicided poly itself, which neither the schematic nor the extraction holds.
RINT = 1.3025e-11  # ohm·m2, sg13g2_lv_nmos_psp in the kit's sg13g2_moslv_parm.lib
RF_RSHG = 3.0  # ohm/sq, the same card's rshg at rfmode=1
XGW_UM = 0.1  # um, the kit's xgw: the gate's overhang from the contact to the channel
NGCON = 2  # the kit's ngcon: gate contacted at both ends

# AGREEMENT OF THE SECOND READINGS
GM_SLOPE_TOLERANCE = 0.03  # gm against the slope of ID
MODEL_TOLERANCE = 0.03  # Cgs, Cgd and gm read from y against the kit model's own outputs
MILLER_TOLERANCE = 0.10  # the loaded gate against Cgs + (1 + swing)·Cgd
DROP_TOLERANCE = 0.03  # (n - feed)·gm·Rd/(gm/ID) against VDD less the simulated line

# THE GATE NODE'S OTHER CAPACITANCE
# The tiler has not drawn the tap from the gate line to the cell, so its wiring is estimated as this much
# TopMetal2 over the substrate, with the spiral model's area and fringe capacitance.
TAP_LENGTH_UM = 60.0
TAP_WIDTH_UM = 8.0
SPIRAL = {"inductance": 0.8e-9, "w": 8.0, "s": 2.5}  # the lg cell

# printed for each VGS step, in this order
LINE_FIGURES = ("vline", "rd_ohm", "iline_ma")
PROBE_FIGURES = ("id_ma", "id_hi_ma", "id_lo_ma", "gm_ms", "cin_ff", "cgd_ff", "gds_ms", "cdd_ff")
MODEL_FIGURES = ("vdsat", "model_gm_ms", "model_cgs_ff", "model_cgd_ff", "model_rg_ohm", "sch_gm_ms", "sch_cin_ff",
                 "sch_cgd_ff", "sch_rg_ohm")
LOAD_FIGURES = tuple(f"{name}_{round(f / 1e9)}g" for f in LOAD_HZ
                     for name in ("load_grounded_ff", "load_one_ff", "swing_one", "load_all_ff", "swing_all"))
FIGURES = LINE_FIGURES + PROBE_FIGURES + MODEL_FIGURES + LOAD_FIGURES


class SurveyError(RuntimeError):
    pass


# THE DRAIN TERMINATION
def rppd_length_um(resistance, width_um, sheet=RPPD_SHEET):
    """Length of one rppd body (no bends) of width_um that gives `resistance` at the typical corner, on
    the kit's model: R = sheet·l/(w + 6 nm) + 2·rzspec/w. Rounded to the 5 nm grid."""
    if not resistance > 0 or not width_um > 0:
        raise ValueError(f"rppd of {resistance} ohm and width {width_um} um: both must be positive")
    heads = 2 * RPPD_CONTACT / (width_um * 1e-6)
    body = resistance - heads
    if not body > 0:
        raise ValueError(f"an rppd {width_um:g} um wide has {heads:.3g} ohm in its heads alone, above {resistance:g} ohm")
    return round(body * (width_um + RPPD_WIDEN_UM) / sheet / 0.005) * 0.005


# THE DECK
# The deck holds da4's drain line at low frequency: Rd in rppd from VDD onto one drain node that n extracted
# cells drive, with the RFOUT port's 50 ohm behind its DC block. A probe cell beside it has its drain held at
# the line's own DC level, and a schematic device of the same width gives the kit model's own figures.
def _finger():
    """The gain cell's finger width and length in um and its count of fingers, both halves."""
    return (spice_number(GAIN_CELL["w"], "m", -6), spice_number(GAIN_CELL["l"], "m", -6), 2 * GAIN_CELL["nf"])


def _echo(names):
    """Each figure is echoed at once, because a vector of one analysis is out of reach after the next."""
    return [f"  echo \"{name}_$mv = $&{name}\"" for name in names]


def _loads(frequency):
    tag = f"{round(frequency / 1e9)}g"
    at = spice_text(frequency)
    omega = f"(2 * pi * {frequency:g})"
    # The schematic device's gate resistance from y11 = jwC/(1 + jwRC), at the highest frequency only.
    rg = [] if frequency != LOAD_HZ[-1] else [
        "  alter @vgx[acmag] = 1",
        f"  ac lin 1 {at} {at}",
        "  let y11x = -i(vgx)",
        "  let sch_rg_ohm = real(1 / y11x)",
        *_echo(("sch_rg_ohm",)),
        "  alter @vgx[acmag] = 0",
    ]
    return rg + [
        f"  alter @vgp[acmag] = 1",
        f"  ac lin 1 {at} {at}",
        f"  let load_grounded_ff_{tag} = imag(-i(vgp)) / {omega} * 1e15",
        *_echo((f"load_grounded_ff_{tag}",)),
        "  alter @vgp[acmag] = 0",
        "  alter @vg1[acmag] = 1",
        f"  ac lin 1 {at} {at}",
        f"  let load_one_ff_{tag} = imag(-i(vg1)) / {omega} * 1e15",
        f"  let swing_one_{tag} = mag(v(dline))",
        *_echo((f"load_one_ff_{tag}", f"swing_one_{tag}")),
        "  alter @vg2[acmag] = 1",
        f"  ac lin 1 {at} {at}",
        f"  let load_all_ff_{tag} = imag(-i(vg1)) / {omega} * 1e15",
        f"  let swing_all_{tag} = mag(v(dline))",
        *_echo((f"load_all_ff_{tag}", f"swing_all_{tag}")),
        "  alter @vg1[acmag] = 0",
        "  alter @vg2[acmag] = 0",
    ]


def deck(corner, kit_root, cell=CELL, stages=STAGES, vgs_mv=VGS_MV, drain_feed_cells=DRAIN_FEED_CELLS):
    """The survey deck of one corner. The drain feed is a current source of drain_feed_cells/stages of the cells'
    current beside Rd, so Rd carries the rest, as in da4."""
    if stages < 1:
        raise ValueError(f"{stages} stages: at least one")
    check_drain_feed(drain_feed_cells, stages)
    rd_l = rppd_length_um(Z0, RD_WIDTH_UM)
    finger, _, fingers = _finger()
    width = finger * fingers
    low = spice_text(LOW_HZ)
    lines = [
        f"gain_cell survey at {corner.name}",
        corner.header(kit_root),
        f".include {Path(cell).resolve()}",
        "",
        "* THE DRAIN LINE AT LOW FREQUENCY",
        "Vdd vdd 0 dc {vdd}",
        f"XRd vdd rdlow 0 rppd w={RD_WIDTH_UM:g}u l={rd_l:g}u b=0",
        "Vrd rdlow dline dc 0",
        f"Ffeed vdd dline Vrd {drain_feed_cells / (stages - drain_feed_cells):.6g}",
        f"Cblock dline port {PORT_BLOCK}",
        f"Rport port 0 {Z0:g}",
        "Vg1 g1 0 dc 0.6 ac 0",
        "Vg2 g2 0 dc 0.6 ac 0",
        "X1 dline g1 0 gain_cell",
        *(f"X{k} dline g2 0 gain_cell" for k in range(2, stages + 1)),
        "",
        "* THE PROBE CELL, ITS DRAIN HELD AT THE LINE'S LEVEL",
        "Vgp gp 0 dc 0.6 ac 0",
        "Vdp dp 0 dc 0.6 ac 0",
        "Xp dp gp 0 gain_cell",
        "",
        "* THE SCHEMATIC DEVICE OF THE SAME WIDTH, FOR THE MODEL'S OWN FIGURES",
        "Vgx gx 0 dc 0.6 ac 0",
        "Vdx dx 0 dc 0.6 ac 0",
        f"XS dx gx 0 0 sg13_lv_nmos w={width:g}u l={GAIN_CELL['l']} ng={fingers}",
        "",
        ".control",
        "set num_threads=1",
        "foreach mv " + " ".join(str(mv) for mv in vgs_mv),
        "  let vgs = $mv / 1000",
        "  alter vg1 dc = $&vgs",
        "  alter vg2 dc = $&vgs",
        "  alter vgp dc = $&vgs",
        "  alter vgx dc = $&vgs",
        "",
        "  * THE LINE'S OWN LEVEL",
        "  op",
        "  let vline = v(dline)",
        "  let iline_ma = -i(vdd) * 1e3",
        "  let rd_ohm = (v(vdd) - v(dline)) / i(vrd)",
        *_echo(LINE_FIGURES),
        "  alter vdp dc = $&vline",
        "  alter vdx dc = $&vline",
        "",
        "  * THE PROBE AND THE MODEL AT THAT LEVEL",
        "  op",
        "  let id_ma = -i(vdp) * 1e3",
        "  let vdsat = @n.xs.nsg13_lv_nmos[vdss]",
        "  let model_gm_ms = @n.xs.nsg13_lv_nmos[gm] * 1e3",
        "  let model_cgs_ff = (@n.xs.nsg13_lv_nmos[cgs] + @n.xs.nsg13_lv_nmos[cgb] + @n.xs.nsg13_lv_nmos[cgsol]) * 1e15",
        "  let model_cgd_ff = (@n.xs.nsg13_lv_nmos[cgd] + @n.xs.nsg13_lv_nmos[cgdol]) * 1e15",
        "  let model_rg_ohm = @n.xs.nsg13_lv_nmos[rg]",
        *_echo(("id_ma", "vdsat", "model_gm_ms", "model_cgs_ff", "model_cgd_ff", "model_rg_ohm")),
        "",
        "  * ID A STEP ABOVE AND BELOW, FOR ITS SLOPE",
        f"  let vhi = vgs + {SLOPE_MV / 1000:g}",
        "  alter vgp dc = $&vhi",
        "  op",
        "  let id_hi_ma = -i(vdp) * 1e3",
        *_echo(("id_hi_ma",)),
        f"  let vlo = vgs - {SLOPE_MV / 1000:g}",
        "  alter vgp dc = $&vlo",
        "  op",
        "  let id_lo_ma = -i(vdp) * 1e3",
        *_echo(("id_lo_ma",)),
        "  alter vgp dc = $&vgs",
        "",
        "  * GATES DRIVEN, DRAINS AC GROUNDED",
        "  alter @vgp[acmag] = 1",
        "  alter @vgx[acmag] = 1",
        f"  ac lin 1 {low} {low}",
        f"  let gm_ms = real(-i(vdp)) * 1e3",
        f"  let cin_ff = imag(-i(vgp)) / (2 * pi * {LOW_HZ:g}) * 1e15",
        "  let sch_gm_ms = real(-i(vdx)) * 1e3",
        f"  let sch_cin_ff = imag(-i(vgx)) / (2 * pi * {LOW_HZ:g}) * 1e15",
        *_echo(("gm_ms", "cin_ff", "sch_gm_ms", "sch_cin_ff")),
        "  alter @vgp[acmag] = 0",
        "  alter @vgx[acmag] = 0",
        "",
        "  * DRAINS DRIVEN, GATES AC GROUNDED",
        "  alter @vdp[acmag] = 1",
        "  alter @vdx[acmag] = 1",
        f"  ac lin 1 {low} {low}",
        f"  let cgd_ff = -imag(-i(vgp)) / (2 * pi * {LOW_HZ:g}) * 1e15",
        "  let gds_ms = real(-i(vdp)) * 1e3",
        f"  let cdd_ff = imag(-i(vdp)) / (2 * pi * {LOW_HZ:g}) * 1e15",
        f"  let sch_cgd_ff = -imag(-i(vgx)) / (2 * pi * {LOW_HZ:g}) * 1e15",
        *_echo(("cgd_ff", "gds_ms", "cdd_ff", "sch_cgd_ff")),
        "  alter @vdp[acmag] = 0",
        "  alter @vdx[acmag] = 0",
        "",
        "  * GATE LOADS: DRAIN GROUNDED, ONE CELL DRIVING THE LINE, ALL CELLS DRIVING IT",
        *(line for f in LOAD_HZ for line in _loads(f)),
        "",
        "  * Every analysis keeps its plot, so a step's plots go once its figures are printed.",
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(kit_root):
    return "\n".join(["set num_threads=1", "set ng_nomodcheck",
                      *(f"osdi {Path(kit_root) / osdi}" for osdi in OSDI)]) + "\n"


# READING
def read_output(text, vgs_mv=VGS_MV):
    """The figures of every VGS step, as {mV: {figure: value}}. A missing, truncated or garbled output
    fails with a FigureError."""
    if not text or not text.strip():
        raise FigureError("the survey printed nothing")
    names = [f"{name}_{mv}" for mv in vgs_mv for name in FIGURES]
    values = parse_figures(text, names)
    return {mv: {name: values[f"{name}_{mv}"] for name in FIGURES} for mv in vgs_mv}


# ONE CORNER
@dataclass
class CornerSurvey:
    corner: object
    rows: dict  # mV: {figure: value}, with the derived figures added
    point: dict = field(default_factory=dict)  # every figure at the operating point
    checks: dict = field(default_factory=dict)  # name: (reading, second reading, ratio)


def derive(row):
    """Adds Cgs, gm/ID and the per-cell current to one step's figures."""
    row = dict(row)
    row["vgs"] = None
    row["cgs_ff"] = row["cin_ff"] - row["cgd_ff"]
    row["gm_slope_ms"] = (row["id_hi_ma"] - row["id_lo_ma"]) / (2 * SLOPE_MV / 1000)
    row["sch_cgs_ff"] = row["sch_cin_ff"] - row["sch_cgd_ff"]
    row["gm_id"] = row["gm_ms"] / row["id_ma"] if row["id_ma"] > 0 else float("nan")
    return row


def operating_point(rows, gm_rd=GM_RD):
    """The step where gm·Rd first reaches gm_rd, every figure interpolated linearly in VGS between the two
    steps about it. gm is the probe's at the line's own level and Rd the rppd's at the corner."""
    steps = sorted(rows)
    products = [rows[mv]["gm_ms"] * 1e-3 * rows[mv]["rd_ohm"] for mv in steps]
    for k in range(1, len(steps)):
        low, high = products[k - 1], products[k]
        if low < gm_rd <= high:
            t = (gm_rd - low) / (high - low)
            a, b = rows[steps[k - 1]], rows[steps[k]]
            point = {name: a[name] + t * (b[name] - a[name]) for name in a if name != "vgs"}
            point["vgs"] = (steps[k - 1] + t * (steps[k] - steps[k - 1])) / 1000
            return point
    raise SurveyError(f"gm·Rd never reaches {gm_rd:g} between VGS {steps[0] / 1000:g} and {steps[-1] / 1000:g} V "
                      f"(it runs from {min(products):.3g} to {max(products):.3g})")


def at_vgs(rows, vgs):
    """Every figure of the sweep at one VGS, interpolated linearly between the two steps about it."""
    steps = sorted(rows)
    for k in range(1, len(steps)):
        low, high = steps[k - 1] / 1000, steps[k] / 1000
        if low <= vgs <= high:
            t = (vgs - low) / (high - low)
            a, b = rows[steps[k - 1]], rows[steps[k]]
            point = {name: a[name] + t * (b[name] - a[name]) for name in a if name != "vgs"}
            point["vgs"] = vgs
            return point
    raise SurveyError(f"VGS {vgs:g} V lies outside the sweep, {steps[0] / 1000:g} to {steps[-1] / 1000:g} V")


def check_drain_feed(drain_feed_cells, stages):
    """A ValueError unless the drain feed carries a number of cells' currents from 0 to under the stage count."""
    if (isinstance(drain_feed_cells, bool) or not isinstance(drain_feed_cells, (int, float))
            or not 0 <= drain_feed_cells < stages):
        raise ValueError(f"a feed of {drain_feed_cells!r} cells' current: from 0 to under the {stages} stages")


def drain_budget(vdd, gm_rd, gm_id, vdsat, stages=STAGES, drain_feed_cells=DRAIN_FEED_CELLS):
    """The drop across Rd, (n - feed)·gm·Rd/(gm/ID) with the drain feed carrying `drain_feed_cells` cells' current,
    the drain line's DC level VDD less that drop, and its headroom over the saturation voltage that the cell
    needs. A line below that level is reported as short."""
    for name, value in (("vdd", vdd), ("gm·Rd", gm_rd), ("gm/ID", gm_id), ("vdsat", vdsat)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} is not a positive number")
    check_drain_feed(drain_feed_cells, stages)
    drop = (stages - drain_feed_cells) * gm_rd / gm_id
    line = vdd - drop
    headroom = line - vdsat
    return {"drop_v": drop, "line_v": line, "needed_v": vdsat, "headroom_v": headroom, "short": headroom < 0}


def ratio_check(name, reading, second, tolerance):
    """(reading, second, ratio), or a SurveyError where the ratio lies outside 1 ± tolerance."""
    for label, value in (("reading", reading), ("second reading", second)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SurveyError(f"{name}: the {label} {value!r} is not a finite number")
    if not second > 0:
        raise SurveyError(f"{name}: the second reading {second:g} is not positive")
    ratio = reading / second
    if abs(ratio - 1) > tolerance:
        raise SurveyError(f"{name}: {reading:.4g} against {second:.4g} is {ratio:.3f}, outside 1 ± {tolerance:g}")
    return reading, second, ratio


def gate_resistance_hand(finger_um, length_um, fingers):
    """The gate resistance in the simulation by hand, RINT/(W·L) a finger over all fingers, and the poly's own
    that it leaves out, PSP's RSHG·(XGW + W/(3·NGCON))/(NGCON·L) a finger at the RF card's RSHG, both in ohm."""
    if not finger_um > 0 or not length_um > 0 or not fingers >= 1:
        raise ValueError(f"finger {finger_um} um, length {length_um} um and {fingers} fingers must be positive")
    interface = RINT / (finger_um * 1e-6 * length_um * 1e-6) / fingers
    poly = RF_RSHG * (XGW_UM + finger_um / (3 * NGCON)) / (NGCON * length_um) / fingers
    return interface, poly


def second_readings(point):
    """Each kind of surveyed figure against a second calculation, at the operating point."""
    miller = point["cgs_ff"] + (1 + point["swing_all_1g"]) * point["cgd_ff"]
    return {
        "gm against the slope of ID": ratio_check("gm", point["gm_ms"], point["gm_slope_ms"], GM_SLOPE_TOLERANCE),
        "gm of the schematic device against the model's gm": ratio_check(
            "model gm", point["sch_gm_ms"], point["model_gm_ms"], MODEL_TOLERANCE),
        "Cgs of the schematic device against the model's cgs + cgb + cgsol": ratio_check(
            "model Cgs", point["sch_cgs_ff"], point["model_cgs_ff"], MODEL_TOLERANCE),
        "Cgd of the schematic device against the model's cgd + cgdol": ratio_check(
            "model Cgd", point["sch_cgd_ff"], point["model_cgd_ff"], MODEL_TOLERANCE),
        "gate resistance of the schematic device, Re(1/y11) at 10 GHz, against the model's rg": ratio_check(
            "model rg", point["sch_rg_ohm"], point["model_rg_ohm"], MODEL_TOLERANCE),
        "the model's rg against RINT/(W·L) a finger over every finger": ratio_check(
            "hand rg", point["model_rg_ohm"], gate_resistance_hand(*_finger())[0], MODEL_TOLERANCE),
        "gate load with all cells driving, 1 GHz, against Cgs + (1 + swing)·Cgd": ratio_check(
            "Miller load", point["load_all_ff_1g"], miller, MILLER_TOLERANCE),
    }


def analyse(corner, rows, stages=STAGES, gm_rd=GM_RD):
    rows = {mv: derive(row) for mv, row in rows.items()}
    for mv, row in rows.items():
        row["vgs"] = mv / 1000
    survey = CornerSurvey(corner, rows)
    point = operating_point(rows, gm_rd)
    budget = drain_budget(corner.vdd, gm_rd, point["gm_id"], point["vdsat"], stages)
    point.update(budget)
    survey.point = point
    survey.checks = second_readings(point)
    survey.checks["drop (n - feed)·gm·Rd/(gm/ID) against VDD less the simulated line"] = ratio_check(
        "drop", budget["drop_v"], corner.vdd - point["vline"], DROP_TOLERANCE)
    return survey


# THE GATE NODE
def spiral_node_capacitance(frequency=LOAD_HZ[0], kit="ihp-sg13g2"):
    """The lg spiral's capacitance to the substrate at one gate node, in fF: half a spiral from each side."""
    from towpath.spiral_model.library import lib_factors
    from towpath.spiral_model.lumped import model
    from towpath.spiral_model.stack import load_stack
    from towpath.spiral_model.synthesis import synthesise

    stack = load_stack(kit)
    factors = lib_factors()
    spiral = synthesise(SPIRAL["inductance"], w=SPIRAL["w"], s=SPIRAL["s"], stack=stack, factors=factors, kit=kit)
    half = model(spiral, stack, factors).half
    return 2 * float(half.admittance(frequency).imag) / (2 * math.pi * frequency) * 1e15


def tap_capacitance(length_um=TAP_LENGTH_UM, width_um=TAP_WIDTH_UM, kit="ihp-sg13g2"):
    """The estimated tap from the gate line to the cell, TopMetal2 over the substrate, in fF."""
    from towpath.spiral_model.capacitance import area_per_um2, fringe_per_um
    from towpath.spiral_model.stack import STACK, load_stack

    height = STACK["height_um"]["TopMetal2"]
    thickness = load_stack(kit).thickness_um["TopMetal2"]
    return (area_per_um2(height) * width_um * length_um + 2 * fringe_per_um(thickness, height) * length_um) * 1e15


def section_capacitance(fc=FC, z0=Z0):
    """C = 1/(pi·fc·Z0) of one constant-k section, in fF (eq. 2)."""
    if not fc > 0 or not z0 > 0:
        raise ValueError(f"fc {fc} and z0 {z0} must be positive")
    return 1 / (math.pi * fc * z0) * 1e15


def gate_node(load_ff, spiral_ff, tap_ff, fc=FC, z0=Z0):
    section = section_capacitance(fc, z0)
    total = load_ff + spiral_ff + tap_ff
    return {"load_ff": load_ff, "spiral_ff": spiral_ff, "tap_ff": tap_ff, "total_ff": total,
            "section_ff": section, "excess_ff": total - section, "cutoff_ghz": fc / 1e9 * math.sqrt(section / total)}


# EVERY CORNER
def run_corner(corner, folder, kit_root, cell=CELL, timeout=TIMEOUT):
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    output = run_ngspice(deck(corner, kit_root, cell), folder, timeout)
    return read_output(output)


def survey(folder="build/survey", cell=CELL, corners=None, kit="ihp-sg13g2", workers=None, done=None):
    """Every corner's survey, run in parallel, one ngspice run a worker, one thread each. `done` takes each
    corner's name as its run ends."""
    cell = Path(cell)
    if not cell.is_file():
        raise SurveyError(f"{cell} is missing: draw and extract the gain cell first (make extract, which runs "
                          "towpath cells gain_cell and signoff extract signoff/da4.toml gain_cell)")
    try:
        kit_root = simulation_root(kit)
    except CornerError as error:
        raise SurveyError(str(error)) from None
    corners = corners or load_corners()
    workers = workers or max(1, min(len(corners), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(run_corner, c, folder, kit_root, cell): c.name for c in corners}
        rows = {}
        for job in as_completed(jobs):
            rows[jobs[job]] = job.result()
            if done:
                done(jobs[job])
    return [analyse(c, rows[c.name]) for c in corners]
