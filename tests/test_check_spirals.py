import math
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from towpath.cells import lg, pair_example
from towpath.checks.spirals import SpiralCheckError, check, main, netlist_spirals, trace_spirals
from towpath.primitives.spiral import TAN, least_d, octagon_points, spiral_cell
from towpath.spiral_model import Spiral
from towpath.tech import load_tech

sys.path.insert(0, str(Path(__file__).parent / "helpers"))
from continuous_spiral import continuous_spiral  # noqa: E402

CASES = Path(__file__).parent / "cases" / "spirals"
W, S, D, TURNS = 8.0, 2.5, 120.0, 3


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The demo spiral of TURNS turns, and its GDS drawn one turn short, each in its own folder."""
    folder = tmp_path_factory.mktemp("drawn")
    spiral_cell(Spiral(W, S, D, TURNS), name="demo").write(folder)
    short = tmp_path_factory.mktemp("short")
    spiral_cell(Spiral(W, S, D, TURNS - 1), name="demo").write_gds(short / "demo.gds")
    return folder, short / "demo.gds"


def copy_cell(source, folder):
    folder.mkdir(exist_ok=True)
    for path in source.iterdir():
        shutil.copy(path, folder / path.name)
    return folder


def edit_gds(gds, layer, removed=(), added=()):
    """Boxes in um taken off and put on one layer of the top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    index = layout.layer(*load_tech().layer(layer))
    region = db.Region(cell.shapes(index))
    for box in removed:
        region -= db.Region(db.DBox(*box).to_itype(layout.dbu))
    for box in added:
        region += db.Region(db.DBox(*box).to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)
    layout.write(str(gds))


def edit_netlist(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def add_inner_ring(gds):
    """A closed TopMetal2 octagon of width W, S inside the innermost turn."""
    layout = db.Layout()
    layout.read(str(gds))

    def octagon(half):
        points = [db.DPoint(x, y) for x, y in octagon_points(half, round(half * TAN, 3))]
        return db.Region(db.DPolygon(points).to_itype(layout.dbu))

    ring = octagon(D / 2 - S) - octagon(D / 2 - S - W)
    layout.top_cell().shapes(layout.layer(*load_tech().layer("TopMetal2"))).insert(ring)
    layout.write(str(gds))


def one_turn(folder, drift):
    """A one-turn spiral drawn here rather than by towpath, with its 45 degree flats `drift` um further
    out than its straight flats, and its netlist."""
    tech = load_tech()
    layout = db.Layout()
    cell = layout.create_cell("demo")

    def octagon(straight):
        corner = (straight + drift) * math.sqrt(2) - straight
        points = [(straight, corner), (corner, straight), (-corner, straight), (-straight, corner),
                  (-straight, -corner), (-corner, -straight), (corner, -straight), (straight, -corner)]
        return db.Region(db.DPolygon([db.DPoint(x, y) for x, y in points]).to_itype(layout.dbu))

    inner, outer, edge = D / 2, D / 2 + W, D / 2 + W + 10
    metal = octagon(outer) - octagon(inner) - db.Region(db.DBox(-S / 2, -outer, S / 2, -inner).to_itype(layout.dbu))
    for x in (-S / 2 - W, S / 2):
        metal += db.Region(db.DBox(x, -edge - 12, x + W, -inner).to_itype(layout.dbu))
    corner = round(edge * TAN, 3)
    outline = db.DPolygon([db.DPoint(x, y) for x, y in octagon_points(edge, corner)])
    cell.shapes(layout.layer(*tech.layer("TopMetal2"))).insert(metal)
    cell.shapes(layout.layer(*tech.layer("IND"))).insert(outline)
    layout.write(str(folder / "demo.gds"))
    (folder / "demo.spice").write_text(f"XL1 LA LB VSS inductor2 w={W:g}u s={S:g}u d={D:g}u nr_r=1\n")
    return folder / "demo.gds", folder / "demo.spice"


def two_spirals(gds, order):
    """A top cell holding the demo spiral and one of 100 um opening side by side, in either order."""
    layout = db.Layout()
    top = layout.create_cell("pair")
    for x, (name, d) in zip((0.0, 400.0), order):
        source = spiral_cell(Spiral(W, S, d, TURNS), name=name)
        child = layout.create_cell(name)
        child.copy_tree(source.top)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0.0)))
    layout.write(str(gds))
    return gds


# EVERY SPIRAL TOWPATH DRAWS
def test_drawn_spiral_passes(drawn):
    folder, _ = drawn
    [result] = check(folder / "demo.gds", folder / "demo.spice")
    assert result.passed and result.instance == "XL1"
    [trace] = trace_spirals(folder / "demo.gds")
    assert [round(inner, 3) for inner, _ in trace.rings] == [D / 2 + k * (W + S) for k in range(TURNS)]
    assert result.line().endswith(f"as nr_r {TURNS} w {W:g} s {S:g} d {D:g}, pass")


