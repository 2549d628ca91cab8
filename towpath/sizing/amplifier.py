import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from towpath.cell import Cell, Pin
from towpath.netlist import check_name, to_spice
from towpath.sizing import da as sizing
from towpath.sizing import survey as sv
from towpath.sizing.corners import load_corners

PIN_DIRECTIONS = {"RFIN": "input", "RFOUT": "output", "VDD": "inout", "VSS": "inout"}
NOT_DRAWN = "not drawn: the tiler, which draws da4 from these values, is not built yet"

# THE BINDING ROWS OF THE SPARAM AND DC BENCHES
ROWS = {  # figure: (sense, limit, scale of one unit of shortfall)
    "s21_1g_db": ("min", 7.0, 1.0),
    "bw3db_ghz": ("min", 10.0, 1.0),
    "s11_worst_db": ("max", -10.0, 1.0),
    "s22_worst_db": ("max", -10.0, 1.0),
    "flatness_db": ("max", 1.5, 0.5),
    "mu_min": ("min", 1.0, 0.1),
    "idd_ma": ("max", 30.0, 1.0),
}

# THE SEARCH
# The stabiliser is loss in the gate line, an rppd across each gate-line spiral. A series resistance in each
# cell's gate (stabiliser_ohm) is an option of size() that the grid leaves out. The line cutoffs and m are the
# caller's.
SEARCH = {
    "line_loss_ohm": (200.0, 225.0, 250.0),
    "gm_rd": (1.75, 1.9, 2.05),
    "cell_fingers": (30, 32),
    "gate_spiral_w": (8.0, 12.0),
}


def shortfall(figures):
    """How far one corner's figures fall short of the rows, each in its row's scale, summed; 0 when all hold."""
    total = 0.0
    for name, (sense, limit, scale) in ROWS.items():
        if name not in figures:
            raise KeyError(f"figure {name} is missing")
        value = figures[name]
        if not math.isfinite(value):
            return math.inf
        miss = limit - value if sense == "min" else value - limit
        total += max(0.0, miss) / scale
    return total


S21_TIE_DB = 0.01


def pick(results, corner="slow_hot"):
    """Of {key: {corner: figures}}, the design that meets every row at every corner with the most S21 at
    `corner`, or else the one with the least summed shortfall, the most S21 there on a tie. Designs within
    S21_TIE_DB of the most S21 are taken as equal there, and the one with the larger least mu over the corners
    wins, because the stabiliser moves mu and not S21 at 1 GHz."""
    if not results:
        raise ValueError("no designs to pick from")
    short = {key: sum(shortfall(figures) for figures in corners.values()) for key, corners in results.items()}
    least = min(short.values())
    fewest = [key for key in results if short[key] == least]
    best = max(results[key][corner]["s21_1g_db"] for key in fewest)
    near = [key for key in fewest if results[key][corner]["s21_1g_db"] >= best - S21_TIE_DB]
    return max(near, key=lambda key: (min(figures["mu_min"] for figures in results[key].values()),
                                      results[key][corner]["s21_1g_db"]))


@dataclass
class Sizing:
    design: object
    surveys: list
    loads: object
    search: dict = field(default_factory=dict)  # key: {corner: figures}
    figures: dict = field(default_factory=dict)  # the chosen design's {corner: figures}, every bench
    worst: dict = field(default_factory=dict)  # row: (corner, figure), read from the simulation
    raised: dict = field(default_factory=dict)  # scale: {the worst S21 corner: figures} with spiral R raised
    cell_netlist: str = ""
    refused: dict = field(default_factory=dict)  # key: why size() refused it
    padded: object = None  # the chosen design with its end nodes padded to C/2 beside the whole C2
    padded_figures: dict = field(default_factory=dict)  # its {corner: figures}


# The plan's 30%, and the spiral model's largest Q error against the measured octagon, 35.9% at 10 GHz on the
# reading without leads (doc/spiral_model.md), each as rscale, a raise at every frequency
RAISED_SPIRAL_R = (1.3, 1.36)


def worst_corners(figures):
    """Each row's worst corner and figure, as the simulation gives them."""
    from towpath.sizing.corners import worst

    return {name: worst({corner: values[name] for corner, values in figures.items()}, sense)
            for name, (sense, _, _) in ROWS.items()}


