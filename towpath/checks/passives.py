import argparse
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from towpath.cell import read_top as cell_read_top
from towpath.sizing.record import RECORD, SchematicError
from towpath.spice.numbers import spice_number
from towpath.tech import load_tech

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/cells"
DIGITS = 3  # um, the 5 nm grid read back
MODELS = "libs.tech/ngspice/models"


class PassiveCheckError(RuntimeError):
    pass


# READING THE GDS
def read_top(path):
    """The layout and the one top cell of a GDS file, or a PassiveCheckError."""
    return cell_read_top(path, PassiveCheckError, "make cells draws it")


def _region(layout, top, tech, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _um(layout, value):
    return round(value * layout.dbu, DIGITS)


def _boxes(layout, region, what, path):
    """Each polygon of a region as its box, or a PassiveCheckError where one is not a rectangle."""
    boxes = []
    for polygon in region.each():
        if not polygon.is_box():
            raise PassiveCheckError(f"{path}: a {what} is not a rectangle at {polygon.bbox()}")
        boxes.append(polygon.bbox())
    return boxes


def plates(path, tech):
    """Every MIM plate of a cell as (w, l) in um, w the shorter side."""
    layout, top = read_top(path)
    found = Counter()
    for box in _boxes(layout, _region(layout, top, tech, "MIM").merged(), "MIM plate", path):
        sides = sorted((_um(layout, box.width()), _um(layout, box.height())))
        found[tuple(sides)] += 1
    return found


def resistor_bodies(path, tech):
    """Every rppd and rsil body as (model, w, l) in um, as the kit's LVS deck reads them: the body is PolyRes
    with pSD and SalBlock (rppd) or with RES and neither (rsil), w is its side where a GatPoly head touches it
    and l the other."""
    layout, top = read_top(path)
    region = {name: _region(layout, top, tech, name) for name in ("PolyRes", "GatPoly", "pSD", "SalBlock", "RES", "nSD")}
    body = region["PolyRes"]
    kinds = {"rppd": body & region["pSD"] & region["SalBlock"] - region["nSD"],
             "rsil": (body & region["RES"]) - region["pSD"] - region["SalBlock"] - region["nSD"]}
    found = Counter()
    for model, bodies in kinds.items():
        heads = region["GatPoly"] - region["PolyRes"]
        for box in _boxes(layout, bodies.merged(), f"{model} body", path):
            touching = heads.interacting(db.Region(box.enlarged(1, 1)))
            along_y = any(head.bbox().top <= box.bottom or head.bbox().bottom >= box.top for head in touching.each())
            along_x = any(head.bbox().right <= box.left or head.bbox().left >= box.right for head in touching.each())
            if along_x == along_y:
                raise PassiveCheckError(f"{path}: the {model} body at {box} has no heads at two opposite ends")
            w, l = (box.width(), box.height()) if along_y else (box.height(), box.width())
            found[(model, _um(layout, w), _um(layout, l))] += 1
    return found


def gate_fingers(path, tech):
    """Every MOS gate finger as (w, l) in um: GatPoly over Activ outside the resistors, w along the poly."""
    layout, top = read_top(path)
    poly = _region(layout, top, tech, "GatPoly") - _region(layout, top, tech, "PolyRes")
    gates = (poly & _region(layout, top, tech, "Activ")).merged()
    found = Counter()
    for box in _boxes(layout, gates, "gate", path):
        finger = poly.interacting(db.Region(box)).bbox()
        vertical = finger.height() > box.height()
        w, l = (box.height(), box.width()) if vertical else (box.width(), box.height())
        found[(_um(layout, w), _um(layout, l))] += 1
    return found


# THE KIT'S MIM MODEL CARD
def read_card(folder=None):
    """The area (F/um2) and perimeter (F/um) terms of the kit's cmim_core at the typical corner. Its
    cap_rfcmim passes w and l to that model in um."""
    folder = Path(folder) if folder else load_tech().root / MODELS
    corners = (folder / "cornerCAP.lib").read_text()
    section = re.search(r"^\.lib\s+cap_typ\s*$(.*?)^\.endl\s+cap_typ", corners, re.M | re.S | re.I)
    if not section:
        raise ValueError("cornerCAP.lib has no cap_typ section")
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", section[1], re.M | re.I))
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", (folder / "capacitors_mod.lib").read_text(), re.M | re.I)
    if not model:
        raise ValueError("capacitors_mod.lib has no cmim_core model")
    terms = dict(re.findall(r"(\w+)\s*=\s*(\S+)", model[1]))
    if "CJ" not in terms or "CJSW" not in terms:
        raise ValueError(f"cmim_core has no CJ or CJSW: {model[0]!r}")
    area = terms["CJ"]
    if area in params:
        area = params[area]
    return spice_number(area), spice_number(terms["CJSW"])


def card_value(w, l, card):
    area, perimeter = card
    return area * w * l + perimeter * 2 * (w + l)


def capacitance_between(text, card, a="PLUS", b="MINUS"):
    """The capacitance from a to b in an extracted netlist: its cap_rfcmim devices by the model card and
    the wiring capacitors between the two."""
    total, devices = 0.0, 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0][0] in "Xx" and len(words) > 4 and words[4] == "cap_rfcmim":
            if {*words[1:3]} != {a, b}:
                raise ValueError(f"{words[0]} is not between {a} and {b}: {line!r}")
            params = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise ValueError(f"{words[0]} has no w or l: {line!r}")
            w, l = (spice_number(params[key], exponent=-6) for key in ("w", "l"))
            total += card_value(w, l, card)
            devices += 1
        elif words[0][0] in "Cc" and len(words) == 4:
            if {*words[1:3]} == {a, b}:
                total += spice_number(words[3])
        else:
            raise ValueError(f"can't read {line!r}")
    if not devices:
        raise ValueError("the netlist holds no cap_rfcmim")
    return total