@pytest.mark.parametrize("w, s, d, turns", [
    *[(W, S, D, turns) for turns in range(1, 7)],
    (2.0, 2.0, 20.0, 1),
    *[(2.0, 2.0, least_d(2.0, 2.0, turns), turns) for turns in (2, 3, 6)],
    (30.0, 10.0, 400.0, 6),
    (30.0, 10.0, least_d(30.0, 10.0, 2), 2),
    (W, 10.0, 20.0, 1),  # the lead gap and the leads run past the corners of the flat
    (13.35, 7.1, 217.37, 4),
])
def test_every_drawn_spiral_passes(tmp_path, w, s, d, turns):
    spiral_cell(Spiral(w, s, d, turns), name="demo").write(tmp_path)
    for netlist in ("demo.spice", "demo_extracted.spice"):
        [result] = check(tmp_path / "demo.gds", tmp_path / netlist)
        assert result.passed, result.line()
        assert len(result.trace.rings) == turns and result.trace.d == pytest.approx(d, abs=1e-3)


def test_lg_passes(tmp_path):
    lg().write(tmp_path)
    [result] = check(tmp_path / "lg.gds", tmp_path / "lg.spice")
    assert result.passed, result.line()


@pytest.mark.parametrize("angle, mirror", [(90, False), (180, True), (270, False)])
def test_placed_spiral_passes(tmp_path, angle, mirror):
    source = spiral_cell(Spiral(W, S, D, TURNS), name="demo")
    layout = db.Layout()
    top = layout.create_cell("placed")
    child = layout.create_cell("demo")
    child.copy_tree(source.top)
    top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, angle, mirror, 300.0, 40.0)))
    layout.write(str(tmp_path / "placed.gds"))
    source.write_spice(tmp_path / "placed.spice")
    [result] = check(tmp_path / "placed.gds", tmp_path / "placed.spice")
    assert result.passed, result.line()


# FAULTS IN THE DRAWING
def test_extra_ring_fails(drawn, tmp_path):
    folder = copy_cell(drawn[0], tmp_path / "extra")
    add_inner_ring(folder / "demo.gds")
    [result] = check(folder / "demo.gds", folder / "demo.spice")
    assert not result.passed and len(result.trace.rings) == TURNS + 1
    assert f"{TURNS + 1} rings traced against nr_r {TURNS}" in result.line() and result.line().endswith("fail")


def test_missing_ring_fails(drawn):
    folder, short = drawn
    [result] = check(short, folder / "demo.spice")
    assert not result.passed and len(result.trace.rings) == TURNS - 1
    assert f"{TURNS - 1} rings traced against nr_r {TURNS}" in result.line() and result.line().endswith("fail")


@pytest.mark.parametrize("lead", ["TopMetal1", "TopMetal2"])
@pytest.mark.parametrize("turns", [1, 2])
def test_continuous_spiral_fails(tmp_path, lead, turns):
    cell = continuous_spiral(lead=lead, name="demo")
    cell.write(tmp_path)
    edit_netlist(tmp_path / "demo.spice", "nr_r=2.5", f"nr_r={turns}")
    [result] = check(tmp_path / "demo.gds", tmp_path / "demo.spice")
    assert not result.passed and "the flats are not concentric rings" in result.line()


# Rings count from the centre: ring 1 is the innermost, and the demo's rings lie 60, 70.5 and 81 um out.
@pytest.mark.parametrize("layer, removed, added, message", [
    ("TopMetal2", [(-69, 1.385, -59, 1.415)], [], "ring 1 is cut near (-64.000, 1.400) um, off the axis"),
    ("TopMetal2", [(20, 58, 24, 70)], [], "ring 1 is cut near (22.000, 64.000) um, off the axis"),
    ("TopMetal2", [(-8.5, 70, 8.5, 90)], [], "crossover of rings 2 and 3 on the top flat has no TopMetal2 across"),
    ("TopMetal1", [(-99, 50, 99, 99)], [], "crossover of rings 2 and 3 on the top flat has no TopMetal1 across"),
    ("TopVia2", [(-99, -99, 99, 99)], [], "the rings form 3 separate conductors through TopVia2"),
    ("TopMetal2", [], [(0, 40, 2, 42)], "TopMetal2 off the rings, crossovers and leads near (1.000, 41.000) um"),
    ("TopMetal2", [], [(30, -95, 34, -91)], "TopMetal2 outside the outer ring near (32.000, -93.000) um is no lead"),
    ("TopMetal2", [(-2, 58, 2, 70)], [], "rings 1 and 2 cross 2 times, not once"),
])
def test_drawing_fault_fails(drawn, tmp_path, layer, removed, added, message):
    folder = copy_cell(drawn[0], tmp_path / "fault")
    edit_gds(folder / "demo.gds", layer, removed, added)
    [result] = check(folder / "demo.gds", folder / "demo.spice")
    assert not result.passed and message in result.line()