def loads_from_survey(surveys, corner="tt"):
    """The node loads that the line sizing subtracts, read at one corner's operating point."""
    survey = next((s for s in surveys if s.corner.name == corner), None)
    if survey is None:
        raise sizing.SizingError(f"the survey has no corner {corner}")
    point = survey.point
    top = f"{round(sv.LOAD_HZ[-1] / 1e9)}g"
    return sizing.Loads(gate_cell=point[f"load_all_ff_{top}"] * 1e-15, gate_least=point["load_grounded_ff_1g"] * 1e-15,
                        drain_cell=point["cdd_ff"] * 1e-15, spiral=sv.spiral_node_capacitance() * 1e-15,
                        tap=sv.tap_capacitance() * 1e-15, fingers=sv._finger()[2])


def pins():
    return [Pin(name, None, None, direction) for name, direction in PIN_DIRECTIONS.items()]


def bias_design(design):
    from towpath.cells import GAIN_CELL
    from towpath.sizing.bias import size_bias

    finger = sv.spice_number(GAIN_CELL["w"], "m", -6)
    return size_bias(finger * design.cell_fingers[0], design.gm_rd, design.z0)


def decap_sizes(kit="ihp-sg13g2"):
    from towpath.sizing.decoupling import size_decap

    return size_decap(kit=kit)


def circuits(design, kit="ihp-sg13g2"):
    """The bias generator and the decoupling for a design, as circuits of kit devices."""
    from towpath.netlist import circuit_from_spice
    from towpath.sizing.decoupling import decap_circuit

    return circuit_from_spice(bias_design(design).subckt_text()), decap_circuit(decap_sizes(kit))


def final_circuit(design, kit="ihp-sg13g2"):
    """da4 as its schematic is written, once the search has chosen the design."""
    bias, decap = circuits(design, kit)
    return sizing.schematic(design, bias, decap)


def netlist_text(design, kit="ihp-sg13g2", rscale=1.0):
    bias, decap = circuits(design, kit)
    return to_spice(sizing.schematic(design, bias, decap, rscale), title=f"{design.name}, written by towpath")