# WHAT THE SIZING HOLDS
TABLES = {"plates": "capacitors", "resistor": "resistors", "decoupling": "decoupling"}


def expected(record, kind, keys):
    """What one cell must hold, from the sizing's record: plates as Counter{(w, l): n}, resistor bodies as
    Counter{(model, w, l): n}, and for the decoupling also its gate fingers as Counter{(w, l): n}. Every group
    that the cell stands for must be the same."""
    if kind not in TABLES:
        raise PassiveCheckError(f"no kind of passive {kind!r}")
    keys = (keys,) if isinstance(keys, str) else tuple(keys)
    if kind == "decoupling":
        return _decoupling(record, keys[0])
    groups = [record.get(TABLES[kind], {}).get(key) for key in keys]
    for key, group in zip(keys, groups):
        if group is None:
            raise PassiveCheckError(f"the sizing's record has no {TABLES[kind]} group {key!r}")
        if group != groups[0]:
            raise PassiveCheckError(f"the {TABLES[kind]} groups {keys[0]!r} and {key!r} differ, so one cell can't "
                                    "stand for both")
    key, group = keys[0], groups[0]
    if kind == "plates":
        return {"plates": Counter({tuple(sorted((w, l))): count for w, l, count in group})}
    if kind == "resistor":
        return {"resistors": Counter({(model, w, l): count for model, w, l, count in group})}
    raise PassiveCheckError(f"no kind of passive {kind!r}")


def _decoupling(record, circuit):
    """The decoupling's gate fingers, every device's together, and its damping bodies."""
    groups = record.get("decoupling") or {}
    if not groups:
        raise PassiveCheckError("the sizing's record has no decoupling devices")
    fingers = Counter()
    for group in groups.values():
        for _, w, l, ng, count in group:
            fingers[(w, l)] += ng * count
    damping = [group for key, group in record.get("resistors", {}).items() if key.endswith(f" in {circuit}")]
    if len(damping) != 1:
        raise PassiveCheckError(f"the sizing's record has {len(damping)} resistor groups in {circuit}, not one")
    return {"fingers": fingers, "resistors": Counter({(model, w, l): count for model, w, l, count in damping[0]})}


def drawn(path, tech, what):
    readers = {"plates": plates, "resistors": resistor_bodies, "fingers": gate_fingers}
    return {part: readers[part](path, tech) for part in what}


