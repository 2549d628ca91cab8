import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

from towpath.cells import lg
from towpath.spiral_model import load_stack
from towpath.stitch import (StitchError, bar_inductance, find_spirals, legs_inductance, stitched, trace_legs,
                            twin_layout)
from towpath.tech import load_tech

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from stitch_pair import FIRST, SECOND, stitch_pair  # noqa: E402

TECH = load_tech()


def _edited(cell, folder, edit):
    """The cell's GDS with one edit applied to its flattened layout."""
    cell.write(folder)
    layout = db.Layout()
    layout.read(str(folder / f"{cell.name}.gds"))
    top = layout.cell(cell.name)
    top.flatten(True)
    edit(layout, top)
    path = folder / f"{cell.name}_edited.gds"
    layout.write(str(path))
    return path


def _texts_named(layout, top, layer, name):
    index = layout.layer(*TECH.layer(*layer))
    return [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == name]


# TRACE INDUCTANCE
def test_straight_bar_against_grover():
    # Grover's bar, L = 2e-7 l (ln(2l/(w+t)) + 1/2 + 0.2235 (w+t)/l), l = 100 um, w = 8 um, t = 3 um:
    # 2e-11 (ln(18.182) + 0.5 + 0.0246) = 68.50 pH
    assert bar_inductance(100.0, 8.0, 3.0) == pytest.approx(68.50e-12, rel=0.02)


def test_bar_from_its_box_equals_the_bar():
    box = db.DBox(0, 0, 100, 8)
    legs = trace_legs([("TopMetal2", box)], [], (0, 4), (100, 4))
    assert legs_inductance(legs, 3.0) == pytest.approx(68.50e-12, rel=0.02)


def test_return_path_lowers_a_u_trace():
    # a U of two 50 um legs 40 um apart carries opposite currents, so it is less than its three bars
    pieces = [("TopMetal2", db.DBox(0, 8, 8, 58)), ("TopMetal2", db.DBox(0, 0, 48, 8)),
              ("TopMetal2", db.DBox(40, 8, 48, 58))]
    legs = trace_legs(pieces, [], (4, 58), (44, 58))
    bars = 2 * bar_inductance(54.0, 8.0, 3.0) + bar_inductance(40.0, 8.0, 3.0)
    assert 0 < legs_inductance(legs, 3.0) < bars


def test_unjoined_boxes_have_no_path():
    pieces = [("TopMetal2", db.DBox(0, 0, 10, 8)), ("TopMetal2", db.DBox(20, 0, 30, 8))]
    assert trace_legs(pieces, [], (0, 4), (30, 4)) is None


# TERMINALS
def test_terminal_pair_missing(tmp_path):
    def drop(layout, top):
        for shape in _texts_named(layout, top, ("IND", "text"), "LB"):
            top.shapes(layout.layer(*TECH.layer("IND", "text"))).erase(shape)

    path = _edited(lg(), tmp_path, drop)
    with pytest.raises(StitchError, match="has no LB pin, so its terminal pair is incomplete"):
        find_spirals(path, "lg")


def test_terminal_labelled_twice(tmp_path):
    def repeat(layout, top):
        index = layout.layer(*TECH.layer("IND", "text"))
        shape = _texts_named(layout, top, ("IND", "text"), "LA")[0]
        top.shapes(index).insert(shape.text.moved(db.Vector(0, 200)))

    path = _edited(lg(), tmp_path, repeat)
    with pytest.raises(StitchError, match="has its LA terminal labelled 2 times"):
        find_spirals(path, "lg")


def test_terminal_name_already_taken(tmp_path):
    cell = lg()
    cell.write(tmp_path)
    spirals = find_spirals(tmp_path / "lg.gds", "lg")

    def rename(layout, top):
        for purpose in ("pin", "text"):
            for shape in _texts_named(layout, top, ("TopMetal2", purpose), "LA"):
                shape.text = db.Text("L1_LB", shape.text.trans)

    path = _edited(cell, tmp_path, rename)
    with pytest.raises(StitchError, match="already holds a label L1_LB"):
        twin_layout(path, "lg", "lg_twin", spirals)


def test_spiral_with_no_twin_terminal(tmp_path):
    cell = lg()
    shape = cell.info["geometry"]

    def cut(layout, top):
        index = layout.layer(*TECH.layer("TopMetal2"))
        x1, y1, x2, y2 = shape.pins["LB"]
        ind_bottom = shape.ind.bbox().bottom
        lead = db.Region(db.DBox(x1, y1, x2, ind_bottom).to_itype(layout.dbu))
        remaining = db.Region(top.shapes(index)) - lead
        top.shapes(index).clear()
        top.shapes(index).insert(remaining)

    path = _edited(cell, tmp_path, cut)
    with pytest.raises(StitchError, match="has no lead metal outside its IND outline at its LB pin"):
        find_spirals(path, "lg")


def test_failed_extraction_is_an_error(tmp_path, monkeypatch):
    from towpath import stitch
    monkeypatch.setattr(stitch, "SIGNOFF_TIMEOUT", 0.001)
    cell = lg()
    cell.write(tmp_path)
    with pytest.raises(StitchError, match="signoff extract of lg_twin"):
        stitched(tmp_path / "lg.gds", "lg", tmp_path / "lg.spice", tmp_path / "run")


# TWO SPIRALS
@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    cell = stitch_pair()
    cell.write(folder)
    return cell, folder, stitched(folder / f"{cell.name}.gds", cell.name, folder / f"{cell.name}.spice", folder / "run")


def _inductor_lines(text):
    return [line.split() for line in text.splitlines() if " inductor2 " in line]


def test_two_spirals_stitched_in_order(pair):
    _, _, result = pair
    first, second = _inductor_lines(result.text)
    assert first[1:4] == ["P1", "MID", "VSS"] and f"d={FIRST.d:g}u" in first
    assert second[1:4] == ["MID", "P2", "VSS"] and f"d={SECOND.d:g}u" in second


def test_trace_between_the_spirals_counts_once(pair):
    _, _, result = pair
    # the first spiral's lext holds the long trace to the second one, the second only its lead to P2
    assert result.lext["L1"] > 0.1e-9 > result.lext["L2"] > 0


def test_swapped_schematic_does_not_pair(tmp_path, pair):
    cell, folder, _ = pair
    text = (folder / f"{cell.name}.spice").read_text()
    swapped = text.replace(f"d={FIRST.d:g}u", "d=FIRST").replace(f"d={SECOND.d:g}u", f"d={FIRST.d:g}u")
    swapped = swapped.replace("d=FIRST", f"d={SECOND.d:g}u")
    schematic = tmp_path / f"{cell.name}.spice"
    schematic.write_text(swapped)
    with pytest.raises(StitchError, match="don't pair up"):
        stitched(folder / f"{cell.name}.gds", cell.name, schematic, tmp_path / "run")


def test_lone_spiral_keeps_its_leads(tmp_path):
    cell = lg()
    cell.write(tmp_path)
    result = stitched(tmp_path / "lg.gds", "lg", tmp_path / "lg.spice", tmp_path / "run")
    (line,) = _inductor_lines(result.text)
    assert line[1:4] == ["LA", "LB", "VSS"]
    stack = load_stack()
    # two leads of 9 um from the IND edge to the pin label
    assert result.lext["L1"] == pytest.approx(2 * bar_inductance(9.0, 8.0, stack.thickness_um["TopMetal2"]),
                                              rel=0.05)
    assert math.isfinite(result.wiring_ff) and result.wiring_ff > 0