def simulate(design, folder, corners, kit="ihp-sg13g2", workers=None, benches=("sparam", "dc"), rscale=1.0):
    """Benches on the design's schematic at each corner: {corner: figures}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{design.name}.spice"
    netlist.write_text(netlist_text(design, kit, rscale))
    return run_netlist(netlist, folder, corners, kit, workers, benches)


def run_netlist(netlist, folder, corners, kit="ihp-sg13g2", workers=None, benches=("sparam", "dc")):
    """Benches on a written netlist of da4 at each corner: {corner: figures}."""
    from towpath.sizing.benches import run_bench

    jobs = [(bench, corner) for corner in corners for bench in benches]
    workers = workers or max(1, min(len(jobs), (os.cpu_count() or 2) - 2))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda job: run_bench(job[0], job[1], netlist, folder, kit=kit), jobs))
    figures = {corner.name: {} for corner in corners}
    for (bench, corner), result in zip(jobs, runs):
        figures[corner.name].update(result)
    return figures


def _say(message):
    print(f"towpath da: {message}", file=sys.stderr, flush=True)


def da(stages=4, line="pi", term="bisected-t", m=1.7, z0=50, fc="20G", name="da4", kit="ihp-sg13g2",
       folder="build/sizing", cell_netlist=None, search=SEARCH, termination_model="rppd", progress=_say):
    """Sizes da4 from the survey of its gain cell and returns it as a Cell that holds its netlist, its pins
    and the record of its choice (info["choice"]), which Cell.write writes beside the netlist. The layout is
    not drawn yet. `folder` holds the run folders, and `progress` takes a line for each step."""
    check_name(name)
    m, z0, fc = sizing.check_inputs(stages, line, term, m, z0, fc, kit)
    folder = Path(folder)
    check_folder(folder)
    corners = load_corners()

    # SURVEY
    cell_netlist = Path(cell_netlist) if cell_netlist else sv.CELL
    surveys = sv.survey(folder / "survey", cell_netlist, corners, kit,
                        done=lambda corner: progress(f"survey at {corner} done"))
    loads = loads_from_survey(surveys)
    sizing.check_inputs(stages, line, term, m, z0, fc, kit, sizing.fc_limit(z0, loads))

    # SEARCH
    # A design whose line nodes hold more than the line allows is refused by size() and not simulated.
    results, designs, refused = {}, {}, {}
    keys = list(search)
    grid = list(itertools.product(*(search[key] for key in keys)))
    for count, values in enumerate(grid, 1):
        choice = dict(zip(keys, values))
        key = tuple(sorted(choice.items()))
        tag = "_".join(f"{value:g}" for value in values)
        try:
            designs[key] = sizing.size(stages, m, z0, fc, loads, name=name, termination_model=termination_model,
                                       **choice)
        except sizing.SizingError as error:
            refused[key] = str(error)
            progress(f"search {count} of {len(grid)}: {tag} refused")
            continue
        results[key] = simulate(designs[key], folder / "search" / tag, corners, kit)
        progress(f"search {count} of {len(grid)}: {tag}, shortfall "
                 f"{sum(shortfall(f) for f in results[key].values()):.3f}, S21 at slow_hot "
                 f"{results[key]['slow_hot']['s21_1g_db']:.2f} dB")
    if not results:
        raise sizing.SizingError("size() refused every design of the search: " + "; ".join(sorted(set(refused.values()))))
    best = pick(results)
    design = designs[best]

    # THE CHOSEN DESIGN: EVERY SIZING BENCH, AND THE WORST S21 CORNER WITH SPIRAL R RAISED
    progress("chosen " + ", ".join(f"{k} {v:g}" for k, v in best) + ": sparam, dc, op and kick benches")
    figures = simulate(design, folder / "chosen", corners, kit, benches=("sparam", "dc", "op", "kick"))
    worst = worst_corners(figures)
    corner = next(c for c in corners if c.name == worst["s21_1g_db"][0])
    progress(f"spirals raised at {corner.name}, and the end nodes padded as before")
    raised = {scale: simulate(design, folder / f"raised_{scale:g}", [corner], kit, benches=("sparam",), rscale=scale)
              for scale in RAISED_SPIRAL_R}
    padded = sizing.size(stages, m, z0, fc, loads, name=name, termination_model=termination_model,
                         ends="padded", **dict(best))
    padded_figures = simulate(padded, folder / "padded_ends", corners, kit)
    shown = cell_netlist.resolve()
    shown = shown.relative_to(sv.ROOT) if shown.is_relative_to(sv.ROOT) else shown
    result = Sizing(design, surveys, loads, results, figures, worst, raised, str(shown), refused, padded,
                    padded_figures)
    return _cell(design, choice_record(stages, m, z0, fc, termination_model, dict(best), loads), kit, sizing=result)


def da_from_record(path, name="da4", kit="ihp-sg13g2"):
    """da4 built from a record of its choice, without the survey and the search, as a Cell like da()'s."""
    check_name(name)
    record = read_record(path)
    return _cell(design_from_record(record, name), record, kit)


def _cell(design, record, kit, **info):
    """da4 as a Cell of its schematic and pins, whose record of the choice is written beside the netlist."""
    return Cell(design.name, None, final_circuit(design, kit), pins(),
                {"layout": NOT_DRAWN, **info, "choice": record, "files": {RECORD_SUFFIX: record_text(record)}})


def check_folder(folder):
    """Refuses a folder that can't be made or written, before anything runs, by making and removing a
    folder in the nearest one that exists. Nothing is left behind."""
    import tempfile

    folder = Path(folder).absolute()
    existing = folder
    while not existing.exists() and existing.parent != existing:
        existing = existing.parent
    if not existing.is_dir():
        raise sizing.SizingError(f"{folder} can't be made: {existing} is not a folder")
    try:
        Path(tempfile.mkdtemp(prefix=".towpath-", dir=existing)).rmdir()
    except OSError as error:
        raise sizing.SizingError(f"{folder} can't be written: {error}") from None


# THE CHOICE
# The search's choice and the loads it sized with, so that the design can be rebuilt without the survey. The
# record goes beside the netlist that it belongs to, as NAME_choice.json, and make sizing commits da4's as
# views/da4_choice.json.
RECORD_SUFFIX = "_choice.json"
RECORD_GENERATOR = ("towpath da, which sizes da4 from the survey of its gain cell; make sizing commits it as "
                    "views/da4_choice.json; edit towpath/sizing/, not this file")
RECORD_KEYS = ("stages", "m", "z0", "fc", "termination_model", "choice", "loads")


def choice_record(stages, m, z0, fc, termination_model, choice, loads):
    from dataclasses import asdict

    return {"generated_by": RECORD_GENERATOR, "stages": stages, "m": m, "z0": z0, "fc": fc,
            "termination_model": termination_model, "choice": dict(sorted(choice.items())), "loads": asdict(loads)}