def differences(name, found, wanted):
    """Every way in which a cell's drawn parts depart from the sizing's, as sentences."""
    problems = []
    for part in wanted:
        have, want = found[part], wanted[part]
        for size in sorted(set(have) | set(want), key=str):
            if have[size] != want[size]:
                problems.append(f"{name} has {have[size]} {part} of {_size(size)}, where the sizing has {want[size]}")
    return problems


def _size(size):
    return " x ".join(f"{value:g} um" if isinstance(value, float) else str(value) for value in size)


# THE NOTE OF DRAWN SIZES AND EXTRACTED VALUES
NOTE_COMMAND = "make passives-note (signoff extract of every passive cell, then python -m towpath.checks.passives --note)"
EXTRACTED = ROOT / "build/extracted"
MIM_BUDGET_UM2 = 150000


def resistance_between(text):
    """The resistance between the two ports of an extracted resistor group: its rppd and rsil bodies by the
    kit's expression at tt, in parallel."""
    from towpath.sizing.passives import Resistor

    conductance = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0][0] in "Xx" and len(words) > 4 and words[4] in ("rppd", "rsil"):
            params = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise ValueError(f"{words[0]} has no w or l: {line!r}")
            w, l = (spice_number(params[key], exponent=-6) for key in ("w", "l"))
            conductance += 1 / Resistor(words[4], w, l, 1).ohm
        elif words[0][0] in "CcRr" and len(words) == 4:
            continue
        else:
            raise ValueError(f"can't read {line!r}")
    if not conductance:
        raise ValueError("the netlist holds no rppd or rsil")
    return 1 / conductance


def note(cells, record, folder=FOLDER, extracted=EXTRACTED, kit="ihp-sg13g2", impedance=None):
    """doc/da4_passives.md from the drawn cells, their extraction and the sizing's record."""
    from towpath.sizing.passives import Mim, Resistor

    tech = load_tech(kit)
    card = read_card()
    rows, mim_total, ring_total = [], 0.0, 0.0
    for name, kind, keys in cells:
        expected(record, kind, keys)
        key, uses = keys[0], len(keys)
        layout, top = read_top(Path(folder) / f"{name}.gds")
        box = top.dbbox()
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise PassiveCheckError(f"{netlist} is missing: signoff extract signoff/da4.toml {name} writes it")
        text = netlist.read_text()
        if kind == "plates":
            (w, l, count), = record["capacitors"][key]
            plate_area = sum(a * b * n for (a, b), n in plates(Path(folder) / f"{name}.gds", tech).items())
            mim_total += plate_area * uses
            ring_total += box.width() * box.height() * uses
            value = capacitance_between(text, card) * 1e15
            model = Mim(w, l, count).farad * 1e15
            schematic = model
            figures = (f"{value:.2f} fF", f"{count * card_value(w, l, card) * 1e15:.2f} fF", f"{schematic:.2f} fF")
            drawn_size = f"{count} x {w:g} x {l:g} um plate{'s' if count > 1 else ''}"
        else:
            (model_name, w, l, count), = record["resistors"][key]
            value = resistance_between(text)
            model = Resistor(model_name, w, l, count).ohm
            figures = (f"{value:.3f} ohm", f"{model:.3f} ohm", f"{model:.3f} ohm")
            drawn_size = f"{count} x {model_name} {w:g} x {l:g} um"
        rows.append((name, ", ".join(keys), str(uses), drawn_size, f"{box.width():.2f} x {box.height():.2f}",
                     f"{box.width() * box.height():,.0f}", *figures))
    lines = [f"<!-- generated by {NOTE_COMMAND}; edit towpath/checks/passives.py, not this file -->", "",
             "# da4's passive cells", "",
             "Each passive of da4's schematic is drawn as a cell of its own from towpath/primitives at the values "
             "of the committed record of the sizing's choice (views/da4_choice.json), and signoff's drc, lvs and "
             "pex pass on each. The drawn plates and bodies are held to the sizing's record by make check-passives. "
             "The extracted value is Magic's netlist of the cell (`signoff extract signoff/da4.toml CELL`): for a "
             "MIM cell its cap_rfcmim devices by the kit's model card (area and perimeter terms of cmim_core at "
             "typical) plus the wiring capacitance between its two ports, and for a resistor group its bodies by "
             "the kit's rppd or rsil expression at tt in parallel. The model value is the kit's expression at the "
             "drawn size (test_resistor.py holds that expression to the kit's device in ngspice within "
             "0.1%), and the schematic value is the sizing's.", "",
             "| cell | groups in da4 | uses | drawn | cell um | area um2 | extracted | model | schematic |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += ["", f"The MIM plates of da4 (each cell times its uses) come to {mim_total:,.0f} um2 against the "
              f"{MIM_BUDGET_UM2:,} um2 budget, and {ring_total:,.0f} um2 with the kit form's rings and the "
              "cells' outlines. The gate line's bisected-T has no C1 or C2 drawn (doc/da4_sizing.md).", ""]
    if impedance:
        from towpath.sizing import decoupling as dc

        layout, top = read_top(Path(folder) / f"{DECOUPLING_CELL}.gds")
        box = top.dbbox()
        lines += ["## The decoupling", "",
                  f"The decoupling cell is {box.width():.2f} x {box.height():.2f} um ({box.width() * box.height():,.0f} "
                  "um2). Its VDD node through the 1 nH, 0.1 ohm supply lead, from 0.1 to 10 GHz, with the cell as "
                  "Magic extracts it with wire resistance and with its schematic, side by side at each corner "
                  f"(make check-decoupling, which fails at {dc.Z_LIMIT:g} ohm):", "",
                  "| corner | extracted, largest \\|Z\\| ohm | at GHz | schematic, largest \\|Z\\| ohm | at GHz |",
                  "|---|---|---|---|---|"]
        lines += [f"| {corner} | {v['zmax_extracted_ohm']:.3f} | {v['fpeak_extracted_ghz']:.3f} | "
                  f"{v['zmax_schematic_ohm']:.3f} | {v['fpeak_schematic_ghz']:.3f} |" for corner, v in impedance.items()]
        lines += [""]
    return "\n".join(lines)


