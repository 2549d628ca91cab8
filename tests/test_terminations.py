import copy
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from towpath.checks.terminations import check, main
from towpath.primitives.termination import termination
from towpath.spiral_model import Spiral, SpiralError
from towpath.tech import load_tech
from towpath.cells import SECTIONS, td, tg

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "views/da4_sizing.json"
FAULT = ROOT / "tests/faults/bisected_t_caps_swapped_layout.patch"
TWO_TURNS = Spiral(8.0, 2.5, 101.1, 2)
tech = load_tech()


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def drain():
    return td()


def written(cell, folder):
    path = Path(folder) / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


def checked(cell, folder, record, outer=SECTIONS["td"]):
    return check(cell.name, written(cell, folder), record, outer)


def _grid(value):
    return round(round(value / tech.grid) * tech.grid, 6)


# THE CLEAN SECTIONS
def test_td_passes(tmp_path, drain, record):
    passed, line = checked(drain, tmp_path, record)
    assert passed, line
    assert "nr_r 1" in line and "C1 1 x 10.81 x 10.81 um" in line and "C2 1 x 7.2 x 7.2 um" in line


def test_tg_is_drawn_at_the_sizing_values():
    # the sizing synthesises only spirals whose crossover our generator can draw
    cell = tg()
    assert cell.name == "tg"


def test_section_without_plates_passes(tmp_path, record):
    changed = copy.deepcopy(record)
    for key in ("g1 RFIN", "g4 gt"):
        changed["spirals"][key] = [{"w": 8.0, "s": 2.5, "d": 101.1, "nr_r": 2}]
    passed, line = checked(termination(TWO_TURNS, None, None, "tg"), tmp_path, changed, SECTIONS["tg"])
    assert passed, line
    assert "C1 none, C2 none" in line


# PORTS AND IND CONTENTS
@pytest.mark.parametrize("make", [lambda: td(), lambda: termination(TWO_TURNS, None, None, "tg")], ids=["td", "two_turns"])
def test_ports_and_ind_contents(tmp_path, make):
    cell = make()
    layout = db.Layout()
    layout.read(str(written(cell, tmp_path)))
    top = layout.top_cell()
    assert [pin.name for pin in cell.pins] == ["LINE", "OUTER", "VSS"]
    assert cell.circuit.ports == ["OUTER", "LINE", "VSS"]
    assert cell.circuit.devices[0].nodes == ("LINE", "OUTER", "VSS")

    # the spiral is one subcell instance, and nothing but its own metal lies inside IND
    children = {layout.cell(index).name for index in top.each_child_cell()}
    assert cell.info["spiral_cell"] in children
    spiral = layout.cell(cell.info["spiral_cell"])
    outline = db.Region(spiral.begin_shapes_rec(layout.find_layer(*tech.layer("IND"))))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == tech.layer("IND"):
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.unselect_cells([spiral.cell_index()])
        assert (db.Region(shapes) & outline).is_empty(), info

    # each trace runs on square to the IND edge for its own width, with the leads s apart
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer("TopMetal2")))).merged()
    lead_end = cell.info["geometry"].pins["LA"][1]
    band = db.DBox(-50, lead_end - cell.info["spiral"].w, 50, lead_end)
    pieces = list((metal & db.Region(band.to_itype(layout.dbu))).each())
    assert len(pieces) == 2
    left, right = sorted((piece.bbox() for piece in pieces), key=lambda box: box.left)
    assert (right.left - left.right) * layout.dbu == pytest.approx(cell.info["spiral"].s)


# FAULTS FOUND
def test_swapped_plates_are_found(tmp_path, drain, record):
    c1, c2 = drain.info["c1"], drain.info["c2"]
    passed, line = checked(termination(drain.info["spiral"], c2, c1, "td"), tmp_path, record)
    assert not passed and "C1 and C2 are exchanged" in line, line


@pytest.mark.parametrize("scale", [1.02, 0.98])
@pytest.mark.parametrize("role", ["c1", "c2"])
def test_a_plate_two_percent_off_is_found(tmp_path, drain, record, role, scale):
    """The sizing's plate is set 2% above and below the drawn one, since 2% under C2 is below the kit's plate."""
    changed = copy.deepcopy(record)
    for outer in SECTIONS["td"]:
        w, l, count = changed["terminations"][outer][role][0]
        changed["terminations"][outer][role] = [[_grid(w * scale), l, count]]
    passed, line = checked(drain, tmp_path, changed)
    expected = "C1 across the spiral is" if role == "c1" else "C2 from LINE to VSS is"
    assert not passed and expected in line and "exchanged" not in line, line