def record_text(record):
    import json

    return json.dumps(record, indent=1) + "\n"


def write_choice(path, stages, m, z0, fc, termination_model, choice, loads):
    Path(path).write_text(record_text(choice_record(stages, m, z0, fc, termination_model, choice, loads)))


def read_record(path):
    import json

    path = Path(path)
    if not path.is_file():
        raise sizing.SizingError(f"{path} is missing: size da4 first (make sizing writes views/da4_choice.json)")
    try:
        record = json.loads(path.read_text())
        missing = [key for key in RECORD_KEYS if key not in record]
    except (json.JSONDecodeError, TypeError, AttributeError) as error:
        raise sizing.SizingError(f"{path} can't be read: {error}") from None
    if missing:
        raise sizing.SizingError(f"{path} can't be read: it lacks {', '.join(missing)}")
    return record


def design_from_record(record, name="da4", **changes):
    try:
        loads = sizing.Loads(**record["loads"])
        arguments = {"name": name, "termination_model": record["termination_model"], **record["choice"], **changes}
        return sizing.size(record["stages"], record["m"], record["z0"], record["fc"], loads, **arguments)
    except (KeyError, TypeError, ValueError) as error:
        raise sizing.SizingError(f"the record of da4's choice can't be read: {error}") from None


def design_from_choice(path, name="da4", **changes):
    """The chosen design rebuilt from its record, with any argument of size() changed."""
    return design_from_record(read_record(path), name, **changes)


# HAND PREDICTIONS
def predictions(result):
    """S21 at 1 GHz and Idd at each corner by hand, from the operating point that the op bench reads: the gate
    line matched, so each gate sees half the source, and n cells, each of the first cell's gm and gds, into Rd,
    the drain feed's output conductance and the port; and the cells' and the bias generator's own currents."""
    design = result.design
    n = design.stages
    bias = bias_design(design)
    bias_ma = bias.own_current * 1e3
    found = {}
    for corner in load_corners():
        op = result.figures.get(corner.name)
        if op is None:
            continue
        gm, gds = op["cell_gm_ms"] * 1e-3, op["cell_gds_ms"] * 1e-3
        load = 1 / (1 / op["rd_ohm"] + 1 / design.z0 + n * gds + op["feed_gds_ms"] * 1e-3)
        found[corner.name] = {"s21_1g_db": 20 * math.log10(n * gm * load), "idd_ma": op["cells_ma"] + bias_ma}
    return found


def without_stabiliser(result, folder, kit="ihp-sg13g2"):
    """The chosen design with no loss in its gate line, through the sparam bench at every corner."""
    from dataclasses import replace

    design = replace(result.design, line_loss=None)
    return simulate(design, Path(folder) / "unstabilised", load_corners(), kit, benches=("sparam",))


# SECOND READINGS OF THE OP BENCH
CURRENT_TOLERANCE = 0.10  # the cells' current against Idd less the bias generator's sized current
RD_TOLERANCE = 0.02  # Rd at typical against the kit's rppd expression
GM_TOLERANCE = 0.15  # the schematic cell's gm against the survey's extracted cell at the same gate bias


def second_readings(result, typical="tt"):
    """The op bench's figures at the typical corner against a second calculation: {what: (reading, second,
    ratio, tolerance)}. A ratio outside its tolerance raises a SurveyError."""
    design = result.design
    figures = result.figures.get(typical)
    survey = next((s for s in result.surveys if s.corner.name == typical), None)
    if figures is None or survey is None:
        raise sv.SurveyError(f"no {typical} corner to read the op bench at")
    bias = bias_design(design)
    share = design.cell_fingers[0] / result.loads.fingers
    point = sv.at_vgs(survey.rows, figures["gate_v"])
    checks = {
        "cells' current against Idd less the bias generator's sized current": (
            figures["cells_ma"], figures["idd_ma"] - bias.own_current * 1e3,
            CURRENT_TOLERANCE),
        "Rd against the kit's rppd expression": (figures["rd_ohm"], design.rd.ohm, RD_TOLERANCE),
        "first cell's gm against the survey's at the same gate bias": (
            figures["cell_gm_ms"], point["gm_ms"] * share, GM_TOLERANCE),
    }
    return {what: (*sv.ratio_check(what, reading, second, tolerance), tolerance)
            for what, (reading, second, tolerance) in checks.items()}