# THE DECOUPLING'S IMPEDANCE AFTER EXTRACTION
DECOUPLING_CELL = "decoupling"
IMPEDANCE_TIMEOUT = 1800  # s for one corner


def impedance_figures(tag):
    return tuple(f"{name}_{tag}_{unit}" for name, unit in (("zmax", "ohm"), ("fpeak", "ghz")))


def decoupling_impedance(extracted, folder, kit="ihp-sg13g2"):
    """{corner: figures}: the largest |Z| of the VDD node from 0.1 to 10 GHz through the 1 nH, 0.1 ohm lead,
    with the extracted decoupling and with its schematic side by side, one ngspice run a corner."""
    from concurrent.futures import ThreadPoolExecutor

    from towpath.sizing import decoupling as dc
    from towpath.sizing.amplifier import decap_sizes
    from towpath.sizing.corners import load_corners, simulation_root
    from towpath.sizing.survey import spiceinit
    from towpath.spice.runner import run_ngspice

    extracted = Path(extracted)
    if not extracted.is_file():
        raise PassiveCheckError(f"{extracted} is missing: signoff extract signoff/da4.toml {DECOUPLING_CELL} writes it")
    kit_root = simulation_root(kit)
    text = extracted.read_text().rstrip() + "\n\n" + dc.decap_spice(decap_sizes(kit)).rstrip()
    benches = {"extracted": DECOUPLING_CELL, "schematic": dc.NAME}
    names = impedance_figures("extracted") + impedance_figures("schematic")

    def run(corner):
        where = Path(folder) / corner.name
        where.mkdir(parents=True, exist_ok=True)
        (where / ".spiceinit").write_text(spiceinit(kit_root))
        output = run_ngspice(dc.impedance_deck(corner, kit_root, text, benches), where, IMPEDANCE_TIMEOUT)
        return dc.read_output(output, names)

    corners = load_corners()
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        return dict(zip((c.name for c in corners), pool.map(run, corners)))


