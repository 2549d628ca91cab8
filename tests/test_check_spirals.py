import shutil
from pathlib import Path

import klayout.db as db
import pytest

from towpath.cells import pair_example
from towpath.checks.spirals import SpiralCheckError, check, count_rings, main, netlist_turns
from towpath.primitives.spiral import TAN, octagon_points, spiral_cell
from towpath.spiral_model import Spiral
from towpath.tech import load_tech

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


# ONE CELL
def test_drawn_spiral_passes(drawn):
    folder, _ = drawn
    [result] = check(folder / "demo.gds", folder / "demo.spice")
    assert result.passed and result.rings == result.nr_r == TURNS
    assert [spiral["rings"] for spiral in count_rings(folder / "demo.gds")] == [TURNS]


def test_extra_ring_fails(drawn, tmp_path):
    folder = copy_cell(drawn[0], tmp_path / "extra")
    add_inner_ring(folder / "demo.gds")
    [result] = check(folder / "demo.gds", folder / "demo.spice")
    assert not result.passed and (result.rings, result.nr_r) == (TURNS + 1, TURNS)
    assert f"nr_r {TURNS}, {TURNS + 1} TopMetal2 rings" in result.line() and result.line().endswith("fail")


def test_missing_ring_fails(drawn):
    folder, short = drawn
    [result] = check(short, folder / "demo.spice")
    assert not result.passed and (result.rings, result.nr_r) == (TURNS - 1, TURNS)
    assert f"nr_r {TURNS}, {TURNS - 1} TopMetal2 rings" in result.line() and result.line().endswith("fail")


def test_missing_gds_raises(drawn, tmp_path):
    with pytest.raises(SpiralCheckError, match="missing"):
        check(tmp_path / "demo.gds", drawn[0] / "demo.spice")


# NETLISTS
@pytest.mark.parametrize("name, message", [
    ("nr_r_fraction.spice", "nr_r=2.5, which is not a whole number"),
    ("nr_r_missing.spice", "inductor2 without nr_r"),
    ("nr_r_word.spice", "nr_r=two, which is not a whole number"),
])
def test_garbled_netlist_raises(name, message):
    with pytest.raises(SpiralCheckError, match=message):
        netlist_turns(CASES / name)


def test_continued_netlist_line():
    assert netlist_turns(CASES / "continued.spice") == [{"name": "XL1", "nr_r": 3, "line": 4}]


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


@pytest.mark.parametrize("fault", ["garbled netlist", "missing gds"])
def test_folder_with_unreadable_cell(drawn, tmp_path, fault, capsys):
    folder = copy_cell(drawn[0], tmp_path / "cells")
    if fault == "garbled netlist":
        shutil.copy(CASES / "nr_r_word.spice", folder / "demo.spice")
    else:
        (folder / "demo.gds").unlink()
    assert main([str(folder)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-spirals: fail demo"


def test_folder_without_spirals(tmp_path, capsys):
    pair_example().write(tmp_path)
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-spirals: fail"


@pytest.mark.parametrize("argv", [["absent"], [".", "--kit", "nokit"]])
def test_folder_command_cannot_run(tmp_path, argv):
    argv[0] = str(tmp_path / argv[0])
    assert main(argv) == 2