def test_outer_ring_open_twice_fails(tmp_path):
    gds, spice = one_turn(tmp_path, 0.0)
    edit_gds(gds, "TopMetal2", removed=[(-2, D / 2, 2, D / 2 + W)])
    [result] = check(gds, spice)
    assert not result.passed and "open for leads on the top and bottom side" in result.line()


@pytest.mark.parametrize("drift, passes", [(0.09, True), (0.11, False)])
def test_slanted_flats_drift(tmp_path, drift, passes):
    [result] = check(*one_turn(tmp_path, drift))
    assert result.passed == passes, result.line()


# NETLIST VALUES
@pytest.mark.parametrize("old, new, message", [
    ("d=120u", "d=120.009u", ""),
    ("d=120u", "d=120.011u", "opening 120 um against d 120.011 um"),
    ("w=8u", "w=8.009u", ""),
    ("w=8u", "w=8.011u", "rings 8 um wide against w 8.011 um"),
    ("s=2.5u", "s=2.511u", "pitch 10.5 um against w + s 10.511 um"),
    ("nr_r=3", "nr_r=4", "3 rings traced against nr_r 4"),
])
def test_netlist_values(drawn, tmp_path, old, new, message):
    folder = copy_cell(drawn[0], tmp_path / "values")
    edit_netlist(folder / "demo.spice", old, new)
    [result] = check(folder / "demo.gds", folder / "demo.spice")
    assert result.passed == (not message) and message in result.line()


@pytest.mark.parametrize("name, message", [
    ("nr_r_fraction.spice", "nr_r=2.5, which is not a whole number"),
    ("nr_r_missing.spice", "inductor2 without nr_r"),
    ("nr_r_word.spice", "nr_r=two, which is not a whole number"),
    ("nr_r_zero.spice", "nr_r=0, which is not a whole number of turns from 1 up"),
    ("d_missing.spice", "inductor2 without d"),
    ("w_word.spice", "w=eight, which is not a length"),
])
def test_garbled_netlist_raises(name, message):
    with pytest.raises(SpiralCheckError, match=message):
        netlist_spirals(CASES / name)


def test_continued_netlist_line():
    [instance] = netlist_spirals(CASES / "continued.spice")
    assert (instance.name, instance.nr_r, instance.w, instance.s, instance.d) == ("XL1", 3, 8.0, 2.5, 120.0)


# UNREADABLE LAYOUTS
def test_missing_gds_raises(drawn, tmp_path):
    with pytest.raises(SpiralCheckError, match="missing"):
        check(tmp_path / "demo.gds", drawn[0] / "demo.spice")


