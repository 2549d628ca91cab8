import shutil
from pathlib import Path

from towpath.spiral_model import (LIB, ROOT, candidates, lib_factors, load_stack, model, oxide_capacitance,
                                  single_ended_q, synthesise)
from towpath.spice.runner import NGSPICE, SimulationError, run_ngspice
from towpath.spice.wrdata import read_wrdata

NGSPICE_TIMEOUT = 120
REFERENCE_DECKS = {"ref": ROOT / "benches/spiral_ref.sp", "bare": ROOT / "benches/spiral_ref_bare.sp"}
OUTPUT = "spiral_sp.dat"

# DESIGN SPIRAL
# The 0.80 nH line inductor of da4, w = 8 um and s = 2.5 um
DESIGN = {"inductance": 0.80e-9, "w": 8.0, "s": 2.5}


def run_deck(text, folder):
    """Runs one deck in its own folder with the model library beside it, and reads its S-parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (ROOT / LIB).is_file():
        raise SimulationError(f"{LIB} is missing: run make models")
    shutil.copyfile(ROOT / LIB, folder / LIB.name)
    text = text.replace(f".include {LIB.as_posix()}", f".include {LIB.name}")
    # NGSPICE is this module's own name, so that a stand-in can take its place
    run_ngspice(text, folder, NGSPICE_TIMEOUT, outputs=(OUTPUT,), executable=NGSPICE)
    return read_wrdata(folder / OUTPUT)


def simulate_references(folder):
    """The model at the measured octagon with its leads (ref) and without them (bare)."""
    return {reading: run_deck(deck.read_text(), Path(folder) / reading) for reading, deck in REFERENCE_DECKS.items()}


def design_deck(spiral):
    return "\n".join([
        f"inductor2 model of the da4 line spiral: w = {spiral.w:g} um, s = {spiral.s:g} um, d = {spiral.d:g} um, "
        f"{spiral.turns} turns",
        "",
        f".include {LIB.as_posix()}",
        "",
        "V1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        f"Xspiral p1 p2 0 inductor2 w={spiral.w:g}u s={spiral.s:g}u d={spiral.d:g}u nr_r={spiral.turns}",
        "",
        ".control",
        "set num_threads=1",
        "sp dec 100 0.1g 20g",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {OUTPUT} s_1_1 s_2_1 s_1_2 s_2_2",
        ".endc",
        ".end",
        "",
    ])


def simulate_design(folder):
    """The design spiral's S-parameters, and its geometry, oxide capacitance and the other turn counts
    that reach the same inductance, from the Python model."""
    stack = load_stack()
    factors = lib_factors()
    spiral = synthesise(DESIGN["inductance"], "TopMetal2", DESIGN["w"], DESIGN["s"], stack=stack, factors=factors)
    network = run_deck(design_deck(spiral), Path(folder) / "design")
    lumped = model(spiral, stack, factors)
    area, fringe = oxide_capacitance(spiral, stack.thickness_um["TopMetal2"])
    geometry = {"w_um": spiral.w, "s_um": spiral.s, "d_um": spiral.d, "turns": spiral.turns,
                "outer_um": spiral.outer, "r_dc_ohm": lumped.r_dc,
                "cox_area_ff": area * 1e15, "cox_fringe_ff": fringe * 1e15, "cox_ff": 2 * lumped.half.c_ox * 1e15}
    geometry["candidates"] = [
        {"turns": other.turns, "d_um": other.d, "outer_um": other.outer,
         "q_10g": single_ended_q(model(other, stack, factors), 10e9), "picked": other == spiral}
        for other in candidates(DESIGN["inductance"], "TopMetal2", DESIGN["w"], DESIGN["s"], stack=stack,
                                factors=factors)
    ]
    return network, geometry
