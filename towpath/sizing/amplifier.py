import itertools
import math
import os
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
# The stabiliser is loss in the gate line, an rppd across each gate-line spiral, with or without a series
# resistance in each cell's gate, and the bias sets gm·Rd. The line cutoffs and m are the caller's.
SEARCH = {
    "line_loss_ohm": (150.0, 200.0, 250.0, 300.0, 400.0),
    "stabiliser_ohm": (0.0, 3.0),
    "gm_rd": (1.65, 1.75, 1.85),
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


def pick(results, corner="slow_hot"):
    """Of {key: {corner: figures}}, the design that meets every row at every corner with the most S21 at
    `corner`, or else the one with the least summed shortfall, the most S21 there on a tie."""
    if not results:
        raise ValueError("no designs to pick from")

    def rank(key):
        corners = results[key]
        short = sum(shortfall(figures) for figures in corners.values())
        return (short, -corners[corner]["s21_1g_db"])

    return min(results, key=rank)


@dataclass
class Sizing:
    design: object
    surveys: list
    loads: object
    search: dict = field(default_factory=dict)  # key: {corner: figures}
    figures: dict = field(default_factory=dict)  # the chosen design's {corner: figures}
    cell_netlist: str = ""


def loads_from_survey(surveys, corner="tt"):
    """The node loads that the line sizing subtracts, read at one corner's operating point."""
    survey = next((s for s in surveys if s.corner.name == corner), None)
    if survey is None:
        raise sizing.SizingError(f"the survey has no corner {corner}")
    point = survey.point
    top = f"{round(sv.LOAD_HZ[-1] / 1e9)}g"
    return sizing.Loads(gate_cell=point[f"load_all_ff_{top}"] * 1e-15, gate_least=point["load_grounded_ff_1g"] * 1e-15,
                        drain_cell=point["cdd_ff"] * 1e-15, spiral=sv.spiral_node_capacitance() * 1e-15,
                        tap=sv.tap_capacitance() * 1e-15)


def pins():
    return [Pin(name, None, None, direction) for name, direction in PIN_DIRECTIONS.items()]


def circuits(design, kit="ihp-sg13g2"):
    """The bias generator and the decoupling for a design, as circuits of kit devices."""
    from towpath.sizing.bias import bias_circuit
    from towpath.sizing.decoupling import decoupling_circuit

    return bias_circuit(design), decoupling_circuit(design)


def netlist_text(design, kit="ihp-sg13g2"):
    bias, decap = circuits(design, kit)
    return to_spice(sizing.schematic(design, bias, decap), title=f"{design.name}, written by towpath")


def simulate(design, folder, corners, kit="ihp-sg13g2", workers=None):
    """The sparam and dc benches on the design's schematic at each corner: {corner: figures}."""
    from towpath.sizing.benches import run_bench

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{design.name}.spice"
    netlist.write_text(netlist_text(design, kit))
    jobs = [(bench, corner) for corner in corners for bench in ("sparam", "dc")]
    workers = workers or max(1, min(len(jobs), (os.cpu_count() or 2) - 2))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda job: run_bench(job[0], job[1], netlist, folder, kit=kit), jobs))
    figures = {corner.name: {} for corner in corners}
    for (bench, corner), result in zip(jobs, runs):
        figures[corner.name].update(result)
    return figures


def da(stages=4, line="pi", term="bisected-t", m=1.7, z0=50, fc="20G", name="da4", kit="ihp-sg13g2",
       folder="build/sizing", cell_netlist=None, search=SEARCH, termination_model="rppd"):
    """Sizes da4 from the survey of its gain cell and returns it as a Cell that holds its netlist and pins.
    The layout is not drawn yet."""
    check_name(name)
    m, z0, fc = sizing.check_inputs(stages, line, term, m, z0, fc, kit)
    folder = Path(folder)
    corners = load_corners()

    # SURVEY
    cell_netlist = Path(cell_netlist) if cell_netlist else sv.CELL
    surveys = sv.survey(folder / "survey", cell_netlist, corners, kit)
    loads = loads_from_survey(surveys)
    sizing.check_inputs(stages, line, term, m, z0, fc, kit, sizing.fc_limit(z0, loads))

    # SEARCH
    results, designs = {}, {}
    keys = list(search)
    for values in itertools.product(*(search[key] for key in keys)):
        choice = dict(zip(keys, values))
        key = tuple(sorted(choice.items()))
        designs[key] = sizing.size(stages, m, z0, fc, loads, name=name, termination_model=termination_model,
                                   **choice)
        tag = "_".join(f"{value:g}" for value in values)
        results[key] = simulate(designs[key], folder / "search" / tag, corners, kit)
    best = pick(results)
    design = designs[best]
    result = Sizing(design, surveys, loads, results, results[best], str(cell_netlist))

    bias, decap = circuits(design, kit)
    circuit = sizing.schematic(design, bias, decap)
    return Cell(name, None, circuit, pins(), {"layout": NOT_DRAWN, "sizing": result})
