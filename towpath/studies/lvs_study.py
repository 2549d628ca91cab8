import argparse
import os
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from towpath.cell import Cell
from towpath.netlist import Circuit, to_spice
from towpath.netlist import length_text
from towpath.spice.numbers import spice_number
from towpath.tech import load_tech

COMMAND = "make spiral-lvs"
CHOICE = Path(__file__).resolve().parents[2] / "views/da4_choice.json"
KLAYOUT = "klayout"
DECK = "libs.tech/klayout/tech/lvs/sg13g2.lvs"
TIMEOUT = 300  # s for one deck run
TOLERANCE = 0.005  # relative, on w, s and d
JOBS = 3
SPIRAL_D = 120.0  # um, above least_d at w = 8 um and s = 2.5 um for 1 to 3 turns
MINIMUM = (2.0, 2.0, 30.0, 3)  # w, s, d in um and turns at the kit's TopMetal2 width and spacing
NEIGHBOUR_GAP = 20.0  # um between the guard rings of neighbouring spirals

# The deck's extractor registers the two-terminal inductor as the class inductor, and its schematic reader
# names a class after the model field of an L line, so only "L... inductor" meets the extracted device.
DECK_CLASS = "inductor"
MODELS = ("inductor", "inductor2")
PARAMETERS = ("w", "s", "d", "nr_r")

# DECK LOG SIGNATURES
MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"



class LvsError(RuntimeError):
    pass


# DECK RUNS
def deck_path(kit="ihp-sg13g2"):
    path = load_tech(kit).root / DECK
    if not path.is_file():
        raise LvsError(f"the {kit} LVS deck is missing under PDK_ROOT ({path})")
    return path


def _klayout(folder, defines, kit):
    """Runs the deck once in folder, its console output in klayout.log.

    The deck opens a relative file name beside the input layout, not in the folder it runs in, so every
    file is passed as a whole path."""
    command = [KLAYOUT, "-b", "-r", str(deck_path(kit))]
    for key, value in defines:
        command += ["-rd", f"{key}={value}"]
    with open(folder / "klayout.log", "w") as log:
        try:
            process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                       stderr=subprocess.STDOUT, process_group=0)
        except OSError as error:
            raise LvsError(f"{KLAYOUT} did not start in {folder}: {error}") from error
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            # The whole process group goes, so that nothing the deck started holds the log open.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LvsError(f"{KLAYOUT} timed out after {TIMEOUT} s in {folder}") from None
    if code < 0:
        raise LvsError(f"{KLAYOUT} crashed with signal {-code} in {folder}")
    if code != 0:
        raise LvsError(f"{KLAYOUT} exited with {code} in {folder}, see klayout.log")


def _fresh(folder, names):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).unlink(missing_ok=True)
    return folder


def run_deck(gds, topcell, folder, kit="ihp-sg13g2"):
    """The netlist that the kit's deck extracts from topcell, flat, without comparison."""
    folder = _fresh(folder, ("layout.cir", "deck.lvsdb", "klayout.log")).resolve()
    defines = [("input", Path(gds).resolve()), ("topcell", topcell), ("target_netlist", folder / "layout.cir"),
               ("report", folder / "deck.lvsdb"), ("log", "/dev/null"), ("run_mode", "flat"), ("thr", 1),
               ("net_only", "true"), ("no_simplify", "true"), ("top_lvl_pins", "true")]
    _klayout(folder, defines, kit)
    netlist = folder / "layout.cir"
    if not netlist.is_file():
        raise LvsError(f"the deck wrote no layout.cir in {folder}")
    return netlist.read_text()


# EXTRACTED NETLIST
def _logical_lines(text):
    """Lines with their continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LvsError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _element(line):
    """Name, nodes and model, and the parameters of one element line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    named = [word for word in words if "=" in word]
    if words[:len(positional)] != positional or len(positional) < 3:
        raise LvsError(f"can't read the element line {line!r}")
    params = {}
    for word in named:
        key, _, value = word.partition("=")
        if not key or not value:
            raise LvsError(f"can't read {word!r} in {line!r}")
        params[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], params


def _inductor(name, nodes, model, params, circuit, line):
    missing = [key for key in PARAMETERS if key not in params]
    if missing:
        raise LvsError(f"the inductor line {line!r} lacks {', '.join(missing)}")
    try:
        values = {key: spice_number(params[key], exponent=-6) for key in ("w", "s", "d")}
        turns = spice_number(params["nr_r"])
    except ValueError as error:
        raise LvsError(f"can't read the inductor line {line!r}: {error}") from error
    if not turns.is_integer():
        raise LvsError(f"nr_r {params['nr_r']} in {line!r} is not a whole number")
    return {"circuit": circuit, "name": name, "nodes": nodes, "model": model, **values, "nr_r": int(turns)}