@pytest.mark.parametrize("garble", ["truncated", "text"])
def test_garbled_gds_raises(drawn, tmp_path, garble):
    data = (drawn[0] / "demo.gds").read_bytes()
    (tmp_path / "demo.gds").write_bytes(data[:len(data) // 2] if garble == "truncated" else b"demo\n" * 20)
    with pytest.raises(SpiralCheckError, match="can't be read as a layout"):
        check(tmp_path / "demo.gds", drawn[0] / "demo.spice")


def test_several_top_cells_raise(drawn, tmp_path):
    shutil.copy(drawn[0] / "demo.gds", tmp_path / "demo.gds")
    edit_gds(tmp_path / "demo.gds", "TopMetal2")
    layout = db.Layout()
    layout.read(str(tmp_path / "demo.gds"))
    layout.create_cell("other")
    layout.write(str(tmp_path / "demo.gds"))
    with pytest.raises(SpiralCheckError, match="has 2 top cells"):
        check(tmp_path / "demo.gds", drawn[0] / "demo.spice")


# TWO SPIRALS IN ONE CELL
WIDE, NARROW = ("wide", D), ("narrow", 100.0)


@pytest.mark.parametrize("order", [(WIDE, NARROW), (NARROW, WIDE)])
@pytest.mark.parametrize("netlist", ["two_spirals.spice", "two_spirals_swapped.spice"])
def test_two_spirals_pair(tmp_path, order, netlist):
    results = check(two_spirals(tmp_path / "pair.gds", order), CASES / netlist)
    assert all(result.passed for result in results), [result.line() for result in results]
    assert {result.instance: result.trace.d for result in results} == pytest.approx({"XL1": D, "XL2": 100.0})


@pytest.mark.parametrize("order", [(WIDE, NARROW), (NARROW, WIDE)])
@pytest.mark.parametrize("netlist", ["two_spirals_wrong_d.spice", "two_spirals_wrong_d_swapped.spice"])
def test_two_spirals_one_wrong(tmp_path, order, netlist):
    results = check(two_spirals(tmp_path / "pair.gds", order), CASES / netlist)
    verdicts = {result.instance: result.passed for result in results}
    assert verdicts == {"XL1": True, "XL2": False}
    [wrong] = [result for result in results if not result.passed]
    assert "opening 100 um against d 101 um" in wrong.line()


def test_count_mismatch_fails(drawn, tmp_path):
    pair = two_spirals(tmp_path / "pair.gds", (WIDE, NARROW))
    [result] = check(pair, drawn[0] / "demo.spice")
    assert not result.passed and "2 IND outlines in pair.gds against 1 inductor2 instances" in result.line()
    [result] = check(drawn[0] / "demo.gds", CASES / "two_spirals.spice")
    assert not result.passed and "1 IND outlines in demo.gds against 2 inductor2 instances" in result.line()


# FOLDER COMMAND
def test_folder_passes(drawn, capsys):
    assert main([str(drawn[0])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[-1] == "check-spirals: pass"


def test_folder_with_failing_cell(drawn, tmp_path, capsys):
    folder = copy_cell(drawn[0], tmp_path / "cells")
    shutil.copy(drawn[1], folder / "demo.gds")
    assert main([str(folder)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-spirals: fail demo"


@pytest.mark.parametrize("fault, message", [
    ("garbled netlist", "nr_r=two"),
    ("nr_r 0", "nr_r=0"),
    ("missing gds", "demo.spice has no layout demo.gds"),
    ("garbled gds", "can't be read as a layout"),
    ("missing netlist", "demo.gds has no netlist demo.spice"),
    ("missing extracted netlist", "demo_extracted.spice, is missing"),
    ("several top cells", "has 2 top cells"),
])
def test_folder_with_unreadable_cell(drawn, tmp_path, fault, message, capsys):
    folder = copy_cell(drawn[0], tmp_path / "cells")
    if fault == "garbled netlist":
        shutil.copy(CASES / "nr_r_word.spice", folder / "demo.spice")
    elif fault == "nr_r 0":
        shutil.copy(CASES / "nr_r_zero.spice", folder / "demo_extracted.spice")
    elif fault == "missing gds":
        (folder / "demo.gds").unlink()
    elif fault == "garbled gds":
        (folder / "demo.gds").write_bytes((folder / "demo.gds").read_bytes()[:1000])
    elif fault == "missing netlist":
        (folder / "demo.spice").unlink()
    elif fault == "missing extracted netlist":
        (folder / "demo_extracted.spice").unlink()
    else:
        layout = db.Layout()
        layout.read(str(folder / "demo.gds"))
        layout.create_cell("other")
        layout.write(str(folder / "demo.gds"))
    assert main([str(folder)]) == 1
    out = capsys.readouterr().out
    assert message in out and out.splitlines()[-1] == "check-spirals: fail demo"


def test_folder_without_spirals(tmp_path, capsys):
    pair_example().write(tmp_path)
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-spirals: fail"


@pytest.mark.parametrize("argv", [["absent"], [".", "--kit", "nokit"]])
def test_folder_command_cannot_run(tmp_path, argv):
    argv[0] = str(tmp_path / argv[0])
    assert main(argv) == 2


# CELLS THAT ARE NOT DRAWN YET
def _schematic_only(folder):
    (folder / "da4.spice").write_text(".subckt da4 A B VSS\nXL1 A B VSS inductor2 w=8u s=2.5u d=100u nr_r=2\n"
                                      ".ends da4\n")


def test_schematic_only_cell_is_named_and_not_checked(drawn, tmp_path, capsys):
    folder = copy_cell(drawn[0], tmp_path / "cells")
    _schematic_only(folder)
    assert main([str(folder)]) == 1
    assert main([str(folder), "--schematic-only", "da4"]) == 0
    assert "da4 *: schematic only" in capsys.readouterr().out


def test_schematic_only_given_for_a_drawn_or_absent_cell_fails(drawn, tmp_path):
    folder = copy_cell(drawn[0], tmp_path / "cells")
    assert main([str(folder), "--schematic-only", "demo"]) == 2
    assert main([str(folder), "--schematic-only", "da4"]) == 2