def impedance_misses(figures, limit=None):
    """The corners where the extracted decoupling's largest |Z| is not under the limit, and the worst corner."""
    from towpath.sizing import decoupling as dc

    limit = dc.Z_LIMIT if limit is None else limit
    misses = [corner for corner, values in figures.items() if not values["zmax_extracted_ohm"] < limit]
    worst = max(figures, key=lambda corner: figures[corner]["zmax_extracted_ohm"])
    return misses, worst


def impedance_main(argv=None):
    from towpath.sizing import decoupling as dc

    parser = argparse.ArgumentParser(prog="python -m towpath.checks.passives impedance",
                                     description="the extracted decoupling's VDD impedance at every corner")
    parser.add_argument("--extracted", default=str((EXTRACTED / f"{DECOUPLING_CELL}.spice").relative_to(ROOT)))
    parser.add_argument("--folder", default="build/decoupling-impedance")
    args = parser.parse_args(argv)
    try:
        figures = decoupling_impedance(args.extracted, args.folder)
    except Exception as error:  # noqa: BLE001
        print(f"check-decoupling: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for corner, values in figures.items():
        print(f"{corner}: extracted {values['zmax_extracted_ohm']:.3f} ohm at {values['fpeak_extracted_ghz']:.3f} GHz, "
              f"schematic {values['zmax_schematic_ohm']:.3f} ohm at {values['fpeak_schematic_ghz']:.3f} GHz")
    misses, worst = impedance_misses(figures)
    for corner in misses:
        print(f"check-decoupling: |Z| of the extracted decoupling reaches {figures[corner]['zmax_extracted_ohm']:.3f} "
              f"ohm at {corner}, not under {dc.Z_LIMIT:g} ohm", file=sys.stderr)
    print(f"check-decoupling: {'fail' if misses else 'pass'}, worst at {worst}")
    return 1 if misses else 0


# THE COMMAND
def check(cells, record, folder=FOLDER, kit="ihp-sg13g2"):
    """{cell: problems} for every (name, kind, key) in cells."""
    tech = load_tech(kit)
    results = {}
    for name, kind, key in cells:
        wanted = expected(record, kind, key)
        results[name] = differences(name, drawn(Path(folder) / f"{name}.gds", tech, wanted), wanted)
    return results


def main(argv=None):
    from towpath.cells import PASSIVES
    from towpath.checks.schematic import read_record

    parser = argparse.ArgumentParser(prog="python -m towpath.checks.passives",
                                     description="hold the drawn passive cells to the sizing's record")
    parser.add_argument("--folder", default=str(FOLDER.relative_to(ROOT)), help="the cells' GDS (default build/cells)")
    parser.add_argument("--record", default=str(RECORD.relative_to(ROOT)),
                        help="the sizing's record (default views/da4_sizing.json)")
    parser.add_argument("--note", help="write the note of drawn sizes and extracted values here and stop")
    args = parser.parse_args(argv)
    cells = [(name, kind, key) for name, (kind, key) in PASSIVES.items()]
    if args.note:
        try:
            impedance = decoupling_impedance(EXTRACTED / f"{DECOUPLING_CELL}.spice", "build/decoupling-impedance")
            Path(args.note).write_text(note([c for c in cells if c[1] != "decoupling"], read_record(args.record),
                                            args.folder, impedance=impedance))
        except (PassiveCheckError, SchematicError, ValueError) as error:
            print(f"check-passives: {error}", file=sys.stderr)
            return 2
        print(f"wrote {args.note}")
        return 0
    try:
        results = check([(name, kind, key) for name, (kind, key) in PASSIVES.items()], read_record(args.record),
                        args.folder)
    except (PassiveCheckError, SchematicError) as error:
        print(f"check-passives: {error}", file=sys.stderr)
        return 2
    failed = False
    for name, problems in results.items():
        for problem in problems:
            print(f"check-passives: {problem}", file=sys.stderr)
        failed = failed or bool(problems)
        print(f"{name}: {'differs' if problems else 'as sized'}")
    print(f"check-passives: {'fail' if failed else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["impedance"]:
        sys.exit(impedance_main(sys.argv[2:]))
    sys.exit(main())