def extracted_inductors(text):
    """The inductors of an extracted netlist, w, s and d in um."""
    found, circuit, seen = [], None, False
    for line in _logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if circuit is not None or len(line.split()) < 2:
                raise LvsError(f"can't read {line!r}")
            circuit, seen = line.split()[1], True
        elif word == ".ends":
            if circuit is None:
                raise LvsError(".ENDS without .SUBCKT")
            circuit = None
        elif word in (".end", ".global"):
            continue
        elif word.startswith("."):
            raise LvsError(f"can't read {line!r}")
        else:
            if circuit is None:
                raise LvsError(f"the element line {line!r} is outside every .SUBCKT")
            name, nodes, model, params = _element(line)
            if model.lower() in MODELS:
                found.append(_inductor(name, nodes, model, params, circuit, line))
    if not seen:
        raise LvsError("the netlist has no .SUBCKT")
    if circuit is not None:
        raise LvsError(f".SUBCKT {circuit} has no .ENDS")
    return found


# JUDGEMENT
def judge(drawn, extracted, count=1):
    """(recognised, reasons): count inductors, each with w, s and d within TOLERANCE and nr_r equal."""
    if len(extracted) != count:
        return False, [f"{len(extracted)} inductors extracted, {count} drawn"]
    reasons = []
    for device in extracted:
        for key in ("w", "s", "d"):
            error = (device[key] - drawn[key]) / drawn[key]
            if abs(error) > TOLERANCE + 1e-12:
                reasons.append(f"{key} {device[key]:g} µm is {100 * error:+.2f}% from {drawn[key]:g} µm")
        if device["nr_r"] != drawn["nr_r"]:
            reasons.append(f"nr_r {device['nr_r']} against {drawn['nr_r']:g}")
    return not reasons, reasons


