import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from towpath.tech import TechError, load_tech

EXTRACTED = "_extracted"  # suffix of the netlist that sign-off simulates beside the cell's own


class SpiralCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    cell: str
    instance: str
    nr_r: int | None
    rings: int | None
    bbox: tuple | None
    passed: bool
    problem: str = ""

    def line(self):
        verdict = "pass" if self.passed else "fail"
        if self.problem:
            return f"{self.cell} {self.instance}: {self.problem}, {verdict}"
        x1, y1, x2, y2 = self.bbox
        return (f"{self.cell} {self.instance}: nr_r {self.nr_r}, {self.rings} TopMetal2 rings in the IND outline "
                f"({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) um, {verdict}")


# DRAWN RINGS
def _read_layout(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise SpiralCheckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpiralCheckError(f"{path} can't be read as a layout: {error}") from error
    return layout


def _top_cell(layout, gds_path, topcell):
    if topcell is not None:
        cell = layout.cell(topcell)
        if cell is None:
            raise SpiralCheckError(f"{gds_path} has no cell {topcell}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise SpiralCheckError(f"{gds_path} has {len(tops)} top cells ({names}), so name the one to check")
    return tops[0]


def _flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def count_rings(gds_path, topcell=None, kit="ihp-sg13g2"):
    """For every IND outline of the flattened layout, its bounding box in um and the number of merged
    TopMetal2 polygons left inside it once they are clipped to it."""
    tech = load_tech(kit)
    layout = _read_layout(gds_path)
    cell = _top_cell(layout, gds_path, topcell)
    metal = _flat(layout, cell, tech.layer("TopMetal2")).merged()
    outlines = _flat(layout, cell, tech.layer("IND")).merged()

    found = []
    for outline in outlines.each():
        rings = (metal & db.Region(outline)).merged()
        box = outline.bbox().to_dtype(layout.dbu)
        found.append({"rings": rings.count(), "bbox": (box.left, box.bottom, box.right, box.top)})
    return sorted(found, key=lambda spiral: (spiral["bbox"][0], spiral["bbox"][1]))


# NETLIST TURNS
def _logical_lines(text):
    """SPICE lines with their first line number, continuations joined and comments dropped."""
    lines, control = [], False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        if control:
            control = not lowered.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def _whole(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or not value.is_integer() or value < 1:
        raise SpiralCheckError(f"{where} has nr_r={text}, which is not a whole number of turns")
    return int(value)


def netlist_turns(spice_path):
    """Every inductor2 instance of a netlist: its name, its nr_r and its line number."""
    path = Path(spice_path)
    if not path.is_file():
        raise SpiralCheckError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiralCheckError(f"{path} can't be read: {error}") from error

    found = []
    for number, line in _logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words if "=" not in word]
        if nodes[-1].lower() != "inductor2":
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        where = f"{path.name} line {number} ({words[0]})"
        if "nr_r" not in params:
            raise SpiralCheckError(f"{where} is an inductor2 without nr_r")
        found.append({"name": words[0], "nr_r": _whole(params["nr_r"], where), "line": number})
    return found


# COMPARISON
def check(gds_path, spice_path, topcell=None, kit="ihp-sg13g2"):
    """Each drawn spiral of the layout against its inductor2 instance in the netlist."""
    drawn = count_rings(gds_path, topcell, kit)
    netlisted = netlist_turns(spice_path)
    cell = Path(spice_path).stem
    if len(drawn) != len(netlisted):
        problem = f"{len(drawn)} drawn spirals in {Path(gds_path).name} against {len(netlisted)} inductor2 instances"
        return [Result(cell, "*", None, None, None, False, problem)]

    # The netlist holds no positions. Both sides are sorted by turns, which pairs every spiral with an
    # instance of its own turns whenever such a pairing exists.
    drawn = sorted(drawn, key=lambda spiral: spiral["rings"])
    netlisted = sorted(netlisted, key=lambda instance: instance["nr_r"])
    return [Result(cell, instance["name"], instance["nr_r"], spiral["rings"], spiral["bbox"],
                   spiral["rings"] == instance["nr_r"])
            for spiral, instance in zip(drawn, netlisted)]


# FOLDER OF CELLS
def _cells(folder):
    """Cell names with their GDS, their netlist and the extracted netlist beside it, each None if absent."""
    layouts = {path.stem: path for path in folder.glob("*.gds")}
    netlists = {path.stem: path for path in folder.glob("*.spice")}
    extracted = {}
    for stem in list(netlists):
        base = stem[:-len(EXTRACTED)]
        if stem.endswith(EXTRACTED) and (base in layouts or base in netlists):
            extracted[base] = netlists.pop(stem)
    return {name: (layouts.get(name), netlists.get(name), extracted.get(name))
            for name in sorted(set(layouts) | set(netlists) | set(extracted))}


def _check_cell(name, layout, netlist, extracted, kit):
    if layout is None:
        return [Result(name, "*", None, None, None, False, f"{(netlist or extracted).name} has no layout {name}.gds")]
    if netlist is None:
        return [Result(name, "*", None, None, None, False, f"{layout.name} has no netlist {name}.spice")]
    results = []
    for path in (netlist, extracted):
        if path is None:
            continue
        try:
            results += check(layout, path, kit=kit)
        except SpiralCheckError as error:
            results.append(Result(path.stem, "*", None, None, None, False, str(error)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towpath.checks.spirals",
                                     description="compare the drawn TopMetal2 rings of every spiral with its nr_r")
    parser.add_argument("folder", nargs="?", default="build/cells", help="folder of cell GDS and netlists")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        load_tech(args.kit)
        if not folder.is_dir():
            raise SpiralCheckError(f"{folder} is not a folder")
    except (TechError, SpiralCheckError) as error:
        print(f"check-spirals: can't run, {error}", file=sys.stderr)
        return 2

    failed, spirals = [], 0
    for name, (layout, netlist, extracted) in _cells(folder).items():
        results = _check_cell(name, layout, netlist, extracted, args.kit)
        for result in results:
            print(result.line())
        spirals += sum(result.rings is not None for result in results)
        if not all(result.passed for result in results):
            failed.append(name)

    if failed:
        print(f"check-spirals: fail {' '.join(failed)}")
        return 1
    if not spirals:
        print(f"{folder} holds no spiral")
        print("check-spirals: fail")
        return 1
    print("check-spirals: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