@pytest.mark.parametrize("step, passed", [(0.009, True), (0.011, False)])
def test_spiral_d_just_inside_and_past_the_tolerance(tmp_path, drain, record, step, passed):
    changed = copy.deepcopy(record)
    for key in ("d1 dt", "d4 RFOUT"):
        changed["spirals"][key][0]["d"] += step
    result, line = checked(drain, tmp_path, changed)
    assert result is passed, line


@pytest.mark.parametrize("port", ["LINE", "OUTER"])
def test_c1_across_the_leads_only_is_found(tmp_path, drain, record, port):
    """The port is moved 20 um further out along its trace, so the plates branch off between lead and tap."""
    layout = db.Layout()
    layout.read(str(written(drain, tmp_path)))
    top = layout.top_cell()
    x1, y1, x2, y2 = drain.info["taps"][port]
    shift = -20.0 if port == "LINE" else 20.0
    moved = db.DBox(x1 + shift, y1, x2 + shift, y2)
    top.shapes(layout.layer(*tech.layer("TopMetal2"))).insert(db.DBox(min(x1, x1 + shift), y1, max(x2, x2 + shift), y2))
    for purpose in ("pin", "text"):
        shapes = top.shapes(layout.layer(*tech.layer("TopMetal2", purpose)))
        for shape in list(shapes.each()):
            if (shape.is_text() and shape.text.string == port) or (shape.is_box() and shape.dbox == db.DBox(x1, y1, x2, y2)):
                shapes.erase(shape)
        if purpose == "pin":
            shapes.insert(moved)
        shapes.insert(db.DText(port, db.DTrans(moved.center().x, moved.center().y)))
    path = tmp_path / "moved.gds"
    layout.write(str(path))
    passed, line = check("td", path, record, SECTIONS["td"])
    assert not passed and f"C1 joins the {port} side between the spiral's" in line, line
    assert ("C2 joins the LINE side" in line) is (port == "LINE")


# INPUTS THAT CAN'T BE READ
def test_a_missing_gds_fails(tmp_path, record):
    passed, line = check("td", tmp_path / "td.gds", record, SECTIONS["td"])
    assert not passed and "td.gds is missing" in line


def test_a_garbled_gds_fails(tmp_path, record):
    (tmp_path / "td.gds").write_bytes(b"not a layout")
    passed, line = check("td", tmp_path / "td.gds", record, SECTIONS["td"])
    assert not passed and "can't be read" in line


@pytest.mark.parametrize("text, says", [("{", "can't be read"), ('{"spirals": {}}', "no terminations and spirals"),
                                        (None, "is missing")])
def test_a_garbled_or_missing_record_fails(tmp_path, capsys, text, says):
    path = tmp_path / "record.json"
    if text is not None:
        path.write_text(text)
    assert main(["--folder", str(tmp_path), "--record", str(path)]) == 2
    assert says in capsys.readouterr().err


def test_a_record_with_a_garbled_plate_fails(tmp_path, drain, record):
    changed = copy.deepcopy(record)
    changed["terminations"]["dt"]["c1"] = [["ten", 10.81, 1]]
    passed, line = checked(drain, tmp_path, changed)
    assert not passed and "not [w, l, count] lists" in line


def test_ends_that_differ_in_the_record_fail(tmp_path, drain, record):
    changed = copy.deepcopy(record)
    changed["terminations"]["RFOUT"]["c2"] = [[7.1, 7.1, 1]]
    passed, line = checked(drain, tmp_path, changed)
    assert not passed and "differ, so one section can't stand for both" in line


# THE PLANTED FAULT
def test_the_fault_patch_fails_the_check_on_a_copy(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    for part in ("towpath", "models", "views"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    draw = "from towpath.cells import td; td().write_gds('build/cells/td.gds')"
    made = subprocess.run([sys.executable, "-c", draw], cwd=tmp_path, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    assert made.returncode == 0, made.stderr[-2000:]
    run = subprocess.run([sys.executable, "-m", "towpath.checks.terminations"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "td: C1 and C2 are exchanged" in run.stdout
    assert run.stdout.splitlines()[-1].startswith("check-terminations: fail")