# SCHEMATIC COMPARISON
def deck_form(text, model=DECK_CLASS):
    """The netlist with every X call of inductor2 written as an L element of the given model."""
    lines = []
    for line in _joined(text):
        words = line.split()
        positional = [word for word in words if "=" not in word]
        call = bool(words) and words[0][:1].upper() == "X" and len(positional) >= 5
        if call and positional[-1].lower() == "inductor2":
            at = len(positional) - 1
            words = ["L" + words[0][1:], *words[1:at], model, *words[at + 1:]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def _joined(text):
    lines = []
    for raw in text.splitlines():
        if raw.strip().startswith("+") and lines:
            lines[-1] += " " + raw.strip()[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _describe(device):
    if device is None:
        return None
    kind = device.device_class()
    values = " ".join(f"{item.name}={device.parameter(item.id()):g}" for item in kind.parameter_definitions())
    return f"{kind.name} {values}".strip()


def _xref_verdict(report, topcell):
    """Whether the top circuit pair of the deck's report matched, and its devices in words."""
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise LvsError(f"can't read {report}: {error}") from error
    xref = lvs.xref()
    pairs = [pair for pair in xref.each_circuit_pair()
             if any(side is not None and side.name.lower() == topcell.lower() for side in (pair.first(), pair.second()))]
    if len(pairs) != 1:
        raise LvsError(f"{report} holds {len(pairs)} circuit pairs for {topcell}")
    pair = pairs[0]
    matched = pair.status() in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    words, schematic = [], 0
    for devices in xref.each_device_pair(pair):
        layout, reference = _describe(devices.first()), _describe(devices.second())
        schematic += reference is not None
        if layout and reference:
            words.append(f"{layout} paired with {reference} ({devices.status()})")
        elif layout:
            words.append(f"layout {layout} unpaired")
        else:
            words.append(f"schematic {reference} unpaired")
    if not schematic:
        words.append("schematic holds no device")
    return matched, "; ".join(words)


def compare_with_schematic(gds, schematic_spice, topcell, folder, model=DECK_CLASS, kit="ihp-sg13g2"):
    """The deck's own verdict on topcell against a schematic, flat: (matched, the devices in words).

    The schematic is copied into the run folder, with its inductor2 calls in the deck's L form of `model`
    unless model is None."""
    folder = _fresh(folder, ("schematic.cir", "layout.cir", "deck.lvsdb", "deck.log", "klayout.log")).resolve()
    text = Path(schematic_spice).read_text()
    (folder / "schematic.cir").write_text(text if model is None else deck_form(text, model))
    defines = [("input", Path(gds).resolve()), ("topcell", topcell), ("schematic", folder / "schematic.cir"),
               ("target_netlist", folder / "layout.cir"), ("report", folder / "deck.lvsdb"), ("log", folder / "deck.log"),
               ("run_mode", "flat"), ("thr", 1), ("no_simplify", "true"), ("top_lvl_pins", "true")]
    _klayout(folder, defines, kit)

    log = folder / "deck.log"
    if not log.is_file():
        raise LvsError(f"the deck wrote no deck.log in {folder}")
    text = log.read_text()
    if (MATCH in text) == (MISMATCH in text):
        raise LvsError(f"deck.log in {folder} holds {'both' if MATCH in text else 'neither'} of the verdicts")
    report = folder / "deck.lvsdb"
    if not report.is_file():
        raise LvsError(f"the deck wrote no deck.lvsdb in {folder}")
    matched, words = _xref_verdict(report, topcell)
    if matched != (MATCH in text):
        raise LvsError(f"deck.log and deck.lvsdb in {folder} disagree on the verdict")
    return matched, words


# CASES
@dataclass
class Case:
    name: str
    cell: Cell
    drawn: dict
    count: int = 1
    ours: bool = True  # our own form, which the verdict is about
    misread: bool = False  # a wrong geometry that the deck must not read as drawn
    least: float = None  # least_d in um


@dataclass
class Check:
    name: str
    schematic: str  # netlist text as towpath writes it
    model: str = DECK_CLASS  # L form written in the run folder, None for the text as written
    expected: bool = None  # the deck's verdict that the study needs, None where it only reports


def drawn(cell):
    spiral = cell.info["spiral"]
    return {"w": spiral.w, "s": spiral.s, "d": spiral.d, "nr_r": spiral.turns}


def pair_of(cell_function, name, kit):
    """Two copies of a cell side by side under one top cell, 20 um between their rings."""
    cell = cell_function(kit=kit)
    layout = cell.layout
    top = layout.create_cell(name)
    width = cell.top.dbbox().width()
    for x in (0.0, width + 20.0):
        top.insert(db.DCellInstArray(cell.top.cell_index(), db.DTrans(x, 0.0)))
    return Cell(name, layout, None, [], {"spiral": cell.info["spiral"]})


def line_spirals(choice=None):
    """The gate line's spiral and the drain line's single-turn spiral of the bisected-T, as sized."""
    from towpath.sizing.amplifier import design_from_choice

    design = design_from_choice(str(CHOICE if choice is None else choice))
    return design.gate.spiral, design.drain.term_spiral


def joined_pair(spiral, name, kit):
    """Two spirals a neighbour gap apart, the east lead LB of the west one joined to the west lead LA of the
    east one by a TopMetal2 trace of the track width.

    The trace runs on below the lead ends, so that it leaves each pin square to the IND edge for the lead
    length and a track width before it turns, and no metal of it lies inside either IND outline."""
    from towpath.primitives.spiral import spiral_cell

    cell = spiral_cell(spiral, kit=kit)
    tech = load_tech(kit)
    layout = cell.layout
    top = layout.create_cell(name)
    pitch = tech.snap(cell.top.dbbox().width() + NEIGHBOUR_GAP)
    for x in (0.0, pitch):
        top.insert(db.DCellInstArray(cell.top.cell_index(), db.DTrans(x, 0.0)))

    pins = cell.info["geometry"].pins
    east, west = pins["LB"], pins["LA"]
    trace = db.DBox(east[0], east[1] - spiral.w, west[2] + pitch, east[1])
    top.shapes(layout.layer(*tech.layer("TopMetal2"))).insert(trace)
    return Cell(name, layout, None, [], {"spiral": spiral, "geometry": cell.info["geometry"], "pitch": pitch,
                                         "trace": trace})


def schematic_of(cell, **changes):
    device = cell.circuit.devices[0]
    circuit = Circuit(cell.name, list(cell.circuit.ports))
    circuit.add_device(device.model, device.nodes, **{**device.params, **changes})
    return to_spice(circuit, title=f"{cell.name}, written by towpath")


def study_cases(wrong, kit="ihp-sg13g2"):
    """The cases and schematic checks, `wrong` giving the cells of deliberately wrong geometry for a kit."""
    from towpath.cells import lg
    from towpath.primitives.spiral import least_d, spiral_cell
    from towpath.spiral_model import Spiral

    gate, term = line_spirals()
    cells = [lg(kit=kit)]
    for turns in (1, 2, 3):
        cells.append(spiral_cell(Spiral(8.0, 2.5, SPIRAL_D, turns), name=f"turns{turns}", kit=kit))
    cells.append(spiral_cell(Spiral(*MINIMUM), name="minimum", kit=kit))
    cells.append(spiral_cell(term, name="drain_term", kit=kit))
    grid = load_tech(kit).grid
    cases = [Case(cell.name, cell, drawn(cell)) for cell in cells]
    cases.append(Case("lg_pair", pair_of(lg, "lg_pair", kit), drawn(cells[0]), count=2))
    pair = joined_pair(gate, "gate_pair", kit)
    cases.append(Case(pair.name, pair, drawn(pair), count=2))
    for case in cases:
        case.least = least_d(case.drawn["w"], case.drawn["s"], case.drawn["nr_r"], grid)
    if wrong is None:
        raise LvsError("no cells of deliberately wrong geometry were given")
    for cell in wrong(kit):
        cases.append(Case(cell.name, cell, cell.info["drawn"], ours=False, misread=cell.info.get("misread", False)))

    own = cases[0].cell
    d = own.info["spiral"].d
    checks = [
        Check("as_written", schematic_of(own), model=None),
        Check("l_inductor2", schematic_of(own), model="inductor2"),
        Check("own", schematic_of(own), expected=True),
        Check("nr_r_3", schematic_of(own, nr_r=3), expected=False),
        Check("d_plus_4pct", schematic_of(own, d=length_text(d * 1.04))),
        Check("d_plus_6pct", schematic_of(own, d=length_text(d * 1.06)), expected=False),
    ]
    return cases, checks


def run_case(case, gds, kit):
    extracted = extracted_inductors(run_deck(gds, case.name, gds.parent, kit))
    return extracted, *judge(case.drawn, extracted, case.count)


def run_check(check, gds, out, kit):
    folder = out / f"lg_vs_{check.name}"
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "lg.spice"
    schematic.write_text(check.schematic)
    matched, words = compare_with_schematic(gds, schematic, "lg", folder, model=check.model, kit=kit)
    lines = [line for line in (folder / "schematic.cir").read_text().splitlines() if "inductor" in line.lower()]
    if len(lines) != 1:
        raise LvsError(f"the schematic in {folder} holds {len(lines)} inductor lines")
    return matched, words, lines[0]


# REPORT
def _values(devices, key):
    return " / ".join(f"{device[key]:g}" for device in devices) or "-"


def case_table(cases, results):
    lines = ["| case | w (µm) | s (µm) | d (µm) | nr_r | least_d (µm) | extracted | w (µm) | s (µm) | d (µm) | nr_r "
             "| verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        extracted, recognised, reasons = results[case.name]
        verdict = "recognised" if recognised else "not recognised: " + ", ".join(reasons)
        drawn_values = [f"{case.drawn[key]:g}" for key in PARAMETERS]
        if case.count > 1:
            drawn_values = [f"{case.count} × {value}" for value in drawn_values]
        least = "-" if case.least is None else f"{case.least:g}"
        found = [_values(extracted, key) for key in PARAMETERS]
        lines.append(f"| {case.name} | {' | '.join(drawn_values)} | {least} | {len(extracted)} | {' | '.join(found)} "
                     f"| {verdict} |")
    return lines


def check_table(checks, outcomes):
    lines = ["| lg against | schematic line in the run folder | deck | devices |", "|---|---|---|---|"]
    for check in checks:
        matched, words, line = outcomes[check.name]
        lines.append(f"| {check.name} | `{line}` | {'match' if matched else 'no match'} | {words} |")
    return lines


def study(out, wrong, kit="ihp-sg13g2", jobs=JOBS):
    out = Path(out)
    cases, checks = study_cases(wrong, kit)

    # Every layout is written before the runs start, because klayout.db layouts are not shared between threads.
    gds = {case.name: case.cell.write_gds(out / case.name / f"{case.name}.gds") for case in cases}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        case_runs = {case.name: pool.submit(run_case, case, gds[case.name], kit) for case in cases}
        check_runs = {check.name: pool.submit(run_check, check, gds["lg"], out, kit) for check in checks}
        results = {name: run.result() for name, run in case_runs.items()}
        outcomes = {name: run.result() for name, run in check_runs.items()}
    failed = [f"{case.name} not recognised" for case in cases if case.ours and not results[case.name][1]]
    failed += [f"{case.name} read as drawn" for case in cases if case.misread and results[case.name][1]]
    for check in checks:
        matched = outcomes[check.name][0]
        if check.expected is not None and matched != check.expected:
            failed.append(f"lg_vs_{check.name} {'matched' if matched else 'did not match'}")
    return cases, checks, results, outcomes, failed


def main(argv=None, wrong=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="whether the kit's LVS deck recognises towpath's spirals")
    parser.add_argument("--out", default="build/spiral-lvs", help="run folders (default build/spiral-lvs)")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"deck runs at a time (default {JOBS})")
    args = parser.parse_args(argv)

    # A run that can't be made ends with status 2, never with a verdict.
    try:
        cases, checks, results, outcomes, failed = study(args.out, wrong, args.kit, max(1, args.jobs))
    except Exception as error:  # noqa: BLE001
        print(f"spiral-lvs: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line in case_table(cases, results) + [""] + check_table(checks, outcomes) + [""]:
        print(line)
    if failed:
        print(f"spiral-lvs: FAIL, {', '.join(failed)}")
        return 1
    print("spiral-lvs: recognised")
    return 0

